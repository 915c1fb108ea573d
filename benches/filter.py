#!/usr/bin/env python3
import argparse
import copy
import functools
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import operating_point  # noqa: E402
import wire_loads  # noqa: E402
from devices import FitError, fit_square_law  # noqa: E402
from model import biquad, tune  # noqa: E402

OUTPUTS = {"lp": "vlp", "bp": "vbp", "hp": "vhp", "notch": "vno", "ap": "vap"}
UNIT = "W=0.6 L=7"  # state unit device, nfet_01v8_lvt
CONVERTER = "W=1 L=7"  # converter pair device, nfet_01v8_lvt
STEP_INPUT = 0.1
TONE_INPUT = 0.1
THD_INPUT = 0.15
THD_FREQUENCY = 10e3
SETTLE_BAND = 2e-3  # state capacitor band of the start-up row, volts
FINAL_TOLERANCE = 5e-3  # start-up end point against the AC operating point, volts
VL_GUESS = 0.40  # VL regulator level
CONTROLS = (("i0", "ii0"), ("i05", "ii05"), ("i06", "ii06"), ("ig0", "iig0"), ("it0", "iit0"))  # pin, bench source
SELECT_NETS = ("cs0", "cs1")
GAIN_ROOT = {"b": "xdut.xs1.xgain.xm3", "sink": "xdut.xs1.xgain.xms"}  # state 1 gain root's b diode and sink
SWEEP = "ac dec 100 100 10meg"
BAND_LIMIT = 1e6  # Hz, the band-pass peak is searched below this, ten times the top of the tuning range
DUT = "xdut vin vref i0 i05 i06 ig0 it0 cs0 cs1 lp bp hp no ap vdd 0 obetra"
LEVELS = (ROOT / "spice" / "q_feedback.spice", ROOT / "spice" / "obetra.spice")  # the levels above the listed cells

# Cells that the bench's command names with --layout CELL=PATH and a path, whose extraction signoff simulates.
drawn = set()


class BenchError(RuntimeError):
    pass


# SIMULATION
class Simulator:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run this bench through signoff") from None
        self.nodeset = ""

    def run(self, name, body, control):
        deck = self.folder / f"{name}.sp"
        lines = [f"obetra {name}", f'.include "{self.header}"', f'.include "{self.netlist}"', body, self.nodeset, ".control",
                 "set num_threads=1", "set norefvalue", control, ".endc", ".end"]
        deck.write_text("\n".join(lines) + "\n")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True, timeout=3600)
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        trouble = re.findall(r"(?im)^.*(error|timestep too small|singular matrix|no convergence|aborted).*$", log)
        if done.returncode != 0 or trouble:
            raise BenchError(f"ngspice failed on {name}: {trouble[:2] or done.returncode}")
        return log

    def data(self, name):
        path = self.folder / name
        if not path.is_file():
            raise BenchError(f"ngspice wrote no {name}")
        values = numpy.loadtxt(path, ndmin=2)
        if values.size == 0 or not numpy.isfinite(values).all():
            raise BenchError(f"{name} is empty or holds NaN")
        return values


def value(log, name):
    found = re.findall(rf"(?im)^\s*{name}\s*=\s*([-+0-9.eE]+)", log)
    if not found:
        raise BenchError(f"no value of {name} in the log")
    return float(found[-1])


# DEVICE FITS AND CAPACITOR CODES
def fit_beta(sim, size):
    body = "\n".join([
        "vd d 0 0.6",
        "vg g 0 0",
        f"xm d g 0 0 sky130_fd_pr__nfet_01v8_lvt {size} nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78",
    ])
    name = "fit_" + size.replace("=", "").replace(" ", "_").replace(".", "p")
    sim.run(name, body, f"dc vg 0 1.4 0.002\nwrdata {name}.txt -i(vd)")
    data = sim.data(f"{name}.txt")
    try:
        beta, vt = fit_square_law(data[:, 0], data[:, 1])
    except FitError as error:
        raise BenchError(f"square-law fit of {size}: {error}") from None
    return beta, vt


def capacitances(sim):
    lines = ["vbot bot 0 0.3"]
    for code in tune.CODES:
        csel1, csel0 = ("vdd" if bit == "1" else "0" for bit in code)
        lines += [f"vtop{code} top{code} bot dc 0.6 ac 1", f"xcap{code} top{code} bot {csel0} {csel1} 0 capacitor_bank"]
    lines.append("vsupply vdd 0 {vdd}")
    control = ["ac lin 1 80k 80k"] + [
        f"let c{code} = abs(i(vtop{code})) / (2 * pi * 80e3)\nprint c{code}" for code in tune.CODES]
    log = sim.run("capacitors", "\n".join(lines), "\n".join(control))
    return {code: value(log, f"c{code}") for code in tune.CODES}


# TOP LEVEL
@functools.cache
def loop_wiring(layouts):
    try:
        lines = wire_loads.capacitors(DUT, [os.environ["SIGNOFF_NETLIST"], *LEVELS], drawn=layouts)
    except KeyError:
        raise BenchError("SIGNOFF_NETLIST is not set: run this bench through signoff") from None
    except wire_loads.WireLoadError as error:
        raise BenchError(f"wire loads: {error}") from None
    skipped = f", none in {', '.join(sorted(layouts))} (extracted)" if layouts else ""
    print(f"  wire loads: {len(lines)} of {wire_loads.WIRE_LOAD * 1e15:g} fF on the loop nodes of square_root and squarer_divider{skipped}")
    return "\n".join(["* LOOP WIRING, estimated", *lines])


def top(point, source="", ramp=None, late=None, code_step=None):
    """The filter with its input network, control currents, converter loads and the loop nodes' wire loads."""
    vdd = "{vdd}" if ramp is None else f"pwl(0 0 {ramp} {{vdd}})"
    control_scale = "1" if ramp is None else "v(vdd) / {vdd}"
    if late is not None:
        control_scale += f" * min(max((time - {late}) / 1u, 0), 1)"
    lines = [
        f'.include "{ROOT}/spice/q_feedback.spice"',
        f'.include "{ROOT}/spice/obetra.spice"',
        tune.param_line(point),
        f"vsupply vdd 0 {vdd}",
        source or "vsignal sig 0 dc 1.0 ac 1",
        "rin sig vin 1k",
        "vreference ref 0 1.0",
        "rref ref vref 1k",
    ]
    for pin, name in CONTROLS:
        if control_scale == "1":
            lines.append(f"i{pin} vdd {pin} {{{name}}}")
        else:
            lines.append(f"b{pin} vdd {pin} i = {{{name}}} * {control_scale}")
    csel1 = "{csel1 * vdd}" if code_step is None else f"pwl(0 0 {code_step} 0 {code_step}+100n {{vdd}})"
    lines += ["vcsel0 cs0 0 {csel0 * vdd}", f"vcsel1 cs1 0 {csel1}",
              DUT,
              "bmid mid 0 v = v(vdd) / 2"]
    for pin, meter in (("lp", "vlp"), ("bp", "vbp"), ("hp", "vhp"), ("no", "vno"), ("ap", "vap")):
        lines += [f"r{pin} {pin} {pin}m 1k", f"{meter} {pin}m mid 0", f"c{pin} {pin} 0 1p"]
    lines.append(loop_wiring(frozenset(drawn)))
    return "\n".join(lines)


def ac_run(sim, point, name="ac", probe=None):
    control = f"op\n{probe.control if probe else ''}\n{SWEEP}\nwrdata {name}.txt " + " ".join(f"i({meter})" for meter in OUTPUTS.values())
    log = sim.run(name, top(point), control)
    if probe:
        probe.read(log)
    data = sim.data(f"{name}.txt")
    f = data[:, 0]
    responses = {output: data[:, 1 + 3 * index] + 1j * data[:, 2 + 3 * index] for index, output in enumerate(OUTPUTS)}
    return f, responses


# OPERATING POINT
class Probe:
    """Every device's vds, vdsat and id, and every current into VDD, printed after the operating point."""

    def __init__(self, sim, point, name, gated=()):
        try:
            # Batch ngspice calls a deck with no analysis an error, so the listing run solves the operating point too.
            listing = sim.run(f"{name}_listing", top(point), "listing e\nop")
            self.elements = operating_point.elements(listing)
        except operating_point.OperatingPointError as error:
            raise BenchError(f"circuit listing of {name}: {error}") from None
        self.devices = [element for element in self.elements if element.kind == "m"]
        source = [element for element in self.elements if element.name == "vsupply"]
        if not source:
            raise BenchError(f"the listing of {name} holds no vsupply")
        self.supplied = operating_point.on_supply(self.elements, "vdd", "vsupply") + source
        try:
            self.gated = {label: operating_point.device_at(self.devices, path) for label, path in dict(gated).items()}
        except operating_point.OperatingPointError as error:
            raise BenchError(f"{name}: {error}") from None
        self.control = operating_point.requests(self.devices, self.supplied, self.gated.values())
        self.found = None

    def read(self, log):
        try:
            found = operating_point.values(log, operating_point.wanted(self.devices, self.supplied, self.gated.values()))
            self.elements, self.found = operating_point.orient(self.elements, found)
        except operating_point.OperatingPointError as error:
            raise BenchError(f"operating point: {error}") from None
        self.devices = [element for element in self.elements if element.kind == "m"]

    def headroom(self):
        held, excluded = operating_point.margins(self.devices, self.found, SELECT_NETS)
        try:
            name, margin = operating_point.worst(held)
        except operating_point.OperatingPointError as error:
            raise BenchError(str(error)) from None
        return name, margin, held, excluded

    def overdrives(self):
        try:
            return {label: operating_point.overdrive(self.found, device) for label, device in self.gated.items()}
        except operating_point.OperatingPointError as error:
            raise BenchError(str(error)) from None

    def supply(self):
        controls = {source for _, source in CONTROLS}
        try:
            instances = operating_point.top_instances((ROOT / "spice" / "obetra.spice").read_text())
            return operating_point.supply_by_block(self.elements, self.found, "vdd", "vsupply", "xdut", instances, controls)
        except operating_point.OperatingPointError as error:
            raise BenchError(str(error)) from None


def print_headroom(probe, suffix="", figure=True):
    name, margin, held, excluded = probe.headroom()
    found = probe.found
    print(f"  headroom{suffix} is least in {operating_point.short_name(name)}: vds {found[(name, 'vds')]:.4f} V against vdsat {found[(name, 'vdsat')]:.4f} V,"
          f" {margin * 1e3:.1f} mV, of {len(held)} devices held to saturation")
    for reason, names in sorted(excluded.items()):
        print(f"  headroom{suffix} leaves out {len(names)} as {reason}: " + " ".join(operating_point.short_name(item) for item in names))
    if figure:
        print(f"headroom{suffix}_mv = {margin * 1e3:.4g}")


def measure_ac(f, responses):
    try:
        return biquad.characterise(f, responses["lp"], responses["bp"], BAND_LIMIT)
    except ValueError as error:
        raise BenchError(f"no biquad in the AC response: {error}") from None


def tuned(sim, targets, probed=False):
    beta_u, vt = fit_beta(sim, UNIT)
    beta_c, _ = fit_beta(sim, CONVERTER)
    codes = capacitances(sim)
    first = tune.tune(*targets, beta_u, beta_c, codes)

    # The state nodes are guessed for the operating point, because a state at zero current also
    # solves the DC equations. The startup bench shows that a supply ramp reaches the right one.
    guess = VL_GUESS + vt + math.sqrt(2 * (first.it0 / 4) / beta_u)
    sim.nodeset = f".nodeset v(xdut.c1)={guess:.4f} v(xdut.c2)={guess:.4f} v(xdut.vl)={VL_GUESS}"
    probe = Probe(sim, first, "tune_ac") if probed else None
    f, responses = ac_run(sim, first, "tune_ac", probe)
    try:
        measured = measure_ac(f, responses)["f0_hz"]
    except BenchError:
        # Where the tune finds no biquad, the log still shows the headroom at the point it tried.
        if probe:
            print_headroom(probe, "_uncorrected", figure=False)
        raise
    return first, tune.correct(first, measured), beta_u, beta_c, codes


def targets():
    return tuple(os.environ.get(name, default) for name, default in (("TUNE_F0", "80k"), ("TUNE_Q", "1"), ("TUNE_G0", "5u")))


# BENCHES
def bench_tune(sim):
    first, point, beta_u, beta_c, codes = tuned(sim, targets())
    verbose = os.environ.get("TUNE_VERBOSE", "").strip() not in ("", "0")
    print(tune.report(first, point, beta_u, beta_c, codes, verbose))


def bench_f0range(sim):
    _, point, *_ = tuned(sim, targets())
    failures, missing = [], 0
    for label, current in (("min", tune.I0_MIN), ("max", tune.I0_MAX)):
        for code in tune.CODES:
            end = tune.with_code(tune.with_i0(point, current), code)
            own = code == point.code

            # The tune's own code carries the rows and the operating point figures.
            if own:
                probe = Probe(sim, end, f"ac_{label}", gated=() if "state_core" in drawn else GAIN_ROOT)
                f, responses = ac_run(sim, end, f"ac_{label}", probe)
                print_headroom(probe, f"_{label}")
                print_overdrives(probe, label)
            else:
                f, responses = ac_run(sim, end, f"ac_{label}_code{code}")

            # Every end is simulated before a failure is raised, so that the log has the headroom of each.
            try:
                found = measure_ac(f, responses)
            except BenchError as error:
                print(f"  code {code} at I0 {label}: {error}")
                missing += 1
                if own:
                    failures.append(f"at I0 {label}: {error}")
                continue
            print(f"f0_{label}_code{code}_khz = {found['f0_hz'] / 1e3:.4g}")
            print(f"q_{label}_code{code} = {found['q']:.4g}")
            if own:
                print(f"f0_{label}_khz = {found['f0_hz'] / 1e3:.4g}")
                print(f"q_{label} = {found['q']:.4g}")
    print(f"code = {point.code}")
    print(f"ends_without_biquad = {missing}")
    if failures:
        raise BenchError("; ".join(failures))


def print_overdrives(probe, label):
    # An extracted core renumbers its devices, so the gain root's devices cannot be named there.
    if not probe.gated:
        print(f"  overdrive of the gain root at I0 {label} not read: state_core is extracted")
        return
    for role, value in probe.overdrives().items():
        print(f"overdrive_{role}_{label}_mv = {value * 1e3:.4g}")


def print_supply(probe):
    blocks, total = probe.supply()
    for block, current in sorted(blocks.items()):
        print(f"supply_ua_{block} = {current * 1e6:.4g}")
    print(f"supply_ua_total = {total * 1e6:.4g}")
    print(f"  supply by block adds up to {sum(blocks.values()) * 1e6:.4f} uA against {total * 1e6:.4f} uA from the source")
    try:
        operating_point.closure(blocks, total)
    except operating_point.OperatingPointError as error:
        raise BenchError(str(error)) from None


def bench_ac(sim):
    _, point, *_ = tuned(sim, targets(), probed=True)
    probe = Probe(sim, point, "ac")
    f, responses = ac_run(sim, point, probe=probe)

    # The operating point figures come first, so that they are in the log where the filter is no biquad.
    print_headroom(probe)
    print_supply(probe)
    found = measure_ac(f, responses)
    count, details = biquad.outputs_ok(f, responses, found["f0_hz"], found["q"], found["g0_s"])
    for output, checks in details.items():
        for check in checks:
            measured, ideal = check.measured, check.ideal
            print(f"  {output} at {check.frequency_hz / 1e3:.1f} kHz: {abs(measured) * 1e6:.3f} uS {numpy.angle(measured, deg=True):.0f} deg,"
                  f" ideal {abs(ideal) * 1e6:.3f} uS {numpy.angle(ideal, deg=True):.0f} deg, {'ok' if check.ok else 'MISS'}")
    print(f"i0_ua = {point.i0 * 1e6:.4g}")
    print(f"f0_khz = {found['f0_hz'] / 1e3:.4g}")
    print(f"q = {found['q']:.4g}")
    print(f"g0_us = {found['g0_s'] * 1e6:.4g}")
    print(f"bp_peak = {found['bp_peak_s'] * 1e6:.4g}")
    print(f"outputs_ok = {count}")

    # LOOPS AROUND THE LOCAL LOOPS AND DC BALANCE
    try:
        largest, by_output = biquad.peaking(f, responses, found["f0_hz"], found["g0_s"])
        bp_floor = biquad.relative_level(f, responses["bp"], found["f0_hz"] / 100, found["g0_s"])
        hp_low = biquad.relative_level(f, responses["hp"], found["f0_hz"] / 10, found["g0_s"])
    except ValueError as error:
        raise BenchError(f"peaking and floors: {error}") from None
    for output, (ratio, frequency) in by_output.items():
        print(f"  {output} above 4 f0: largest {ratio:.3f} g0 at {frequency / 1e6:.3f} MHz")
    print(f"peaking = {largest:.4g}")
    print(f"bp_floor = {bp_floor:.4g}")
    print(f"hp_f0_10 = {hp_low:.4g}")


def fourier(log, frequency_hz):
    """Harmonic magnitudes from ngspice's fourier table."""
    rows = re.findall(r"(?m)^\s*(\d+)\s+([-+0-9.e]+)\s+([-+0-9.e]+)\s+([-+0-9.e]+)\s+[-+0-9.e]+\s+[-+0-9.e]+\s*$", log)
    harmonics = {int(index): (float(magnitude), float(phase)) for index, frequency, magnitude, phase in rows
                 if int(index) > 0 and abs(float(frequency) - int(index) * frequency_hz) < 1e-3 * frequency_hz}
    if 1 not in harmonics or len(harmonics) < 5:
        raise BenchError("no fourier table in the log")
    return harmonics


def bench_thd(sim):
    _, point, *_ = tuned(sim, targets())
    period = 1 / THD_FREQUENCY
    source = f"vsignal sig 0 dc 1.0 sin(1.0 {THD_INPUT} {THD_FREQUENCY:g} 0 0 0)"
    log = sim.run("thd", top(point, source), f"save vlp#branch\ntran {period / 400:g} {4 * period:g}\nfourier {THD_FREQUENCY:g} i(vlp)")
    harmonics = fourier(log, THD_FREQUENCY)
    print(f"lp_peak_ua = {harmonics[1][0] * 1e6:.4g}")
    print(f"thd_pct = {biquad.thd_percent([harmonics[k][0] for k in sorted(harmonics)]):.4g}")


def bench_step(sim):
    _, point, *_ = tuned(sim, targets())
    start = 20e-6
    source = f"vsignal sig 0 pwl(0 1.0 {start:g} 1.0 {start + 100e-9:g} {1.0 + STEP_INPUT})"
    sim.run("step", top(point, source), "save vlp#branch\ntran 0.1u 140u\nwrdata step.txt i(vlp)")
    data = sim.data("step.txt")
    t, lp = data[:, 0], data[:, 1]
    before = lp[t < start].mean()
    final = lp[-20:].mean()
    if abs(final - before) < 0.2 * STEP_INPUT * 5e-6:
        raise BenchError(f"the low-pass output moved {abs(final - before) * 1e6:.3f} uA, too little for a 100 mV step")
    after = t >= start
    settle = biquad.settle_time(t[after], lp[after], final, 0.02 * abs(final - before)) - start
    print(f"lp_step_ua = {(final - before) * 1e6:.4g}")
    print(f"settle_us = {settle * 1e6:.4g}")


def operating_states(sim, point):
    log = sim.run("startup_op", top(point), "op\nprint v(xdut.c1) v(xdut.c2)")
    return value(log, r"v\(xdut\.c1\)"), value(log, r"v\(xdut\.c2\)")


def bench_startup(sim):
    _, point, *_ = tuned(sim, targets())
    reference = operating_states(sim, point)
    cases = {
        "ramp": dict(ramp="20u"),
        "late": dict(ramp="20u", late="70u"),
        "code": dict(ramp="20u", code_step="300u"),
    }
    worst = 0.0
    power = None
    for name, settings in cases.items():
        step_point = tune.with_code(point, "00") if name == "code" else point
        end = 800e-6 if name == "code" else 500e-6
        expected = operating_states(sim, tune.with_code(point, "10")) if name == "code" else reference
        control = (f"save xdut.c1 xdut.c2 vsupply#branch vdd\ntran 0.2u {end:g} uic\n"
                   f"wrdata startup_{name}.txt v(xdut.c1) v(xdut.c2) i(vsupply)")
        sim.run(f"startup_{name}", top(step_point, ramp=settings["ramp"], late=settings.get("late"), code_step=settings.get("code_step")), control)
        data = sim.data(f"startup_{name}.txt")
        t = data[:, 0]
        begin = float(settings.get("code_step", "0u")[:-1]) * 1e-6
        for column, node, target in ((1, "c1", expected[0]), (3, "c2", expected[1])):
            voltage = data[:, column]
            if abs(voltage[-1] - target) > FINAL_TOLERANCE:
                raise BenchError(f"start-up case {name} ends with {node} at {voltage[-1]:.4f} V, not at the operating point's {target:.4f} V")
            keep = t >= begin
            settle = biquad.settle_time(t[keep], voltage[keep], voltage[-1], SETTLE_BAND) - begin
            print(f"  {name} {node} settles in {settle * 1e6:.1f} us")
            worst = max(worst, settle)
        if name == "ramp":
            tail = t > end - 50e-6
            power = -float(numpy.mean(data[tail, 5])) * sim.vdd
    print(f"settle_us = {worst * 1e6:.4g}")
    print(f"supply_uw = {power * 1e6:.4g}")


def bench_tone(sim):
    _, point, *_ = tuned(sim, targets())
    f, responses = ac_run(sim, point, "tone_ac")
    figures = measure_ac(f, responses)
    f0 = figures["f0_hz"]
    period = 1 / f0
    start = 300e-6
    cycles = 6
    end = start + cycles * period
    source = f"vsignal sig 0 dc 1.0 sin(1.0 {TONE_INPUT} {f0:.6g} {start:g} 0 0)"
    control = f"save {' '.join(meter + '#branch' for meter in OUTPUTS.values())} v(sig)\ntran {period / 200:g} {end:g} uic\n"
    control += "\n".join(f"fourier {f0:.6g} i({meter})" for meter in OUTPUTS.values()) + f"\nfourier {f0:.6g} v(sig)"
    log = sim.run("tone", top(point, source, ramp="20u"), control)
    tables = re.split(r"Fourier analysis for ", log)[1:]
    if len(tables) != 6:
        raise BenchError(f"expected six fourier tables, found {len(tables)}")
    found = [fourier(table, f0)[1] for table in tables]
    amplitudes = {output: found[index][0] for index, output in enumerate(OUTPUTS)}
    input_phase = found[5][1]
    ap_phase = (found[4][1] - input_phase + 180) % 360 - 180
    count, details = biquad.tone_outputs_ok(amplitudes, ap_phase, figures["g0_s"], TONE_INPUT)
    for output in OUTPUTS:
        print(f"  {output}: {amplitudes[output] * 1e6:.3f} uA peak, {details[output]}")
    print(f"ap_phase_deg = {ap_phase:.4g}")
    print(f"outputs_ok = {count}")


def bench_mc(sim):
    nominal = copy.copy(sim)
    nominal.header = sim.folder / "header_nominal.spice"
    nominal.header.write_text(sim.header.read_text() + "\n.param MC_MM_SWITCH=0\n")
    _, point, *_ = tuned(nominal, targets())

    # The sample starts from the same operating point guess as the mismatch-free run.
    sim.nodeset = nominal.nodeset
    f, responses = ac_run(nominal, point, "ac_nominal")
    reference = measure_ac(f, responses)
    f, responses = ac_run(sim, point, "ac_sample")
    sample = measure_ac(f, responses)
    shift = 100 * (sample["f0_hz"] / reference["f0_hz"] - 1)
    passed = 0.8 <= sample["q"] <= 1.25 and abs(shift) <= 10
    print(f"q_nominal = {reference['q']:.4g}")
    print(f"q = {sample['q']:.4g}")
    print(f"f0_khz = {sample['f0_hz'] / 1e3:.4g}")
    print(f"f0_shift_pct = {abs(shift):.4g}")
    print(f"pass = {int(passed)}")


BENCHES = {name.removeprefix("bench_"): function for name, function in globals().items() if name.startswith("bench_")}


def layouts(pairs):
    """Cells whose --layout CELL=PATH gives a path. signoff leaves an unset layout variable empty."""
    cells = set()
    for pair in pairs:
        cell, equals, path = pair.partition("=")
        if not equals or not re.fullmatch(r"\w+", cell):
            raise BenchError(f"--layout {pair!r} is not CELL=PATH")
        if path.strip():
            cells.add(cell.lower())
    return cells


def arguments(words, benches=None):
    parser = argparse.ArgumentParser(prog="filter.py" if benches else None)
    if benches:
        parser.add_argument("bench", choices=benches)
    parser.add_argument("--layout", action="append", default=[], metavar="CELL=PATH", help="a cell's layout key, as the configuration sets it")
    return parser.parse_args(words)


def main():
    given = arguments(sys.argv[1:], list(BENCHES))
    try:
        drawn.update(layouts(given.layout))
        BENCHES[given.bench](Simulator())
    except (BenchError, ValueError) as error:
        sys.exit(f"{given.bench}: {error}")


if __name__ == "__main__":
    main()
