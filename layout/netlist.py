import re

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value(text):
    """Number of a SPICE value in metres or plain units ("9.1u" gives 9.1e-6)."""
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def read_lines(path):
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split(";", 1)[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line.strip())
    return lines


def read_subcircuits(path):
    subcircuits = {}
    current = None
    for line in read_lines(path):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = {"ports": tokens[2:], "instances": []}
            subcircuits[tokens[1]] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            split = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
            params = dict(token.split("=", 1) for token in tokens[split:])
            current["instances"].append({
                "name": tokens[0].lower(),
                "nodes": tokens[1:split - 1],
                "model": tokens[split - 1],
                "params": params,
            })
    return subcircuits


def flatten(subcircuits, top):
    """Leaf devices of TOP with hierarchical names (xota.xtail) and top-level net names."""
    devices = []

    def walk(name, prefix, netmap):
        for instance in subcircuits[name]["instances"]:
            full = prefix + instance["name"]
            nets = []
            for node in instance["nodes"]:
                nets.append(netmap.get(node, (prefix + node) if prefix else node))
            if instance["model"] in subcircuits:
                child = subcircuits[instance["model"]]
                walk(instance["model"], full + ".", dict(zip(child["ports"], nets)))
            else:
                devices.append({"name": full, "model": instance["model"], "nets": nets,
                                "params": instance["params"]})

    walk(top, "", {port: port for port in subcircuits[top]["ports"]})
    return devices
