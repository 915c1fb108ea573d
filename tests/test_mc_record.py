import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mc_record  # noqa: E402

GOOD = "q_nominal = 0.9\nq = 0.95\nf0_khz = 81\nf0_shift_pct = 1.2\npass = 1\n"
BAD = "q_nominal = 0.9\nq = 0.6\nf0_khz = 95\nf0_shift_pct = 18\npass = 0\n"


def make_run(tmp_path, logs):
    for number, text in logs.items():
        folder = tmp_path / f"tt_sample_{number}"
        folder.mkdir()
        if text is not None:
            (folder / "command.log").write_text(text)
    return tmp_path


def test_counts_passes_and_keeps_a_sample_without_biquad(tmp_path):
    run = make_run(tmp_path, {1: GOOD, 2: BAD, 10: "  wire loads\nmc: no biquad in the AC response\n"})
    corner, samples = mc_record.read_run(run)
    assert corner == "tt"
    assert [number for number, _, _ in samples] == [1, 2, 10]
    text = mc_record.note(corner, samples, "test run")
    assert "1 of 3 samples pass; 1 gave no biquad" in text
    assert "| 10 | | | | no: mc: no biquad in the AC response |" in text


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(mc_record.RecordError):
        mc_record.read_run(make_run(tmp_path, {1: GOOD, 2: None}))


def test_an_empty_log_fails(tmp_path):
    with pytest.raises(mc_record.RecordError):
        mc_record.read_run(make_run(tmp_path, {1: ""}))


def test_a_folder_of_another_name_fails(tmp_path):
    (tmp_path / "stray").mkdir()
    with pytest.raises(mc_record.RecordError):
        mc_record.read_run(tmp_path)
