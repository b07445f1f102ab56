"""Flat netlist of a drawn cell with the fingers of each device joined.

ngspice fails the whole channel's operating point when every finger is a MOS of its
own, and converges with one instance of ng fingers for each drawn device.
"""

import re
import sys
from collections import OrderedDict

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
RESISTORS = {"rppd", "rsil", "rhigh"}
KIT_DEVICES = MOS_MODELS | RESISTORS | {"cap_cmim", "cap_rfcmim"}
JUNCTION_KEYS = ("as", "ad", "ps", "pd")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class ExtractionError(Exception):
    pass


def parse_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ExtractionError(f"not a number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def format_number(value, unit):
    return f"{value / SUFFIXES[unit]:.6g}{unit}"


def logical_lines(text, source):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractionError(f"{source}:{number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def read_netlist(text, source="netlist"):
    """Subcircuits of a hierarchical Magic netlist: name -> (ports, elements)."""
    subcircuits = OrderedDict()
    current = None
    for number, line in logical_lines(text, source):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None or len(tokens) < 2:
                raise ExtractionError(f"{source}:{number}: misplaced .subckt")
            current = tokens[1]
            subcircuits[current] = (tokens[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise ExtractionError(f"{source}:{number}: .ends outside a subcircuit")
            current = None
        elif keyword == ".end":
            continue
        elif current is None:
            raise ExtractionError(f"{source}:{number}: element outside a subcircuit: {line}")
        elif keyword[0] == "x":
            nodes = [token for token in tokens[1:] if "=" not in token]
            params = OrderedDict()
            for token in tokens[1:]:
                if "=" in token:
                    key, value = token.split("=", 1)
                    params[key.lower()] = value
            if len(nodes) < 2:
                raise ExtractionError(f"{source}:{number}: instance without nodes: {line}")
            subcircuits[current][1].append(("x", tokens[0], nodes[:-1], nodes[-1], params))
        elif keyword[0] == "c":
            if len(tokens) != 4:
                raise ExtractionError(f"{source}:{number}: capacitor needs two nodes and a value: {line}")
            subcircuits[current][1].append(("c", tokens[0], tokens[1:3], None, parse_number(tokens[3])))
        else:
            raise ExtractionError(f"{source}:{number}: unexpected element: {line}")
    if current is not None:
        raise ExtractionError(f"{source}: subcircuit {current} has no .ends")
    return subcircuits


def schematic_ports(text, cell, source="schematic"):
    for _, line in logical_lines(text, source):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
            return tokens[2:]
    raise ExtractionError(f"{source}: no subcircuit {cell}")


def flatten(subcircuits, top):
    """Kit devices and capacitors of the top cell, with hierarchical node names."""
    devices = []
    capacitors = []

    def expand(name, mapping, prefix, depth):
        if depth > 20:
            raise ExtractionError(f"subcircuit {name} nests too deep")
        ports, elements = subcircuits[name]

        def node(local):
            return mapping.get(local, prefix + local)

        for kind, element, nodes, model, value in elements:
            if kind == "c":
                capacitors.append((node(nodes[0]), node(nodes[1]), value))
            elif model in subcircuits:
                inner_ports = subcircuits[model][0]
                if len(inner_ports) != len(nodes):
                    raise ExtractionError(f"{element} gives {len(nodes)} nodes to {model}, which has {len(inner_ports)}")
                inner = dict(zip(inner_ports, (node(n) for n in nodes)))
                expand(model, inner, prefix + element[1:] + "/", depth + 1)
            elif model in KIT_DEVICES:
                devices.append((prefix, element, model, [node(n) for n in nodes], value))
            else:
                raise ExtractionError(f"{element} is an instance of {model}, which is neither a subcircuit nor a kit device")

    if top not in subcircuits:
        raise ExtractionError(f"no subcircuit {top} in the extraction")
    expand(top, {}, "", 0)
    return devices, capacitors


def join_fingers(devices):
    """One device for each drawn device's parallel fingers of equal size."""
    groups = OrderedDict()
    for prefix, element, model, nodes, params in devices:
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise ExtractionError(f"{prefix}{element}: a MOS needs four nodes")
            drain, gate, source, bulk = nodes
            key = (prefix, model, params.get("w"), params.get("l"), gate, bulk, frozenset((drain, source)))
        else:
            key = (prefix, element)
        groups.setdefault(key, []).append((prefix, element, model, nodes, params))

    joined = []
    for key, fingers in groups.items():
        prefix, element, model, nodes, params = fingers[0]
        if model not in MOS_MODELS:
            joined.append((prefix, element, model, nodes, dict(params)))
            continue
        drain = nodes[0]
        total = {"w": 0.0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0, "ng": 0}
        for _, _, _, finger_nodes, finger in fingers:
            for needed in ("w", "l") + JUNCTION_KEYS:
                if needed not in finger:
                    raise ExtractionError(f"{prefix}{element}: a finger has no {needed}")
            same = finger_nodes[0] == drain
            total["w"] += parse_number(finger["w"])
            total["ad"] += parse_number(finger["ad" if same else "as"])
            total["as"] += parse_number(finger["as" if same else "ad"])
            total["pd"] += parse_number(finger["pd" if same else "ps"])
            total["ps"] += parse_number(finger["ps" if same else "pd"])
            total["ng"] += parse_number(finger.get("ng", "1"))
        merged = OrderedDict()
        merged["w"] = format_number(total["w"], "u")
        merged["l"] = params["l"]
        merged["ng"] = f"{round(total['ng'])}"
        merged["ad"] = format_number(total["ad"], "p")
        merged["as"] = format_number(total["as"], "p")
        merged["pd"] = format_number(total["pd"], "u")
        merged["ps"] = format_number(total["ps"], "u")
        merged["pre_layout"] = "0"
        joined.append((prefix, element, model, nodes, merged))
    return joined


def resistor_bodies(devices, capacitors):
    """Ends of the resistor under each net that holds only capacitors."""
    terminals = {node for _, _, _, nodes, _ in devices for node in nodes}
    resistors = {prefix: nodes[:2] for prefix, _, model, nodes, _ in devices
                 if prefix and model in RESISTORS}
    bodies = {}
    for pair in capacitors:
        for node in pair[:2]:
            if node in terminals or node in bodies:
                continue
            owner = node.rsplit("/", 1)[0] + "/" if "/" in node else ""
            if owner not in resistors:
                raise ExtractionError(f"net {node} holds only capacitors and lies in no resistor")
            bodies[node] = resistors[owner]
    return bodies


def merge_capacitors(capacitors, bodies):
    """Parallel capacitors summed; a resistor body's capacitance split between its ends."""
    def spread(node):
        if node in bodies:
            return [(end, 0.5) for end in bodies[node]]
        return [(node, 1.0)]

    total = OrderedDict()
    for first, second, value in capacitors:
        for one, share_one in spread(first):
            for other, share_other in spread(second):
                if one == other:
                    continue
                key = tuple(sorted((one, other)))
                total[key] = total.get(key, 0.0) + value * share_one * share_other
    return total


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def write_netlist(cell, ports, devices, capacitors, gds):
    names = {}

    def net(name):
        clean = spice_name(name)
        if names.setdefault(clean, name) != name:
            raise ExtractionError(f"nets {names[clean]} and {name} both become {clean}")
        return clean

    found = {node for _, _, _, nodes, _ in devices for node in nodes}
    found.update(node for pair in capacitors for node in pair)
    for port in ports:
        if port not in found:
            raise ExtractionError(f"port {port} of {cell} has no net in the layout")

    lines = [f"* {cell}, extracted by Magic ({gds}) with the fingers of each drawn device joined",
             f".subckt {cell} " + " ".join(net(port) for port in ports)]
    used = set()
    for prefix, element, model, nodes, params in devices:
        base = spice_name(prefix[:-1] if prefix else element)
        name = base
        count = 1
        while name.lower() in used:
            name = f"{base}_{count}"
            count += 1
        used.add(name.lower())
        values = " ".join(f"{key}={value}" for key, value in params.items())
        lines.append(f"{name} " + " ".join(net(node) for node in nodes) + f" {model} {values}")
    for index, ((first, second), value) in enumerate(capacitors.items()):
        lines.append(f"Cwire{index} {net(first)} {net(second)} {format_number(value, 'f')}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def build(cell, hierarchy_text, schematic_text, gds="the layout"):
    subcircuits = read_netlist(hierarchy_text, "extraction")
    ports = schematic_ports(schematic_text, cell)
    devices, capacitors = flatten(subcircuits, cell)
    if not devices:
        raise ExtractionError(f"{cell} holds no device")
    bodies = resistor_bodies(devices, capacitors)
    return write_netlist(cell, ports, join_fingers(devices), merge_capacitors(capacitors, bodies), gds)


def main(argv):
    if len(argv) != 5:
        print("usage: python3 -m frontend.extraction CELL HIERARCHY.spice SCHEMATIC.spice OUT.spice", file=sys.stderr)
        return 2
    cell, hierarchy, schematic, output = argv[1:]
    try:
        with open(hierarchy) as handle:
            hierarchy_text = handle.read()
        with open(schematic) as handle:
            schematic_text = handle.read()
        text = build(cell, hierarchy_text, schematic_text, hierarchy)
    except (OSError, ExtractionError) as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 1
    with open(output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
