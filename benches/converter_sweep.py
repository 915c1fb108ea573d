#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from devices import FitError, fit_square_law  # noqa: E402
from model import tune  # noqa: E402

REPORT = ROOT / "doc" / "converter_sweep.md"
RUNS = ROOT / "build" / "converter_sweep"
NETLISTS = ROOT / "build" / "netlist"
CELLS = ("bias_mirror", "vl_regulator", "converter", "square_root")

CORNERS = [  # name, model section, supply, temperature
    ("ss_cold", "ss", 1.62, -40),
    ("ff_cold", "ff", 1.98, -40),
    ("ff_hot", "ff", 1.98, 85),
]
CONTROLS = {"i0": 0.8e-6, "i05": 0.8e-6, "i06": 0.4e-6}  # typical, amperes
G0 = 5e-6  # target of the tune, siemens
UNIT = "W=0.6 L=7 nf=1 ad=0.17 as=0.17 pd=1.78 ps=1.78"  # state unit, nfet_01v8_lvt, as fitted by the tune
UNUSED = ("ibq", "itk", "ibj", "ibp", "ibk")  # bias_mirror outputs that feed other blocks
PARK = 0.7  # unused outputs, volts
SUM = 0.65  # square_root outputs, volts
VREF = 1.0
SOURCE_RESISTANCE = 1e3
SPAN = 0.2  # sweep either side of VREF, volts
STEP = 0.002
RANGE = 0.15  # main input range, volts either side
NARROW = 0.075
SLOPE_SPAN = 0.01  # fit around vin = vref for the slope
WINDOW = (0.12, 0.33)  # converter pair overdrive, volts
PAIR = ("XMA", "XMB")
PIN_GAIN = 4  # g0 at the pins over the internal transconductance
DEVICE = re.compile(r"^(X\w+)\s.*?\b(sky130_fd_pr__[np]fet\w*)", re.I | re.M)
TROUBLE = re.compile(r"(?im)^.*(?:error|timestep too small|singular matrix|no convergence|aborted|could not find).*$")


class MeasureError(ValueError):
    pass


class SweepError(RuntimeError):
    pass


# MEASUREMENTS
def sweep_arrays(x, *curves):
    """Return x and the curves as flat float arrays after checking that they describe one rising sweep."""
    try:
        arrays = [numpy.asarray(values, dtype=float) for values in (x, *curves)]
    except (TypeError, ValueError) as error:
        raise MeasureError(f"unreadable sweep ({error})") from None
    for values in arrays:
        if values.ndim != 1:
            raise MeasureError("every sweep must be a flat array")
        if values.size != arrays[0].size:
            raise MeasureError(f"sweep lengths differ ({values.size} against {arrays[0].size})")
        if not numpy.isfinite(values).all():
            raise MeasureError("the sweep holds NaN or infinite values")
    if arrays[0].size < 3:
        raise MeasureError(f"a sweep of {arrays[0].size} points is too short")
    if (numpy.diff(arrays[0]) <= 0).any():
        raise MeasureError("the swept value must rise through the sweep")
    return arrays


def inside(x, half):
    """Mask of the points with |x| <= half, which must reach both ends of that range."""
    if not half > 0:
        raise MeasureError(f"range {half} must be positive")
    margin = 1e-9 + 1e-6 * half
    if x[0] > -half + margin or x[-1] < half - margin:
        raise MeasureError(f"the sweep from {x[0]:g} to {x[-1]:g} does not cover +/-{half:g}")
    mask = numpy.abs(x) <= half + margin
    if numpy.count_nonzero(mask) < 3:
        raise MeasureError(f"fewer than 3 points within +/-{half:g}")
    return mask


def line_deviation_pct(x, y, half):
    """Largest departure of y from its least-squares line over |x| <= half, in percent of the line's swing there."""
    x, y = sweep_arrays(x, y)
    mask = inside(x, half)
    gain, offset = numpy.polyfit(x[mask], y[mask], 1)
    swing = abs(gain) * (x[mask][-1] - x[mask][0])
    if not swing > 0:
        raise MeasureError("the line is flat, so the deviation has no scale")
    return float(numpy.max(numpy.abs(y[mask] - (gain * x[mask] + offset))) / swing * 100)


def slope_at(x, y, point=0.0, half=SLOPE_SPAN):
    """dy/dx at point from a parabola fitted over point +/- half."""
    x, y = sweep_arrays(x, y)
    mask = inside(x - point, half)
    curve = numpy.polyfit(x[mask] - point, y[mask], 2)
    return float(curve[1])


def span(x, y, half):
    """Lowest and highest y over |x| <= half."""
    x, y = sweep_arrays(x, y)
    mask = inside(x, half)
    return float(y[mask].min()), float(y[mask].max())


def lowest(curves):
    """Name and value of the lowest point over a set of named curves."""
    if not curves:
        raise MeasureError("no curves to pick from")
    picks = []
    for name, values in curves.items():
        values = numpy.asarray(values, dtype=float)
        if values.ndim != 1 or values.size == 0:
            raise MeasureError(f"{name} is empty or not flat")
        if not numpy.isfinite(values).all():
            raise MeasureError(f"{name} holds NaN or infinite values")
        picks.append((float(values.min()), name))
    value, name = min(picks)
    return name, value


# TESTBENCH
def devices(netlist):
    """Instance name and model of every MOS device in a cell netlist."""
    found = DEVICE.findall(netlist.read_text())
    names = [name.upper() for name, _ in found]
    missing = [name for name in PAIR if name not in names]
    if missing:
        raise SweepError(f"{netlist} holds no {', '.join(missing)}")
    return [(name.upper(), model.lower()) for name, model in found]


def probe(instance, model, parameter):
    return f"@m.xconv.{instance.lower()}.m{model}[{parameter}]"


def run(corner, name, text, folder=None):
    """Run one deck in the corner's folder and return its log."""
    folder = folder or RUNS / corner[0]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / f"{name}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SweepError(f"ngspice did not run at {corner[0]}: {error}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    trouble = TROUBLE.findall(log)
    if done.returncode != 0 or trouble:
        raise SweepError(f"ngspice failed at {corner[0]} (exit {done.returncode}, {trouble[:2]}), log in {folder}/{name}.log")
    return log


def unit_beta(corner, folder=None, models=None):
    """Square-law beta of the state unit at the corner, fitted as the tune fits it."""
    name, section, _, temperature = corner
    folder = folder or RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "unit.txt").unlink(missing_ok=True)
    if models is None:
        models = [f'.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" {section}', f".temp {temperature}"]
    run(corner, "unit", "\n".join([
        f"state unit fit at {name}",
        *models,
        "vd d 0 0.6",
        "vg g 0 0",
        f"xm d g 0 0 sky130_fd_pr__nfet_01v8_lvt {UNIT}",
        ".control",
        "set num_threads=1",
        "dc vg 0 1.4 0.002",
        "wrdata unit.txt -i(vd)",
        ".endc",
        ".end",
    ]) + "\n", folder)
    path = folder / "unit.txt"
    if not path.is_file():
        raise SweepError(f"ngspice wrote no unit fit at {name}")
    data = numpy.loadtxt(path, ndmin=2)
    try:
        beta, _ = fit_square_law(data[:, 0], data[:, 1])
    except FitError as error:
        raise SweepError(f"square-law fit of the state unit at {name}: {error}") from None
    return beta


def controls(beta_u):
    """Control currents of the corner: IG0 and IT0 as the tune sets them from the unit's beta, the rest typical."""
    ig0, it0 = tune.converter_bias(G0, beta_u)
    return {**CONTROLS, "ig0": ig0, "it0": it0}


def deck(corner, converter_devices, currents, models=None):
    name, section, supply, temperature = corner
    if models is None:
        models = [
            f'.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" {section}',
            f".temp {temperature}",
            *[f'.include "{NETLISTS / cell}.spice"' for cell in CELLS],
        ]
    lines = [
        f"converter DC sweep at {name}",
        *models,
        "",
        "* SUPPLY AND CONTROL CURRENTS",
        f"vdd vdd 0 {supply}",
        *[f"i{pin} vdd {pin} {current:.6g}" for pin, current in currents.items()],
        "",
        "* BIAS",
        "xbias i0 i05 i06 ig0 it0 pi0 ibq yq ibin ibin2 itk ibj ibp ibk vl vdd 0 bias_mirror",
        "xvl vl vl vdd 0 vl_regulator",
        *[f"v{pin} {pin} 0 {PARK}" for pin in UNUSED],
        "",
        "* INPUT PATH",
        f"vvin vin_drive 0 {VREF}",
        f"rvin vin_drive vin {SOURCE_RESISTANCE:g}",
        f"vvref vref_drive 0 {VREF}",
        f"rvref vref_drive vref {SOURCE_RESISTANCE:g}",
        "xconv vin vref ig0 up um vl vdd 0 converter",
        "xkp up ibin kp vl vdd 0 square_root",
        "xkm um ibin2 km vl vdd 0 square_root",
        f"vkp kp 0 {SUM}",
        f"vkm km 0 {SUM}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]

    columns = ["kp", "km", "vl_v"]
    saves = ["i(vkp)", "i(vkm)", "v(vl)"]
    lets = ["let kp = i(vkp)", "let km = i(vkm)", "let vl_v = v(vl)"]
    for instance, model in converter_devices:
        for parameter in ("vgs", "vth", "vds", "vdsat"):
            column = f"{instance.lower()}_{parameter}"
            saves.append(probe(instance, model, parameter))
            lets.append(f"let {column} = {probe(instance, model, parameter)}")
            columns.append(column)
    lines += [
        "save " + " ".join(saves),
        f"dc vvin {VREF - SPAN:g} {VREF + SPAN:g} {STEP:g}",
        *lets,
        "wrdata sweep.txt " + " ".join(columns),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", columns


def simulate(corner, converter_devices, currents, folder=None, models=None):
    name = corner[0]
    folder = folder or RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("sweep.txt", "converter_sweep.log"):
        (folder / stale).unlink(missing_ok=True)
    text, columns = deck(corner, converter_devices, currents, models)
    run(corner, "converter_sweep", text, folder)

    # one scale column, then the vectors in the order asked for
    path = folder / "sweep.txt"
    if not path.is_file():
        raise SweepError(f"ngspice wrote no sweep at {name}")
    with path.open() as handle:
        header = handle.readline().split()
    if header[1:] != columns:
        raise SweepError(f"unexpected columns in {path}: {header}")
    try:
        data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SweepError(f"unreadable sweep at {name}: {error}") from None
    expected = int(round(2 * SPAN / STEP)) + 1
    if data.shape != (expected, len(columns) + 1):
        raise SweepError(f"the sweep at {name} has shape {data.shape}, not ({expected}, {len(columns) + 1})")
    return {column: data[:, index] for index, column in enumerate(["vin", *columns])}


# FIGURES
def figures(data, converter_devices):
    vd = sweep_arrays(data["vin"] - VREF)[0]
    results = {}

    # pair overdrive
    for instance in PAIR:
        overdrive = data[f"{instance.lower()}_vgs"] - data[f"{instance.lower()}_vth"]
        side = instance[-1].lower()
        for half, suffix in ((RANGE, ""), (SPAN, "_200")):
            low, high = span(vd, overdrive, half)
            results[f"vov_m{side}_min_v{suffix}"] = low
            results[f"vov_m{side}_max_v{suffix}"] = high

    # headroom of every converter device
    mask = inside(vd, RANGE)
    margins = {instance: (data[f"{instance.lower()}_vds"] - data[f"{instance.lower()}_vdsat"])[mask] for instance, _ in converter_devices}
    device, headroom = lowest(margins)
    results["headroom_min_v"] = headroom
    results["headroom_min_device"] = device

    # Ik linearity and g0
    ik = (data["kp"] - data["km"]) / 2
    results["ik_linearity_pct"] = line_deviation_pct(vd, ik, RANGE)
    results["ik_linearity_pct_75"] = line_deviation_pct(vd, ik, NARROW)
    g0 = slope_at(vd, ik)
    results["g0_internal_us"] = g0 * 1e6
    results["g0_pin_us"] = PIN_GAIN * g0 * 1e6
    results["vl_v"] = float(numpy.interp(0.0, vd, data["vl_v"]))

    # overdrive window
    misses = []
    for side in ("a", "b"):
        low, high = results[f"vov_m{side}_min_v"], results[f"vov_m{side}_max_v"]
        if low < WINDOW[0]:
            misses.append(f"vov_m{side}_min_v = {low:.3f} V is below {WINDOW[0]} V")
        if high > WINDOW[1]:
            misses.append(f"vov_m{side}_max_v = {high:.3f} V is above {WINDOW[1]} V")
    results["window_ok"] = int(not misses)
    return results, misses


def text_of(value):
    return value if isinstance(value, str) else f"{value:.4g}"


# REPORT
ROWS = [  # figure, what it is, window
    ("beta_u_ua", "State unit beta fitted at the corner (uA/V²)", ""),
    ("ig0_ua", "IG0 applied, G0² / beta (uA)", ""),
    ("it0_ua", "IT0 applied (uA)", ""),
    ("vov_ma_min_v", f"XMA overdrive, lowest over +/-{RANGE * 1e3:.0f} mV (V)", f"at least {WINDOW[0]}"),
    ("vov_ma_max_v", f"XMA overdrive, highest over +/-{RANGE * 1e3:.0f} mV (V)", f"at most {WINDOW[1]}"),
    ("vov_mb_min_v", f"XMB overdrive, lowest over +/-{RANGE * 1e3:.0f} mV (V)", f"at least {WINDOW[0]}"),
    ("vov_mb_max_v", f"XMB overdrive, highest over +/-{RANGE * 1e3:.0f} mV (V)", f"at most {WINDOW[1]}"),
    ("vov_ma_min_v_200", f"XMA overdrive, lowest over +/-{SPAN * 1e3:.0f} mV (V)", ""),
    ("vov_ma_max_v_200", f"XMA overdrive, highest over +/-{SPAN * 1e3:.0f} mV (V)", ""),
    ("vov_mb_min_v_200", f"XMB overdrive, lowest over +/-{SPAN * 1e3:.0f} mV (V)", ""),
    ("vov_mb_max_v_200", f"XMB overdrive, highest over +/-{SPAN * 1e3:.0f} mV (V)", ""),
    ("headroom_min_v", f"Smallest VDS − VDSAT over +/-{RANGE * 1e3:.0f} mV (V)", ""),
    ("headroom_min_device", "Device with the smallest VDS − VDSAT", ""),
    ("ik_linearity_pct", f"Ik deviation from its line over +/-{RANGE * 1e3:.0f} mV (%)", ""),
    ("ik_linearity_pct_75", f"Ik deviation from its line over +/-{NARROW * 1e3:.0f} mV (%)", ""),
    ("g0_internal_us", "Slope of Ik at vin = vref (uS)", ""),
    ("g0_pin_us", f"g0 at the pins, {PIN_GAIN} times the slope (uS)", ""),
    ("vl_v", "VL at vin = vref (V)", ""),
    ("window_ok", "Pair overdrive inside its window", "1"),
]


def verdict(name, value):
    if name == "window_ok":
        passed = value == 1
    elif name.startswith("vov_") and name.endswith("_min_v"):
        passed = value >= WINDOW[0]
    elif name.startswith("vov_") and name.endswith("_max_v"):
        passed = value <= WINDOW[1]
    else:
        return ""
    return "pass" if passed else "FAIL"


def table(corner, results, misses):
    name, section, supply, temperature = corner
    lines = [
        f"## {name} ({section}, {supply} V, {temperature} C)",
        "",
        "| Figure | Value | Window | Result |",
        "|---|---|---|---|",
    ]
    for figure, meaning, window in ROWS:
        lines.append(f"| {meaning} (`{figure}`) | {text_of(results[figure])} | {window} | {verdict(figure, results[figure])} |")
    if misses:
        lines += ["", f"The pair leaves its window at {name}:", "", *[f"- {miss}" for miss in misses]]
    return "\n".join(lines) + "\n"


def report(sections):
    low, high = WINDOW
    return "\n".join([
        "Generated by benches/converter_sweep.py. Rerun it with `make netlist` and then"
        " `python3 benches/converter_sweep.py --write` from the repository root.",
        "",
        "# Converter DC sweep",
        "",
        "The converter turns the input voltage into the differential current pair UP and UM, and the two input"
        " square_root cells turn those into KP and KM, so that Ik = ITK + (KP − KM)/2. This sweep checks the"
        " large-signal behaviour of that path at the lowest supply (ss_cold) and at the highest and lowest beta"
        " (ff_cold and ff_hot).",
        "",
        "## Method",
        "",
        "We simulate bias_mirror, vl_regulator, converter and the two input square_root cells from their xschem netlists, with the"
        f" control currents fed from the supply. IG0 and IT0 are set as the tune sets them at the corner, from the square-law beta"
        f" of the state unit fitted there and G0 = {G0 * 1e6:g} uS. I0, I05 and I06 stay at 0.8, 0.8 and 0.4 uA, since they"
        f" feed only the outputs of bias_mirror that are not used here. The unused bias_mirror outputs are held at {PARK} V and each square_root output at {SUM} V, so"
        f" KP and KM are read as source currents. VIN and VREF are each driven through {SOURCE_RESISTANCE / 1e3:g} kOhm,"
        f" with VREF at {VREF} V, and VIN is swept over VREF ± {SPAN * 1e3:.0f} mV in {STEP * 1e3:g} mV steps.",
        "",
        "- The overdrive of XMA and XMB is VGS − VTH as reported by the device model.",
        "- The headroom is VDS − VDSAT as reported by the model, taken over every MOS device of the converter.",
        "- The Ik linearity is the largest departure of (KP − KM)/2 from its least-squares line, in percent of the"
        f" swing of that line over the same range. The {STEP * 1e3:g} mV grid has no point at ± {NARROW * 1e3:g} mV, so"
        " the narrow figure is taken over the points inside it.",
        f"- The internal transconductance is the slope of (KP − KM)/2 at vin = vref, from a parabola fitted over"
        f" ± {SLOPE_SPAN * 1e3:g} mV. It is multiplied by {PIN_GAIN} to give g0 at the pins.",
        "",
        f"The pair overdrive must stay within {low} to {high} V over ± {RANGE * 1e3:.0f} mV at every corner. The"
        f" ± {SPAN * 1e3:.0f} mV figures are for information. VL is held by vl_regulator as in the filter, but the"
        " model sections used here carry the typical resistors, so VL reads up to 16 mV off its level in the filter"
        " at the same corner.",
        "",
        *sections,
    ])


def measure(corner, converter_devices, folder=None, unit_models=None, models=None):
    """Figures and window misses of one corner, with IG0 and IT0 set from the unit's beta fitted there."""
    beta_u = unit_beta(corner, folder, unit_models)
    currents = controls(beta_u)
    results, misses = figures(simulate(corner, converter_devices, currents, folder, models), converter_devices)
    results.update(beta_u_ua=beta_u * 1e6, ig0_ua=currents["ig0"] * 1e6, it0_ua=currents["it0"] * 1e6)
    return results, misses


def signoff_corner():
    """One corner as a signoff command bench, with the corner's own models, supply and temperature."""
    try:
        corner = (os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
        header = f'.include "{os.environ["SIGNOFF_HEADER"]}"'
        models = [header, f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit(f"converter_sweep.py: {missing} is not set: run --signoff through signoff")
    try:
        results, misses = measure(corner, devices(NETLISTS / "converter.spice"), folder, [header], models)
    except (SweepError, MeasureError, KeyError) as error:
        sys.exit(f"converter_sweep.py: {error}")
    for figure, value in results.items():
        print(f"  smallest headroom in {value}" if isinstance(value, str) else f"{figure} = {value:.4g}")
    for miss in misses:
        print(f"  window miss: {miss}")


def main():
    parser = argparse.ArgumentParser(description="DC sweep of the converter and input square_root cells at three corners.")
    parser.add_argument("--write", action="store_true", help=f"(re)write {REPORT.relative_to(ROOT)}")
    parser.add_argument("--signoff", action="store_true", help="run one corner as a signoff command bench")
    arguments = parser.parse_args()
    if arguments.signoff:
        return signoff_corner()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not Path(pdk, "sky130A/libs.tech/combined/sky130.lib.spice").is_file():
        sys.exit("converter_sweep.py: PDK_ROOT must point at a PDK root that holds sky130A")
    missing = [cell for cell in CELLS if not (NETLISTS / f"{cell}.spice").is_file()]
    if missing:
        sys.exit(f"converter_sweep.py: no netlist for {', '.join(missing)} in {NETLISTS} (make netlist)")

    sections, failed = [], False
    for corner in CORNERS:
        name, section, supply, temperature = corner
        print(f"corner {name} ({section}, {supply} V, {temperature} C)", flush=True)
        try:
            results, misses = measure(corner, devices(NETLISTS / "converter.spice"))
        except (SweepError, MeasureError, KeyError) as error:
            print(f"{name} failed: {error}", flush=True)
            failed = True
            continue
        for figure, value in results.items():
            print(f"{name}.{figure} = {text_of(value)}")
        for miss in misses:
            print(f"{name} window miss: {miss}")
        sys.stdout.flush()
        sections.append(table(corner, results, misses))

    if failed:
        sys.exit("converter_sweep.py: a corner gave no figures" + (f", so {REPORT.relative_to(ROOT)} is left as it was" if arguments.write else ""))
    if arguments.write:
        REPORT.parent.mkdir(parents=True, exist_ok=True)
        REPORT.write_text(report(sections))
        print(f"wrote {REPORT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
