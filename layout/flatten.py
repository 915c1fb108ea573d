"""Flatten state_core for drawing: a flat schematic for LVS and a placement list for layout/state_core.tcl."""

import argparse
import re
import sys
from collections import Counter, defaultdict
from pathlib import Path

PINS = {"nfet_01v8": 4, "nfet_01v8_lvt": 4, "pfet_01v8_lvt": 4, "res_high_po_0p35": 3, "cap_mim_m3_1": 2}
KIT = "sky130_fd_pr__"
LVT_ROW_WIDTH = 230.0  # um, the row length that keeps the islands near the width of the capacitor array
PMOS_ROW_WIDTH = 150.0


class FlattenError(Exception):
    pass


# SPICE READING
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise FlattenError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def split_params(words):
    nets, params = [], {}
    text = " ".join(words)
    for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", text):
        params[key.lower()] = value
    for word in words:
        if "=" in word:
            break
        nets.append(word)
    return nets, params


def read_subckts(paths):
    subckts = {}
    for path in paths:
        current = None
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = {"ports": words[2:], "lines": []}
                subckts[words[1]] = current
            elif head == ".ends":
                current = None
            elif head.startswith("."):
                continue
            elif current is None:
                raise FlattenError(f"{path}: element outside a subcircuit: {line}")
            else:
                current["lines"].append(words)
    return subckts


def number(value, name):
    try:
        return float(value.strip("'"))
    except ValueError:
        raise FlattenError(f"{name}: parameter {value!r} is not a plain number") from None


def require_net(devices, pin, net, role):
    for device in devices:
        if device["nets"][pin] != net:
            raise FlattenError(f"{device['name']}: {role} on {device['nets'][pin]}, only {net} is drawn")


# FLATTENING
def flatten(subckts, top):
    if top not in subckts:
        raise FlattenError(f"no subcircuit {top} in the netlists")
    devices = []

    def walk(cell, prefix, mapping, depth):
        if depth > 10:
            raise FlattenError(f"hierarchy under {top} is too deep")
        for words in subckts[cell]["lines"]:
            name = words[0]
            if not name.lower().startswith("x"):
                raise FlattenError(f"{cell}: {name} is not a subcircuit instance (only kit devices are drawn)")
            nets, params = split_params(words[1:])
            model, nets = nets[-1], nets[:-1]
            nets = [mapping.get(net, prefix + net) for net in nets]
            full = prefix + name
            if model.startswith(KIT):
                kind = model[len(KIT):]
                if kind not in PINS:
                    raise FlattenError(f"{full}: no drawing rule for {model}")
                if len(nets) != PINS[kind]:
                    raise FlattenError(f"{full}: {model} takes {PINS[kind]} nets, got {len(nets)}")
                for key in ("m", "mult", "mf", "nf"):
                    if key in params and number(params[key], full) != 1:
                        raise FlattenError(f"{full}: {key}={params[key]} is not drawn, repeat the instance instead")
                device = {"name": full, "kind": kind, "nets": nets, "params": params, "words": words}
                device["w"] = number(params.get("w", "0.35" if kind.startswith("res") else "0"), full)
                device["l"] = number(params["l"], full)
                devices.append(device)
            elif model in subckts:
                ports = subckts[model]["ports"]
                if len(ports) != len(nets):
                    raise FlattenError(f"{full}: {model} has {len(ports)} ports, got {len(nets)} nets")
                walk(model, full + "_", dict(zip(ports, nets)), depth + 1)
            else:
                raise FlattenError(f"{full}: unknown subcircuit {model}")

    walk(top, "", {port: port for port in subckts[top]["ports"]}, 0)
    return subckts[top]["ports"], devices


def flat_netlist(top, ports, devices):
    lines = [f"* {top} flattened by layout/flatten.py for LVS (generated)", f".subckt {top} {' '.join(ports)}"]
    for device in devices:
        params = " ".join(f"{key.upper() if key in ('w', 'l') else key}={value}" for key, value in device["params"].items())
        lines.append(f"{device['name']} {' '.join(device['nets'])} {KIT}{device['kind']} {params}")
    lines += [".ends", ""]
    return "\n".join(lines)


# PLACEMENT RULES
def centroid_order(units, key):
    """Common-centroid order in one dimension: each key's units are split into mirrored halves."""
    groups = defaultdict(list)
    for unit in units:
        groups[key(unit)].append(unit)
    ordered = sorted(groups.values(), key=lambda group: (-len(group), group[0]["name"]))
    lefts = [group[: len(group) // 2] for group in ordered]
    rights = [group[len(group) // 2: 2 * (len(group) // 2)] for group in ordered]
    centre = [group[-1] for group in ordered if len(group) % 2]
    left, right = [], []
    for index in range(max((len(group) for group in lefts), default=0)):
        for group_left, group_right in zip(lefts, rights):
            if index < len(group_left):
                left.append(group_left[index])
                right.append(group_right[index])
    return left + centre + right[::-1]


def match_key(device):
    return (device["nets"][1], device["w"], device["l"])


def dummy(name, like, net):
    return {"name": name, "kind": like["kind"], "w": like["w"], "l": like["l"], "nets": [net] * 4}


def with_dummies(order, net, label):
    sizes = Counter((device["kind"], device["w"], device["l"]) for device in order)
    if len(order) < 2 or sizes.most_common(1)[0][1] < 2:
        return order
    return [dummy(f"dummy_{label}_left", order[0], net)] + order + [dummy(f"dummy_{label}_right", order[-1], net)]


def estimated_width(device):
    return device["l"] + 2.2 if device["kind"] != "cap_mim_m3_1" else device["w"] + 2.0


def pack(groups, limit):
    rows, row, width = [], [], 0.0
    for group in groups:
        size = sum(estimated_width(device) for device in group["devices"]) + 10.0
        if row and width + size > limit:
            rows.append(row)
            row, width = [], 0.0
        row.append(group)
        width += size
    return rows + [row] if row else rows


def placement(ports, devices):
    for supply in ("VDD", "VSS"):
        if supply not in ports:
            raise FlattenError(f"the top cell has no {supply} port")
    by_kind = defaultdict(list)
    for device in devices:
        by_kind[device["kind"]].append(device)

    # capacitor array: the units that share a top plate with the most units
    caps = by_kind.pop("cap_mim_m3_1", [])
    tops = Counter(device["nets"][0] for device in caps)
    array_top = tops.most_common(1)[0][0] if tops and tops.most_common(1)[0][1] > 1 else None
    units = [device for device in caps if device["nets"][0] == array_top]
    small = [device for device in caps if device["nets"][0] != array_top]
    if len({(device["w"], device["l"]) for device in units}) > 1:
        raise FlattenError("the capacitor units differ in size")

    # switches: nfets whose drain or source is a unit's own bottom plate
    plates = Counter(device["nets"][1] for device in units)
    own = {net for net, count in plates.items() if count == 1}
    switches, group_of = [], {}
    for device in by_kind["nfet_01v8"]:
        drain, gate, source, _ = device["nets"]
        plate = drain if drain in own else source if source in own else None
        if plate:
            switches.append(device)
            group_of[plate] = gate
    for net in plates:
        group_of.setdefault(net, "fixed:" + net)
    unplated = [net for net in own if net not in {d["nets"][0] for d in switches} | {d["nets"][2] for d in switches}]
    if unplated:
        raise FlattenError(f"bottom plates with no switch: {', '.join(sorted(unplated))}")

    array = []
    if units:
        count = len(units)
        rows = 3
        if count % rows:
            raise FlattenError(f"{count} capacitor units do not fill a 3-row array")
        columns = count // rows
        cells = [(r, c) for r in range(rows) for c in range(columns)]
        centre = ((rows - 1) / 2, (columns - 1) / 2)
        pairs, seen = [], set()
        for cell in sorted(cells, key=lambda rc: ((rc[0] - centre[0]) ** 2 + (rc[1] - centre[1]) ** 2, rc)):
            if cell in seen:
                continue
            mirror = (rows - 1 - cell[0], columns - 1 - cell[1])
            seen |= {cell, mirror}
            pairs.append((cell, mirror))
        groups = defaultdict(list)
        for device in units:
            groups[group_of[device["nets"][1]]].append(device)
        grid = {}
        for name in sorted(groups, key=lambda name: (len(groups[name]), name)):
            members = groups[name]
            if len(members) % 2:
                raise FlattenError(f"capacitor group {name} has an odd count ({len(members)}), no common centroid")
            for index in range(0, len(members), 2):
                first, second = pairs.pop(0)
                grid[first], grid[second] = members[index], members[index + 1]
        array = [[grid[(r, c)] for c in range(columns)] for r in range(rows)]
        order = {device["nets"][1]: index for index, device in enumerate(grid[cell] for cell in cells)}
        switches.sort(key=lambda device: order.get(device["nets"][0], order.get(device["nets"][2], 0)))

    # substrate devices: switches and passives first, the other nfets after
    others = [device for device in by_kind.pop("nfet_01v8", []) if device not in switches]
    require_net(switches + others, 3, "VSS", "nfet_01v8 body")
    resistors = by_kind.pop("res_high_po_0p35", [])
    require_net(resistors, 2, "VSS", "resistor body")
    require_net(small, 1, "VSS", "small capacitor bottom plate")

    pmos = by_kind.pop("pfet_01v8_lvt", [])
    require_net(pmos, 3, "VDD", "pfet body")

    # isolated p-wells, one for each source net of the body-on-source lvt devices
    islands = defaultdict(list)
    for device in by_kind.pop("nfet_01v8_lvt", []):
        drain, gate, source, body = device["nets"]
        if body != source:
            raise FlattenError(f"{device['name']}: nfet_01v8_lvt body on {body}, not on its source {source}")
        islands[source].append(device)
    if by_kind:
        raise FlattenError(f"no placement rule for {', '.join(by_kind)}")

    rows = []
    rows.append([{"well": "sub", "net": "VSS", "devices": switches + resistors + small}])
    rows.append([{"well": "sub", "net": "VSS", "devices": with_dummies(centroid_order(others, match_key), "VSS", "n")}])
    pmos_groups = []
    by_parent = defaultdict(list)
    for device in pmos:
        by_parent[device["name"].split("_")[0]].append(device)
    for parent in sorted(by_parent):
        pmos_groups.append({"well": "nwell", "net": "VDD", "devices": centroid_order(by_parent[parent], match_key)})
    for row in pack(pmos_groups, PMOS_ROW_WIDTH):
        devices_in_row = [device for group in row for device in group["devices"]]
        rows.append([{"well": "nwell", "net": "VDD", "devices": with_dummies(devices_in_row, "VDD", f"p{len(rows)}")}])
    island_groups = []
    for net in sorted(islands, key=lambda net: (-len(islands[net]), net)):
        order = centroid_order(islands[net], match_key)
        island_groups.append({"well": "dnw", "net": net, "devices": with_dummies(order, net, net)})
    rows += pack(island_groups, LVT_ROW_WIDTH)
    return array, rows


# TCL OUTPUT
def tcl_device(device):
    return "{" + " ".join([device["name"], device["kind"], f"{device['w']:g}", f"{device['l']:g}", *device["nets"]]) + "}"


def tcl_placement(ports, array, rows):
    lines = ["# Generated by layout/flatten.py from the state_core netlist; do not edit.", f"set core_ports {{{' '.join(ports)}}}"]
    lines.append("set core_array {")
    for row in array:
        lines.append("    {" + " ".join(tcl_device(device) for device in row) + "}")
    lines.append("}")
    lines.append("set core_rows {")
    for row in rows:
        lines.append("    {")
        for group in row:
            lines.append(f"        {{{group['well']} {group['net']} {{")
            for device in group["devices"]:
                lines.append("            " + tcl_device(device))
            lines.append("        }}")
        lines.append("    }")
    lines.append("}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", default="state_core")
    parser.add_argument("--netlist", nargs="+", required=True, help="SPICE files that hold the top cell and its leaves")
    parser.add_argument("--spice", required=True, help="flat schematic to write")
    parser.add_argument("--tcl", required=True, help="placement list to write")
    args = parser.parse_args(argv)
    try:
        for path in args.netlist:
            if not Path(path).is_file():
                raise FlattenError(f"missing netlist {path}")
        ports, devices = flatten(read_subckts(args.netlist), args.top)
        array, rows = placement(ports, devices)
    except FlattenError as error:
        print(f"flatten: {error}", file=sys.stderr)
        return 1
    Path(args.spice).parent.mkdir(parents=True, exist_ok=True)
    Path(args.spice).write_text(flat_netlist(args.top, ports, devices))
    Path(args.tcl).write_text(tcl_placement(ports, array, rows))
    drawn = sum(len(group["devices"]) for row in rows for group in row) + sum(len(row) for row in array)
    print(f"flatten: {len(devices)} devices of {args.top}, {drawn} drawn with dummies, {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
