import math
import re
from dataclasses import dataclass

CARD = re.compile(r"^\s*(\d+)\s*:\s*([a-z]\S*)(.*)$", re.IGNORECASE)
VALUE = re.compile(r"^(@(\S+)\[(\w+)\]|i\((\S+)\))\s*=\s*(\S+)\s*$", re.IGNORECASE)
BEGIN = "operating point begin"
END = "operating point end"
CLOSURE = 0.01
KIT_DEVICE = re.compile(r"\.m?sky130_fd_pr__\w+$", re.IGNORECASE)
NODES = {"m": 4, "r": 2, "c": 2, "i": 2, "v": 2, "b": 2, "d": 2}
ALIASES = {"state_core": "state", "square_root": "input_root"}


class OperatingPointError(ValueError):
    pass


@dataclass(frozen=True)
class Element:
    name: str
    kind: str
    nodes: tuple
    polarity: str = ""  # n or p for MOS devices


# LISTING
def elements(listing):
    """Elements of the flattened circuit from ngspice's `listing e`."""
    found = []
    for line in listing.splitlines():
        match = CARD.match(line)
        if not match or match[1] == "1":  # card 1 is the title
            continue
        name = match[2].lower()
        kind = name[0]
        if kind in ".*+" or not kind.isalpha():
            continue
        words = match[3].split()
        count = NODES.get(kind)
        if count is None:
            found.append(Element(name, kind, tuple(word.lower() for word in words[:2])))
            continue
        if len(words) < count:
            raise OperatingPointError(f"listing line of {name} has {len(words)} nodes, not {count}")
        polarity = ""
        if kind == "m":
            device = name.rsplit(".", 1)[-1]
            polarity = "p" if "pfet" in device else "n" if "nfet" in device else ""
            if not polarity:
                raise OperatingPointError(f"{name} is no kit nfet or pfet, so its polarity is unknown")
        found.append(Element(name, kind, tuple(word.lower() for word in words[:count]), polarity))
    if not any(element.kind == "m" for element in found):
        raise OperatingPointError("the listing holds no MOS device")
    return found


# VALUES
def requests(devices, supply_elements):
    """Print lines for every MOS device's vds, vdsat and id, and every current into the supply net."""
    lines = ["set width=1000", f"echo {BEGIN}"]
    for device in devices:
        lines.append(f"print @{device.name}[vds] @{device.name}[vdsat] @{device.name}[id]")
    for element in supply_elements:
        if element.kind in "ib":
            lines.append(f"print @{element.name}[{'current' if element.kind == 'i' else 'i'}]")
        elif element.kind == "r":
            lines.append(f"print @{element.name}[i]")
        elif element.kind == "d":
            lines.append(f"print @{element.name}[id]")
        elif element.kind == "v":
            lines.append(f"print i({element.name})")
    lines.append(f"echo {END}")
    return "\n".join(lines)


def values(log, wanted):
    """Values printed between the markers, keyed (name, parameter); every line there must parse, and every wanted one must come once."""
    if log.count(BEGIN) != 1 or log.count(END) != 1 or log.index(BEGIN) > log.index(END):
        raise OperatingPointError("the operating point section is missing or repeated in the log")
    section = log[log.index(BEGIN) + len(BEGIN):log.index(END)]
    found = {}
    for line in section.splitlines():
        if not line.strip():
            continue
        match = VALUE.match(line.strip())
        if not match:
            raise OperatingPointError(f"unparsed line in the operating point: {line.strip()[:120]!r}")
        key = (match[2].lower(), match[3].lower()) if match[2] else (match[4].lower(), "i")
        try:
            number = float(match[5])
        except ValueError:
            raise OperatingPointError(f"{line.strip()[:120]!r} holds no number") from None
        if not math.isfinite(number):
            raise OperatingPointError(f"{key[0]} {key[1]} is not finite")
        if key in found:
            raise OperatingPointError(f"{key[0]} {key[1]} is printed twice")
        found[key] = number
    missing = [f"{name} {parameter}" for name, parameter in wanted if (name, parameter) not in found]
    if missing:
        raise OperatingPointError(f"no value for {len(missing)} of {len(wanted)}, first {missing[0]}")
    return found


def wanted(devices, supply_elements):
    keys = [(device.name, parameter) for device in devices for parameter in ("vds", "vdsat", "id")]
    for element in supply_elements:
        parameter = {"i": "current", "b": "i", "r": "i", "d": "id", "v": "i"}.get(element.kind)
        if parameter:
            keys.append((element.name, parameter))
    return keys


# HEADROOM
def short_name(name):
    return KIT_DEVICE.sub("", name.removeprefix("m."))


# A device is left out of the headroom figure by its role in the circuit, read from its connections, never by
# its name or its operating point, because an extracted core renumbers its devices and a device that collapsed
# into triode must still count. Capacitor switches are closed switches on a select net. A diode-connected device
# is saturated whenever it conducts, and the blocking diodes and the start-up feed are diodes that sit off by
# design. A start-up shunt (a device that diverts the feed around a diode into the node at its own gate) and a
# dummy with its drain on its source sit at a VDS near zero by design.
def roles(devices, select_nets):
    """Why each device is not held to saturation, by name; devices held to saturation are absent."""
    diodes = [device for device in devices if device.nodes[0] == device.nodes[1]]
    found = {}
    for device in devices:
        drain, gate, source, _ = device.nodes
        if gate in select_nets:
            found[device.name] = "capacitor switch"
        elif drain == source:
            found[device.name] = "shorted dummy"
        elif drain == gate:
            found[device.name] = "diode"
        elif any(diode.polarity == device.polarity and diode.nodes[0] == drain and diode.nodes[2] == gate for diode in diodes):
            found[device.name] = "start-up shunt"
    return found


def margins(devices, found, select_nets):
    """VDS - VDSAT of every device held to saturation, and the excluded ones by reason."""
    held, excluded = {}, {}
    left_out = roles(devices, select_nets)
    for device in devices:
        reason = left_out.get(device.name)
        if reason:
            excluded.setdefault(reason, []).append(device.name)
        else:
            held[device.name] = found[(device.name, "vds")] - found[(device.name, "vdsat")]
    return held, excluded


def worst(margins_by_device):
    """Device with the smallest margin; a tie goes to the first name in sorted order."""
    if not margins_by_device:
        raise OperatingPointError("no device is held to saturation")
    for name, margin in margins_by_device.items():
        if not isinstance(margin, (int, float)) or not math.isfinite(margin):
            raise OperatingPointError(f"{name} has no margin")
    return min(sorted(margins_by_device.items()), key=lambda item: item[1])


# SUPPLY CURRENT
def drawn(element, found, supply):
    """Current that an element draws from the supply net, in amperes."""
    nodes = element.nodes
    if element.kind == "m":
        # ngspice reports vds and id of a pfet with their signs turned, so id flows from source to drain.
        current = found[(element.name, "id")]
        drain, _, source, _ = nodes
        into_drain = current if element.polarity == "n" else -current
        return into_drain * (drain == supply) - into_drain * (source == supply)
    if element.kind == "c":
        return 0.0
    parameter = {"i": "current", "b": "i", "r": "i", "d": "id", "v": "i"}.get(element.kind)
    if parameter is None:
        raise OperatingPointError(f"{element.name} is on the supply, and its current cannot be read")
    current = found[(element.name, parameter)]
    return current * (nodes[0] == supply) - current * (nodes[1] == supply)


def block_of(name, dut, instances, controls):
    """Block label of an element: the cell of its instance under the filter, or the bench's control sources."""
    parts = name.split(".")
    if len(parts) >= 3 and parts[1] == dut:
        return instances.get(parts[2], "obetra")
    if len(parts) == 2 and parts[1] == dut:
        return "obetra"
    if name in controls:
        return "controls"
    return "bench"


def labels(instances):
    """Figure labels of the filter's instances: the cell name, numbered in netlist order where it repeats."""
    cells = list(instances.values())
    counters, result = {}, {}
    for instance, cell in instances.items():
        base = ALIASES.get(cell, cell)
        if cells.count(cell) > 1:
            counters[cell] = counters.get(cell, 0) + 1
            result[instance] = f"{base}{counters[cell]}"
        else:
            result[instance] = base
    return result


def supply_by_block(all_elements, found, supply, source, dut, instances, controls):
    """Supply current by block, the total from the supply source, and the relative closure error."""
    named = labels(instances)
    blocks = {}
    for element in all_elements:
        if element.name == source or supply not in element.nodes:
            continue
        block = block_of(element.name, dut, named, controls)
        blocks[block] = blocks.get(block, 0.0) + drawn(element, found, supply)
    total = -found[(source, "i")]
    if not total > 0:
        raise OperatingPointError(f"the supply delivers {total * 1e6:.4g} uA")
    error = (sum(blocks.values()) - total) / total
    return blocks, total, error


def on_supply(all_elements, supply, source):
    return [element for element in all_elements if supply in element.nodes and element.name != source and element.kind != "m"]


def top_instances(text, cell="obetra"):
    """Instance name and cell of each subcircuit call in one subcircuit of a SPICE file."""
    inside, found = False, {}
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            called = [word for word in words[1:] if "=" not in word]
            if not called:
                raise OperatingPointError(f"{words[0]} calls no cell")
            found[head] = called[-1].lower()
    if not found:
        raise OperatingPointError(f"no instances in subcircuit {cell}")
    return found
