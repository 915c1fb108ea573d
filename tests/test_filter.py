import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from filter import BenchError, arguments, layouts  # noqa: E402


# LAYOUT KEYS
def test_an_empty_layout_key_draws_nothing():
    assert layouts(["state_core="]) == set()
    assert layouts([]) == set()


def test_a_set_layout_key_names_the_cell():
    assert layouts(["state_core=build/layout/state_core.gds", "Other= "]) == {"state_core"}


@pytest.mark.parametrize("pair", ["state_core", "=build/layout/state_core.gds", "state core=x"])
def test_a_garbled_layout_key_raises(pair):
    with pytest.raises(BenchError):
        layouts([pair])


def test_arguments_of_a_bench_command():
    given = arguments(["ac", "--layout", "state_core="], ["ac", "tune"])
    assert (given.bench, given.layout) == ("ac", ["state_core="])
    with pytest.raises(SystemExit):
        arguments(["nothing"], ["ac", "tune"])
