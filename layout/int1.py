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
import numpy  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

import netlist  # noqa: E402

# LAYERS
LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0),
    "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "psd": (14, 0),
    "m3_text": (30, 25), "m3_pin": (30, 2),
}

# PLACEMENT
# Rows from top to bottom. A plain row holds its devices in the order given, wrapped at ROW_WIDTH.
# A matched row is centred on the supply trunks. Its groups are split into an even number of equal
# units, interleaved ABBA from the centre outwards (the first group nearest the centre) and mirrored
# about the centre, where the centre devices (bias diodes) stand. The units may differ by a finger
# where the count does not divide. A device with an odd finger count leaves one finger beside the
# centre devices, a pair's two side by side, which keeps their tracks to the trunks equal within a
# slot. A one-finger dummy closes each end.
ROWS = [
    {"kind": "nmos", "bulk": "vss", "devices": [
        "xrst.xrgp", "xrst.xrgn", "xrst.xrgq", "xrst.xrxn", "xbrp.xsv", "xbrn.xsv",
        "xcm.xjtpn", "xcm.xjtnn", "xcm.xjbp", "xcm.xjbn", "xbrp.xstop", "xbrn.xstop",
        "xcm.xrbp", "xcm.xrbn", "xcm.xrcpn", "xcm.xrcnn",
        "xbrp.xsinn", "xbrp.xdn", "xbrn.xsinn", "xbrn.xdn"]},
    {"kind": "pmos", "bulk": "vdd", "devices": [
        "xrst.xrxp", "xcm.xjtpp", "xcm.xjtnp", "xcm.xrcpp", "xcm.xrcnp",
        "xbrp.xsinp", "xbrp.xdp", "xbrn.xsinp", "xbrn.xdp"]},
    {"kind": "pmos", "bulk": "vdd", "ota": True, "least": 4,
     "groups": [("xota.xldp", "xota.xldn")], "centre": ["xota.xbpd"]},
    {"kind": "pmos", "bulk": "vdd", "ota": True,
     "groups": [("xota.xpcp", "xota.xpcn")]},
    {"kind": "nmos", "bulk": "vss", "ota": True,
     "groups": [("xota.xncp", "xota.xncn")], "centre": ["xota.xbpf"]},
    {"kind": "nmos", "bulk": "vss", "ota": True, "least": 4,
     "groups": [("xota.xskp", "xota.xskn"), ("xota.xscp", "xota.xscn")], "centre": ["xota.xbnd"]},
    {"kind": "pmos", "bulk": "xota.tail", "ota": True, "least": 4,
     "groups": [("xota.xinp", "xota.xinn")]},
    {"kind": "pmos", "bulk": "vdd", "ota": True,
     "groups": [("xota.xtail",)], "centre": ["xota.xbnf"]},
]

# Capacitor array. CI1 of the two sides (A, B) and the sampling capacitors (C, D) are each
# point-symmetric about the array centre, and the CMFB sense (E, F) and refresh (G, H) capacitors
# stand as point-symmetric pairs in its middle. A group is a capacitor or the capacitors of one
# instance, in netlist order.
CAP_MAP = [
    "ABABAB",
    "BCDCDA",
    "ABEGBA",
    "ABHFBA",
    "ADCDCB",
    "BABABA",
]
CAP_GROUPS = {
    "A": "xcip",
    "B": "xcin",
    "C": "xbrp.xcs",
    "D": "xbrn.xcs",
    "E": "xcm.xccp",
    "F": "xcm.xccn",
    "G": "xcm.xcrp",
    "H": "xcm.xcrn",
}
CAP_PAIRS = [("CI1", "A", "B"), ("Cs1", "C", "D"), ("CMFB sense", "E", "F"), ("CMFB refresh", "G", "H")]
DUMMY_NET = "vss"

# Nets whose capacitance slows settling, in the order of their tracks in a channel, so p and n sides
# stay far apart. They get an empty track on either side, and the virtual grounds also get a vss
# shield track beyond it on either side, which keeps the clock tracks off them.
SENSITIVE = ["xota.fp", "xota.sp", "x1p", "gp", "bp", "tp", "xcm.rtp", "xcm.rbp",
             "cmc", "xota.tail", "xcm.rbn", "xcm.rtn", "tn", "bn", "gn", "x1n", "xota.sn",
             "xota.fn"]
SHIELDED = ["gp", "gn"]

# Inner trunks, from the array towards the rows, mirrored about the vss shield between the halves
TRUNKS = ["cmc", "tp", "bp", "xcm.rtp", "xcm.rbp", "xota.sp", "xota.fp", "x1p", "gp", "vss",
          "gn", "x1n", "xota.fn", "xota.sn", "xcm.rbn", "xcm.rtn", "bn", "tn"]

# SIZES (um)
ROW_SEGMENT_MAX = 32.0      # longest segment of a plain row's device
UNIT_MAX = 20.0             # widest unit of a matched group
ROW_WIDTH = 156.0
SLOT_MIN = 1.9              # room for three stubs under a one-finger device
SLOT_GAP = 0.8
TAP_EVERY = 30.0            # full-height ties, so no finger is more than 16 um from one (LU.a 20 um)
WIRE = 0.4                  # metal 2 to 4 bars, tracks and trunks
STUB = 0.3                  # metal 3 stubs
PITCH = 0.9                 # tracks and trunks
S_BAR = -0.9                # source bar centre below the active
S_HALF = 0.6                # half height of the source bar
D_BAR = -2.6                # 0.9 um under the source bar, to cut their coupling
STRAP_TOP = 1.5             # supply strap over each row, from the source bar's bottom
TRUNK_WIDTH = 12.0          # TopMetal1 supply trunks
TRUNK_GAP = 2.0
RING = 1.0                  # substrate ring around the OTA
UNIT_GAP = 2.9              # between the array's units, 1.7 um between their Metal5 plates
DUMMY_RING = 1

# KIT FIGURES
# Sheet resistances and via resistances of the kit's typical interconnect stack
SHEET = {"m1": 0.110, "m2": 0.088, "m3": 0.088, "m4": 0.088, "m5": 0.088, "tm1": 0.018}
VIA = {"via1": 9.0, "via2": 9.0, "via3": 9.0, "via4": 9.0, "topvia1": 2.2}


def dbu(value_um):
    return int(round(value_um * 1000))


def grid(value_um):
    """Nearest point of the kit's 5 nm drawing grid, in database units."""
    return 5 * int(round(value_um * 200))


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("int1")
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYER.items()}
        self.pcells = {}
        self.tracks = []    # (net, y, x from, x to, channel)

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layers[layer]).insert(
            db.Box(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1))))

    def square(self, layer, x, y, size):
        x, y = grid(x) / 1000, grid(y) / 1000
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, name, x, y):
        self.square(name, x, y, 0.19)

    def via_column(self, name, x, y0, y1):
        """Vias of 0.19 um at 0.41 um pitch centred in the span y0..y1; returns their number."""
        count = max(1, int((y1 - y0 - 0.1 + 0.22) / 0.41))
        start = (y0 + y1) / 2 - (count - 1) * 0.41 / 2
        for index in range(count):
            self.via(name, x, start + index * 0.41)
        return count

    def via_array(self, name, x0, y0, x1, y1, size=0.19, space=0.29, margin=0.1):
        """Fills a box with an array of vias; returns their number."""
        pitch = size + space
        columns = max(1, int((x1 - x0 - 2 * margin - size) / pitch) + 1)
        rows = max(1, int((y1 - y0 - 2 * margin - size) / pitch) + 1)
        cx = (x0 + x1) / 2 - (columns - 1) * pitch / 2
        cy = (y0 + y1) / 2 - (rows - 1) * pitch / 2
        for i in range(columns):
            for j in range(rows):
                self.square(name, cx + i * pitch, cy + j * pitch, size)
        return columns * rows

    def pcell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                sys.exit(f"error: the kit gave no {kind} cell for {params}")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(grid(x), grid(y))))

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
        self.ng = ng
        if len(self.strips) != ng + 1 or len(self.gates) != ng:
            sys.exit(f"error: {kind} w={w} l={l} ng={ng} PCell has {len(self.strips)} strips "
                     f"and {len(self.gates)} gates")


def sizes(device):
    kind = device["model"].split("_")[-1]
    w, l = length(device["params"]["w"]), length(device["params"]["l"])
    return kind, w, l, int(device["params"].get("ng", "1"))


def segments(drawing, device):
    """Splits a long device into parallel segments of nearly equal fingers, which LVS merges back."""
    kind, w, l, ng = sizes(device)
    probe = Mos(drawing, kind, w / ng * 2, l, 2)
    pitch = probe.strips[1] - probe.strips[0]
    count = max(1, math.ceil((ng * pitch + 0.4) / ROW_SEGMENT_MAX))
    fingers = [ng // count + (1 if index < ng % count else 0) for index in range(count)]
    return [(kind, w / ng * n, l, n) for n in fingers]


def units(drawing, device, least):
    """Finger counts of the units of DEVICE in one half of a matched row, each unit under UNIT_MAX
    wide, two halves' count nearest LEAST and the units as equal as they can be; and the fingers left
    for the centre, one for an odd finger count."""
    kind, w, l, ng = sizes(device)
    half = ng // 2
    if not half:
        return [], ng

    def split(count):
        return [half // count + (1 if index < half % count else 0) for index in range(count)]

    def fits(count):
        fingers = max(split(count))
        return Mos(drawing, kind, w / ng * fingers, l, fingers).width <= UNIT_MAX

    fitting = [count for count in range(1, half + 1) if fits(count)] or [half]
    count = min(fitting, key=lambda count: (abs(2 * count - least), half % count != 0, count))
    return split(count), ng - 2 * half


# ROW OF DEVICES
class Item:
    """One slot of a row: a MOS unit, a dummy or a tie."""

    def __init__(self, kind, name=None, mos=None, nets=None, right=False):
        self.kind = kind            # "mos", "dummy" or "tap"
        self.name = name
        self.mos = mos
        self.nets = nets
        self.right = right          # stubs at the right end, for the mirrored half of a matched row
        self.x = None
        self.slot = SLOT_MIN if mos is None else max(mos.width, SLOT_MIN)

    def source(self, bulk):
        return self.nets[2] if self.kind == "mos" else bulk


class Row:
    def __init__(self, drawing, spec):
        self.drawing = drawing
        self.kind = spec["kind"]
        self.bulk = spec["bulk"]
        self.ota = spec.get("ota", False)
        self.matched = "groups" in spec
        self.items = []
        self.pins = []      # (net, stub x, stub top y, item)
        self.sources = []   # (device, x of a source strip, fingers it serves, strip's via1 count)
        self.stacks = []    # x of each stack from the source bar up to the strap

    @property
    def width(self):
        return sum(item.slot for item in self.items) + SLOT_GAP * (len(self.items) - 1)

    @property
    def finger(self):
        return max([item.mos.finger for item in self.items if item.mos is not None] + [1.0])

    def height(self):
        return max(self.finger + 0.57, 1.3)

    def draw(self, x, top):
        """Draws the row with its tallest gate bar under TOP; returns the y of its lowest shape."""
        d = self.drawing
        self.baseline = baseline = top - self.height()
        self.left = x
        for item in self.items:
            item.x = x
            x += item.slot + SLOT_GAP
        self.right = x - SLOT_GAP

        for index, item in enumerate(self.items):
            before = self.items[index - 1] if index else None
            if item.kind == "tap":
                self.draw_tap(item, baseline)
            else:
                self.draw_mos(item, baseline, before)

        # SOURCE BARS
        # Neighbours whose sources are on the row's bulk share one bar across the gap between them.
        for before, after in zip(self.items, self.items[1:]):
            if before.source(self.bulk) == after.source(self.bulk) == self.bulk:
                d.box("m2", before.x + before.slot - 0.1, baseline + S_BAR - S_HALF,
                      after.x + 0.1, baseline + S_BAR + S_HALF)

        # SUPPLY STRAP
        for x in self.stacks:
            y0, y1 = baseline + S_BAR - S_HALF, baseline + S_BAR + S_HALF
            d.box("m3", x - 0.15, y0, x + 0.15, y1)
            d.via_column("via2", x, y0, y1)
            d.via_column("via3", x, y0, y1)
        self.strap = (baseline + S_BAR - S_HALF, baseline + STRAP_TOP)
        d.box("m4", self.left, self.strap[0], self.right, self.strap[1])

        if self.kind == "pmos":
            d.box("nwell", self.left - 0.31, baseline - 0.31, self.right + 0.31, baseline + self.finger + 0.31)
        return baseline + D_BAR - WIRE / 2

    def draw_mos(self, item, baseline, before):
        d = self.drawing
        mos = item.mos
        ox, oy = item.x - mos.left, baseline
        d.place(mos.cell, ox, oy)
        dummy = item.kind == "dummy"
        drain, gate, source = (self.bulk,) * 3 if dummy else item.nets[:3]
        on_strap = source == self.bulk
        half = S_HALF if on_strap else WIRE / 2
        wf = mos.finger

        # Strips alternate source and drain from a source at the left. A dummy has every strip on
        # its source bar.
        stub_x = [] if dummy else self.stub_positions(item)
        if on_strap and source in ("vdd", "vss"):
            avoid = stub_x[1:]
        else:
            avoid = stub_x
        for index, strip in enumerate(mos.strips):
            cx = ox + strip
            if index % 2 == 0 or dummy:
                d.box("m1", cx - 0.08, oy + S_BAR, cx + 0.08, oy)
                d.box("m1", cx - 0.15, oy + S_BAR - half, cx + 0.15, oy + S_BAR + half)
                vias = d.via_column("via1", cx, oy + S_BAR - half, oy + S_BAR + half)
                if not dummy:
                    left = index > 0
                    right = index < len(mos.strips) - 1
                    self.sources.append((item.name, cx, int(left) + int(right), vias))
                if on_strap and all(abs(cx - x) > 0.6 for x in avoid + self.stacks[-1:]):
                    self.stacks.append(cx)
            else:
                d.box("m1", cx - 0.08, oy + D_BAR, cx + 0.08, oy)
                d.box("m1", cx - 0.15, oy + D_BAR - 0.2, cx + 0.15, oy + D_BAR + 0.2)
                d.via("via1", cx, oy + D_BAR)

        first, last = ox + mos.gates[0][0], ox + mos.gates[-1][1]
        centres = [ox + (g0 + g1) / 2 for g0, g1 in mos.gates]
        d.box("poly", min(first, centres[0] - 0.15), oy + wf + 0.18,
              max(last, centres[-1] + 0.15), oy + wf + 0.56)
        d.box("m1", centres[0] - 0.2, oy + wf + 0.22, centres[-1] + 0.2, oy + wf + 0.52)
        for cx in centres:
            d.square("cont", cx, oy + wf + 0.37, 0.16)
            d.via("via1", cx, oy + wf + 0.37)

        # BARS AND STUBS
        # Neighbouring units of one device share their bars and take stubs only once, which keeps
        # their nets out of the channel's long tracks.
        x, slot = item.x, item.slot
        joined = (before is not None and not dummy and before.kind == "mos" and before.name == item.name
                  and before.right == item.right)
        start = before.x + before.slot if joined else x
        d.box("m2", start, oy + S_BAR - half, x + slot, oy + S_BAR + half)
        if not dummy:
            d.box("m2", start, oy + D_BAR - WIRE / 2, x + slot, oy + D_BAR + WIRE / 2)
        d.box("m2", start, oy + wf + 0.37 - WIRE / 2, x + slot, oy + wf + 0.37 + WIRE / 2)
        if dummy:
            # gate bar down to the source bar on the outer side
            edge = x if not item.right else x + slot - WIRE
            d.box("m2", edge, oy + S_BAR, edge + WIRE, oy + wf + 0.37)
            return
        if joined and item.right:
            # the mirrored half keeps its stubs at the unit nearest the row's end
            self.pins = [pin for pin in self.pins if pin[3] is not before]
        elif joined:
            return
        # a source on a supply strap needs no stub
        if not (on_strap and source in ("vdd", "vss")):
            self.pins.append((source, stub_x[0], oy + S_BAR, item))
        self.pins.append((gate, stub_x[1], oy + wf + 0.37, item))
        self.pins.append((drain, stub_x[2], oy + D_BAR, item))

    def stub_positions(self, item):
        if item.right:
            end = item.x + item.slot
            return [end - 0.25, end - 0.85, end - 1.45]
        return [item.x + 0.25, item.x + 0.85, item.x + 1.45]

    def draw_tap(self, item, baseline):
        d = self.drawing
        name = "ntap1" if self.kind == "pmos" else "ptap1"
        height = max(1.0, math.floor(self.finger * 100) / 100)
        cell = d.pcell(name, {"w": "1u", "l": size(height)})
        x = item.x + 0.45
        d.place(cell, x, baseline)
        cx = x + 0.5
        d.box("m1", cx - 0.15, baseline + S_BAR - S_HALF, cx + 0.15, baseline + 0.3)
        d.via_column("via1", cx, baseline + S_BAR - S_HALF, baseline + S_BAR + S_HALF)
        d.box("m2", item.x, baseline + S_BAR - S_HALF, item.x + item.slot, baseline + S_BAR + S_HALF)
        self.stacks.append(cx)


def build_rows(drawing, devices, source):
    placed = set()

    def device(name):
        if name not in devices:
            sys.exit(f"error: device {name} of the layout plan is not in {source}")
        if name in placed:
            sys.exit(f"error: device {name} stands twice in the layout plan")
        placed.add(name)
        return devices[name]

    rows = []
    for spec in ROWS:
        if "groups" in spec:
            rows.append(matched_row(drawing, spec, device))
        else:
            rows += plain_rows(drawing, spec, device)

    mos_devices = {n for n, d in devices.items() if d["model"].startswith("sg13_lv_")}
    missing = sorted(mos_devices - placed)
    if missing:
        sys.exit("error: the layout plan places no " + ", ".join(missing))
    return rows


def plain_rows(drawing, spec, device):
    rows, row, width, since_tap = [], None, 0.0, TAP_EVERY
    for name in spec["devices"]:
        part = device(name)
        for seg_kind, w, l, ng in segments(drawing, part):
            if seg_kind != spec["kind"]:
                sys.exit(f"error: {name} is {seg_kind} in a {spec['kind']} row")
            if part["nets"][3] != spec["bulk"]:
                sys.exit(f"error: {name} has its bulk on {part['nets'][3]}, not on the row's {spec['bulk']}")
            mos = Mos(drawing, seg_kind, w, l, ng)
            if row is None or width + mos.width > ROW_WIDTH:
                if row is not None:
                    row.items.append(Item("tap"))
                row = Row(drawing, spec)
                rows.append(row)
                width, since_tap = 0.0, TAP_EVERY
            if since_tap + max(mos.width, SLOT_MIN) > TAP_EVERY:
                row.items.append(Item("tap"))
                width += SLOT_MIN + SLOT_GAP
                since_tap = 0.0
            row.items.append(Item("mos", name, mos, part["nets"]))
            width += max(mos.width, SLOT_MIN) + SLOT_GAP
            since_tap += max(mos.width, SLOT_MIN) + SLOT_GAP
    row.items.append(Item("tap"))
    return rows


def matched_row(drawing, spec, device):
    row = Row(drawing, spec)
    row.groups = []
    half = []           # the left half from the row's end towards the centre, before the dummy
    whole = []          # the odd finger of each device with an odd finger count
    for group in spec["groups"]:
        parts = [device(name) for name in group]
        for part in parts:
            if sizes(part)[0] != spec["kind"] or part["nets"][3] != spec["bulk"]:
                sys.exit(f"error: {part['name']} does not fit a {spec['kind']} row on {spec['bulk']}")
        if len(parts) == 2 and sizes(parts[0]) != sizes(parts[1]):
            sys.exit(f"error: {parts[0]['name']} and {parts[1]['name']} differ in size, so they can't interleave")
        kind, w, l, ng = sizes(parts[0])
        split, odd = units(drawing, parts[0], spec.get("least", 2))
        row.groups.append([part["name"] for part in parts])
        for part in parts:
            if odd:
                whole.append((part, Mos(drawing, kind, w / ng * odd, l, odd)))
        if not split:
            continue
        count = len(split)
        if len(parts) == 2:
            pattern = ("ABBA" * count)[:2 * count]
        else:
            pattern = "A" * count
        letters = {"A": parts[0], "B": parts[-1]}
        taken = {"A": 0, "B": 0}
        placed = []
        for letter in pattern:
            fingers = split[taken[letter]]
            taken[letter] += 1
            placed.append((letters[letter], letters[letter], Mos(drawing, kind, w / ng * fingers, l, fingers)))
        half = placed + half

    centre = []
    for name in spec.get("centre", []):
        part = device(name)
        if sizes(part)[0] != spec["kind"] or part["nets"][3] != spec["bulk"]:
            sys.exit(f"error: {name} does not fit a {spec['kind']} row on {spec['bulk']}")
        for segment in segments(drawing, part):
            centre.append((part, Mos(drawing, *segment)))
        row.groups.append([name])
    centre += whole

    # DUMMIES AND TIES
    end = half[0][2] if half else centre[0][1]
    dummy = Mos(drawing, spec["kind"], end.finger, sizes(half[0][0] if half else centre[0][0])[2], 1)
    left = [Item("tap"), Item("dummy", "dummy", dummy)]
    partner = {}
    since_tap = 0.0
    for part, mirror, mos in half:
        if since_tap + max(mos.width, SLOT_MIN) > TAP_EVERY:
            left.append(Item("tap"))
            since_tap = 0.0
        left.append(Item("mos", part["name"], mos, part["nets"]))
        partner[id(left[-1])] = mirror
        since_tap += max(mos.width, SLOT_MIN) + SLOT_GAP
    middle = [Item("tap")]
    for part, mos in centre:
        middle.append(Item("mos", part["name"], mos, part["nets"]))
    if centre:
        middle.append(Item("tap"))
    right = []
    for item in reversed(left):
        mirror = partner.get(id(item))
        if mirror is None:
            right.append(Item(item.kind, item.name, item.mos, item.nets, right=True))
        else:
            right.append(Item(item.kind, mirror["name"], item.mos, mirror["nets"], right=True))
    row.items = left + middle + right
    return row


# SUPPLY DROP
class Network:
    """Resistor network of the supply straps, solved for the drop at every source strip."""

    def __init__(self):
        self.nodes = {}
        self.resistors = []
        self.loads = {}

    def node(self, key):
        return self.nodes.setdefault(key, len(self.nodes))

    def resistor(self, a, b, ohms):
        self.resistors.append((self.node(a), self.node(b), max(ohms, 1e-6)))

    def load(self, key, amps):
        index = self.node(key)
        self.loads[index] = self.loads.get(index, 0.0) + amps

    def solve(self, ground):
        size_n = len(self.nodes)
        matrix = numpy.zeros((size_n, size_n))
        rhs = numpy.zeros(size_n)
        for a, b, ohms in self.resistors:
            g = 1.0 / ohms
            matrix[a, a] += g
            matrix[b, b] += g
            matrix[a, b] -= g
            matrix[b, a] -= g
        for index, amps in self.loads.items():
            rhs[index] -= amps
        g0 = self.node(ground)
        matrix[g0, :] = 0.0
        matrix[g0, g0] = 1.0
        rhs[g0] = 0.0
        return numpy.linalg.solve(matrix, rhs)


def supply_drops(rows, trunks, devices, pin_y):
    """Drop from each supply pin to the source strips of every OTA1 device with a supply source."""
    results = {}
    for net in ("vdd", "vss"):
        x0, x1 = trunks[net]
        network = Network()
        crossings = []
        for index, row in enumerate(rows):
            if row.bulk != net:
                continue
            y0, y1 = row.strap
            crossings.append(((y0 + y1) / 2, index))
            feed = (index, "m4", (x0 + x1) / 2)
            network.resistor(("tm1", (y0 + y1) / 2), feed, VIA["topvia1"] / row.feed[0] + VIA["via4"] / row.feed[1])
            points = sorted(set(row.stacks) | {(x0 + x1) / 2})
            for a, b in zip(points, points[1:]):
                network.resistor((index, "m4", a), (index, "m4", b), SHEET["m4"] * (b - a) / (y1 - y0))
            bar = sorted(set(row.stacks) | {x for _, x, _, _ in row.sources})
            joined = row.bars
            for a, b in zip(bar, bar[1:]):
                if any(lo <= a and b <= hi for lo, hi in joined):
                    network.resistor((index, "m2", a), (index, "m2", b), SHEET["m2"] * (b - a) / (2 * S_HALF))
            for x in row.stacks:
                network.resistor((index, "m4", x), (index, "m2", x), 2 * VIA["via2"] / 3)
            for name, x, fingers, vias in row.sources:
                if devices[name]["nets"][2] != net or not fingers or not name.startswith("xota."):
                    continue
                if "current" not in devices[name]:
                    sys.exit(f"error: no current is given for {name}, whose source is on {net}")
                ng = int(devices[name]["params"].get("ng", "1"))
                network.resistor((index, "m2", x), (index, "strip", x), VIA["via1"] / vias
                                 + SHEET["m1"] * (-S_BAR - S_HALF) / 0.16)
                network.load((index, "strip", x), devices[name]["current"] * fingers / ng)
        levels = sorted({y for y, _ in crossings} | {pin_y})
        for a, b in zip(levels, levels[1:]):
            network.resistor(("tm1", a), ("tm1", b), SHEET["tm1"] * (b - a) / (x1 - x0))
        voltage = network.solve(("tm1", pin_y))
        for key, index in network.nodes.items():
            if key[1] != "strip":
                continue
            for name, x, _, _ in rows[key[0]].sources:
                if x == key[2] and devices[name]["nets"][2] == net and "current" in devices[name]:
                    drop = abs(voltage[index]) * 1e3
                    results.setdefault(name, []).append(drop)
    return results


# CAPACITOR ARRAY
def cap_units(devices):
    """Grid of (top net, bottom net, name, letter) with a ring of dummies, each CAP_MAP letter taking a unit."""
    caps = [n for n, d in devices.items() if d["model"] == "cap_cmim"]
    taken = {}
    for letter, group in CAP_GROUPS.items():
        taken[letter] = [n for n in caps if n == group or n.startswith(group + ".")]
        if not taken[letter]:
            sys.exit(f"error: the netlist has no capacitor {group} for array group {letter}")
    rows = len(CAP_MAP) + 2 * DUMMY_RING
    columns = len(CAP_MAP[0]) + 2 * DUMMY_RING
    grid = [[(DUMMY_NET, DUMMY_NET, None, None)] * columns for _ in range(rows)]
    for r, line in enumerate(CAP_MAP):
        for c, letter in enumerate(line):
            if not taken.get(letter):
                sys.exit(f"error: the array map has more {letter} units than group {letter} holds")
            name = taken[letter].pop(0)
            nets = devices[name]["nets"]
            grid[r + DUMMY_RING][c + DUMMY_RING] = (nets[0], nets[1], name, letter)
    left = [name for names in taken.values() for name in names]
    if left:
        sys.exit("error: the array map leaves out " + ", ".join(left))
    sizes_seen = {(devices[n]["params"]["w"], devices[n]["params"]["l"]) for n in caps}
    if len(sizes_seen) != 1:
        sys.exit("error: the array's capacitors differ in size: " + ", ".join(map(str, sizes_seen)))
    return grid, sizes_seen.pop()


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: int1.py NETLIST CURRENTS OUT.gds")
    source, currents, target = sys.argv[1:]
    subcircuits = netlist.read_subcircuits(source)
    devices = {d["name"]: d for d in netlist.flatten(subcircuits, "int1")}
    ports = subcircuits["int1"]["ports"]
    for name, amps in read_currents(currents).items():
        if name not in devices:
            sys.exit(f"error: {currents} gives a current for {name}, which {source} lacks")
        devices[name]["current"] = amps

    # A net that stays in one channel needs no trunk, so the first pass only finds those nets.
    first = draw(source, devices, ports, None)
    channels = {}
    for net, _, _, _, index in first.tracks:
        channels.setdefault(net, set()).add(index)
    trunked = set(ports) | {net for net, found in channels.items() if len(found) > 1}
    drawing = draw(source, devices, ports, trunked)

    drawing.layout.write(target)
    report(drawing, devices)
    box = drawing.top.bbox()
    print(f"int1: {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um, "
          f"{box.width() * box.height() / 1e6:.0f} um2")


def read_currents(path):
    """Device currents (A) from lines of a name and microamperes."""
    currents = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) != 2:
                sys.exit(f"error: unread line in {path}: {line.rstrip()}")
            currents[fields[0]] = float(fields[1]) * 1e-6
    return currents


def report(drawing, devices):
    # CENTROIDS
    for row in drawing.rows:
        if not row.matched:
            continue
        centre = (row.left + row.right) / 2
        for group in row.groups:
            parts = []
            for name in group:
                weights = [(item.x + item.slot / 2, item.mos.ng) for item in row.items if item.name == name]
                total = sum(w for _, w in weights)
                parts.append(f"{name} {sum(x * w for x, w in weights) / total - centre:+.3f}")
            print("centroid (um from the row centre): " + ", ".join(parts))
    for label, first, second in CAP_PAIRS:
        parts = []
        for letter in (first, second):
            spots = drawing.cap_spots[letter]
            cx = sum(x for x, _ in spots) / len(spots) - drawing.array_centre[0]
            cy = sum(y for _, y in spots) / len(spots) - drawing.array_centre[1]
            parts.append(f"{letter} ({cx:+.3f}, {cy:+.3f})")
        print(f"centroid (um from the array centre): {label} " + ", ".join(parts))

    # SUPPLY DROP
    for name, drops in sorted(drawing.drops.items()):
        print(f"supply drop: {name} on {devices[name]['nets'][2]} at most {max(drops):.3f} mV, "
              f"least {min(drops):.3f} mV ({devices[name]['current'] * 1e6:.0f} uA)")


def draw(source, devices, ports, trunked):
    drawing = Drawing()
    rows = build_rows(drawing, devices, source)
    drawing.rows = rows

    # NETS AND TRUNKS
    # The inner trunks (TRUNKS and the array's other nets) run between the array and the rows. Every
    # other trunk is placed right of the rows, so its tracks never cross the sensitive ones. The
    # supplies reach the rows by their own trunks, on TopMetal1.
    units_grid, (cap_w, cap_l) = cap_units(devices)
    array_nets = {net for line in units_grid for unit in line for net in unit[:2]}
    nets = list(ports)
    for d in devices.values():
        for net in d["nets"]:
            if net not in nets:
                nets.append(net)
    nets = [net for net in nets if net not in SENSITIVE] + [net for net in SENSITIVE if net in nets]
    with_trunk = [net for net in nets if (trunked is None or net in trunked or net == "vss") and net != "vdd"]
    inner = [net for net in TRUNKS if net in with_trunk] + \
        [net for net in with_trunk if net in array_nets and net not in TRUNKS]
    outer = [net for net in with_trunk if net not in inner]
    trunk_x = dict(zip(inner, spaced(inner, 0.5, PITCH)))
    x0 = max(trunk_x.values()) + 2.0 + RING + 1.0

    def channel(top, wanted):
        """Tracks under TOP for WANTED (net to pin xs), with shields beside the virtual grounds."""
        order = []
        for net in nets:
            if net not in wanted:
                continue
            if net in SHIELDED:
                order += [("shield", net), net, ("shield", net)]
            else:
                order.append(net)
        ys = spaced(order, top - WIRE / 2, -PITCH)
        index = len({track[4] for track in drawing.tracks})
        found = {}
        for entry, y in zip(order, ys):
            if isinstance(entry, tuple):
                xs = wanted[entry[1]]
                drawing.tracks.append(("vss", y, min(xs), max(xs), index))
            else:
                xs = wanted[entry]
                drawing.tracks.append((entry, y, min(xs), max(xs), index))
                found[entry] = y
        return found, min(ys) - WIRE / 2

    # ROWS AND THEIR CHANNELS
    # Matched rows are centred between the two supply trunks, and the OTA's rows stand inside a
    # substrate ring.
    widest = max(row.width for row in rows if row.matched)
    centre_x = x0 + widest / 2 + 2.0
    trunks = {"vss": (centre_x - TRUNK_GAP / 2 - TRUNK_WIDTH, centre_x - TRUNK_GAP / 2),
              "vdd": (centre_x + TRUNK_GAP / 2, centre_x + TRUNK_GAP / 2 + TRUNK_WIDTH)}
    drawing.trunks = trunks
    y = 0.0
    ring_top = ring_bottom = None
    for row in rows:
        if row.ota and ring_top is None:
            ring_top = y - 1.0
            y = ring_top - RING - 1.5
        left = centre_x - row.width / 2 if row.matched else x0 + 2.0
        bottom = row.draw(left, y)
        wanted = {}
        for net, x, _, _ in row.pins:
            wanted.setdefault(net, []).append(x)
        ys, y = channel(bottom - 0.5, wanted) if wanted else ({}, bottom - 0.5)
        for net, x, ytop, _ in row.pins:
            drawing.via("via2", x, ytop)
            drawing.box("m3", x - STUB / 2, ytop + 0.2, x + STUB / 2, ys[net] - 0.2)
            drawing.via("via3", x, ys[net])
        y -= 0.8
        if row.ota:
            ring_bottom = y - 0.5
    strap_right = max(max(row.right for row in rows), trunks["vdd"][1]) + 0.5
    right = max([xb for _, _, _, xb, _ in drawing.tracks] + [strap_right]) + 2.0 + RING + 1.0
    trunk_x.update(zip(outer, spaced(outer, right, PITCH)))
    device_channels = len({track[4] for track in drawing.tracks})

    # SUPPLY TRUNKS
    # Each row's strap reaches both trunks, and only its own supply's trunk takes it down.
    pin_y = 6.0
    for row in rows:
        row.bars = bar_spans(row)
        y0, y1 = row.strap
        drawing.box("m4", min(row.left, trunks["vss"][0]), y0, max(row.right, trunks["vdd"][1]), y1)
        if row.bulk in trunks:
            tx0, tx1 = trunks[row.bulk]
            v4 = drawing.via_array("via4", tx0, y0, tx1, y1)
            drawing.box("m5", tx0, y0, tx1, y1)
            tv1 = drawing.via_array("topvia1", tx0 + 0.32, y0 + 0.32, tx1 - 0.32, y1 - 0.32,
                                    size=0.42, space=0.42, margin=0.1)
            row.feed = (tv1, v4)
    bottom_y = min([row.strap[0] for row in rows] + [ring_bottom - RING])
    for net, (tx0, tx1) in trunks.items():
        drawing.box("tm1", tx0, bottom_y - 0.5, tx1, pin_y + 2.0)
        drawing.box("m5", tx0, pin_y, tx1, pin_y + 2.0)
        drawing.via_array("topvia1", tx0 + 0.32, pin_y + 0.32, tx1 - 0.32, pin_y + 2.0 - 0.32,
                          size=0.42, space=0.42, margin=0.1)
        drawing.via_array("via4", tx0, pin_y, tx1, pin_y + 2.0)
        drawing.box("m4", tx0, pin_y, tx1, pin_y + 2.0)
        drawing.via_array("via3", tx0, pin_y, tx1, pin_y + 2.0)
        drawing.box("m3", tx0, pin_y, tx1, pin_y + 2.0)
        drawing.box("m3_pin", tx0, pin_y, tx1, pin_y + 2.0)
        drawing.top.shapes(drawing.layers["m3_text"]).insert(
            db.Text(net, db.Trans(dbu((tx0 + tx1) / 2), dbu(pin_y + 1.0))))
    drawing.drops = supply_drops(rows, trunks, devices, pin_y + 1.0)

    # SUBSTRATE RING
    ring_left, ring_right = x0 - RING - 1.0, right - RING - 1.0
    ptap = drawing.pcell("ptap1", {"w": size(ring_right - ring_left), "l": size(RING)})
    drawing.place(ptap, ring_left, ring_top - RING)
    drawing.place(ptap, ring_left, ring_bottom - RING)
    # The sides keep 0.3 um from the top and bottom pieces, whose contacts would otherwise come too
    # close at the corners. The ring's Metal1 bridges the gaps.
    side = drawing.pcell("ptap1", {"w": size(RING), "l": size(ring_top - ring_bottom - RING - 0.6)})
    drawing.place(side, ring_left, ring_bottom + 0.3)
    drawing.place(side, ring_right - RING, ring_bottom + 0.3)
    # Metal1 and pSD over the whole ring, since the pieces' own leave notches at the corners
    inset = 0.08
    for x0r, y0r, x1r, y1r in ((ring_left, ring_top - RING, ring_right, ring_top),
                               (ring_left, ring_bottom - RING, ring_right, ring_bottom),
                               (ring_left, ring_bottom - RING, ring_left + RING, ring_top),
                               (ring_right - RING, ring_bottom - RING, ring_right, ring_top)):
        drawing.box("m1", x0r + inset, y0r + inset, x1r - inset, y1r - inset)
        drawing.box("psd", x0r - 0.03, y0r - 0.03, x1r + 0.03, y1r + 0.03)
    tx0, tx1 = trunks["vss"]
    for ry in (ring_top - RING, ring_bottom - RING):
        y0, y1 = ry + 0.1, ry + RING - 0.1
        drawing.box("m1", tx0, y0, tx1, y1)
        for layer, via in (("m2", "via1"), ("m3", "via2"), ("m4", "via3"), ("m5", "via4")):
            drawing.via_array(via, tx0, y0, tx1, y1, margin=0.05)
            drawing.box(layer, tx0, y0, tx1, y1)
        drawing.via_array("topvia1", tx0 + 0.32, y0, tx1 - 0.32, y1, size=0.42, space=0.42, margin=0.1)

    # CAPACITOR ARRAY
    # The array stands left of the inner trunks, level with the rows. Rows alternate, so a channel
    # holds either top plates (TopMetal1 stubs) or bottom plates (Metal5 stubs) and the virtual
    # grounds never run beside the outputs. Channels of one kind take the height of the fullest, so
    # the array stays point-symmetric.
    unit = length(cap_w)
    cap = drawing.pcell("cmim", {"w": size(unit), "l": size(length(cap_l))})
    pitch = unit + UNIT_GAP
    scale = unit / 9.1
    columns = len(units_grid[0])
    ux0 = -columns * pitch - 3.0
    handover = ux0 + columns * pitch + 1.0
    offset = {("top", "down"): 5.4 * scale, ("top", "up"): 1.6 * scale,
              ("bottom", "down"): unit - 1.1, ("bottom", "up"): unit - 2.3}

    def stubs_of(k):
        plate = "top" if k % 2 == 0 else "bottom"
        side = 0 if plate == "top" else 1
        stubs = []
        if k > 0:
            stubs += [(units_grid[k - 1][c][side], c, "down") for c in range(columns)]
        if k < len(units_grid):
            stubs += [(units_grid[k][c][side], c, "up") for c in range(columns)]
        return plate, stubs

    def track_count(k):
        plate, stubs = stubs_of(k)
        wanted = {net for net, _, _ in stubs}
        order = []
        for net in nets:
            if net in wanted:
                order += [("shield", net), net, ("shield", net)] if net in SHIELDED else [net]
        ys = spaced(order, 0.0, -PITCH)
        return -min(ys)

    depth = {}
    for k in range(len(units_grid) + 1):
        plate = "top" if k % 2 == 0 else "bottom"
        depth[plate] = max(depth.get(plate, 0.0), track_count(k))

    y = 0.0
    above = None
    drawing.cap_spots = {letter: [] for letter in CAP_GROUPS}
    for k in range(len(units_grid) + 1):
        plate, stubs = stubs_of(k)
        wanted = {}
        for net, c, direction in stubs:
            wanted.setdefault(net, []).append(ux0 + c * pitch + offset[(plate, direction)])
        # TopMetal1 stubs keep 1.64 um from the plates of the next row and Metal5 stubs 0.3 um,
        # which sets the clearances between the tracks and the units.
        if above is None:
            top = y - 1.0
        else:
            top = above - (2.6 if plate == "top" else 1.2) + WIRE / 2
        ys, _ = channel(top, wanted)
        lowest = top - WIRE / 2 - depth[plate]
        below = lowest - (unit + 2.6 if plate == "top" else unit + 1.2)

        for net, c, direction in stubs:
            uy = above if direction == "down" else below
            x = ux0 + c * pitch + offset[(plate, direction)]
            ty = ys[net]
            if plate == "top":
                if direction == "down":
                    drawing.box("tm1", x - 1.0, uy + 0.6, x + 1.0, ty - 1.0)
                else:
                    drawing.box("tm1", x - 1.0, uy + unit - 0.7, x + 1.0, ty + 1.0)
                drawing.square("topvia1", x, ty, 0.42)
                drawing.square("m5", x, ty, 0.8)
            elif direction == "down":
                drawing.box("m5", x - 0.3, uy, x + 0.3, ty - 0.3)
            else:
                drawing.box("m5", x - 0.3, uy + unit, x + 0.3, ty + 0.3)
            drawing.via("via4", x, ty)

        if k < len(units_grid):
            for c in range(columns):
                drawing.place(cap, ux0 + c * pitch, below)
                letter = units_grid[k][c][3]
                if letter:
                    drawing.cap_spots[letter].append((ux0 + c * pitch + unit / 2, below + unit / 2))
            if k == DUMMY_RING:
                first_row = below
            if k == len(units_grid) - 1 - DUMMY_RING:
                last_row = below
            above = below
    drawing.array_centre = (ux0 + columns * pitch / 2 - UNIT_GAP / 2, (first_row + last_row) / 2 + unit / 2)

    # TRACKS AND TRUNKS
    # Array tracks drop to Metal2 before the trunks, so they pass under the trunks and clear the
    # device tracks at the same height.
    spans = {}
    for net, ty, xa, xb, index in drawing.tracks:
        if net == "vdd":
            # a device track reaches the vdd trunk through a via stack under it
            tx = sum(trunks["vdd"]) / 2
            drawing.box("m4", min(xa, tx) - WIRE / 2, ty - WIRE / 2, max(xb, tx) + WIRE / 2, ty + WIRE / 2)
            drawing.square("m5", tx, ty, 0.7)
            drawing.via("via4", tx, ty)
            drawing.square("topvia1", tx, ty, 0.42)
            continue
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
        if net == "vss":
            # the shield trunk joins the vss supply trunk above the rows
            drawing.box("m3", tx - WIRE / 2, low - WIRE / 2, tx + WIRE / 2, 4.0)
            drawing.via_array("via3", tx - WIRE / 2, 2.8, tx + WIRE / 2, 4.0, margin=0.05)
            drawing.box("m4", tx - WIRE / 2, 2.8, trunks["vss"][1], 4.0)
            tx0, tx1 = trunks["vss"]
            drawing.via_array("via4", tx0, 2.8, tx1, 4.0)
            drawing.box("m5", tx0, 2.8, tx1, 4.0)
            drawing.via_array("topvia1", tx0 + 0.32, 2.8, tx1 - 0.32, 4.0, size=0.42, space=0.42, margin=0.1)
            continue
        drawing.box("m3", tx - WIRE / 2, low - WIRE / 2, tx + WIRE / 2, max(high, 0.0) + 1.0)
        if net in ports:
            drawing.box("m3_pin", tx - WIRE / 2, max(high, 0.0), tx + WIRE / 2, max(high, 0.0) + 1.0)
            drawing.top.shapes(drawing.layers["m3_text"]).insert(
                db.Text(net, db.Trans(dbu(tx), dbu(max(high, 0.0) + 0.5))))
    return drawing


def bar_spans(row):
    """Spans of the row's source bars that are on its bulk and joined from slot to slot."""
    spans = []
    for item in row.items:
        if item.source(row.bulk) != row.bulk:
            continue
        lo, hi = item.x, item.x + item.slot
        if spans and abs(spans[-1][1] + SLOT_GAP - lo) < 1e-6:
            spans[-1] = (spans[-1][0], hi)
        else:
            spans.append((lo, hi))
    return spans


def spaced(order, start, step):
    """Positions STEP apart, with an empty place on either side of a sensitive net."""
    def sensitive(entry):
        return not isinstance(entry, tuple) and entry in SENSITIVE

    positions, place = [], start
    for index, entry in enumerate(order):
        if index:
            last = order[index - 1]
            if sensitive(entry) or sensitive(last):
                place += step
        positions.append(place)
        place += step
    return positions


if __name__ == "__main__":
    main()
