import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from crossings import figures_of, reason  # noqa: E402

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


def test_failure_reason_is_signoff_line_for_the_run(tmp_path):
    output = ("ac slow_cold: the command of bench ac exited with 1: ac: no biquad in the AC response\n"
              "Not a sign-off. Schematic of converter; runs in build\n")
    assert reason(output, "ac", "slow_cold", tmp_path / "none.log").startswith("the command of bench ac exited with 1")


def test_failure_reason_falls_back_to_the_bench_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("tuned = 1\nstate_sweep: ngspice failed on sweep_c1\n\n")
    assert reason("Not a sign-off.\n", "state_sweep", "slow_cold", log) == "state_sweep: ngspice failed on sweep_c1"
    assert reason("", "state_sweep", "slow_cold", tmp_path / "none.log") == "no output"
