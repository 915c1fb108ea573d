#!/usr/bin/env python3
"""Loop gain of one local loop by double injection, as a signoff command bench."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

TERMINALS = {"d": 1, "g": 2, "s": 3, "b": 4}  # token index on a MOS line of the kit
BREAK_NODE = "loop_in"
SWEEP = "ac dec 40 10k 1g"


class LoopError(RuntimeError):
    pass


# NETLIST
def logical_lines(text):
    """SPICE lines with their + continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subcircuits(text):
    """Each .subckt of the netlist by lower-case name, as (header, body lines). ngspice keeps the first definition of a name."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise LoopError(f"subckt {current[0]} has no .ends before the next .subckt")
            current = (words[1].lower(), line, [])
        elif keyword == ".ends":
            if current is None:
                raise LoopError(".ends with no .subckt")
            found.setdefault(current[0], (current[1], current[2]))
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise LoopError(f"subckt {current[0]} is not closed")
    return found


def instance_cell(line):
    """The subckt name of an X line: the last token that is not a parameter."""
    words = [word for word in line.split() if "=" not in word]
    return words[-1]


def find_line(lines, name):
    matches = [index for index, line in enumerate(lines) if line.split()[0].lower() == name.lower()]
    if len(matches) != 1:
        raise LoopError(f"{len(matches)} lines define {name}, expected one")
    return matches[0]


def open_loop(netlist, top_cell, path, terminal):
    """Copies of the cells along path with the device's terminal opened.

    Returns the subckt text, the name of the top copy, and the inner names (relative to the top
    instance) of the opened net, the device side of the break, and the two injection sources.
    """
    if terminal not in TERMINALS:
        raise LoopError(f"terminal {terminal!r} is not one of {', '.join(TERMINALS)}")
    if not path:
        raise LoopError("the path names no device")
    cells = subcircuits(netlist)
    cell = top_cell.lower()
    copies = []
    for depth, name in enumerate(path):
        if cell not in cells:
            raise LoopError(f"no subckt {cell} in the netlist")
        header, body = cells[cell]
        body = list(body)
        index = find_line(body, name)
        words = body[index].split()
        last = depth == len(path) - 1
        if last:
            position = TERMINALS[terminal]
            if len(words) <= position + 1:
                raise LoopError(f"{name} has no terminal {terminal}: {body[index]}")
            opened = words[position]
            words[position] = BREAK_NODE
            body[index] = " ".join(words)
            body += [f"vloop {opened} {BREAK_NODE} dc 0 ac 1", f"iloop 0 {opened} dc 0 ac 0"]
        else:
            child = instance_cell(body[index])
            words[len(words) - 1 - words[::-1].index(child)] = child + "__open"
            body[index] = " ".join(words)
        head = header.split()
        head[1] = head[1] + "__open"
        copies.append("\n".join([" ".join(head), *body, ".ends"]))
        if not last:
            cell = child.lower()
    prefix = ".".join(path[:-1]).lower()
    inner = (prefix + "." if prefix else "")
    names = {
        "out": inner + opened.lower(),
        "in": inner + BREAK_NODE,
        "vsource": inner + "vloop",
        "isource": inner + "iloop",
    }
    return "\n".join(copies), top_cell + "__open", names


# LOOP GAIN
def double_injection(v_out, v_in, i_break):
    """Loop gain from the voltage run (v_out, v_in at the two sides of the break) and the current run
    (i_break, the current through the 0 V source for 1 A injected into the output side)."""
    v_out, v_in, i_break = (numpy.asarray(array, dtype=complex) for array in (v_out, v_in, i_break))
    if not (v_out.shape == v_in.shape == i_break.shape) or v_out.size < 2:
        raise LoopError("the two runs do not give matching vectors")
    if not (numpy.isfinite(v_out).all() and numpy.isfinite(v_in).all() and numpy.isfinite(i_break).all()):
        raise LoopError("the runs hold values that are not finite")
    if (numpy.abs(v_in) == 0).any() or (numpy.abs(i_break) == 0).any():
        raise LoopError("a side of the break carries no signal")
    voltage = -v_out / v_in
    current = (1 - i_break) / i_break
    return (voltage * current - 1) / (voltage + current + 2)


def margins(frequency, loop):
    """DC loop gain in dB, and the crossover frequency and phase margin at every downward crossing of 0 dB."""
    frequency = numpy.asarray(frequency, dtype=float)
    loop = numpy.asarray(loop, dtype=complex)
    if frequency.shape != loop.shape or frequency.size < 3 or not (numpy.diff(frequency) > 0).all():
        raise LoopError("frequency must rise and match the loop gain")
    # A return ratio that starts in the third quadrant above 0 dB is either an ordinary loop past -90 degrees
    # or one with a right-half-plane pole in the opened circuit (a root's N2 has a negative conductance while
    # its sink's gate is held). The latter circles -1 once counter-clockwise, so either is stable if it
    # crosses 0 dB with margin, and the margin is read as for an ordinary loop. A start in the second
    # quadrant is positive feedback.
    third_quadrant = loop[0].imag < 0 and abs(loop[0]) > 1
    if loop[0].real <= 0 and not third_quadrant:
        raise LoopError(f"the loop gain at {frequency[0]:.3g} Hz is {loop[0]:.3g}: not negative feedback")
    magnitude = 20 * numpy.log10(numpy.abs(loop))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop)))
    crossings = []
    for index in numpy.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]:
        share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        log_f = math.log10(frequency[index]) + share * (math.log10(frequency[index + 1]) - math.log10(frequency[index]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        crossings.append((10**log_f, 180 + angle))
    if not crossings:
        raise LoopError(f"the loop gain never falls through 0 dB (from {magnitude[0]:.1f} dB to {magnitude[-1]:.1f} dB)")
    if magnitude[-1] >= 0:
        raise LoopError(f"the loop gain is still {magnitude[-1]:.1f} dB at {frequency[-1]:.3g} Hz")
    return magnitude[0], crossings


def worst(results):
    """The case with the least phase margin, from {case: (dc_db, crossings)}."""
    if not results:
        raise LoopError("no case ran")
    return min(results, key=lambda case: min(margin for _, margin in results[case][1]))


# DECK
def case_settings(text):
    name, colon, assignments = text.partition(":")
    if not colon or not re.fullmatch(r"\w+", name):
        raise LoopError(f"case {text!r} is not NAME:PARAM=VALUE,...")
    settings = {}
    for item in filter(None, assignments.split(",")):
        key, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"\w+", key) or not value:
            raise LoopError(f"case {text!r}: {item!r} is not PARAM=VALUE")
        settings[key] = value
    return name, settings


def split_deck(text):
    """Title, circuit lines and the deck's own control lines (without .control, .endc and .end)."""
    lines = text.splitlines()
    if not lines:
        raise LoopError("the deck is empty")
    circuit, control, inside = [], [], False
    for line in lines[1:]:
        keyword = line.strip().lower()
        if keyword == ".control":
            inside = True
        elif keyword == ".endc":
            inside = False
        elif keyword == ".end":
            break
        elif inside:
            control.append(line)
        else:
            circuit.append(line)
    return lines[0], circuit, control


def build(deck_text, netlist, header_path, netlist_path, path, terminal, settings, name):
    title, circuit, control = split_deck(deck_text)
    instance = path[0].lower()
    lines = [index for index, line in enumerate(circuit) if line.split() and line.split()[0].lower() == instance]
    if len(lines) != 1:
        raise LoopError(f"the deck instantiates {instance} {len(lines)} times, expected once")
    top_cell = instance_cell(circuit[lines[0]])
    copies, opened, names = open_loop(netlist, top_cell, path[1:], terminal)
    words = circuit[lines[0]].split()
    words[words.index(top_cell)] = opened
    circuit[lines[0]] = " ".join(words)

    full = {key: f"{instance}.{value}" for key, value in names.items()}
    measure = [
        f"save v({full['out']}) v({full['in']}) v.{full['vsource']}#branch",
        SWEEP,
        f"wrdata {name}_v.txt v({full['out']}) v({full['in']})",
        f"alter v.{full['vsource']} acmag=0",
        f"alter i.{full['isource']} acmag=1",
        SWEEP,
        f"wrdata {name}_i.txt i(v.{full['vsource']})",
    ]
    parameters = [f".param {key} = {value}" for key, value in settings.items()]
    return "\n".join([title, f'.include "{header_path}"', f'.include "{netlist_path}"', copies, *circuit, *parameters,
                      ".control", "set num_threads=1", *control, *measure, ".endc", ".end"]) + "\n"


def read_columns(path, columns):
    if not path.is_file():
        raise LoopError(f"ngspice wrote no {path.name}")
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * columns or not numpy.isfinite(data).all():
        raise LoopError(f"{path.name} does not hold {columns} complex columns")
    frequency = data[:, 0]
    return frequency, [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(columns)]


def run_case(folder, deck, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    trouble = re.findall(r"(?im)^.*(error|timestep too small|singular matrix|no convergence|aborted).*$", log)
    if done.returncode != 0 or trouble:
        raise LoopError(f"ngspice failed on case {name}: {trouble[:2] or done.returncode}")
    frequency, (v_out, v_in) = read_columns(folder / f"{name}_v.txt", 2)
    frequency_i, (i_break,) = read_columns(folder / f"{name}_i.txt", 1)
    if not numpy.array_equal(frequency, frequency_i):
        raise LoopError(f"case {name}: the two runs have different frequencies")
    return frequency, double_injection(v_out, v_in, i_break)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", type=Path)
    parser.add_argument("--open", required=True, dest="opened")
    parser.add_argument("--case", action="append", required=True)
    arguments = parser.parse_args(argv)
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit(f"{missing} is not set: run this bench through signoff")

    try:
        where, colon, terminal = arguments.opened.partition(":")
        path = [part for part in where.split("/") if part]
        if not colon or len(path) < 2:
            raise LoopError(f"--open {arguments.opened!r} is not INSTANCE/.../DEVICE:TERMINAL")
        deck_text = arguments.deck.read_text()
        netlist = netlist_path.read_text()
        results = {}
        for text in arguments.case:
            name, settings = case_settings(text)
            deck = build(deck_text, netlist, header, netlist_path, path, terminal, settings, name)
            frequency, loop = run_case(folder, deck, name)
            dc_db, crossings = margins(frequency, loop)
            results[name] = (dc_db, crossings)
            listed = ", ".join(f"{f / 1e6:.3g} MHz at {margin:.1f} deg" for f, margin in crossings)
            sign = "" if loop[0].real > 0 else " (starts in the third quadrant)"
            print(f"  {name}: loop gain {dc_db:.1f} dB at {frequency[0] / 1e3:.0f} kHz{sign}, crossover {listed}")
    except (LoopError, OSError, ValueError) as error:
        sys.exit(f"loop_gain: {error}")

    case = worst(results)
    frequency, margin = min(results[case][1], key=lambda crossing: crossing[1])
    print(f"  least phase margin in case {case}")
    print(f"pm_deg = {margin:.4g}")
    print(f"crossover_mhz = {frequency / 1e6:.4g}")


if __name__ == "__main__":
    main()
