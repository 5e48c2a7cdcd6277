import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

STRONGARM = """* cells
.subckt strongarm clk inp inn off3 off2 off1 off0 q qb vdd vss
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail
xinp x1 inp tail vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpre1 o1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 nf=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
cw_clk clk vss 3f
cw_inp inp vss 2f
.ends strongarm
"""


def test_input_delay_known_answer():
    # 40 degrees late at the start, 30 wanted: delay the input by 10 output degrees
    assert loop.input_delay(50.0, 10.0, 1e9) == pytest.approx(10 / 180 * 1e-9)


def test_input_delay_order_matters():
    # 40 degrees early: -70 degrees, taken modulo one input period
    assert loop.input_delay(10.0, 50.0, 1e9) == pytest.approx((1 - 70 / 180) * 1e-9)
    assert loop.input_delay(10.0, 50.0, 1e9) != pytest.approx(loop.input_delay(50.0, 10.0, 1e9))


def test_input_delay_scales_with_period():
    assert loop.input_delay(50.0, 10.0, 2e9) == pytest.approx(loop.input_delay(50.0, 10.0, 1e9) / 2)


def test_bits_msb_first():
    assert loop.bits(11, 4) == [1, 0, 1, 1]
    assert loop.bits(28, 6) == [0, 1, 1, 1, 0, 0]


def test_sampler_clock_load_copies_clock_devices(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(STRONGARM)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    text = loop.sampler_clock_load()
    assert "xinp" not in text
    assert re.search(r"^xtail vss ck vss vss sky130_fd_pr__nfet_01v8 w=16 nf=4 ", text, re.M)
    assert re.search(r"^xpre1 vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 nf=8 ", text, re.M)
    assert "cw ck vss {4*3e-15}" in text
    assert "2e-15" not in text


def test_sampler_clock_load_needs_strongarm(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt other a b\n.ends other\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    with pytest.raises(loop.BenchError):
        loop.sampler_clock_load()


def test_sampler_clock_load_missing_netlist(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(loop.BenchError):
        loop.sampler_clock_load()


def test_cosim_presets_and_vector_order():
    text = loop.cosim_lines(11, 28)
    instance = next(line for line in text.splitlines() if line.startswith("acosim"))
    inputs, outputs = re.findall(r"\[([^\]]*)\]", instance)
    assert inputs.split()[:5] == ["d_clk", "d_ck_ref8", "d_samp_q", "d_det_q", "d_rst_n"]
    assert inputs.split()[5:9] == ["p_band3", "p_band2", "p_band1", "p_band0"]
    assert len(inputs.split()) == 15
    assert len(outputs.split()) == 9 + 26 + 32
    assert outputs.split()[9] == "d_done"
    levels = dict(re.findall(r"^vpre_(\w+) \S+ 0 (\S+)$", text, re.M))
    assert [levels[f"band{b}"] for b in range(3, -1, -1)] == ["{vdd}", "0", "{vdd}", "{vdd}"]
    assert [levels[f"dac{b}"] for b in range(5, -1, -1)] == ["0", "{vdd}", "{vdd}", "{vdd}", "0", "0"]


def test_cosim_trims_start_at_eight():
    text = loop.cosim_lines(8, 32)
    # bit 3 of every trim is held high until done, the others low
    assert re.search(r"^aho_tu2_3 \[d_tu2_3 d_not_done\] h_tu2_3 gate_or$", text, re.M)
    assert re.search(r"^aho_td0_1 \[d_td0_1 d_done\] h_td0_1 gate_and$", text, re.M)


def test_cosim_offset_starts_at_eight():
    text = loop.cosim_lines(8, 32)
    assert re.search(r"^aho_off3 \[d_off3 d_not_done\] h_off3 gate_or$", text, re.M)
    assert re.search(r"^aho_off0 \[d_off0 d_done\] h_off0 gate_and$", text, re.M)
    assert re.search(r"^aho_det_sel2 \[d_det_sel2 d_done\] h_det_sel2 gate_and$", text, re.M)
