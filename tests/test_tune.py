import math

import pytest

from model.tune import (
    I0_MAX,
    I0_MIN,
    TuneError,
    bias_for,
    choose_code,
    correct,
    format_point,
    frequency,
    param_line,
    parse_value,
    report,
    tune,
)

BETA_U = 17.6e-6
BETA_C = 29.3e-6
TT_BANK = {"00": 10e-12, "01": 13.3e-12, "10": 16.7e-12, "11": 20e-12}
WIDE_BANK = {"00": 10e-12, "01": 13.3e-12, "10": 20e-12, "11": 26.7e-12}  # 13.3 pF is the best code here


# NUMBERS
@pytest.mark.parametrize(
    "text, value",
    [
        ("80k", 80e3),
        ("80K", 80e3),
        ("5u", 5e-6),
        ("13.3p", 13.3e-12),
        ("1meg", 1e6),
        ("1MEG", 1e6),
        ("1m", 1e-3),
        ("1M", 1e-3),
        ("2g", 2e9),
        ("3f", 3e-15),
        ("4n", 4e-9),
        ("2.5e-6", 2.5e-6),
        ("1E3k", 1e6),
        (".5", 0.5),
        (" 80k ", 80e3),
        (80e3, 80e3),
    ],
)
def test_parse_value(text, value):
    assert parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["8O k", "", "80kk", "nan", "inf", "-80k", "0", "k", "1e", "80 k", "1e400", None, float("nan"), True])
def test_garbled_value_raises(text):
    with pytest.raises(ValueError):
        parse_value(text)


def test_negative_value_when_allowed():
    assert parse_value("-2m", positive=False) == pytest.approx(-2e-3)


# EQUATIONS
def test_bias_for_known_answer():
    expected = (2 * math.pi * 80e3 * 13.3e-12) ** 2 / (4 * 17.6e-6)
    assert bias_for(80e3, 13.3e-12, BETA_U) == pytest.approx(expected, rel=1e-9)
    assert frequency(expected, 13.3e-12, BETA_U) == pytest.approx(80e3, rel=1e-9)


def test_frequency_carries_the_factor_of_two():
    # 2 sqrt(beta I0) / C, not the published sqrt(beta I0) / C
    assert frequency(1e-6, 10e-12, 16e-6) == pytest.approx(2 * 4e-6 / (2 * math.pi * 10e-12), rel=1e-12)


# CAPACITOR CODE
def test_tt_bank_picks_the_top_bound_code():
    code, bottom, top = choose_code(TT_BANK, BETA_U)
    assert code == "10"
    assert top < bottom
    assert min(bottom, top) == pytest.approx(1.1308, rel=1e-3)


def test_bottom_bound_code_wins():
    code, bottom, top = choose_code({"00": 10e-12, "01": 14.5e-12, "10": 16.5e-12, "11": 20e-12}, BETA_U)
    assert code == "01"
    assert bottom < top


def test_top_bound_code_wins():
    code, bottom, top = choose_code({"00": 10e-12, "01": 13.5e-12, "10": 15.5e-12, "11": 20e-12}, BETA_U)
    assert code == "10"
    assert top < bottom


def test_code_order_does_not_matter():
    reordered = {code: TT_BANK[code] for code in ("11", "00", "10", "01")}
    assert choose_code(reordered, BETA_U)[0] == "10"


@pytest.mark.parametrize(
    "bank",
    [
        {"00": 10e-12, "01": 13.3e-12, "10": 16.7e-12},
        {**TT_BANK, "12": 1e-12},
        {**TT_BANK, "01": "13.3x"},
        {**TT_BANK, "01": -13.3e-12},
        {},
    ],
    ids=["missing code", "extra code", "garbled", "negative", "empty"],
)
def test_bad_bank_raises(bank):
    with pytest.raises(ValueError):
        choose_code(bank, BETA_U)


def test_bank_that_cannot_cover_the_range_warns():
    small = {"00": 5e-12, "01": 6e-12, "10": 7e-12, "11": 9e-12}
    with pytest.warns(UserWarning, match="does not cover"):
        point = tune("80k", 1, "5u", BETA_U, BETA_C, small)
    assert point.code == "11"
    assert point.margins[0] < 1 <= point.margins[1]


# TUNE
def test_tune_known_answers():
    point = tune("80k", "1", "5u", BETA_U, BETA_C, WIDE_BANK)
    assert (point.code, point.csel1, point.csel0) == ("01", 0, 1)
    assert point.c == 13.3e-12
    assert point.i0 == pytest.approx((2 * math.pi * 80e3 * 13.3e-12) ** 2 / (4 * 17.6e-6), rel=1e-9)
    assert point.ig0 == pytest.approx(25e-12 / 17.6e-6, rel=1e-9)
    assert point.i05 == pytest.approx(0.8e-6, rel=1e-9)
    assert point.i06 == pytest.approx(0.4e-6, rel=1e-9)
    assert point.it0 == pytest.approx(2 * 17.6e-6 * 0.26**2, rel=1e-9)
    assert point.vov0 == pytest.approx(math.sqrt(25e-12 / 17.6e-6 / 29.3e-6), rel=1e-9)
    assert point.vov0 == pytest.approx(0.22, abs=0.005)


def test_tune_on_the_tt_bank():
    point = tune(80e3, 1.0, 5e-6, BETA_U, BETA_C, TT_BANK)
    assert (point.code, point.csel1, point.csel0) == ("10", 1, 0)
    assert point.i0 == pytest.approx((2 * math.pi * 80e3 * 16.7e-12) ** 2 / (4 * 17.6e-6), rel=1e-9)


def test_swapped_betas_are_seen():
    right = tune("80k", 1, "5u", BETA_U, BETA_C, WIDE_BANK)
    swapped = tune("80k", 1, "5u", BETA_C, BETA_U, WIDE_BANK)
    assert swapped.ig0 != pytest.approx(right.ig0, rel=0.05)
    assert swapped.i0 != pytest.approx(right.i0, rel=0.05)


@pytest.mark.parametrize(
    "beta_u, ig0, it0",
    [(25.2e-6, 0.99206e-6, 3.40704e-6), (11.4e-6, 2.19298e-6, 1.54128e-6)],
    ids=["ff_cold", "ss_hot"],
)
def test_corner_beta_sets_ig0_and_it0(beta_u, ig0, it0):
    # IG0 = G0^2 / beta_u and IT0 = 2 beta_u VX^2 follow the beta fitted at the corner, with 5 uS and 0.26 V
    point = tune("80k", 1, "5u", beta_u, BETA_C, TT_BANK)
    assert point.beta_u == beta_u
    assert point.ig0 == pytest.approx(ig0, rel=1e-4)
    assert point.it0 == pytest.approx(it0, rel=1e-4)
    assert math.sqrt(point.beta_u * point.ig0) == pytest.approx(5e-6, rel=1e-9)
    assert (point.i05, point.i06) == (pytest.approx(0.8e-6, rel=1e-9), pytest.approx(0.4e-6, rel=1e-9))


def test_corner_beta_moves_ig0_and_it0_apart():
    fast = tune("80k", 1, "5u", 2 * BETA_U, BETA_C, TT_BANK)
    slow = tune("80k", 1, "5u", BETA_U, BETA_C, TT_BANK)
    assert fast.ig0 == pytest.approx(slow.ig0 / 2, rel=1e-9)
    assert fast.it0 == pytest.approx(slow.it0 * 2, rel=1e-9)


@pytest.mark.parametrize("q, k", [(2, 1.5), (1.25, 1.2), (0.8, 0.75)])
def test_q_sets_i05(q, k):
    point = tune("80k", q, "5u", BETA_U, BETA_C, TT_BANK)
    assert point.i05 == pytest.approx(2 * k**2 * 0.4e-6, rel=1e-9)
    assert math.sqrt(point.i05 / (2 * point.i06)) == pytest.approx(k, rel=1e-9)


def test_q_two_gives_1_8_ua():
    assert tune("80k", 2, "5u", BETA_U, BETA_C, TT_BANK).i05 == pytest.approx(1.8e-6, rel=1e-9)


@pytest.mark.parametrize("q", [0.5, 10, 0.3, 12, -1])
def test_q_outside_range_raises(q):
    with pytest.raises(TuneError):
        tune("80k", q, "5u", BETA_U, BETA_C, TT_BANK)


@pytest.mark.parametrize("q", [0.51, 9.99])
def test_q_inside_range_is_tuned(q):
    assert tune("80k", q, "5u", BETA_U, BETA_C, TT_BANK).i05 > 0


@pytest.mark.parametrize("f0", ["8O k", "", "80kk", "nan", "inf", None])
def test_garbled_f0_raises(f0):
    with pytest.raises(ValueError):
        tune(f0, 1, "5u", BETA_U, BETA_C, TT_BANK)


@pytest.mark.parametrize("f0", ["1meg", "10k"])
def test_unreachable_f0_raises(f0):
    with pytest.raises(TuneError, match="outside"):
        tune(f0, 1, "5u", BETA_U, BETA_C, TT_BANK)


@pytest.mark.parametrize("name, value", [("f0", "-80k"), ("f0", 0), ("g0", 0), ("g0", "-5u")])
def test_non_positive_target_raises(name, value):
    targets = {"f0": "80k", "g0": "5u", name: value}
    with pytest.raises(TuneError):
        tune(targets["f0"], 1, targets["g0"], BETA_U, BETA_C, TT_BANK)


@pytest.mark.parametrize("beta_u, beta_c", [(0, BETA_C), (BETA_U, -BETA_C), ("x", BETA_C)])
def test_bad_beta_raises(beta_u, beta_c):
    with pytest.raises(ValueError):
        tune("80k", 1, "5u", beta_u, beta_c, TT_BANK)


# CORRECTION
def test_correction_known_answer():
    point = tune("80k", 1, "5u", BETA_U, BETA_C, TT_BANK)
    low = correct(point, "72k")
    high = correct(point, 88e3)
    assert low.i0 == pytest.approx(point.i0 * (80 / 72) ** 2, rel=1e-12)
    assert high.i0 == pytest.approx(point.i0 * (80 / 88) ** 2, rel=1e-12)
    assert low.i0 > point.i0 > high.i0
    assert (low.code, low.ig0, low.it0, low.i05) == (point.code, point.ig0, point.it0, point.i05)


@pytest.mark.parametrize("measured", [0, -80e3, float("nan"), float("inf"), "", "garbled"])
def test_bad_measured_f0_raises(measured):
    point = tune("80k", 1, "5u", BETA_U, BETA_C, TT_BANK)
    with pytest.raises(ValueError):
        correct(point, measured)


@pytest.mark.parametrize("measured", ["20k", "400k"])
def test_correction_out_of_range_raises(measured):
    point = tune("80k", 1, "5u", BETA_U, BETA_C, TT_BANK)
    assert not I0_MIN <= point.i0 * (80e3 / parse_value(measured)) ** 2 <= I0_MAX
    with pytest.raises(TuneError):
        correct(point, measured)


# OUTPUT
def test_format_point():
    point = tune("80k", 1, "5u", BETA_U, BETA_C, WIDE_BANK)
    lines = format_point(point).splitlines()
    assert lines[:3] == ["code = 01", "csel0 = 1", "csel1 = 0"]
    values = dict(line.split(" = ") for line in lines[3:])
    assert list(values) == ["i0_ua", "i05_ua", "i06_ua", "ig0_ua", "it0_ua", "vov0_v", "margin_bottom", "margin_top"]
    assert float(values["i0_ua"]) == pytest.approx(point.i0 * 1e6, rel=1e-5)
    assert float(values["i05_ua"]) == pytest.approx(0.8, rel=1e-5)
    assert float(values["margin_bottom"]) == pytest.approx(point.margins[0], rel=1e-5)


DEFAULT_NAMES = ["csel1", "csel0", "i0_ua", "i05_ua", "i06_ua", "ig0_ua", "it0_ua", "beta_u_ua", "beta_c_ua"]


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines())


def test_report_default_names_and_values():
    first = tune("80k", 1, "5u", BETA_U, BETA_C, WIDE_BANK)
    point = correct(first, "70k")
    values = printed(report(first, point, BETA_U, BETA_C, WIDE_BANK))
    assert list(values) == DEFAULT_NAMES
    assert (values["csel1"], values["csel0"]) == ("0", "1")
    assert float(values["i0_ua"]) == pytest.approx(point.i0 * 1e6, rel=1e-5)
    assert float(values["i0_ua"]) == pytest.approx(first.i0 * 1e6 * (80 / 70) ** 2, rel=1e-5)
    assert float(values["ig0_ua"]) == pytest.approx(25e-12 / BETA_U * 1e6, rel=1e-5)
    assert float(values["beta_u_ua"]) == pytest.approx(17.6, rel=1e-3)
    assert float(values["beta_c_ua"]) == pytest.approx(29.3, rel=1e-3)


def test_report_verbose_adds_the_first_pass():
    first = tune("80k", 1, "5u", BETA_U, BETA_C, WIDE_BANK)
    point = correct(first, "70k")
    values = printed(report(first, point, BETA_U, BETA_C, WIDE_BANK, verbose=True))
    assert list(values)[: len(DEFAULT_NAMES)] == DEFAULT_NAMES
    assert {"i0_ua_first", "code_first", "c00_pf", "c11_pf", "margin_top"} <= set(values)
    assert float(values["i0_ua_first"]) == pytest.approx(first.i0 * 1e6, rel=1e-5)
    assert float(values["c10_pf"]) == pytest.approx(20, rel=1e-3)


@pytest.mark.parametrize("beta_u, beta_c", [("", BETA_C), (BETA_U, None), (BETA_U, "1.7e-5x")])
def test_report_with_a_garbled_beta_raises(beta_u, beta_c):
    first = tune("80k", 1, "5u", BETA_U, BETA_C, WIDE_BANK)
    with pytest.raises(ValueError):
        report(first, first, beta_u, beta_c, WIDE_BANK)


def test_param_line():
    point = tune("80k", 2, "5u", BETA_U, BETA_C, TT_BANK)
    words = param_line(point).split()
    assert words[0] == ".param"
    values = dict(word.split("=") for word in words[1:])
    assert list(values) == ["ii0", "ii05", "ii06", "iig0", "iit0", "csel0", "csel1"]
    assert float(values["ii0"]) == pytest.approx(point.i0, rel=1e-5)
    assert float(values["ii05"]) == pytest.approx(1.8e-6, rel=1e-5)
    assert float(values["iig0"]) == pytest.approx(25e-12 / 17.6e-6, rel=1e-5)
    assert (values["csel0"], values["csel1"]) == ("0", "1")
