import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from crossings import figures_of  # noqa: E402

OUTPUT = """corner slow_cold
state_sweep slow_cold: tuned=0, i0_ua=0.7101, crossings_c1=3, loss_slope_min_c1=-92.08
ac slow_cold: q=0.94
"""


def test_summary_line_gives_its_figures():
    figures = figures_of(OUTPUT, "state_sweep", "slow_cold")
    assert figures == {"tuned": "0", "i0_ua": "0.7101", "crossings_c1": "3", "loss_slope_min_c1": "-92.08"}


def test_other_bench_and_corner_are_left_out():
    assert figures_of(OUTPUT, "ac", "slow_cold") == {"q": "0.94"}
    assert figures_of(OUTPUT, "ac", "fast_hot_low") == {}


def test_garbled_or_missing_output_gives_no_figures():
    assert figures_of("", "ac", "slow_cold") == {}
    assert figures_of("ac slow_cold: q=0.9x, g0_us=, outputs_ok", "ac", "slow_cold") == {}
