import math
import numbers
import re
import warnings
from dataclasses import dataclass, replace

I0_MIN = 0.2e-6
I0_MAX = 2.0e-6
I06 = 0.4e-6
VX = 0.26  # state unit overdrive at the quiescent state current
F_BOTTOM = 50e3
F_TOP = 100e3
Q_MIN = 0.5
Q_MAX = 10.0
CODES = ("00", "01", "10", "11")  # CSEL1 CSEL0

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)


class TuneError(ValueError):
    pass


@dataclass(frozen=True)
class TunePoint:
    f0: float  # target, kept for the correction
    code: str
    csel0: int
    csel1: int
    c: float
    i0: float
    i05: float
    i06: float
    ig0: float
    it0: float
    vov0: float
    margins: tuple  # bottom, top
    beta_u: float  # state unit beta fitted at the corner


def parse_value(text, positive=True):
    if isinstance(text, str):
        match = NUMBER.fullmatch(text.strip())
        if not match:
            raise ValueError(f"{text!r} is not a number with an optional suffix f p n u m k meg g")
        value = float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)
    elif isinstance(text, numbers.Real) and not isinstance(text, bool):
        value = float(text)
    else:
        raise ValueError(f"{text!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{text!r} is not finite")
    if positive and value <= 0:
        raise ValueError(f"{text!r} must be positive")
    return value


# EQUATIONS
def frequency(i0, c, beta_u):
    return 2 * math.sqrt(beta_u * i0) / (2 * math.pi * c)


def bias_for(f0, c, beta_u):
    return (2 * math.pi * f0 * c) ** 2 / (4 * beta_u)


def converter_bias(g0, beta_u):
    """IG0 and IT0 for the transconductance g0 and the state unit's beta, in amperes."""
    return g0**2 / beta_u, 4 * (beta_u / 2) * VX**2


def margins(c, beta_u):
    return F_BOTTOM / frequency(I0_MIN, c, beta_u), frequency(I0_MAX, c, beta_u) / F_TOP


# CAPACITOR CODE
def choose_code(capacitances, beta_u):
    if set(capacitances) != set(CODES):
        raise ValueError(f"capacitances must be given for exactly the codes {', '.join(CODES)}, got {list(capacitances)}")
    values = {code: parse_value(value) for code, value in capacitances.items()}
    beta_u = parse_value(beta_u)

    # Codes are tried from the smallest capacitance up and only a strictly better one replaces the best, so a tie
    # goes to the lowest capacitance.
    best = None
    for code in sorted(values, key=values.get):
        bottom, top = margins(values[code], beta_u)
        if best is None or min(bottom, top) > min(best[1:]):
            best = (code, bottom, top)
    return best


# TUNE
def positive_target(name, value):
    value = parse_value(value, positive=False)
    if value <= 0:
        raise TuneError(f"{name} must be positive, got {value:g}")
    return value


def tune(f0, q, g0, beta_u, beta_c, capacitances):
    f0 = positive_target("F0", f0)
    q = parse_value(q, positive=False)
    g0 = positive_target("G0", g0)
    beta_u = parse_value(beta_u)
    beta_c = parse_value(beta_c)
    if not Q_MIN < q < Q_MAX:
        raise TuneError(f"Q = {q:g} is outside {Q_MIN:g} < Q < {Q_MAX:g}")

    code, bottom, top = choose_code(capacitances, beta_u)
    c = parse_value(capacitances[code])
    i0 = bias_for(f0, c, beta_u)
    if not I0_MIN <= i0 <= I0_MAX:
        raise TuneError(
            f"F0 = {f0:g} Hz needs I0 = {i0 * 1e6:.4g} uA at code {code} ({c * 1e12:.4g} pF),"
            f" outside {I0_MIN * 1e6:g} to {I0_MAX * 1e6:g} uA"
        )
    if min(bottom, top) < 1:
        warnings.warn(
            f"code {code} does not cover {F_BOTTOM / 1e3:g} to {F_TOP / 1e3:g} kHz"
            f" (margin_bottom = {bottom:.3f}, margin_top = {top:.3f})"
        )

    k = 2 - 1 / q
    ig0, it0 = converter_bias(g0, beta_u)
    return TunePoint(
        f0=f0,
        code=code,
        csel0=int(code[1]),
        csel1=int(code[0]),
        c=c,
        i0=i0,
        i05=2 * k**2 * I06,
        i06=I06,
        ig0=ig0,
        it0=it0,
        vov0=math.sqrt(ig0 / beta_c),
        margins=(bottom, top),
        beta_u=beta_u,
    )


def correct(point, f0_measured):
    measured = parse_value(f0_measured)
    i0 = point.i0 * (point.f0 / measured) ** 2
    if not I0_MIN <= i0 <= I0_MAX:
        raise TuneError(
            f"a measured f0 of {measured:g} Hz asks for I0 = {i0 * 1e6:.4g} uA,"
            f" outside {I0_MIN * 1e6:g} to {I0_MAX * 1e6:g} uA"
        )
    return replace(point, i0=i0)


def with_i0(point, i0):
    return replace(point, i0=parse_value(i0))


def with_code(point, code):
    if code not in CODES:
        raise TuneError(f"no capacitor code {code!r}")
    return replace(point, code=code, csel0=int(code[1]), csel1=int(code[0]))


# OUTPUT
def format_point(point):
    values = [
        ("i0_ua", point.i0 * 1e6),
        ("i05_ua", point.i05 * 1e6),
        ("i06_ua", point.i06 * 1e6),
        ("ig0_ua", point.ig0 * 1e6),
        ("it0_ua", point.it0 * 1e6),
        ("vov0_v", point.vov0),
        ("margin_bottom", point.margins[0]),
        ("margin_top", point.margins[1]),
    ]
    lines = [f"code = {point.code}", f"csel0 = {point.csel0}", f"csel1 = {point.csel1}"]
    return "\n".join(lines + [f"{name} = {value:.6g}" for name, value in values])


def report(first, point, beta_u, beta_c, capacitances, verbose=False):
    """What make tune prints: the code pins, the control currents and the fitted betas, and with verbose the rest."""
    lines = [f"csel1 = {point.csel1}", f"csel0 = {point.csel0}"]
    lines += [f"{name} = {value * 1e6:.6g}" for name, value in
              (("i0_ua", point.i0), ("i05_ua", point.i05), ("i06_ua", point.i06), ("ig0_ua", point.ig0), ("it0_ua", point.it0))]
    lines += [f"beta_u_ua = {parse_value(beta_u) * 1e6:.4g}", f"beta_c_ua = {parse_value(beta_c) * 1e6:.4g}"]
    if not verbose:
        return "\n".join(lines)

    # FIRST PASS AND CAPACITANCES
    applied = dict(line.split(" = ") for line in format_point(point).splitlines())
    lines += [f"{name} = {applied[name]}" for name in ("vov0_v", "margin_bottom", "margin_top")]
    lines += [f"c{code}_pf = {parse_value(capacitances[code]) * 1e12:.4g}" for code in CODES]
    lines += [line.replace(" = ", "_first = ") for line in format_point(first).splitlines()]
    return "\n".join(lines)


def param_line(point):
    return (
        f".param ii0={point.i0:.6g} ii05={point.i05:.6g} ii06={point.i06:.6g} iig0={point.ig0:.6g}"
        f" iit0={point.it0:.6g} csel0={point.csel0} csel1={point.csel1}"
    )
