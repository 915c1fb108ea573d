import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop_gain  # noqa: E402

FREQUENCY = numpy.logspace(4, 9, 401)


def two_pole(dc, first, second):
    s = 2j * math.pi * FREQUENCY
    return dc / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def sides(gm, zx, zy):
    """The two runs of double injection for a transconductor gm from the input side y to the output side x."""
    v_in = 1 / (-gm * zx - zx / zy - 1)  # v_out - v_in = 1
    v_out = v_in + 1
    shunt = 1 / zx + 1 / zy + gm  # current run: one node
    i_break = (1 / shunt) / zy
    return v_out, v_in, i_break


# DOUBLE INJECTION
def test_double_injection_gives_the_return_ratio_whatever_the_loading():
    s = 2j * math.pi * FREQUENCY
    for rx, ry in ((10e3, 3e3), (3e3, 10e3), (1e9, 1e3)):
        zx = 1 / (1 / rx + s * 10e-12)
        zy = 1 / (1 / ry + s * 20e-12)
        exact = 1e-3 * zx * zy / (zx + zy)
        found = loop_gain.double_injection(*sides(1e-3, zx, zy))
        assert numpy.allclose(found, exact, rtol=1e-9)


def test_voltage_run_alone_is_wrong_when_the_input_side_loads_the_break():
    s = 2j * math.pi * FREQUENCY
    zx = 1 / (1 / 10e3 + s * 10e-12)
    zy = 1 / (1 / 3e3 + s * 20e-12)
    v_out, v_in, _ = sides(1e-3, zx, zy)
    exact = 1e-3 * zx * zy / (zx + zy)
    assert abs(-v_out[0] / v_in[0]) > 1.5 * abs(exact[0])


def test_swapped_sides_do_not_pass_for_negative_feedback():
    s = 2j * math.pi * FREQUENCY
    zx = 1 / (1 / 10e3 + s * 10e-12)
    zy = 1 / (1 / 3e3 + s * 20e-12)
    v_out, v_in, i_break = sides(1e-3, zx, zy)
    with pytest.raises(loop_gain.LoopError):
        loop_gain.margins(FREQUENCY, loop_gain.double_injection(v_in, v_out, i_break))


def test_garbled_runs_fail():
    good = numpy.ones(5)
    with pytest.raises(loop_gain.LoopError):
        loop_gain.double_injection(good, good, numpy.ones(4))
    with pytest.raises(loop_gain.LoopError):
        loop_gain.double_injection(good, numpy.array([1, 1, numpy.nan, 1, 1]), good)
    with pytest.raises(loop_gain.LoopError):
        loop_gain.double_injection(good, good, numpy.zeros(5))


# MARGINS
def test_phase_margin_of_a_two_pole_loop():
    # 1000 / ((1 + s/p1)(1 + s/p2)) with p1 = 10 kHz and p2 = 10 MHz crosses where f^2 solves a quadratic
    loop = two_pole(1000, 10e3, 10e6)
    dc_db, crossings = loop_gain.margins(FREQUENCY, loop)
    (crossover, margin), = crossings
    exact_f = math.sqrt(max(root.real for root in numpy.roots([1 / (1e4**2 * 1e7**2), 1 / 1e8 + 1 / 1e14, 1 - 1e6]) if abs(root.imag) < 1e-9))
    exact_margin = 180 - math.degrees(math.atan(exact_f / 1e4) + math.atan(exact_f / 1e7))
    assert dc_db == pytest.approx(60 - 10 * math.log10(2), abs=0.01)  # the sweep starts at the first pole
    assert crossover == pytest.approx(exact_f, rel=0.01)
    assert margin == pytest.approx(exact_margin, abs=0.5)
    assert 45 < margin < 60


def test_a_loop_that_never_crosses_fails():
    with pytest.raises(loop_gain.LoopError):
        loop_gain.margins(FREQUENCY, two_pole(0.5, 10e3, 10e6))
    with pytest.raises(loop_gain.LoopError):
        loop_gain.margins(FREQUENCY, two_pole(1e9, 1e9, 1e10))


def test_positive_feedback_fails():
    with pytest.raises(loop_gain.LoopError):
        loop_gain.margins(FREQUENCY, -two_pole(1000, 10e3, 10e6))


def right_half_plane(dc, pole, second):
    s = 2j * math.pi * FREQUENCY
    return dc / ((s / (2 * math.pi * pole) - 1) * (1 + s / (2 * math.pi * second)))


def test_one_right_half_plane_pole_reads_as_the_ordinary_loop():
    # A root with its sink's gate held has a negative conductance at N2, so its opened loop starts in
    # the third quadrant. Far above that pole the margin is the ordinary loop's.
    _, ordinary = loop_gain.margins(FREQUENCY, two_pole(1e4, 150, 10e6))
    _, unstable = loop_gain.margins(FREQUENCY, right_half_plane(1e4, 150, 10e6))
    assert len(unstable) == 1
    assert unstable[0][0] == pytest.approx(ordinary[0][0], rel=0.01)
    assert unstable[0][1] == pytest.approx(ordinary[0][1], abs=1)


def test_third_quadrant_start_below_0_db_fails():
    with pytest.raises(loop_gain.LoopError):
        loop_gain.margins(FREQUENCY, right_half_plane(0.5, 150, 10e6))


def test_worst_case_in_both_orders():
    good = (60.0, [(1e6, 70.0)])
    poor = (50.0, [(2e6, 35.0), (9e6, 80.0)])
    assert loop_gain.worst({"a": good, "b": poor}) == "b"
    assert loop_gain.worst({"b": poor, "a": good}) == "b"
    with pytest.raises(loop_gain.LoopError):
        loop_gain.worst({})


# OPENING THE LOOP
NETLIST = """* made-up hierarchy
.subckt leaf A B VSS
XMS S N2 VSS VSS sky130_fd_pr__nfet_01v8 L=2
+ W=1 nf=1
R1 N2 A 1k
.ends
.subckt core C VSS
xroot C C VSS leaf
.ends
.subckt leaf A B VSS
R9 A B 1
.ends
"""


def test_open_loop_breaks_the_named_terminal_and_renames_the_path():
    text, top, names = loop_gain.open_loop(NETLIST, "core", ["xroot", "XMS"], "g")
    assert top == "core__open"
    assert "xroot C C VSS leaf__open" in text
    assert "XMS S loop_in VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1" in text
    assert "vloop N2 loop_in dc 0 ac 1" in text
    assert "iloop 0 N2 dc 0 ac 0" in text
    assert "R9" not in text  # the first definition is the one ngspice keeps
    assert names == {"out": "xroot.n2", "in": "xroot.loop_in", "vsource": "xroot.vloop", "isource": "xroot.iloop"}


def test_open_loop_refuses_what_it_cannot_find():
    with pytest.raises(loop_gain.LoopError):
        loop_gain.open_loop(NETLIST, "core", ["xroot", "XMQ"], "g")
    with pytest.raises(loop_gain.LoopError):
        loop_gain.open_loop(NETLIST, "nokit_cell", ["xroot", "XMS"], "g")
    with pytest.raises(loop_gain.LoopError):
        loop_gain.open_loop(NETLIST, "core", ["xroot", "XMS"], "gate")
    with pytest.raises(loop_gain.LoopError):
        loop_gain.open_loop(".subckt leaf A\nR1 A 0 1\n", "leaf", ["R1"], "g")


def test_case_settings():
    assert loop_gain.case_settings("low:i0=0.2u,iin=1u") == ("low", {"i0": "0.2u", "iin": "1u"})
    for bad in ("low", "low:i0", "lo w:i0=1", "low:=1"):
        with pytest.raises(loop_gain.LoopError):
            loop_gain.case_settings(bad)
