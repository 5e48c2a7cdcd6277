import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
import spicedeck  # noqa: E402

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
    assert spicedeck.bits(11, 4) == [1, 0, 1, 1]
    assert spicedeck.bits(28, 6) == [0, 1, 1, 1, 0, 0]


def test_sampler_clock_load_copies_clock_devices(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(STRONGARM)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    text = spicedeck.sampler_clock_load()
    assert "xinp" not in text
    assert re.search(r"^xtail vss ck vss vss sky130_fd_pr__nfet_01v8 w=16 nf=4 ", text, re.M)
    assert re.search(r"^xpre1 vdd ck vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 nf=8 ", text, re.M)
    assert "cw ck vss {4*3e-15}" in text
    assert "2e-15" not in text


def test_sampler_clock_load_needs_strongarm(tmp_path, monkeypatch):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt other a b\n.ends other\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    with pytest.raises(spicedeck.BenchError):
        spicedeck.sampler_clock_load()


def test_sampler_clock_load_missing_netlist(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(spicedeck.BenchError):
        spicedeck.sampler_clock_load()


ANALOG = (Path(__file__).resolve().parent / "cases/analog_top.sp").read_text()


def test_analog_instance_follows_the_top():
    line = spicedeck.analog_instance(ANALOG)
    words = line.split()
    assert words[0] == "xana" and words[-1] == "beiquad_analog"
    assert words[1:-1] == spicedeck.analog_ports()[:-1] + ["0"]
    assert words.index("samp_quad1") < words.index("samp_code0") < words.index("ph0")
    assert "off3" not in words


def test_analog_instance_rejects_other_ports():
    with pytest.raises(spicedeck.BenchError):
        spicedeck.analog_instance(ANALOG.replace("det_swap samp_quad1", "det_swap off3 samp_quad1", 1))


def test_open_loop_top_keeps_the_open_loop_blocks():
    text, ports = spicedeck.open_loop_top(ANALOG)
    names = [line.split()[0] for line in text.splitlines()[1:-1]]
    assert names[:10] == ["xbias", "xrx", "xring", "xbuf0", "xbuf1", "xbuf2", "xbuf3", "xsamp", "xdc1", "xdr1"]
    # the first divider stages load ph0 and sclk, the later ones and the detector are left out
    assert "xdet" not in names and "xdc2" not in names and "xdr2" not in names
    # wire loads of nets the kept blocks own, the first stage's output among them, not the logic clock's
    assert "cw_vbn" in names and "cw_o1p" in names and "cw_c2" in names and "cw_clk" not in names
    assert "samp_q" in ports and "samp_code0" in ports and "clk" not in ports and "det_sel2" not in ports
    assert text.startswith(".subckt beiquad_open " + " ".join(ports) + "\n")
    assert text.rstrip().endswith(".ends beiquad_open")


def test_open_loop_top_needs_every_block():
    missing = "\n".join(line for line in ANALOG.splitlines() if not line.startswith("xbuf3"))
    with pytest.raises(spicedeck.BenchError):
        spicedeck.open_loop_top(missing)


def test_stepped_sources_follow_the_schedule():
    text = spicedeck.stepped_sources(["b1", "b0"], [(0.0, 2), (1e-9, 3), (2e-9, 1)], 2, 1.8, edge=50e-12)
    lines = dict(line.split(" ", 1) for line in text.splitlines())
    assert lines["vc_b1"] == "b1 0 pwl(0.000000e+00 1.8 2.000000e-09 1.8 2.050000e-09 0)"
    assert lines["vc_b0"] == "b0 0 pwl(0.000000e+00 0 1.000000e-09 0 1.050000e-09 1.8)"


def test_step_gives_fifty_steps_a_cycle():
    assert spicedeck.step_ps(1.4e9) == pytest.approx(14.2)
    assert spicedeck.step_ps(1.0e9) == pytest.approx(20.0)
    assert 1e12 / 1.4e9 / spicedeck.step_ps(1.4e9) >= 50


def test_control_stops_on_finish():
    text = spicedeck.control(1100.0, ["v(finish)"], 1.4e9, stop="v(finish) > 0.900")
    lines = text.splitlines()
    tran = next(number for number, line in enumerate(lines) if line.startswith("tran"))
    assert lines.index("stop when v(finish) > 0.900") < tran
    assert "tran 14.2p 1100.0n 0 14.2p" in lines
    assert any("method=trap" in line for line in lines)


def test_control_adds_options_before_the_operating_point():
    plain = spicedeck.control(100.0, ["v(ph0)"], 1.4e9).splitlines()
    assert not any(line.startswith("option trtol") for line in plain)
    lines = spicedeck.control(100.0, ["v(ph0)"], 1.4e9, options="trtol=1").splitlines()
    assert lines.index("option trtol=1") < lines.index("op")
    assert lines.index("option trtol=1") > next(n for n, line in enumerate(lines) if "method=trap" in line)


def cosim_vectors(text):
    instance = next(line for line in text.splitlines() if line.startswith("acosim"))
    inputs, outputs = re.findall(r"\[([^\]]*)\]", instance)
    return inputs.split(), outputs.split()


def test_cosim_presets_and_vector_order():
    text = loop.cosim_lines(11, 28, 69)
    inputs, outputs = cosim_vectors(text)
    assert inputs[:7] == ["d_clk", "d_ck_ref8", "d_samp_q", "d_det_q", "d_rst_n", "p_entry1", "p_entry0"]
    assert inputs[7:11] == ["p_band3", "p_band2", "p_band1", "p_band0"]
    assert inputs[17:] == ["p_samp_quad1", "p_samp_quad0", "p_samp_code4", "p_samp_code3", "p_samp_code2",
                           "p_samp_code1", "p_samp_code0"]
    assert len(inputs) == 24
    assert len(outputs) == 9 + 28 + 40
    assert outputs[37:42] == ["d_tu3_4", "d_tu3_3", "d_tu3_2", "d_tu3_1", "d_tu3_0"]
    assert outputs[57] == "d_td3_4" and outputs[-1] == "d_td0_0"
    assert outputs[9:16] == ["d_done", "d_lock", "d_ready", "d_cal_fail", "d_rail", "d_finish", "d_inj_en"]
    assert outputs[16:20] == ["d_band3", "d_band2", "d_band1", "d_band0"]
    assert outputs[16:37][-7:] == ["d_samp_quad1", "d_samp_quad0", "d_samp_code4", "d_samp_code3",
                                   "d_samp_code2", "d_samp_code1", "d_samp_code0"]
    assert not any(name.startswith("d_off") for name in outputs)
    levels = dict(re.findall(r"^vpre_(\w+) \S+ 0 (\S+)$", text, re.M))
    # entry 1, acquisition from the presets
    assert (levels["entry1"], levels["entry0"]) == ("0", "{vdd}")
    assert [levels[f"band{b}"] for b in range(3, -1, -1)] == ["{vdd}", "0", "{vdd}", "{vdd}"]
    assert [levels[f"dac{b}"] for b in range(5, -1, -1)] == ["0", "{vdd}", "{vdd}", "{vdd}", "0", "0"]
    # 69 is quadrant 2, code 5
    assert [levels[name] for name in spicedeck.PHASE_BITS] == ["{vdd}", "0", "0", "0", "{vdd}", "0", "{vdd}"]


def test_cosim_inj_en_from_the_wrapper():
    text = loop.cosim_lines(8, 32, 8)
    # held high until done, then the logic's, straight from the bridge
    assert re.search(r"^aho_inj_en \[d_inj_en d_not_done\] h_inj_en gate_or$", text, re.M)
    assert re.search(r"^abr_inj_en \[h_inj_en\] \[inj_en\] to_analog$", text, re.M)


def test_cosim_earlier_wrapper():
    text = loop.cosim_lines(11, 28, 69, entry=False)
    inputs, outputs = cosim_vectors(text)
    assert len(inputs) == 22 and "p_entry0" not in inputs
    assert len(outputs) == 9 + 27 + 40 and "d_inj_en" not in outputs
    assert "inj_en" not in text


def test_wrapper_widths():
    trims = "\noutput logic [19:0] tu_out,\noutput logic [19:0] td_out"
    new = "input logic [23:0] analog_in,\noutput logic [27:0] code_out," + trims
    old = "input logic [21:0] analog_in,\noutput logic [26:0] code_out," + trims
    assert loop.wrapper_has_entry(new) is True
    assert loop.wrapper_has_entry(old) is False
    # the wrapper that dropped each trim code's lowest bit
    with pytest.raises(spicedeck.BenchError):
        loop.wrapper_has_entry("input logic [23:0] analog_in,\noutput logic [27:0] code_out,\n"
                               "output logic [31:0] trim_out")
    with pytest.raises(spicedeck.BenchError):
        loop.wrapper_has_entry("input logic [23:0] analog_in,\noutput logic [26:0] code_out,")
    with pytest.raises(spicedeck.BenchError):
        loop.wrapper_has_entry("input logic [23:0] analog_in,")


def test_cosim_trims_start_at_sixteen():
    text = loop.cosim_lines(8, 32, 8)
    # bit 4 of every trim is held high until done, the others low
    assert re.search(r"^aho_tu2_4 \[d_tu2_4 d_not_done\] h_tu2_4 gate_or$", text, re.M)
    assert re.search(r"^aho_tu2_3 \[d_tu2_3 d_done\] h_tu2_3 gate_and$", text, re.M)
    assert re.search(r"^aho_td0_0 \[d_td0_0 d_done\] h_td0_0 gate_and$", text, re.M)
    assert re.search(r"^aho_det_sel2 \[d_det_sel2 d_done\] h_det_sel2 gate_and$", text, re.M)


def test_cosim_held_lines_skip_the_kit_buffer():
    text = loop.cosim_lines(8, 32, 8)
    buffered = set(re.findall(r"^xbf_(\w+) ", text, re.M))
    assert buffered == set(spicedeck.BAND_BITS + spicedeck.DAC_BITS + spicedeck.PHASE_BITS)
    assert re.search(r"^abr_tu0_3 \[h_tu0_3\] \[tu0_3\] to_analog$", text, re.M)
    assert re.search(r"^abr_det_swap \[h_det_swap\] \[det_swap\] to_analog$", text, re.M)
    assert re.search(r"^abr_dac0 \[h_dac0\] \[l_dac0\] to_analog$", text, re.M)
    assert re.search(r"^abr_finish \[d_finish\] \[finish\] to_analog$", text, re.M)


def test_logic_inputs_match_the_closed_loop():
    # the open-loop decks load clk, ck_ref8, samp_q and det_q with the buffers the closed loop bridges from
    buffers = set(re.findall(r"^xbi_(\w+) (\w+) 0 0 vdd vdd b_(\w+) ", loop.logic_inputs(), re.M))
    assert buffers == {(name, name, name) for name in ("clk", "ck_ref8", "samp_q", "det_q")}
    bridged = set(re.findall(r"^abi_(\w+) \[b_\w+\] \[d_\w+\] to_logic$", loop.cosim_lines(8, 32, 8), re.M))
    assert bridged == {"clk", "ck_ref8", "samp_q", "det_q"}


@pytest.mark.parametrize("fin, ns", [(1.4e9, 170 * 16 / 1.4), (1.0e9, 170 * 16 / 1.0)])
def test_cap_in_logic_clocks(fin, ns):
    assert loop.cap_ns(fin) == pytest.approx(ns)
    assert loop.cap_ns(fin, 100) == pytest.approx(1600 / (fin / 1e9))


def test_unfinished_reasons():
    assert "never rose" in loop.unfinished_reason(float("nan"), 1942.9, 1942.9)
    reason = loop.unfinished_reason(1850.0, 1942.9, 1942.9)
    assert "1850.0" in reason and "13 logic clocks" in reason
    assert "before its cap" in loop.unfinished_reason(800.0, 900.0, 1942.9)


def test_preset_side_by_corner():
    assert loop.PRESET_SIDE == {"tt": 1, "ff_cold": 1, "ss_hot": -1}


def test_ring_ic_starts_from_the_settled_nodes():
    assert spicedeck.ring_ic(1.8) == ".ic v(xana.o1p)=0.900 v(xana.o1n)=0.900 v(xana.o2p)=0.270 v(xana.o2n)=1.530\n"
    settled = {f"xana.n{number}": 0.1 * number for number in range(8)}
    lines = spicedeck.ring_ic(1.8, settled).splitlines()
    assert len(lines) == 2 and all(line.startswith(".ic ") for line in lines)
    assert lines[0] == ".ic " + " ".join(f"v(xana.n{n})={0.1 * n:.5f}" for n in range(6))
    assert "o1p" not in "".join(lines)


def test_settled_nodes_keep_the_analog_top():
    from waveform import Raw
    names = ["time", "v(xana.xring.vinj)", "v(xana.xring.xm1.msky#dbody)", "v(ph0)", "v(band3)", "i(vdd)"]
    kinds = ["time", "voltage", "voltage", "voltage", "voltage", "current"]
    data = np.array([[0.0, 0.9, 0.1, 0.0, 1.8, 1e-3], [1e-9, 1.07, 0.2, 1.8, 1.8, 2e-3]])
    found = spicedeck.settled_nodes(Raw("", "", "real", names, kinds, data))
    assert found == {"xana.xring.vinj": 1.07, "ph0": 1.8}
    with pytest.raises(spicedeck.BenchError):
        spicedeck.settled_nodes(Raw("", "", "real", names[:1] + names[3:5], kinds[:1] + kinds[3:5], data[:, [0, 3, 4]]))


def test_sampler_select_reads_the_top():
    assert spicedeck.sampler_select(ANALOG) == "ph90"
    with pytest.raises(spicedeck.BenchError):
        spicedeck.sampler_select(ANALOG.replace("xsamp sclk ph90", "xsamp sclk clk"))


def test_clock_edges_follow_the_schedule():
    edges = spicedeck.clock_edges([(0.0, 1.4e9), (5e-9, 1.0e9)], 10e-9)
    periods = np.diff(edges)
    assert periods[0] == pytest.approx(1 / 1.4e9)
    assert periods[-1] == pytest.approx(1e-9)
    # the cycle that starts after 5 ns is the first one at 1 GHz
    first = next(n for n, when in enumerate(edges) if when >= 5e-9)
    assert periods[first - 1] == pytest.approx(1 / 1.4e9)
    assert periods[first] == pytest.approx(1e-9)


def test_clock_edges_reject_bad_schedules():
    with pytest.raises(spicedeck.BenchError):
        spicedeck.clock_edges([(1e-9, 1.4e9)], 5e-9)
    with pytest.raises(spicedeck.BenchError):
        spicedeck.clock_edges([(0.0, 1.4e9), (0.0, 1.3e9)], 5e-9)
    with pytest.raises(spicedeck.BenchError):
        spicedeck.clock_edges([(0.0, 0.0)], 5e-9)


def test_stepped_clock_matches_the_pulse_source():
    text = spicedeck.stepped_clock([(0.0, 1.4e9)], 1.5e-9)
    points = [tuple(float(v) for v in line[1:].strip(" )").split()) for line in text.split("vsn")[0].splitlines()
              if line.startswith("+")]
    # rises in 60 ps, falls at half the period, the negative side is its inverse
    assert points[1] == pytest.approx((60e-12, 0.6))
    assert points[2] == pytest.approx((0.5 / 1.4e9, 0.6))
    assert points[3] == pytest.approx((0.5 / 1.4e9 + 60e-12, 0.0))
    assert points[4] == pytest.approx((1 / 1.4e9, 0.0))
    assert "vsn srcn 0 pwl(\n+ 0.000000e+00 0.6" in text
    assert "rsp srcp ckin_p 50" in text


def test_window_phases_mark_unlocked_windows():
    inputs = np.arange(0, 40) * 1e-9
    # output edges one per two input periods, 0.25 ns after the input edge, then slipping by 0.1 ns a cycle
    steady = [2e-9 * n + 0.25e-9 for n in range(10)]
    slipping = [20e-9 + 2e-9 * n + 0.25e-9 + 0.1e-9 * n for n in range(8)]
    found = spicedeck.window_phases(np.array(steady + slipping), inputs, [(0.0, 19e-9), (20e-9, 36e-9)])
    assert found[0] == pytest.approx(45.0)
    assert np.isnan(found[1])
    with pytest.raises(spicedeck.BenchError):
        spicedeck.window_phases(np.array(steady), inputs, [(37e-9, 39e-9)])


def test_ring_against_sclk_takes_the_falling_edge():
    from waveform import Raw
    # sclk at 1.4 GHz high for its first 30 %, o1 rising 0.1 ns after sclk's falling edge, every other cycle
    period = 1 / 1.4e9
    t = np.linspace(0, 20 * period, 20001)
    sclk = np.where((t / period) % 1.0 < 0.3, 1.8, 0.0)
    o1 = np.sin(2 * np.pi * (t - 0.3 * period - 0.1e-9) / (2 * period))
    raw = Raw("", "", "real", ["time", "v(xana.o1p)", "v(xana.o1n)", "v(xana.sclk)"],
              ["time", "voltage", "voltage", "voltage"], np.column_stack([t, 0.9 + o1, 0.9 - o1, sclk]))
    found = spicedeck.ring_against_sclk(raw, [(2 * period, 18 * period)])
    assert found[0] == pytest.approx(0.1e-9 / (2 * period) * 360, abs=0.2)


def test_buffered_sources_drive_the_kit_buffers_of_the_closed_loop():
    text = loop.buffered_sources(["dac1", "dac0"], [(0.0, 2), (1e-9, 1)], 2, 1.8)
    lines = text.splitlines()
    assert lines[0] == "vc_l_dac1 l_dac1 0 pwl(0.000000e+00 1.8 1.000000e-09 1.8 1.050000e-09 0)"
    assert "xbf_dac0 l_dac0 0 0 vdd vdd dac0 sky130_fd_sc_hd__buf_2" in lines
    # the same buffer lines as the closed loop's
    closed = set(re.findall(r"^(xbf_\w+ l_\w+ 0 0 vdd vdd \w+ sky130_fd_sc_hd__buf_2)$", loop.cosim_lines(8, 1, 0), re.M))
    assert {line for line in lines if line.startswith("xbf_")} <= closed


@pytest.mark.parametrize("pairs", [[(23, 22), (86, 87)], [(86, 87), (23, 22)]])
def test_pick_index_by_the_preset_side(pairs):
    # the transition where the decision falls as the index rises; from below the index reading 0 at the sweep's
    # code, whose crossing lies above it, from above the one reading 1
    assert loop.pick_index(pairs, 1) == (23, 0)
    assert loop.pick_index(pairs, -1) == (22, 1)


def test_pick_index_across_the_turn():
    assert loop.pick_index([(0, 127), (63, 64)], 1) == (0, 0)
    assert loop.pick_index([(0, 127), (63, 64)], -1) == (127, 1)


def test_pick_index_refuses_garbled_transitions():
    with pytest.raises(spicedeck.BenchError):
        loop.pick_index([(22, 23), (86, 87)], 1)
    with pytest.raises(spicedeck.BenchError):
        loop.pick_index([(23, 22), (87, 86)], 1)
    with pytest.raises(spicedeck.BenchError):
        loop.pick_index([(23, 22), (86, 87)], 0)


def test_side_by_side_keeps_the_order_in_groups_of_three(monkeypatch):
    groups = []

    def record(jobs):
        groups.append(len(jobs))
        return [job[0](*job[1:]) for job in jobs]

    monkeypatch.setattr(loop, "parallel", record)
    assert loop.side_by_side([(lambda n=n: n * n,) for n in range(7)]) == [n * n for n in range(7)]
    assert groups == [3, 3, 1]


def test_ring_ic_from_a_snapshot():
    text = spicedeck.ring_ic(1.8, {"xana.o1p": 0.9, "ph0": 1.8, "xana.vbn": 0.61234567})
    assert text == ".ic v(ph0)=1.80000 v(xana.o1p)=0.90000 v(xana.vbn)=0.61235\n"
    assert spicedeck.ring_ic(1.8, {}) == spicedeck.ring_ic(1.8)


@pytest.mark.parametrize("f_band, move", [(700.0, 0), (735.2, -1), (732.0, 0), (668.0, 0), (660.0, 1),
                                           (752.0, -1), (651.0, 1)])
def test_pick_band_takes_the_nearer_neighbour(f_band, move):
    # neighbours a 10 % step away: 735.2 has 668.4 below it, nearer 700 by ratio, while 732.0 has 665.5;
    # 660.0 has 726.0 above it, 668.0 has 734.8
    assert loop.pick_band(f_band, 0.10, 700.0) == move


def test_pick_band_refuses_a_step_that_is_not_positive():
    with pytest.raises(spicedeck.BenchError):
        loop.pick_band(700.0, 0.0, 700.0)
    with pytest.raises(spicedeck.BenchError):
        loop.pick_band(700.0, -0.075, 700.0)


def ring_of_bands(step, gain=0.006, f8=607.58):
    """f0 in MHz at (band, code) of a ring whose bands lie step apart and whose DAC gains gain a code."""
    return lambda band, code: f8 * (1 + step) ** (band - 8) * (1 + gain * (code - 32))


def run_band_and_zero(monkeypatch, ring, fin=1.4e9):
    calls = []
    target = fin / 2e6

    def zero_runs(fin, vdd, band, predicted, nodes, work):
        calls.append((band, predicted))
        low, high = ring(band, 20), ring(band, 40)
        gain = (high - low) / 20
        return 20 + (target - low) / gain, gain

    monkeypatch.setattr(loop, "zero_runs", zero_runs)
    return loop.band_and_zero(fin, 1.8, ring(8, 32), None, None), calls


def test_band_and_zero_stays_at_the_guessed_band(monkeypatch):
    ring = ring_of_bands(0.075)
    (band, zero, gain, found), calls = run_band_and_zero(monkeypatch, ring)
    # 700 / 607.58 is two steps of 7.5 % less 0.3 %, and band 10 lies nearer than 9 or 11
    assert band == 10 and [call[0] for call in calls] == [10]
    assert ring(10, zero) == pytest.approx(700.0, rel=1e-9)
    assert gain == pytest.approx(ring(10, 33) - ring(10, 32), rel=1e-9)
    assert found[8] == pytest.approx(607.58) and found[10] == pytest.approx(ring(10, 32), rel=1e-9)
    assert calls[0][1] == pytest.approx(32 + (700 / ring(10, 32) - 1) / loop.DAC_GAIN_GUESS, rel=1e-9)


@pytest.mark.parametrize("step, first, chosen", [(0.10, 10, 9), (0.05, 11, 12)])
def test_band_and_zero_moves_to_a_nearer_neighbour(monkeypatch, step, first, chosen):
    # bands 10 % apart put band 10 at 735.2 MHz, band 9 at 668.4; 5 % apart band 11 at 703.4... and band 12
    # nearer still, each guessed from band 8 with the nominal step
    ring = ring_of_bands(step, f8=607.58 if step > 0.075 else 578.0)
    (band, zero, _, found), calls = run_band_and_zero(monkeypatch, ring)
    assert calls[0][0] == first and band == chosen
    assert [call[0] for call in calls][-1] in (chosen, first)
    assert ring(chosen, zero) == pytest.approx(700.0, rel=1e-9)
    # the neighbour's first code predicted from the measured band within a code
    moved = [call for call in calls if call[0] == chosen]
    assert moved and abs(moved[0][1] - zero) < 1.0
    assert min(found, key=lambda b: abs(math.log(found[b] / 700))) == chosen


def test_band_and_zero_needs_room_for_the_preset(monkeypatch):
    # a DAC of 0.1 % a code puts zero detuning 40 codes below 32 at band 9, the nearest
    with pytest.raises(spicedeck.BenchError, match="no room"):
        run_band_and_zero(monkeypatch, ring_of_bands(0.2, gain=0.001))


def flat_verdict(codes, preset=24, crossing=32.3, direction=1, flags=None, cycles=300):
    from loop_verdict import loop_verdict
    return loop_verdict([20.0] * cycles, flags or [True] * cycles, codes, preset, crossing, direction)


@pytest.mark.parametrize("codes, preset, crossing, direction", [
    ([24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 32], 24, 32.3, 1),
    ([41, 40, 39, 38, 37, 36, 35, 34, 33, 32, 33], 41, 32.6, -1)])
def test_verdict_climb_to_the_crossing_from_either_side(codes, preset, crossing, direction):
    assert flat_verdict(codes, preset, crossing, direction)[0] == 1


@pytest.mark.parametrize("codes, preset, crossing, direction", [([24], 24, 32.3, 1), ([41], 41, 32.6, -1)])
def test_verdict_dac_that_never_moves(codes, preset, crossing, direction):
    locked, reasons, figures = flat_verdict(codes, preset, crossing, direction)
    assert locked == 0 and figures["turning_points"] == 0 and math.isnan(figures["dac_end_mean"])
    assert any("0 turning points" in reason for reason in reasons)


@pytest.mark.parametrize("codes, preset, crossing, direction", [
    ([24, 23, 22, 23, 22], 24, 32.3, 1), ([41, 42, 43, 42, 43], 41, 32.6, -1),
    ([24, 25, 24, 25], 24, 32.3, 1)])
def test_verdict_dac_stepping_away_from_the_crossing(codes, preset, crossing, direction):
    locked, reasons, figures = flat_verdict(codes, preset, crossing, direction)
    assert locked == 0 and abs(figures["dac_end_mean"] - crossing) > 7
    assert any("turning points average" in reason for reason in reasons)


def test_flag_drop_inside_one_cycle():
    from loop_verdict import held_over_cycles
    t = np.linspace(0, 4e-9, 4001)
    level = np.where((t > 1.40e-9) & (t < 1.45e-9), 0.0, 1.8)
    # output edges every ns: the flag drops for 50 ps inside the second cycle only, never at an edge
    assert held_over_cycles(t, level, [0.0, 1e-9, 2e-9, 3e-9], 1.8) == [True, False, True]
    flags = [True] * 300
    flags[260] = False
    locked, reasons, _ = flat_verdict(list(range(24, 34)) + [32], flags=flags)
    assert locked == 0 and any("lock flag" in reason for reason in reasons)


def test_reference_run_half_as_long_fails():
    from loop_verdict import reference_figures
    from test_loop_verdict import write_loop
    from waveform import MeasureError, read_raw
    import tempfile
    steps = ((0.0, 32), (5e-9 + 8 * 16 / 1.4e9, 33))
    with tempfile.TemporaryDirectory() as folder:
        # ten logic clocks are 80 output cycles after the entry; 45 cycles hold about half of them
        path = write_loop(Path(folder) / "half.raw", lambda j: 20.0, lock_steps=((0.0, 0),), dac_steps=steps,
                          cycles=45)
        with pytest.raises(MeasureError, match="before"):
            reference_figures(read_raw(path), 1.4e9, 1.8, 32.3)
