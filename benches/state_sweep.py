#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))

import filter as bench  # noqa: E402
from filter import BenchError  # noqa: E402
from model import tune  # noqa: E402

STATES = ("c1", "c2")
STEP = 0.01  # forced state voltage step, volts
CURRENT_FLOOR = 1e-12  # amperes; smaller net currents count as zero


class CurveError(ValueError):
    pass


# MEASUREMENTS
def curve(voltage, current):
    """The swept voltage and net current as flat float arrays, after checking that they form one rising sweep."""
    try:
        voltage = numpy.asarray(voltage, dtype=float)
        current = numpy.asarray(current, dtype=float)
    except (TypeError, ValueError) as error:
        raise CurveError(f"unreadable curve ({error})") from None
    if voltage.ndim != 1 or current.ndim != 1:
        raise CurveError("the voltage and the current must be flat arrays")
    if voltage.size != current.size:
        raise CurveError(f"{voltage.size} voltages against {current.size} currents")
    if voltage.size < 3:
        raise CurveError(f"a curve of {voltage.size} points is too short")
    if not (numpy.isfinite(voltage).all() and numpy.isfinite(current).all()):
        raise CurveError("the curve holds NaN or infinite values")
    if (numpy.diff(voltage) <= 0).any():
        raise CurveError("the voltage must rise through the sweep")
    return voltage, current


def crossings(voltage, current, floor=CURRENT_FLOOR):
    """Voltage and stability of every zero crossing of the net current into the node.

    A crossing is stable when the net current falls through zero as the voltage rises. A current that
    touches zero and returns to the same sign does not cross.
    """
    voltage, current = curve(voltage, current)
    sign = numpy.where(numpy.abs(current) < floor, 0, numpy.sign(current))
    signed = numpy.flatnonzero(sign)
    found = []
    for before, after in zip(signed[:-1], signed[1:]):
        if sign[before] == sign[after]:
            continue
        v0, v1, i0, i1 = voltage[before], voltage[after], current[before], current[after]
        found.append((float(v0 - i0 * (v1 - v0) / (i1 - i0)), bool(sign[before] > 0)))
    return found


def loss_slope_min(voltage, current):
    """Smallest slope of the restoring current, -d(net current in)/dV, between neighbouring points, in uA/V."""
    voltage, current = curve(voltage, current)
    return float(numpy.min(-numpy.diff(current) / numpy.diff(voltage)) * 1e6)


# BENCH
def fitted_point(sim):
    beta_u, _ = bench.fit_beta(sim, bench.UNIT)
    beta_c, _ = bench.fit_beta(sim, bench.CONVERTER)
    return tune.tune(*bench.targets(), beta_u, beta_c, bench.capacitances(sim))


def operating_point(sim):
    try:
        _, point, *_ = bench.tuned(sim, bench.targets())
        return point, 1
    except (BenchError, ValueError) as error:
        print(f"no AC-corrected tune here ({error}), so the sweep runs at the fitted point")
        return fitted_point(sim), 0


# Each state node in turn is held by a source and stepped from 0 V to the supply while the other state
# node is left free, so the other settles wherever the DC solution puts it. The source's current is the
# circuit's net current into the node. A working state has exactly one crossing, where that current
# falls through zero, and any other crossing is a second state that the solver or a supply ramp can find.
def sweep(sim, point, state):
    free = "c2" if state == "c1" else "c1"
    sim.nodeset = f".nodeset v(xdut.{free})={sim.vdd / 2:.3f} v(xdut.vl)={bench.VL_GUESS}"
    name = f"sweep_{state}"
    control = "\n".join([
        "set wr_singlescale",
        f"save vforce#branch xdut.{free}",
        f"dc vforce 0 {sim.vdd:.4f} {STEP}",
        f"wrdata {name}.txt i(vforce) v(xdut.{free})",
    ])
    sim.run(name, bench.top(point) + f"\nvforce xdut.{state} 0 0", control)
    data = sim.data(f"{name}.txt")
    expected = int(round(sim.vdd / STEP)) + 1
    if data.shape[1] != 3 or abs(data.shape[0] - expected) > 1:
        raise BenchError(f"{name}.txt has shape {data.shape}, not about ({expected}, 3)")
    if abs(data[0, 0]) > 1e-6 or abs(data[-1, 0] - sim.vdd) > STEP:
        raise BenchError(f"{name} swept {data[0, 0]:.4f} to {data[-1, 0]:.4f} V, not 0 V to the supply")

    # ngspice's branch current flows from the node into the source, which is the circuit's net current in.
    return data[:, 0], data[:, 1], data[:, 2]


def main():
    bench.drawn.update(bench.layouts(bench.arguments(sys.argv[1:]).layout))
    sim = bench.Simulator()
    point, corrected = operating_point(sim)
    print(f"tuned = {corrected}")
    print(f"i0_ua = {point.i0 * 1e6:.4g}")
    print(f"  capacitor code {point.code}")
    for state in STATES:
        voltage, current, other = sweep(sim, point, state)
        found = crossings(voltage, current)
        for place, stable in found:
            other_there = numpy.interp(place, voltage, other)
            print(f"  {state} crosses zero at {place:.3f} V, {'stable' if stable else 'unstable'}, the other state at {other_there:.3f} V")
        print(f"  {state} net current in: {current[0] * 1e6:.4g} uA at 0 V, {current[-1] * 1e6:.4g} uA at {voltage[-1]:.3f} V")
        print(f"crossings_{state} = {len(found)}")
        print(f"stable_{state} = {sum(stable for _, stable in found)}")
        print(f"loss_slope_min_{state} = {loss_slope_min(voltage, current):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as error:
        sys.exit(f"state_sweep: {error}")
