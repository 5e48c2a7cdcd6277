import pytest

import spicedeck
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


def test_netlist_kind_reads_the_extractor_line():
    cell = ".subckt ring_core a b\nX0 a b sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n.ends ring_core\n"
    assert spicedeck.netlist_kind("* ring_core, extracted by Magic\n" + cell, "ring_core") == "extracted"
    assert spicedeck.netlist_kind("* bias\n" + cell, "ring_core") == "schematic"
    # another cell's extraction says nothing of this one
    assert spicedeck.netlist_kind("* rx, extracted by Magic\n" + cell, "ring_core") == "schematic"
    with pytest.raises(spicedeck.BenchError):
        spicedeck.netlist_kind("* ring_core, extracted by Magic\n", "ring_core")
