import math
from typing import NamedTuple

import numpy

OUTPUTS = ("lp", "bp", "hp", "notch", "ap")
POINTS = (0.25, 0.5, 1.0, 2.0, 4.0)  # of f0
MATCH_DB = 2.0
# A sign or path error is 180 deg off. The output mirrors add 0.2 to 0.3 us of delay, 20 to 25 deg at 4 f0,
# which the phase allowance must pass.
MATCH_DEG = 30.0
STOP_DB = -20.0  # hp at f0/4 and notch at f0, below g0
PEAKING_FROM = 4.0  # of f0, where the loops around the local loops show
TINY = numpy.finfo(float).tiny


class Check(NamedTuple):
    frequency_hz: float
    measured: complex
    ideal: complex
    ok: bool


# IDEAL BIQUAD
def ideal(output, f, f0, q, g0):
    s = 2j * math.pi * numpy.asarray(f, dtype=float)
    w0 = 2 * math.pi * f0
    numerators = {
        "lp": w0**2,
        "bp": -(w0 / q) * s,
        "hp": -(s**2),
        "notch": s**2 + w0**2,
        "ap": s**2 - (w0 / q) * s + w0**2,
    }
    if output not in numerators:
        raise ValueError(f"unknown output {output!r}, expected one of {', '.join(OUTPUTS)}")
    return g0 * numerators[output] / (s**2 + (w0 / q) * s + w0**2)


# CHECKS ON INPUTS
def positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value


def sweep(f, *responses):
    try:
        f = numpy.asarray(f, dtype=float)
        responses = [numpy.asarray(response, dtype=complex) for response in responses]
    except (TypeError, ValueError) as error:
        raise ValueError(f"unreadable sweep ({error})") from None
    if f.ndim != 1 or f.size < 3:
        raise ValueError("the frequency must be a flat array of at least three points")
    if not numpy.isfinite(f).all() or (f <= 0).any():
        raise ValueError("the frequency must be positive and finite")
    if (numpy.diff(f) <= 0).any():
        raise ValueError("the frequency must rise through the sweep")
    for response in responses:
        if response.shape != f.shape:
            raise ValueError(f"a response of shape {response.shape} does not match a sweep of {f.size} points")
        if not numpy.isfinite(response).all():
            raise ValueError("a response holds NaN or infinite values")
    return f, responses


# INTERPOLATION ON LOG F
def db(value):
    return 20 * numpy.log10(numpy.maximum(numpy.abs(value), TINY))


def at(f, values, point):
    if not f[0] <= point <= f[-1]:
        raise ValueError(f"{point:g} Hz is outside the sweep ({f[0]:g} to {f[-1]:g} Hz)")
    return numpy.interp(math.log10(point), numpy.log10(f), values)


def complex_at(f, response, point):
    magnitude = 10 ** (at(f, db(response), point) / 20)
    return magnitude * numpy.exp(1j * at(f, numpy.unwrap(numpy.angle(response)), point))


def crossing(f, level_db, values_db, first, second):
    fraction = (level_db - values_db[first]) / (values_db[second] - values_db[first])
    return 10 ** (math.log10(f[first]) + fraction * (math.log10(f[second]) - math.log10(f[first])))


# AC FIGURES
def characterise(f, lp, bp, f_max=None):
    """f0, Q, g0 and the band-pass peak, from the part of the sweep up to f_max.

    A sweep that runs into the megahertz may hold a resonance of the loops there that is larger than the band-pass
    peak, so the bench limits the search to the tuning range."""
    f, (lp, bp) = sweep(f, lp, bp)
    if f_max is not None:
        f_max = positive("f_max", f_max)
        keep = f <= f_max
        f, lp, bp = f[keep], lp[keep], bp[keep]
        if f.size < 3:
            raise ValueError(f"the sweep has fewer than three points below {f_max:g} Hz")
    x = numpy.log10(f)
    bp_db = db(bp)

    # PEAK
    # f0 is the vertex of a parabola through the three samples around the largest |BP|, on log f and dB. An ideal
    # band-pass is symmetric on log f, so the vertex lands near f0 even on a coarse sweep, and no phase value is assumed.
    top = int(numpy.argmax(bp_db))
    if top in (0, f.size - 1):
        raise ValueError(f"the band-pass peak is at the edge of the sweep ({f[top]:g} Hz)")
    a, b, c = numpy.polyfit(x[top - 1 : top + 2] - x[top], bp_db[top - 1 : top + 2], 2)
    if a >= 0:
        raise ValueError("the band-pass response has no peak")
    vertex = -b / (2 * a)
    f0 = 10 ** (x[top] + vertex)
    peak_db = c + b * vertex + a * vertex**2

    # HALF-POWER POINTS
    level = peak_db - 10 * math.log10(2)
    below = numpy.flatnonzero(bp_db[:top] < level)
    above = top + numpy.flatnonzero(bp_db[top:] < level)
    if below.size == 0 or above.size == 0:
        raise ValueError("a -3 dB point of the band-pass response is outside the sweep")
    f_low = crossing(f, level, bp_db, below[-1], below[-1] + 1)
    f_high = crossing(f, level, bp_db, above[0] - 1, above[0])

    return {
        "f0_hz": f0,
        "q": f0 / (f_high - f_low),
        "g0_s": 10 ** (at(f, db(lp), f0 / 100) / 20),
        "bp_peak_s": 10 ** (peak_db / 20),
    }


def relative_level(f, response, frequency, g0):
    """|response| at one frequency over g0, interpolated on log f and dB."""
    f, (response,) = sweep(f, response)
    frequency, g0 = positive("frequency", frequency), positive("g0", g0)
    return float(10 ** (at(f, db(response), frequency) / 20) / g0)


def peaking(f, responses, f0, g0):
    """Each output's largest magnitude from 4 f0 to the end of the sweep, over g0, with its frequency, and the largest ratio."""
    missing = [name for name in OUTPUTS if name not in responses]
    if missing:
        raise ValueError(f"no response for {', '.join(missing)}")
    f0, g0 = positive("f0", f0), positive("g0", g0)
    f, arrays = sweep(f, *(responses[name] for name in OUTPUTS))
    start = PEAKING_FROM * f0
    above = f > start
    if above.sum() < 2:
        raise ValueError(f"the sweep ends at {f[-1]:g} Hz, with too few points above 4 f0 ({start:g} Hz)")

    found = {}
    for name, response in zip(OUTPUTS, arrays):
        magnitudes = numpy.abs(response[above])
        top = int(numpy.argmax(magnitudes))
        edge = 10 ** (at(f, db(response), start) / 20)
        found[name] = (float(edge / g0), start) if edge > magnitudes[top] else (float(magnitudes[top] / g0), float(f[above][top]))
    return max(ratio for ratio, _ in found.values()), found


def matches(measured, expected):
    ratio = measured / expected
    return abs(db(ratio)) <= MATCH_DB and abs(math.degrees(numpy.angle(ratio))) <= MATCH_DEG


def outputs_ok(f, responses, f0, q, g0):
    missing = [name for name in OUTPUTS if name not in responses]
    if missing:
        raise ValueError(f"no response for {', '.join(missing)}")
    f0, q, g0 = positive("f0", f0), positive("q", q), positive("g0", g0)
    f, arrays = sweep(f, *(responses[name] for name in OUTPUTS))

    # The notch depth is read by interpolation between the samples around f0, so a coarse sweep makes a perfect notch
    # look shallow. Use at least 50 points per decade near f0.
    details = {}
    for name, response in zip(OUTPUTS, arrays):
        checks = []
        for ratio in POINTS:
            point = ratio * f0
            measured = complex(complex_at(f, response, point))
            expected = complex(ideal(name, point, f0, q, g0))
            if (name, ratio) in (("hp", 0.25), ("notch", 1.0)):
                ok = db(measured / g0) <= STOP_DB
            else:
                ok = matches(measured, expected)
            checks.append(Check(point, measured, expected, bool(ok)))
        details[name] = checks
    count = sum(all(check.ok for check in checks) for checks in details.values())
    return count, details


# TRANSIENT FIGURES
def tone_outputs_ok(amplitudes, ap_phase_deg, g0, input_peak):
    missing = [name for name in OUTPUTS if name not in amplitudes]
    if missing:
        raise ValueError(f"no tone amplitude for {', '.join(missing)}")
    values = {}
    for name in OUTPUTS:
        try:
            values[name] = float(amplitudes[name])
        except (TypeError, ValueError):
            raise ValueError(f"{name} amplitude {amplitudes[name]!r} is not a number") from None
        if not math.isfinite(values[name]) or values[name] < 0:
            raise ValueError(f"{name} amplitude must be finite and not negative, got {values[name]}")
    ap = positive("ap amplitude", values["ap"])
    expected = positive("g0", g0) * positive("input_peak", input_peak)
    try:
        phase = float(ap_phase_deg)
    except (TypeError, ValueError):
        raise ValueError(f"ap phase {ap_phase_deg!r} is not a number") from None
    if not math.isfinite(phase):
        raise ValueError("the ap phase must be finite")

    details = {}
    for name in ("lp", "bp", "hp"):
        level = float(db(values[name] / ap))
        details[name] = {"level_db": level, "ok": abs(level) <= 3}
    level = float(db(values["notch"] / ap))
    details["notch"] = {"level_db": level, "ok": level <= -15}

    # an all-pass at f0 gives -g0, so its phase is taken from 180 degrees
    gain_error = ap / expected - 1
    phase_error = phase % 360 - 180
    details["ap"] = {
        "gain_error": gain_error,
        "phase_error_deg": phase_error,
        "ok": abs(gain_error) <= 0.3 and abs(phase_error) <= 30,
    }
    return sum(detail["ok"] for detail in details.values()), details


def thd_percent(harmonics):
    try:
        amplitudes = numpy.asarray(harmonics, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"unreadable harmonics {harmonics!r}") from None
    if amplitudes.ndim != 1 or amplitudes.size < 2:
        raise ValueError("give the fundamental and at least one harmonic")
    if not numpy.isfinite(amplitudes).all():
        raise ValueError("the harmonics hold NaN or infinite values")
    if amplitudes[0] <= 0 or (amplitudes[1:] < 0).any():
        raise ValueError("the fundamental must be positive and no harmonic negative")
    return float(100 * math.sqrt(numpy.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def settle_time(t, y, final, band):
    try:
        t = numpy.asarray(t, dtype=float)
        y = numpy.asarray(y, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("unreadable record") from None
    if t.ndim != 1 or t.size < 2 or y.shape != t.shape:
        raise ValueError("time and signal must be flat arrays of equal length")
    if not (numpy.isfinite(t).all() and numpy.isfinite(y).all()):
        raise ValueError("the record holds NaN or infinite values")
    if (numpy.diff(t) <= 0).any():
        raise ValueError("the time must rise through the record")
    final = float(final)
    if not math.isfinite(final):
        raise ValueError("the final value must be finite")
    band = positive("band", band)

    excess = numpy.abs(y - final) - band
    outside = numpy.flatnonzero(excess > 0)
    if outside.size == 0:
        return float(t[0])
    last = outside[-1]
    if last == t.size - 1:
        raise ValueError(f"the signal is still outside {final:g} +- {band:g} at the end of the record")
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]))
