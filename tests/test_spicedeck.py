import pytest

from spicedeck import run_bench
from waveform import MeasureError


def test_run_bench_exits_with_the_status_of_main():
    with pytest.raises(SystemExit) as done:
        run_bench(lambda: 0, "test bench", (MeasureError,))
    assert done.value.code == 0


def test_run_bench_prints_a_listed_error_and_fails(capsys):

    def broken():
        raise MeasureError("no edge")

    with pytest.raises(SystemExit) as done:
        run_bench(broken, "test bench", (MeasureError,))
    assert done.value.code == 1
    assert "test bench: no edge" in capsys.readouterr().err


def test_run_bench_lets_an_unlisted_error_through():

    def broken():
        raise KeyError("missing")

    with pytest.raises(KeyError):
        run_bench(broken, "test bench", (MeasureError,))
