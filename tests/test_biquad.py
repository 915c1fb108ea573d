import math

import numpy
import pytest

from model.biquad import OUTPUTS, characterise, ideal, outputs_ok, peaking, relative_level, settle_time, thd_percent, tone_outputs_ok

F0 = 80e3
G0 = 5e-6
SWEEP = numpy.logspace(2, 7, 251)  # 50 points per decade


def responses(q=1.0, f0=F0, g0=G0, f=SWEEP):
    return {name: ideal(name, f, f0, q, g0) for name in OUTPUTS}


# IDEAL BIQUAD
@pytest.mark.parametrize("q", [1.0, 1.25])
def test_ideal_at_f0(q):
    assert ideal("lp", F0, F0, q, G0) == pytest.approx(-1j * G0 * q)
    assert ideal("bp", F0, F0, q, G0) == pytest.approx(-G0)
    assert abs(ideal("notch", F0, F0, q, G0)) < 1e-9 * G0
    assert ideal("hp", F0, F0, q, G0) == pytest.approx(-1j * G0 * q)
    assert ideal("ap", F0, F0, q, G0) == pytest.approx(-G0)


def test_ideal_far_from_f0():
    assert ideal("lp", F0 / 1e6, F0, 1.0, G0) == pytest.approx(G0, rel=1e-5)
    assert ideal("hp", F0 * 1e6, F0, 1.0, G0) == pytest.approx(-G0, rel=1e-5)
    assert ideal("notch", F0 / 1e6, F0, 1.0, G0) == pytest.approx(G0, rel=1e-5)
    assert ideal("notch", F0 * 1e6, F0, 1.0, G0) == pytest.approx(G0, rel=1e-5)
    assert abs(ideal("ap", SWEEP, F0, 1.0, G0)) == pytest.approx(G0, rel=1e-12)


def test_unknown_output_raises():
    with pytest.raises(ValueError):
        ideal("bs", SWEEP, F0, 1.0, G0)


# CHARACTERISE
@pytest.mark.parametrize("q", [1.0, 1.25, 2.0])
def test_characterise_recovers_the_biquad(q):
    ideal_responses = responses(q)
    figures = characterise(SWEEP, ideal_responses["lp"], ideal_responses["bp"])
    assert figures["f0_hz"] == pytest.approx(F0, rel=0.005)
    assert figures["q"] == pytest.approx(q, rel=0.005)
    assert figures["g0_s"] == pytest.approx(G0, rel=0.005)
    assert figures["bp_peak_s"] == pytest.approx(G0, rel=0.005)


def test_characterise_off_centre():
    ideal_responses = responses(0.9, f0=63.7e3, g0=3.9e-6)
    figures = characterise(SWEEP, ideal_responses["lp"], ideal_responses["bp"])
    assert figures["f0_hz"] == pytest.approx(63.7e3, rel=0.005)
    assert figures["q"] == pytest.approx(0.9, rel=0.005)
    assert figures["g0_s"] == pytest.approx(3.9e-6, rel=0.005)


def test_characterise_sees_a_factor_of_two():
    narrow = responses(2.0)
    doubled = responses(1.0, g0=2 * G0)
    assert characterise(SWEEP, narrow["lp"], narrow["bp"])["q"] != pytest.approx(1.0, rel=0.1)
    assert characterise(SWEEP, doubled["lp"], doubled["bp"])["g0_s"] == pytest.approx(2 * G0, rel=0.005)


def test_characterise_g0_comes_from_lp():
    ideal_responses = responses()
    figures = characterise(SWEEP, ideal_responses["lp"] / 2, ideal_responses["bp"])
    assert figures["g0_s"] == pytest.approx(G0 / 2, rel=0.005)
    assert figures["bp_peak_s"] == pytest.approx(G0, rel=0.005)


GOOD = responses()
NARROW = numpy.logspace(math.log10(60e3), math.log10(100e3), 50)


@pytest.mark.parametrize(
    "f, lp, bp",
    [
        ([], [], []),
        (SWEEP, GOOD["lp"][:-1], GOOD["bp"]),
        (SWEEP[::-1], GOOD["lp"], GOOD["bp"]),
        (SWEEP, numpy.where(SWEEP > 1e5, numpy.nan, GOOD["lp"]), GOOD["bp"]),
        (SWEEP, GOOD["lp"], numpy.full(SWEEP.size, numpy.nan)),
        (NARROW, ideal("lp", NARROW, F0, 1.0, G0), ideal("bp", NARROW, F0, 1.0, G0)),
        (SWEEP[SWEEP > 5e3], GOOD["lp"][SWEEP > 5e3], GOOD["bp"][SWEEP > 5e3]),
        (SWEEP[SWEEP > 9e4], GOOD["lp"][SWEEP > 9e4], GOOD["bp"][SWEEP > 9e4]),
        (SWEEP, GOOD["lp"], ["x"] * SWEEP.size),
    ],
    ids=["empty", "unequal lengths", "falling f", "nan in lp", "nan in bp", "3 dB outside", "f0/100 outside", "peak at edge", "text"],
)
def test_characterise_bad_input_raises(f, lp, bp):
    with pytest.raises(ValueError):
        characterise(f, lp, bp)


# AC OUTPUTS
@pytest.mark.parametrize("q", [1.0, 1.25])
def test_ideal_outputs_all_count(q):
    count, details = outputs_ok(SWEEP, responses(q), F0, q, G0)
    assert count == 5
    assert set(details) == set(OUTPUTS)
    assert [check.frequency_hz for check in details["lp"]] == pytest.approx([F0 / 4, F0 / 2, F0, 2 * F0, 4 * F0])


@pytest.mark.parametrize("name", OUTPUTS)
def test_inverted_output_fails(name):
    inverted = responses()
    inverted[name] = -inverted[name]
    count, details = outputs_ok(SWEEP, inverted, F0, 1.0, G0)
    assert count == 4
    assert not all(check.ok for check in details[name])


def test_input_copy_fails_as_all_pass():
    copy = responses()
    copy["ap"] = numpy.full(SWEEP.size, G0, dtype=complex)
    count, details = outputs_ok(SWEEP, copy, F0, 1.0, G0)
    assert count == 4
    at_f0 = details["ap"][2]
    assert at_f0.frequency_hz == pytest.approx(F0)
    assert at_f0.ideal == pytest.approx(-G0)
    assert not at_f0.ok


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_gain_of_two_fails(scale):
    scaled = responses()
    scaled["bp"] = scale * scaled["bp"]
    assert outputs_ok(SWEEP, scaled, F0, 1.0, G0)[0] == 4


@pytest.mark.parametrize("scale", [1.2, 1 / 1.2])
def test_small_gain_error_passes(scale):
    scaled = responses()
    scaled["lp"] = scale * scaled["lp"]
    assert outputs_ok(SWEEP, scaled, F0, 1.0, G0)[0] == 5


@pytest.mark.parametrize("degrees, count", [(25, 5), (-25, 5), (35, 4), (-35, 4)])
def test_phase_error(degrees, count):
    shifted = responses()
    shifted["hp"] = shifted["hp"] * numpy.exp(1j * math.radians(degrees))
    assert outputs_ok(SWEEP, shifted, F0, 1.0, G0)[0] == count


def test_hp_at_a_quarter_f0_needs_only_to_be_low():
    rotated = responses()
    rotated["hp"] = numpy.where(SWEEP < F0 / 3, 1j * rotated["hp"], rotated["hp"])
    count, details = outputs_ok(SWEEP, rotated, F0, 1.0, G0)
    assert count == 5
    assert details["hp"][0].ok


def test_hp_leak_at_a_quarter_f0_fails():
    leaky = responses()
    leaky["hp"] = numpy.where(SWEEP < F0 / 3, leaky["hp"] + 0.2 * G0, leaky["hp"])
    count, details = outputs_ok(SWEEP, leaky, F0, 1.0, G0)
    assert count == 4
    assert not details["hp"][0].ok


def test_shallow_notch_fails():
    shallow = responses()
    shallow["notch"] = shallow["notch"] + 0.2 * G0
    count, details = outputs_ok(SWEEP, shallow, F0, 1.0, G0)
    assert count == 4
    assert not details["notch"][2].ok


def test_measured_figures_are_used():
    # a Q = 1.6 biquad judged as Q = 1 misses by 4 dB at f0
    assert outputs_ok(SWEEP, responses(1.6), F0, 1.0, G0)[0] < 5


@pytest.mark.parametrize(
    "change",
    [
        lambda data: data.pop("notch"),
        lambda data: data.__setitem__("bp", numpy.where(SWEEP > 1e6, numpy.nan, data["bp"])),
        lambda data: data.__setitem__("lp", data["lp"][:-1]),
    ],
    ids=["missing", "nan", "short"],
)
def test_ac_outputs_bad_input_raises(change):
    data = responses()
    change(data)
    with pytest.raises(ValueError):
        outputs_ok(SWEEP, data, F0, 1.0, G0)


def test_ac_point_outside_sweep_raises():
    inside = SWEEP[(SWEEP > 3e4) & (SWEEP < 1e6)]
    with pytest.raises(ValueError, match="outside the sweep"):
        outputs_ok(inside, responses(f=inside), F0, 1.0, G0)


@pytest.mark.parametrize("f0, q, g0", [(0, 1, G0), (F0, float("nan"), G0), (F0, 1, -G0)])
def test_ac_outputs_bad_figures_raise(f0, q, g0):
    with pytest.raises(ValueError):
        outputs_ok(SWEEP, responses(), f0, q, g0)


# HIGH-FREQUENCY PEAKING AND FLOORS
def resonance(f, f_peak, q, height):
    """A second-order band-pass bump of the given height at f_peak, as a loop around the local loops gives."""
    s = 1j * numpy.asarray(f) / f_peak
    return height * (s / q) / (s**2 + s / q + 1)


def test_ideal_peaking_is_the_high_pass_at_4_f0():
    largest, found = peaking(SWEEP, responses(), F0, G0)
    expected = 16 / abs(complex(-15, 4))  # |HP| over g0 at 4 f0 with Q = 1
    assert found["hp"][0] == pytest.approx(expected, rel=0.01)
    assert found["hp"][1] == pytest.approx(4 * F0)
    assert found["ap"][0] == pytest.approx(1.0, rel=0.01)
    assert found["lp"][0] == pytest.approx(1 / abs(complex(-15, 4)), rel=0.01)
    assert found["bp"][0] == pytest.approx(4 / abs(complex(-15, 4)), rel=0.01)
    assert largest == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("first, second", [("lp", "bp"), ("bp", "lp")])
def test_peaking_takes_the_worst_output_in_either_order(first, second):
    bumped = responses()
    bumped[first] = bumped[first] + G0 * resonance(SWEEP, 4e6, 5, 1.5)
    bumped[second] = bumped[second] + G0 * resonance(SWEEP, 2e6, 5, 2.4)
    largest, found = peaking(SWEEP, bumped, F0, G0)
    assert largest == pytest.approx(found[second][0])
    assert largest > 2.0
    assert found[second][1] == pytest.approx(2e6, rel=0.05)
    assert found[first][1] == pytest.approx(4e6, rel=0.05)
    assert 1.0 < found[first][0] < 2.0


def test_peaking_is_over_g0():
    assert peaking(SWEEP, responses(), F0, 2 * G0)[0] == pytest.approx(peaking(SWEEP, responses(), F0, G0)[0] / 2)


@pytest.mark.parametrize(
    "change",
    [
        lambda r: r.pop("ap"),
        lambda r: r.update(hp=r["hp"][:-1]),
        lambda r: r.update(bp=numpy.where(SWEEP > 1e6, numpy.nan, r["bp"])),
        lambda r: r.update(lp=["x"] * SWEEP.size),
    ],
    ids=["no ap", "short hp", "nan in bp", "text"],
)
def test_peaking_bad_input_raises(change):
    broken = responses()
    change(broken)
    with pytest.raises(ValueError):
        peaking(SWEEP, broken, F0, G0)


@pytest.mark.parametrize("f0, g0", [(F0, 0), (F0, "x"), (-F0, G0), (SWEEP[-1] / 3, G0)])
def test_peaking_bad_figures_raise(f0, g0):
    with pytest.raises(ValueError):
        peaking(SWEEP, responses(), f0, g0)


def test_floors_of_the_ideal_biquad():
    ideal_responses = responses()
    assert relative_level(SWEEP, ideal_responses["bp"], F0 / 100, G0) == pytest.approx(0.01, rel=0.01)
    assert relative_level(SWEEP, ideal_responses["hp"], F0 / 10, G0) == pytest.approx(0.01 / abs(complex(0.99, 0.1)), rel=0.01)
    assert relative_level(SWEEP, ideal_responses["lp"], F0 / 100, G0) == pytest.approx(1.0, rel=0.001)


def test_floor_sees_a_leak_and_a_factor_of_two():
    leaky = responses()["bp"] + 0.05 * G0
    assert relative_level(SWEEP, leaky, F0 / 100, G0) == pytest.approx(abs(complex(0.05, -0.01)), rel=0.02)
    assert relative_level(SWEEP, responses()["bp"], F0 / 100, G0 / 2) == pytest.approx(0.02, rel=0.01)


@pytest.mark.parametrize("point, g0", [(50.0, G0), (2e7, G0), (F0 / 100, 0.0), (F0 / 100, numpy.nan)])
def test_floor_bad_input_raises(point, g0):
    with pytest.raises(ValueError):
        relative_level(SWEEP, responses()["bp"], point, g0)


def test_floor_of_a_garbled_response_raises():
    with pytest.raises(ValueError):
        relative_level(SWEEP, responses()["bp"][:-2], F0 / 100, G0)


def test_characterise_below_a_larger_resonance():
    bumped = responses()
    bumped["bp"] = bumped["bp"] + G0 * resonance(SWEEP, 4e6, 5, 2.0)
    figures = characterise(SWEEP, bumped["lp"], bumped["bp"], f_max=1e6)
    assert figures["f0_hz"] == pytest.approx(F0, rel=0.005)
    assert figures["q"] == pytest.approx(1.0, rel=0.02)
    assert characterise(SWEEP, bumped["lp"], bumped["bp"])["f0_hz"] > 1e6


@pytest.mark.parametrize("f_max", [0, "x", 150])
def test_characterise_bad_limit_raises(f_max):
    with pytest.raises(ValueError):
        characterise(SWEEP, GOOD["lp"], GOOD["bp"], f_max=f_max)


# TONE OUTPUTS
PEAK = 0.15
TONE = {"lp": G0 * PEAK, "bp": G0 * PEAK, "hp": G0 * PEAK, "notch": 0.05 * G0 * PEAK, "ap": G0 * PEAK}


@pytest.mark.parametrize("phase", [180, -180, 170, -170, 540])
def test_tone_outputs_count(phase):
    count, details = tone_outputs_ok(TONE, phase, G0, PEAK)
    assert count == 5
    assert details["ap"]["ok"]


@pytest.mark.parametrize("phase", [0, 360, 140, -140])
def test_tone_ap_phase_fails(phase):
    count, details = tone_outputs_ok(TONE, phase, G0, PEAK)
    assert count == 4
    assert not details["ap"]["ok"]


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_tone_ap_amplitude_fails(scale):
    _, details = tone_outputs_ok({**TONE, "ap": scale * TONE["ap"]}, 180, G0, PEAK)
    assert not details["ap"]["ok"]


@pytest.mark.parametrize("name, scale, ok", [("lp", 2.0, False), ("bp", 0.5, False), ("hp", 1.3, True), ("hp", 1 / 1.3, True)])
def test_tone_levels_against_ap(name, scale, ok):
    _, details = tone_outputs_ok({**TONE, name: scale * TONE[name]}, 180, G0, PEAK)
    assert details[name]["ok"] is ok


@pytest.mark.parametrize("notch, ok", [(0.1, True), (0.3, False), (0.0, True)])
def test_tone_notch_depth(notch, ok):
    _, details = tone_outputs_ok({**TONE, "notch": notch * TONE["ap"]}, 180, G0, PEAK)
    assert details["notch"]["ok"] is ok


@pytest.mark.parametrize(
    "amplitudes, phase, g0, peak",
    [
        ({key: value for key, value in TONE.items() if key != "notch"}, 180, G0, PEAK),
        ({**TONE, "lp": float("nan")}, 180, G0, PEAK),
        ({**TONE, "bp": -TONE["bp"]}, 180, G0, PEAK),
        ({**TONE, "hp": "garbled"}, 180, G0, PEAK),
        ({**TONE, "ap": 0.0}, 180, G0, PEAK),
        (TONE, float("nan"), G0, PEAK),
        (TONE, None, G0, PEAK),
        (TONE, 180, 0, PEAK),
        (TONE, 180, G0, None),
    ],
    ids=["missing", "nan", "negative", "text", "no ap", "nan phase", "no phase", "zero g0", "no peak"],
)
def test_tone_bad_input_raises(amplitudes, phase, g0, peak):
    with pytest.raises(ValueError):
        tone_outputs_ok(amplitudes, phase, g0, peak)


# THD
def test_thd_known_answer():
    assert thd_percent([1.0, 0.03, 0.04]) == pytest.approx(5.0, rel=1e-12)
    assert thd_percent([2.0, 0.03, 0.04]) == pytest.approx(2.5, rel=1e-12)
    assert thd_percent([1.0, 0.0, 0.02, 0.0]) == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("harmonics", [[], [1.0], [0.0, 0.1], [-1.0, 0.1], [1.0, float("nan")], [1.0, -0.1], ["a", "b"], [[1.0, 0.1]]])
def test_thd_bad_input_raises(harmonics):
    with pytest.raises(ValueError):
        thd_percent(harmonics)


# SETTLING
TIME = numpy.arange(0, 200e-6, 10e-9)


@pytest.mark.parametrize("tau", [5e-6, 10e-6])
def test_settle_time_of_an_exponential(tau):
    rise = 0.1 * (1 - numpy.exp(-TIME / tau))
    assert settle_time(TIME, rise, 0.1, 0.002) == pytest.approx(tau * math.log(50), rel=1e-3)
    assert settle_time(TIME, -rise, -0.1, 0.002) == pytest.approx(tau * math.log(50), rel=1e-3)


def test_settle_time_after_ringing():
    # the last excursion, not the first entry into the band, sets the time
    ringing = 1 - numpy.exp(-TIME / 20e-6) * numpy.cos(2 * math.pi * 200e3 * TIME)
    settled = settle_time(TIME, ringing, 1.0, 0.02)
    envelope = 20e-6 * math.log(50)
    assert envelope - 2.5e-6 < settled <= envelope
    assert numpy.all(numpy.abs(ringing[TIME > settled + 1e-8] - 1) <= 0.02)


def test_settle_time_inside_from_the_start():
    assert settle_time(TIME, numpy.full(TIME.size, 1.001), 1.0, 0.002) == 0.0


def test_never_settled_raises():
    with pytest.raises(ValueError, match="end of the record"):
        settle_time(TIME, 1 - numpy.exp(-TIME / 100e-6), 1.0, 0.002)


@pytest.mark.parametrize(
    "t, y, final, band",
    [
        (TIME, TIME[:-1], 0.0, 0.1),
        (TIME[::-1], TIME, 0.0, 0.1),
        (TIME, numpy.where(TIME > 1e-4, numpy.nan, 0.0), 0.0, 0.1),
        (TIME, numpy.zeros(TIME.size), float("nan"), 0.1),
        (TIME, numpy.zeros(TIME.size), 0.0, 0.0),
        ([], [], 0.0, 0.1),
    ],
    ids=["unequal lengths", "falling time", "nan", "nan final", "zero band", "empty"],
)
def test_settle_bad_input_raises(t, y, final, band):
    with pytest.raises(ValueError):
        settle_time(t, y, final, band)
