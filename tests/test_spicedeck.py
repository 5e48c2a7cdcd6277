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


# deck pieces

def test_replace_sources_takes_every_named_line_once():
    deck = "x\nvc_band1 band1 0 1.8\nvc_band0 band0 0 0\ny\n"
    changed = spicedeck.replace_sources(deck, ["band1", "band0"], "pwl lines\n")
    assert changed == "x\npwl lines\ny\n"
    with pytest.raises(spicedeck.BenchError):
        spicedeck.replace_sources(deck, ["band2"], "pwl lines\n")


def test_balanced_start_puts_both_clock_sources_at_their_mean():
    deck = "title\n" + spicedeck.stepped_clock([(0.0, 1.4e9)], 3e-9) + "tail\n"
    changed = spicedeck.balanced_start(deck)
    starts = [line for line in changed.splitlines() if line.startswith("+ 0.000000e+00")]
    assert starts == ["+ 0.000000e+00 0.3", "+ 0.000000e+00 0.3"]
    # only the first point of each source moves
    assert len(changed.splitlines()) == len(deck.splitlines())
    assert sum(a != b for a, b in zip(changed.splitlines(), deck.splitlines())) == 2
    with pytest.raises(spicedeck.BenchError):
        spicedeck.balanced_start("title\nvsp srcp 0 0\n")


def test_injection_start_at_mid_supply():
    assert spicedeck.injection_start(1.8) == ".ic v(xana.inj_p)=0.900 v(xana.inj_n)=0.900\n"
