import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.dont_write_bytecode = True
sys.path.insert(0, HERE)
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path.insert(0, os.path.join(KIT, "python"))
sys.path.insert(0, os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

import netlist  # noqa: E402

# LAYERS
LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
    "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0), "nwell": (31, 0),
    "m3_text": (30, 25), "m3_pin": (30, 2),
}

# PLACEMENT
# Rows from top to bottom, each wrapped at ROW_WIDTH. A name places every segment of that device.
# An interleave places the segments of two matched devices as ABBA ABBA ..., with dummies at both
# ends, and takes the even segment count nearest to PAIR_SEGMENTS that divides their fingers.
ROWS = [
    ("nmos", "vss", ["xrst.xrgp", "xrst.xrgn", "xrst.xrgq", "xrst.xrxn", "xbrp.xsv", "xbrn.xsv",
                     "xcm.xjtpn", "xcm.xjtnn", "xcm.xjbp", "xcm.xjbn", "xbrp.xstop", "xbrn.xstop",
                     "xcm.xrbp", "xcm.xrbn", "xcm.xrcpn", "xcm.xrcnn",
                     "xbrp.xsinn", "xbrp.xdn", "xbrn.xsinn", "xbrn.xdn"]),
    ("pmos", "vdd", ["xrst.xrxp", "xcm.xjtpp", "xcm.xjtnp", "xcm.xrcpp", "xcm.xrcnp",
                     "xbrp.xsinp", "xbrp.xdp", "xbrn.xsinp", "xbrn.xdp"]),
    ("pmos", "vdd", ["xota.xldp", "xota.xldn"]),
    ("pmos", "vdd", ["xota.xpcp", "xota.xpcn"]),
    ("nmos", "vss", ["xota.xncp", "xota.xncn"]),
    ("nmos", "vss", ["xota.xscp", "xota.xskp"]),
    ("pmos", "xota.tail", [("interleave", "xota.xinp", "xota.xinn")]),
    ("pmos", "vdd", ["xota.xtail", "xota.xbnf", "xota.xbpd"]),
    ("nmos", "vss", ["xota.xscn", "xota.xskn", "xota.xbnd", "xota.xbpf"]),
]

# Capacitor array. A and B (CI1 of the two sides) and C and D (the sampling capacitors) are common
# centroid about its middle. E and F, the CMFB sense capacitors, are mirrored in the column nearest
# the trunks, so the outputs' tracks stay short, and G and H (refresh) take the far column.
CAP_MAP = [
    "GBABAE",
    "BCBADA",
    "ABCDAB",
    "BADCBA",
    "ADABCB",
    "HBABAF",
]
CAP_GROUPS = {
    "A": ["xcip.xc%d" % i for i in range(1, 13)],
    "B": ["xcin.xc%d" % i for i in range(1, 13)],
    "C": ["xbrp.xcs.xc%d" % i for i in range(1, 5)],
    "D": ["xbrn.xcs.xc%d" % i for i in range(1, 5)],
    "E": ["xcm.xccp"],
    "F": ["xcm.xccn"],
    "G": ["xcm.xcrp"],
    "H": ["xcm.xcrn"],
}
DUMMY_NET = "vss"

# Nets whose capacitance slows settling, in the order of their tracks in a channel, so p and n sides
# stay far apart. They get an empty track on either side.
SENSITIVE = ["xota.fp", "xota.sp", "x1p", "gp", "bp", "tp", "xcm.rtp", "xcm.rbp", "cmc", "xota.tail",
             "xcm.rbn", "xcm.rtn", "tn", "bn", "gn", "x1n", "xota.sn", "xota.fn"]

# Their trunks, from the array towards the rows. Nets with the most array tracks come first, and gp
# stands between the two outputs' trunks and x1n between the two inputs'.
TRUNKS = ["x1p", "gp", "x1n", "gn", "tp", "bp", "tn", "bn", "cmc", "xcm.rtp", "xcm.rbp",
          "xcm.rtn", "xcm.rbn", "xota.fp", "xota.sp", "xota.tail", "xota.sn", "xota.fn"]

# SIZES (um)
ROW_SEGMENT_MAX = 32.0      # longest device segment, so every finger is within 20 um of a tie
ROW_WIDTH = 156.0
PAIR_SEGMENTS = 6
SLOT_MIN = 1.9              # room for three stubs under a one-finger device
SLOT_GAP = 0.8
TAP_EVERY = 12.0            # well and substrate ties, under the 20 um latch-up distance
WIRE = 0.4                  # metal 2 to 4 bars, tracks and trunks
STUB = 0.3                  # metal 3 stubs
PITCH = 0.9                 # tracks and trunks
S_BAR = -0.6                # bar centres below the active
D_BAR = -2.0                # 1 um under the source bar, to cut their coupling
UNIT_PITCH = 12.0
DUMMY_RING = 1


def dbu(value_um):
    return int(round(value_um * 1000))


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("int1")
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYER.items()}
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layers[layer]).insert(
            db.Box(dbu(min(x0, x1)), dbu(min(y0, y1)), dbu(max(x0, x1)), dbu(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, name, x, y):
        self.square(name, x, y, 0.19)

    def pcell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                sys.exit(f"error: the kit gave no {kind} cell for {params}")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(dbu(x), dbu(y))))

    def shapes_of(self, cell, layer):
        index = self.layout.find_layer(*LAYER[layer])
        if index is None:
            return []
        boxes = {(s.bbox().left, s.bbox().bottom, s.bbox().right, s.bbox().top)
                 for s in cell.shapes(index).each() if not s.is_text()}
        return sorted(tuple(v / 1000 for v in b) for b in boxes)


def length(text):
    return netlist.value(text) * 1e6


def size(value_um):
    return ("%.4f" % value_um).rstrip("0").rstrip(".") + "u"


class Mos:
    """Geometry of one MOS PCell: finger width, S/D strip centres and gate fingers."""

    def __init__(self, drawing, kind, w, l, ng):
        self.cell = drawing.pcell(kind, {"w": size(w), "l": size(l), "ng": str(ng)})
        box = self.cell.bbox()
        self.left, self.bottom = box.left / 1000, box.bottom / 1000
        self.width = box.width() / 1000
        active = max(drawing.shapes_of(self.cell, "activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.finger = active[3] - active[1]
        self.strips = sorted({(b[0] + b[2]) / 2 for b in drawing.shapes_of(self.cell, "m1")
                              if abs(b[1]) < 1e-6 and abs(b[3] - self.finger) < 1e-6})
        self.gates = sorted({(b[0], b[2]) for b in drawing.shapes_of(self.cell, "poly")})
        if len(self.strips) != ng + 1 or len(self.gates) != ng:
            sys.exit(f"error: {kind} w={w} l={l} ng={ng} PCell has {len(self.strips)} strips "
                     f"and {len(self.gates)} gates")


def segments(drawing, device):
    """Splits a long device into parallel segments of nearly equal fingers, which LVS merges back."""
    kind = device["model"].split("_")[-1]
    w, l = length(device["params"]["w"]), length(device["params"]["l"])
    ng = int(device["params"].get("ng", "1"))
    probe = Mos(drawing, kind, w / ng * 2, l, 2)
    pitch = probe.strips[1] - probe.strips[0]
    count = max(1, math.ceil((ng * pitch + 0.4) / ROW_SEGMENT_MAX))
    fingers = [ng // count + (1 if index < ng % count else 0) for index in range(count)]
    return [(kind, w / ng * n, l, n) for n in fingers]


# ROW OF DEVICES
class Row:
    def __init__(self, drawing, kind, well_net):
        self.drawing = drawing
        self.kind = kind
        self.well_net = well_net
        self.items = []     # (slot width, draw function)
        self.max_finger = 0.0
        self.pins = []      # (net, stub x, stub top y)
        self.last = None    # (device, right end of its bars)

    def add_mos(self, name, kind, w, l, ng, nets):
        if kind != self.kind:
            sys.exit(f"error: {name} is {kind} in a {self.kind} row")
        if nets[3] != self.well_net:
            sys.exit(f"error: {name} has its bulk on {nets[3]}, not on the row's {self.well_net}")
        mos = Mos(self.drawing, kind, w, l, ng)
        self.items.append((max(mos.width, SLOT_MIN),
                           lambda x, y, slot: self.draw_mos(name, mos, nets, x, y, slot)))

    def add_tap(self):
        self.items.append((SLOT_MIN, self.draw_tap))

    def draw_mos(self, name, mos, nets, x, y, slot):
        d = self.drawing
        ox, oy = x - mos.left, y
        d.place(mos.cell, ox, oy)
        drain, gate, source = nets[0], nets[1], nets[2]
        wf = mos.finger

        # strips alternate source and drain, from a source at the left
        for index, strip in enumerate(mos.strips):
            cx = ox + strip
            bar = S_BAR if index % 2 == 0 else D_BAR
            d.box("m1", cx - 0.08, oy, cx + 0.08, oy + bar - 0.2)
            d.box("m1", cx - 0.15, oy + bar - 0.2, cx + 0.15, oy + bar + 0.2)
            d.via("via1", cx, oy + bar)

        first, last = ox + mos.gates[0][0], ox + mos.gates[-1][1]
        centres = [ox + (g0 + g1) / 2 for g0, g1 in mos.gates]
        d.box("poly", min(first, centres[0] - 0.15), oy + wf + 0.18,
              max(last, centres[-1] + 0.15), oy + wf + 0.56)
        d.box("m1", centres[0] - 0.2, oy + wf + 0.22, centres[-1] + 0.2, oy + wf + 0.52)
        for cx in centres:
            d.square("cont", cx, oy + wf + 0.37, 0.16)
            d.via("via1", cx, oy + wf + 0.37)

        # Stubs stand at the left end of a device, nearest the inner trunks. Segments of one device
        # in a row share their bars across the tap between them and take stubs only at the first,
        # which keeps their nets out of the channel's long tracks.
        joined = self.last is not None and self.last[0] == name != "dummy"
        start = self.last[1] if joined else x
        for bar in (S_BAR, D_BAR, wf + 0.37):
            d.box("m2", start, oy + bar - WIRE / 2, x + slot, oy + bar + WIRE / 2)
        if not joined:
            self.pins += [(source, x + 0.25, oy + S_BAR), (gate, x + 0.85, oy + wf + 0.37),
                          (drain, x + 1.45, oy + D_BAR)]
        self.last = (name, x + slot)

    def draw_tap(self, x, y, slot):
        d = self.drawing
        name = "ntap1" if self.kind == "pmos" else "ptap1"
        cell = d.pcell(name, {"w": "1u", "l": "1u"})
        d.place(cell, x + 0.45, y)
        cx, cy = x + 0.95, y + 0.5
        d.via("via1", cx, cy)
        d.square("m2", cx, cy, WIRE)
        self.pins.append((self.well_net, cx, cy))

    def draw(self, x, top):
        """Draws the row with its tallest gate bar under TOP; returns the y of its lowest shape."""
        baseline = top - self.height()
        xs = x
        well = [math.inf, math.inf, -math.inf, -math.inf]
        for slot, function in self.items:
            function(xs, baseline, slot)
            well = [min(well[0], xs - 0.31), min(well[1], baseline - 0.31),
                    max(well[2], xs + slot + 0.31), max(well[3], baseline + self.max_finger + 0.31)]
            xs += slot + SLOT_GAP
        if self.kind == "pmos":
            well[3] = max(well[3], baseline + 1.24)
            well[1] = min(well[1], baseline - 0.24)
            self.drawing.box("nwell", *well)
        return baseline + D_BAR - WIRE / 2

    def height(self):
        return max(self.max_finger + 0.57, 1.3)


# CAPACITOR ARRAY
def cap_units(devices):
    """Grid of (top net, bottom net) with a ring of dummies, each CAP_MAP letter taking a unit."""
    taken = {letter: list(names) for letter, names in CAP_GROUPS.items()}
    rows = len(CAP_MAP) + 2 * DUMMY_RING
    columns = len(CAP_MAP[0]) + 2 * DUMMY_RING
    grid = [[(DUMMY_NET, DUMMY_NET, None)] * columns for _ in range(rows)]
    for r, line in enumerate(CAP_MAP):
        for c, letter in enumerate(line):
            if not taken.get(letter):
                sys.exit(f"error: the array map has more {letter} units than group {letter} holds")
            name = taken[letter].pop(0)
            if name not in devices:
                sys.exit(f"error: capacitor {name} is not in the netlist")
            nets = devices[name]["nets"]
            grid[r + DUMMY_RING][c + DUMMY_RING] = (nets[0], nets[1], name)
    left = [name for names in taken.values() for name in names]
    if left:
        sys.exit("error: the array map leaves out " + ", ".join(left))
    return grid


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: int1.py NETLIST OUT.gds")
    source, target = sys.argv[1], sys.argv[2]
    subcircuits = netlist.read_subcircuits(source)
    devices = {d["name"]: d for d in netlist.flatten(subcircuits, "int1")}
    ports = subcircuits["int1"]["ports"]

    # A net that stays in one channel needs no trunk, so the first pass only finds those nets.
    first = draw(source, devices, ports, None)
    channels = {}
    for net, _, _, _, index in first.tracks:
        channels.setdefault(net, set()).add(index)
    trunked = set(ports) | {net for net, found in channels.items() if len(found) > 1}
    drawing = draw(source, devices, ports, trunked)

    drawing.layout.write(target)
    box = drawing.top.bbox()
    print(f"int1: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um, "
          f"{box.width() * box.height() / 1e6:.0f} um2")


def draw(source, devices, ports, trunked):
    drawing = Drawing()
    placed = set()

    def device(name):
        if name not in devices:
            sys.exit(f"error: device {name} of the layout plan is not in {source}")
        placed.add(name)
        return devices[name]

    # DEVICE ROWS
    rows = []
    for kind, well_net, names in ROWS:
        entries = []
        for item in names:
            if isinstance(item, tuple):
                _, first, second = item
                parts = {"A": device(first), "B": device(second)}
                pattern = "ABBA" * (pair_segments(parts["A"]) // 2)
                split = {letter: segments_fixed(parts[letter], pattern.count(letter)) for letter in "AB"}
                w, l = split["A"][0][1], split["A"][0][2]
                dummy = (kind, 2 * w / split["A"][0][3], l, 2)
                entries.append(("dummy", dummy, [well_net] * 4))
                for letter in pattern:
                    entries.append((parts[letter]["name"], split[letter].pop(), parts[letter]["nets"]))
                entries.append(("dummy", dummy, [well_net] * 4))
            else:
                part = device(item)
                for segment in segments(drawing, part):
                    entries.append((item, segment, part["nets"]))

        row, width, since_tap = None, 0.0, TAP_EVERY
        for name, (seg_kind, w, l, ng), nets in entries:
            mos = Mos(drawing, seg_kind, w, l, ng)
            if row is None or width + mos.width > ROW_WIDTH:
                if row is not None:
                    row.add_tap()
                row = Row(drawing, kind, well_net)
                rows.append(row)
                width, since_tap = 0.0, TAP_EVERY
            if since_tap + mos.width > TAP_EVERY:
                row.add_tap()
                width += SLOT_MIN + SLOT_GAP
                since_tap = 0.0
            row.add_mos(name, seg_kind, w, l, ng, nets)
            row.max_finger = max(row.max_finger, mos.finger)
            width += max(mos.width, SLOT_MIN) + SLOT_GAP
            since_tap += mos.width + SLOT_GAP
        row.add_tap()

    mos_devices = {n for n, d in devices.items() if d["model"].startswith("sg13_lv_")}
    missing = sorted(mos_devices - placed)
    if missing:
        sys.exit("error: the layout plan places no " + ", ".join(missing))

    # NETS AND TRUNKS
    # The inner trunks (TRUNKS and the array's other nets) run between the array and the rows. Every
    # other trunk is placed right of the rows, so its tracks never cross the sensitive ones.
    units = cap_units(devices)
    array_nets = {net for line in units for unit in line for net in unit[:2]}
    nets = list(ports)
    for d in devices.values():
        for net in d["nets"]:
            if net not in nets:
                nets.append(net)
    nets = [net for net in nets if net not in SENSITIVE] + [net for net in SENSITIVE if net in nets]
    with_trunk = [net for net in nets if trunked is None or net in trunked]
    inner = [net for net in TRUNKS if net in with_trunk] + \
        [net for net in with_trunk if net in array_nets and net not in TRUNKS]
    outer = [net for net in with_trunk if net not in inner]
    trunk_x = dict(zip(inner, spaced(inner, 0.5, PITCH)))
    x0 = max(trunk_x.values()) + 2.0
    drawing.tracks = []     # (net, y, x from, x to, channel)

    def channel(top, wanted):
        order = [net for net in nets if net in wanted]
        ys = dict(zip(order, spaced(order, top - WIRE / 2, -PITCH)))
        index = len({track[4] for track in drawing.tracks})
        for net in order:
            xs = wanted[net]
            drawing.tracks.append((net, ys[net], min(xs), max(xs), index))
        return ys, min(ys.values()) - WIRE / 2

    # ROWS AND THEIR CHANNELS
    y = 0.0
    for row in rows:
        bottom = row.draw(x0, y)
        wanted = {}
        for net, x, _ in row.pins:
            wanted.setdefault(net, []).append(x)
        ys, y = channel(bottom - 0.5, wanted)
        for net, x, ytop in row.pins:
            drawing.via("via2", x, ytop)
            drawing.box("m3", x - STUB / 2, ytop + 0.2, x + STUB / 2, ys[net] - 0.2)
            drawing.via("via3", x, ys[net])
        y -= 0.8
    right = max(xb for _, _, _, xb, _ in drawing.tracks) + 2.0
    trunk_x.update(zip(outer, spaced(outer, right, PITCH)))
    device_channels = len({track[4] for track in drawing.tracks})

    # CAPACITOR ARRAY
    # The array stands left of the inner trunks, level with the rows. Rows alternate, so a channel
    # holds either top plates (TopMetal1 stubs) or bottom plates (Metal5 stubs) and the virtual
    # grounds never run beside the outputs.
    cap = drawing.pcell("cmim", {"w": "9.1u", "l": "9.1u"})
    columns = len(units[0])
    ux0 = -columns * UNIT_PITCH - 3.0
    handover = ux0 + columns * UNIT_PITCH + 1.0
    offset = {("top", "down"): 5.4, ("top", "up"): 1.6, ("bottom", "down"): 8.0, ("bottom", "up"): 6.8}
    y = 0.0
    above = None
    for k in range(len(units) + 1):
        plate = "top" if k % 2 == 0 else "bottom"
        side = 0 if plate == "top" else 1
        stubs = []
        if k > 0:
            stubs += [(units[k - 1][c][side], c, "down") for c in range(columns)]
        if k < len(units):
            stubs += [(units[k][c][side], c, "up") for c in range(columns)]
        wanted = {}
        for net, c, direction in stubs:
            wanted.setdefault(net, []).append(ux0 + c * UNIT_PITCH + offset[(plate, direction)])
        # TopMetal1 stubs keep 1.64 um from the plates of the next row and Metal5 stubs 0.3 um,
        # which sets the clearances between the tracks and the units.
        if above is None:
            top = y - 1.0
        else:
            top = above - (2.5 if plate == "top" else 1.2) + WIRE / 2
        ys, y = channel(top, wanted)
        below = min(ys.values()) - (11.6 if plate == "top" else 10.3)

        for net, c, direction in stubs:
            uy = above if direction == "down" else below
            x = ux0 + c * UNIT_PITCH + offset[(plate, direction)]
            ty = ys[net]
            if plate == "top":
                if direction == "down":
                    drawing.box("tm1", x - 1.0, uy + 0.6, x + 1.0, ty - 1.0)
                else:
                    drawing.box("tm1", x - 1.0, uy + 8.4, x + 1.0, ty + 1.0)
                drawing.square("topvia1", x, ty, 0.42)
                drawing.square("m5", x, ty, 0.8)
            elif direction == "down":
                drawing.box("m5", x - 0.3, uy, x + 0.3, ty - 0.3)
            else:
                drawing.box("m5", x - 0.3, uy + 9.1, x + 0.3, ty + 0.3)
            drawing.via("via4", x, ty)

        if k < len(units):
            for c in range(columns):
                drawing.place(cap, ux0 + c * UNIT_PITCH, below)
            above = below

    # TRACKS AND TRUNKS
    # Array tracks drop to Metal2 before the trunks, so they pass under the trunks and clear the
    # device tracks at the same height.
    spans = {}
    for net, ty, xa, xb, index in drawing.tracks:
        if net not in trunk_x:
            drawing.box("m4", xa - WIRE / 2, ty - WIRE / 2, xb + WIRE / 2, ty + WIRE / 2)
            continue
        tx = trunk_x[net]
        if index >= device_channels:
            drawing.box("m4", xa - WIRE / 2, ty - WIRE / 2, handover + WIRE / 2, ty + WIRE / 2)
            drawing.box("m3", handover - WIRE / 2, ty - WIRE / 2, handover + 0.5 + WIRE / 2, ty + WIRE / 2)
            drawing.via("via3", handover, ty)
            drawing.via("via2", handover + 0.5, ty)
            drawing.box("m2", handover + 0.5 - WIRE / 2, ty - WIRE / 2, tx + WIRE / 2, ty + WIRE / 2)
            drawing.via("via2", tx, ty)
        else:
            drawing.box("m4", min(xa, tx) - WIRE / 2, ty - WIRE / 2, max(xb, tx) + WIRE / 2, ty + WIRE / 2)
            drawing.via("via3", tx, ty)
        low, high = spans.get(net, (ty, ty))
        spans[net] = (min(low, ty), max(high, ty))
    for net, tx in trunk_x.items():
        low, high = spans.get(net, (-2.0, 0.0))
        drawing.box("m3", tx - WIRE / 2, low - WIRE / 2, tx + WIRE / 2, max(high, 0.0) + 1.0)
        if net in ports:
            drawing.box("m3_pin", tx - WIRE / 2, max(high, 0.0), tx + WIRE / 2, max(high, 0.0) + 1.0)
            drawing.top.shapes(drawing.layers["m3_text"]).insert(
                db.Text(net, db.Trans(dbu(tx), dbu(max(high, 0.0) + 0.5))))
    return drawing


def spaced(order, start, step):
    """Positions STEP apart, with an empty place on either side of a sensitive net."""
    positions, place, last_sensitive = [], start, False
    for index, net in enumerate(order):
        sensitive = net in SENSITIVE
        if index and (sensitive or last_sensitive):
            place += step
        positions.append(place)
        place += step
        last_sensitive = sensitive
    return positions


def pair_segments(device):
    ng = int(device["params"].get("ng", "1"))
    counts = [count for count in range(2, ng + 1, 2) if ng % count == 0]
    if not counts:
        sys.exit(f"error: {device['name']} has ng={ng}, which splits into no even number of segments")
    return min(counts, key=lambda count: (abs(count - PAIR_SEGMENTS), count))


def segments_fixed(device, count):
    kind = device["model"].split("_")[-1]
    w, l = length(device["params"]["w"]), length(device["params"]["l"])
    ng = int(device["params"].get("ng", "1"))
    if ng % count:
        sys.exit(f"error: {device['name']} has ng={ng}, which does not split into {count} segments")
    return [(kind, w / count, l, ng // count)] * count


if __name__ == "__main__":
    main()
