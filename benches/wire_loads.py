import re
from pathlib import Path

# Wiring that a compact cluster layout adds to each loop node (architecture, second cut of the loops). It is
# an estimate for the benches, not a drawn result, so it goes in as plain C elements and not as the kit's
# capacitor. A cell with a layout carries its own extracted wiring and gets none of these.
WIRE_LOAD = 30e-15  # farads on each loop node

# Loop nodes of each cell, named as in its source under xschem/src. Ports are loaded on the net that they
# join at each instance.
LOOP_NODES = {
    "square_root": ("S", "N2", "N4", "B"),
    "square_root_gain": ("S", "N2", "N4", "B"),
    "square_root_loss": ("S", "N2", "N4", "B"),
    "squarer_divider": ("PU", "PED", "X", "IN", "N4", "DY"),
}

GROUNDS = {"0", "gnd"}


class WireLoadError(ValueError):
    pass


class Cell:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.instances = []  # (name, nodes, cell)
        self.nodes = set(ports)


# NETLIST READING
def cards(text):
    """Logical lines of a SPICE text, with continuations joined and comments, quoted expressions and braces removed."""
    joined = []
    for line in text.splitlines():
        line = re.split(r";|\$\s", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise WireLoadError(f"a continuation line opens the netlist: {line.strip()[:60]!r}")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    tidy = []
    for card in joined:
        card = re.sub(r"'[^']*'|\{[^}]*\}", "", card)
        tidy.append(re.sub(r"\s*=\s*", "=", card))
    return tidy


def definitions(paths):
    """Every subcircuit in the files, the first definition of a name winning as in ngspice, with .include followed."""
    found = {}
    for path in paths:
        read(Path(path), found, set())
    return found


def read(path, found, seen):
    if path.resolve() in seen:
        return
    seen.add(path.resolve())
    if not path.is_file():
        raise WireLoadError(f"no netlist {path}")
    current = None
    for card in cards(path.read_text(errors="replace")):
        head = card.split()[0].lower()
        if head in (".include", ".inc"):
            if len(card.split()) < 2:
                raise WireLoadError(f"{path}: .include names no file")
            read(path.parent / card.split()[1].strip('"'), found, seen)
            continue
        words = card.lower().split()
        if head == ".subckt":
            if current is not None:
                raise WireLoadError(f"{path}: .subckt {current.name} is not closed before another .subckt")
            if len(words) < 2:
                raise WireLoadError(f"{path}: .subckt with no name")
            ports = []
            for word in words[2:]:
                if word == "params:" or "=" in word:
                    break
                ports.append(word)
            current = Cell(words[1], ports)
        elif head.startswith(".ends"):
            if current is None:
                raise WireLoadError(f"{path}: .ends with no .subckt")
            found.setdefault(current.name, current)
            current = None
        elif current is not None and not head.startswith("."):
            positional = [word for word in words[1:] if "=" not in word and word != "params:"]
            current.nodes.update(positional)
            if head.startswith("x"):
                if not positional:
                    raise WireLoadError(f"{path}: {head} in {current.name} calls no cell")
                current.instances.append((head, positional[:-1], positional[-1]))
    if current is not None:
        raise WireLoadError(f"{path}: .subckt {current.name} has no .ends")


# HIERARCHY
def instance_card(card):
    words = [word for word in cards(card)[0].lower().split() if "=" not in word] if cards(card) else []
    if len(words) < 3 or not words[0].startswith("x"):
        raise WireLoadError(f"{card.strip()[:80]!r} is no subcircuit instance")
    return words[0], words[1:-1], words[-1]


def loop_nets(top, cells, table=LOOP_NODES, drawn=()):
    """Instance path, node and the net that it is on in the flattened deck, for every loop node under the top instance.

    A net that is a loop node of two cells (a port of both) comes once for each cell that lists it, because
    each cluster carries its own wiring on it."""
    table = {cell.lower(): tuple(node.lower() for node in nodes) for cell, nodes in table.items()}
    drawn = {cell.lower() for cell in drawn}
    for cell in table:
        if cell not in cells and cell not in drawn:
            raise WireLoadError(f"no definition of {cell} in the netlists")
        for node in table.get(cell, ()) if cell in cells else ():
            if node not in cells[cell].nodes:
                raise WireLoadError(f"{cell} has no node {node}: change the table of loop nodes")

    name, nodes, cell = instance_card(top)
    found = []
    walk(name, nodes, cell, cells, table, drawn, found, ())
    if not found:
        raise WireLoadError(f"no instance of {', '.join(table)} under {name}")
    return found


def walk(path, nodes, cell, cells, table, drawn, found, parents):
    if cell in drawn or cell not in cells:
        return
    if cell in parents:
        raise WireLoadError(f"{cell} instantiates itself")
    definition = cells[cell]
    if len(nodes) != len(definition.ports):
        raise WireLoadError(f"{path} gives {len(nodes)} nodes to {cell}, which has {len(definition.ports)} ports")
    joined = dict(zip(definition.ports, nodes))

    def net(node):
        return joined.get(node) or (node if node in GROUNDS else f"{path}.{node}")

    for node in table.get(cell, ()):
        if net(node) in GROUNDS:
            raise WireLoadError(f"loop node {node} of {path} is on ground")
        found.append((path, node, net(node)))
    for name, inner, called in definition.instances:
        walk(f"{path}.{name}", [net(node) for node in inner], called, cells, table, drawn, found, (*parents, cell))


# CAPACITORS
def capacitors(top, paths, table=LOOP_NODES, drawn=(), farads=WIRE_LOAD):
    """C lines that load every loop node under the top instance, one for each (instance, node) pair."""
    if not farads > 0:
        raise WireLoadError(f"a wire load must be positive, got {farads!r}")
    lines = []
    for path, node, net in loop_nets(top, definitions(paths), table, drawn):
        lines.append(f"cwire_{path.replace('.', '_')}_{node} {net} 0 {farads:.6g}")
    names = [line.split()[0] for line in lines]
    if len(set(names)) != len(names):
        raise WireLoadError("two wire loads have the same element name")
    return lines
