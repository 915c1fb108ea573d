import math
import re
from dataclasses import dataclass, replace

CARD = re.compile(r"^\s*(\d+)\s*:\s*(\S+)(.*)$")
VALUE = re.compile(r"^(@(\S+)\[(\w+)\]|i\((\S+)\))\s*=\s*(\S+)\s*$", re.IGNORECASE)
BEGIN = "operating point begin"
END = "operating point end"
CLOSURE = 0.01  # supply by block against the source, relative
KIT_DEVICE = re.compile(r"\.m?sky130_fd_pr__\w+$", re.IGNORECASE)
NODES = {"m": 4, "r": 2, "c": 2, "i": 2, "v": 2, "d": 2}
CURRENTS = {"i": "current", "r": "i", "d": "id", "v": "i"}  # parameter that gives an element's current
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
    cards = [match for match in map(CARD.match, listing.splitlines()) if match]
    for match in cards[1:]:  # the first card is the title
        name = match[2].lower()
        kind = name[0]
        if not kind.isalpha():
            continue
        words = [word.lower() for word in match[3].split()]
        count = NODES.get(kind, 2)
        if len(words) < count:
            raise OperatingPointError(f"listing line of {name} has {len(words)} nodes, not {count}")
        polarity = ""
        if kind == "m":
            device = name.rsplit(".", 1)[-1]
            polarity = "p" if "pfet" in device else "n" if "nfet" in device else ""
            if not polarity:
                raise OperatingPointError(f"{name} is no kit nfet or pfet, so its polarity is unknown")
        found.append(Element(name, kind, tuple(words[:count]), polarity))
    if not any(element.kind == "m" for element in found):
        raise OperatingPointError("the listing holds no MOS device")
    return found


def on_supply(all_elements, supply, source):
    """Elements other than MOS devices and the source with a terminal on the supply net."""
    return [element for element in all_elements if supply in element.nodes and element.name != source and element.kind != "m"]


# VALUES
def requests(devices, supply_elements, gated=()):
    """ngspice lines that print every MOS device's vds, vdsat and id, the vgs and vth of the gated devices, and the
    current of every supply element."""
    lines = ["set width=1000", f"echo {BEGIN}"]
    for device in devices:
        lines.append(f"print @{device.name}[vds] @{device.name}[vdsat] @{device.name}[id]")
    for device in gated:
        lines.append(f"print @{device.name}[vgs] @{device.name}[vth]")
    for element in supply_elements:
        if element.kind == "v":
            lines.append(f"print i({element.name})")
        elif element.kind in CURRENTS:
            lines.append(f"print @{element.name}[{CURRENTS[element.kind]}]")
    lines.append(f"echo {END}")
    return "\n".join(lines)


def wanted(devices, supply_elements, gated=()):
    keys = [(device.name, parameter) for device in devices for parameter in ("vds", "vdsat", "id")]
    keys += [(device.name, parameter) for device in gated for parameter in ("vgs", "vth")]
    keys += [(element.name, CURRENTS[element.kind]) for element in supply_elements if element.kind in CURRENTS]
    return keys


def values(log, keys):
    """Values printed between the markers, by (name, parameter). Every line there must parse and every key must come once."""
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
    missing = [f"{name} {parameter}" for name, parameter in keys if (name, parameter) not in found]
    if missing:
        raise OperatingPointError(f"no value for {len(missing)} of {len(keys)}, first {missing[0]}")
    return found


# ORIENTATION
# Magic's extraction does not know drain from source, so an extracted device may be listed backwards. The
# terminal on a device's gate is its drain (a diode, even one that is reverse biased by design), and a terminal
# on its own body is its source (lvt devices sit in wells tied to their sources, others on a rail); otherwise
# the device is turned to conduct from drain to source, as ngspice's vds tells. ngspice's
# id already follows the direction of conduction, so only vds changes sign.
def orient(all_elements, found):
    """The elements with every MOS device's drain and source in the direction it conducts, and the values to match."""
    turned, values = [], dict(found)
    for element in all_elements:
        if element.kind != "m":
            turned.append(element)
            continue
        drain, gate, source, body = element.nodes
        if drain == source:
            backwards = False
        elif drain == gate or source == gate:
            backwards = source == gate
        elif source == body or drain == body:
            backwards = drain == body
        else:
            backwards = found[(element.name, "vds")] < 0
        if backwards:
            element = replace(element, nodes=(source, gate, drain, body))
            values[(element.name, "vds")] = -found[(element.name, "vds")]
        turned.append(element)
    return turned, values


# HEADROOM
def short_name(name):
    return KIT_DEVICE.sub("", name.removeprefix("m."))


def device_at(devices, path):
    """The one MOS device whose instance path, without the kit's model, is path (xdut.xs1.xgain.xm3)."""
    found = [device for device in devices if short_name(device.name) == path.lower()]
    if len(found) != 1:
        raise OperatingPointError(f"{len(found)} devices at {path}, not one")
    return found[0]


def overdrive(found, device):
    """vgs - vth of an nfet, or vth - vgs of a pfet, from the printed values."""
    try:
        vgs, vth = found[(device.name, "vgs")], found[(device.name, "vth")]
    except KeyError:
        raise OperatingPointError(f"no vgs and vth of {short_name(device.name)}") from None
    return vgs - vth if device.polarity == "n" else vth - vgs


# A device is left out of the headroom figure by its role, read from its connections. Neither its name nor its
# operating point may decide, because an extracted core renumbers its devices and a device that has collapsed
# into triode must still count. Capacitor switches are closed switches on a select net. A diode-connected device
# is saturated whenever it conducts, and the blocking diodes and the start-up feed are diodes that sit off by
# design. A start-up shunt (a device that takes the feed past a diode whose cathode drives the shunt's own gate)
# and a dummy with its drain on its source sit at a VDS near zero by design.
def roles(devices, select_nets):
    """Reason by name for each device that is not held to saturation."""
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
    """VDS - VDSAT of every device held to saturation, and the names left out by reason."""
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
    """Device with the smallest margin. A tie goes to the first name in sorted order."""
    if not margins_by_device:
        raise OperatingPointError("no device is held to saturation")
    for name, margin in margins_by_device.items():
        if isinstance(margin, bool) or not isinstance(margin, (int, float)) or not math.isfinite(margin):
            raise OperatingPointError(f"{name} has no margin")
    return min(sorted(margins_by_device.items()), key=lambda item: item[1])


# SUPPLY CURRENT
def drawn(element, found, supply):
    """Current that an element draws from the supply net, in amperes."""
    if element.kind == "m":
        # ngspice gives the id of a pfet with its sign turned, so it is positive from source to drain.
        current = found[(element.name, "id")]
        drain, _, source, _ = element.nodes
        into_drain = current if element.polarity == "n" else -current
        return into_drain * (drain == supply) - into_drain * (source == supply)
    if element.kind == "c":
        return 0.0
    if element.kind not in CURRENTS:
        raise OperatingPointError(f"{element.name} is on the supply, and its current cannot be read")
    current = found[(element.name, CURRENTS[element.kind])]
    return current * (element.nodes[0] == supply) - current * (element.nodes[1] == supply)


def labels(instances):
    """Figure label of each instance of the filter: its cell, numbered in netlist order where the cell repeats."""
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


def block_of(name, dut, named, controls):
    """Block label of an element: the instance of the filter that holds it, or the bench's control sources."""
    parts = name.split(".")
    if len(parts) >= 3 and parts[1] == dut:
        return named.get(parts[2], "obetra")
    if len(parts) == 2 and parts[1] == dut:
        return "obetra"
    if name in controls:
        return "controls"
    return "bench"


def supply_by_block(all_elements, found, supply, source, dut, instances, controls):
    """Supply current by block and the total that the source delivers, in amperes."""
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
    return blocks, total


def closure(blocks, total):
    """Relative error of the blocks' sum against the total, which must stay within CLOSURE."""
    error = (sum(blocks.values()) - total) / total
    if not abs(error) <= CLOSURE:
        raise OperatingPointError(f"the supply currents by block miss the source's {total * 1e6:.4g} uA by {error * 100:+.2f} %")
    return error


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
        elif head.startswith(".ends"):
            inside = False
        elif inside and head.startswith("x"):
            called = [word for word in words[1:] if "=" not in word]
            if not called:
                raise OperatingPointError(f"{words[0]} calls no cell")
            found[head] = called[-1].lower()
    if not found:
        raise OperatingPointError(f"no instances in subcircuit {cell}")
    return found
