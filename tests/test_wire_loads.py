import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from wire_loads import LOOP_NODES, WIRE_LOAD, WireLoadError, capacitors, definitions, loop_nets  # noqa: E402

CASES = ROOT / "tests" / "cases" / "wire_loads"
FILES = [CASES / "cells.spice", CASES / "levels.spice"]
TABLE = {"loop": ("S", "N1", "B"), "div": ("P", "IN")}
TOP = "xdut in out 0 chip"


def nets(**options):
    return loop_nets(TOP, definitions(FILES), TABLE, **options)


# HIERARCHY
def test_every_instance_and_node_is_found():
    expected = []
    for core in ("xdut.xc1", "xdut.xc2"):
        expected += [(f"{core}.xd", "p", f"{core}.xd.p"), (f"{core}.xd", "in", "in")]
        expected += [(f"{core}.xr", "s", f"{core}.xr.s"), (f"{core}.xr", "n1", f"{core}.xr.n1"), (f"{core}.xr", "b", "in")]
    expected += [("xdut.xl", "s", "xdut.xl.s"), ("xdut.xl", "n1", "xdut.xl.n1"), ("xdut.xl", "b", "xdut.bias")]
    assert sorted(nets()) == sorted(expected)


def test_a_port_is_loaded_on_its_net_once_per_cell_that_lists_it():
    on_input = [path for path, _, net in nets() if net == "in"]
    assert sorted(on_input) == ["xdut.xc1.xd", "xdut.xc1.xr", "xdut.xc2.xd", "xdut.xc2.xr"]


def test_first_definition_wins():
    assert definitions(FILES)["loop"].ports == ["a", "b", "out", "vss"]
    assert ("xdut.xl", "n1", "xdut.xl.n1") in nets()


def test_a_drawn_cell_is_skipped():
    assert sorted(nets(drawn=["CORE"])) == [("xdut.xl", "b", "xdut.bias"), ("xdut.xl", "n1", "xdut.xl.n1"), ("xdut.xl", "s", "xdut.xl.s")]


def test_a_drawn_loop_cell_gets_no_load():
    assert {path for path, _, _ in nets(drawn=["loop"])} == {"xdut.xc1.xd", "xdut.xc2.xd"}


# CAPACITOR LINES
def test_capacitor_lines():
    lines = capacitors(TOP, FILES, TABLE)
    assert len(lines) == 13
    words = [line.split() for line in lines]
    assert all(word[2] == "0" and float(word[3]) == pytest.approx(30e-15) for word in words)
    assert ["cwire_xdut_xl_b", "xdut.bias", "0", "3e-14"] in words
    assert len({word[0] for word in words}) == 13


def test_the_load_is_an_estimate_of_30_ff():
    assert WIRE_LOAD == pytest.approx(30e-15)
    assert float(capacitors(TOP, FILES, TABLE, farads=60e-15)[0].split()[3]) == pytest.approx(60e-15)


# THE PROJECT'S TABLE AGAINST THE CELL SOURCES
@pytest.mark.parametrize("cell", sorted(LOOP_NODES))
def test_every_loop_node_is_in_the_cell_source(cell):
    found = definitions([ROOT / "xschem" / "src" / f"{cell}.spice"])
    ports = found[cell].ports
    top = f"xtest {' '.join(f'n{index}' for index in range(len(ports)))} {cell}"
    assert len(loop_nets(top, found, {cell: LOOP_NODES[cell]})) == len(LOOP_NODES[cell])


# GARBLED INPUTS
def test_a_renamed_node_raises():
    with pytest.raises(WireLoadError, match="no node n9"):
        loop_nets(TOP, definitions(FILES), {"loop": ("S", "N9")})


def test_a_cell_that_is_not_defined_raises():
    with pytest.raises(WireLoadError, match="no definition"):
        loop_nets(TOP, definitions(FILES), {"square": ("S",)})


def test_a_missing_file_raises(tmp_path):
    with pytest.raises(WireLoadError, match="no netlist"):
        definitions([tmp_path / "absent.spice"])


def test_an_unclosed_subckt_raises(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt loop A B OUT VSS\nXM1 N1 A S S nfet\n")
    with pytest.raises(WireLoadError, match="no .ends"):
        definitions([broken])


def test_a_wrong_port_count_raises(tmp_path):
    short = tmp_path / "short.spice"
    short.write_text((CASES / "cells.spice").read_text() + "\n.subckt chip IN1 VSS\nxl IN1 BIAS VSS loop\n.ends\n")
    with pytest.raises(WireLoadError, match="gives 3 nodes"):
        loop_nets("xdut in 0 chip", definitions([short]), TABLE)


def test_a_loop_node_on_ground_raises(tmp_path):
    grounded = tmp_path / "grounded.spice"
    grounded.write_text((CASES / "cells.spice").read_text() + "\n.subckt chip IN1 VSS\nxl IN1 0 OUT VSS loop\n.ends\n")
    with pytest.raises(WireLoadError, match="on ground"):
        loop_nets("xdut in 0 chip", definitions([grounded]), TABLE)


@pytest.mark.parametrize("top", ["", "rdut in out 1k", "xdut chip", "xdut in out 0 nothing"])
def test_a_top_with_no_loop_cell_raises(top):
    with pytest.raises(WireLoadError):
        loop_nets(top, definitions(FILES), TABLE)


def test_a_zero_load_raises():
    with pytest.raises(WireLoadError):
        capacitors(TOP, FILES, TABLE, farads=0)
