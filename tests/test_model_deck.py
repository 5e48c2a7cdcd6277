import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from model import blocks, deck  # noqa: E402
from waveform import MeasureError, Raw  # noqa: E402

HEADER_NOW = """class Vlng {
    VL_OUT16(&port_out,8,0);
    VL_IN(&analog_in,23,0);
    VL_OUT(&code_out,27,0);
    VL_OUT(&tu_out,19,0);
    VL_OUT(&td_out,19,0);
};"""


def test_wrapper_vectors_from_the_header():
    assert deck.wrapper_widths(HEADER_NOW) == {"port_out": 9, "analog_in": 24, "code_out": 28, "tu_out": 20,
                                               "td_out": 20}
    deck.check_wrapper(HEADER_NOW)


def test_wrapper_without_the_entry_field_is_refused():
    first = HEADER_NOW.replace("analog_in,23", "analog_in,21").replace("code_out,27", "code_out,26")
    with pytest.raises(deck.DeckError):
        deck.check_wrapper(first)
    with pytest.raises(deck.DeckError):
        deck.check_wrapper(HEADER_NOW.replace("VL_OUT(&td_out,19,0);", ""))
    # the earlier wrapper, which gave the trims in one vector of four bits a code
    with pytest.raises(deck.DeckError):
        deck.check_wrapper(HEADER_NOW.replace("VL_OUT(&tu_out,19,0);\n    VL_OUT(&td_out,19,0);",
                                              "VL_OUT(&trim_out,31,0);"))


def test_model_card_needs_every_parameter():
    parameters = {name: 1.0 for name in deck.RING_PARAMETERS}
    card = deck.model_card(parameters)
    assert card.startswith(".model ring beiquad_ring")
    assert "cross_index=1 " in card.replace("\n", " ") + " "
    del parameters["lock"]
    with pytest.raises(deck.DeckError):
        deck.model_card(parameters)


def test_pwl_needs_rising_times():
    assert deck.pwl("vt", "t", [(0.0, -40), (1e-3, 125)]).startswith("vt t 0 pwl(")
    with pytest.raises(deck.DeckError):
        deck.pwl("vt", "t", [(0.0, -40), (0.0, 125)])


def test_deck_wires_the_wrapper_vectors_in_order():
    parameters = {name: 1.0 for name in deck.RING_PARAMETERS}
    trim = {name: 0.0 for name in deck.TRIM_PARAMETERS}
    with pytest.raises(deck.DeckError):
        deck.deck("x", parameters, trim, [(0, 1.4), (1e-6, 1.4)], [(0, 27), (1e-6, 27)], entry=3)
    text = deck.deck("x", parameters, trim, [(0, 1.4), (1e-6, 1.4)], [(0, 27), (1e-6, 27)], entry=0)
    line = next(line for line in text.splitlines() if line.startswith("acosim"))
    inputs = line.split("]")[0].split("[")[1].split()
    assert inputs[:7] == ["d_clk", "d_ck_ref8", "d_samp_q", "d_det_q", "d_rst_n", "p_entry1", "p_entry0"]
    assert len(inputs) == 24
    outputs = line.split("[")[2].split("]")[0].split()
    assert len(outputs) == 9 + 28 + 40
    assert outputs[9 + 6] == "inj_en" and outputs[9 + 7] == "band3"
    assert outputs[9 + 28] == "tu3_4" and outputs[9 + 28 + 19] == "tu0_0"
    assert outputs[9 + 28 + 20] == "td3_4" and outputs[-1] == "td0_0"
    # entry 0: both entry bits pulled low; without a trim path det_q is held low and no trim code is bridged
    assert "ap_entry1 p_entry1 low" in text and "ap_entry0 p_entry0 low" in text
    plain = deck.deck("x", parameters, None, [(0, 1.4), (1e-6, 1.4)], [(0, 27), (1e-6, 27)], entry=0)
    assert "adet d_det_q low" in plain and "ab_tu0_4" not in plain and "ab_tu0_4" in text
    # the ring starts at zero unless given a start phase, and rests there while injection is held
    assert ".ic v(theta)=0\n" in text and "hold_phase=0 " in text.replace("\n", " ") + " "
    started = deck.deck("x", parameters, None, [(0, 1.4), (1e-6, 1.4)], [(0, 27), (1e-6, 27)], entry=1,
                        start_phase=-0.4)
    assert ".ic v(theta)=-0.4\n" in started and "hold_phase=-0.4" in started


def wave(t, frequency, delay, high=1.8):
    return high * ((np.sin(2 * np.pi * frequency * (t - delay)) > 0).astype(float))


def record(columns, t):
    names = ["time", *columns]
    data = np.column_stack([t, *columns.values()])
    return Raw("test", "Transient Analysis", "real", names, ["time"] + ["voltage"] * len(columns), data)


def test_kept_reads_half_a_period_after_sel():
    t = np.linspace(0, 20e-9, 20001)
    sel = wave(t, 500e6, 0.0)
    q = np.where(t > 9e-9, 1.8, 0.0)
    edges, reads = blocks.kept_reads(t, sel, q, 1.8, 0.0, 20e-9, 2e-9)
    assert len(edges) == len(reads) == 10
    assert reads[:5] == [0] * 5 and reads[5:] == [1] * 5


def test_whole_cycle_mean_of_a_square_wave():
    t = np.linspace(0, 20e-9, 40001)
    v = wave(t, 500e6, 0.0)
    assert blocks.whole_cycle_mean(t, v, 1e-9, 2e-9) == pytest.approx(0.9, abs=2e-4)
    assert blocks.whole_cycle_mean(t, 2 * v, 1e-9, 2e-9) == pytest.approx(1.8, abs=4e-4)
    with pytest.raises(MeasureError):
        blocks.whole_cycle_mean(t, v, 17e-9, 2e-9)


def detector_record(frequency, late_fall_deg, xor_shift_deg):
    t = np.linspace(0, 12e-9, 60001)
    period = 1 / frequency
    phases = {}
    for p, name in enumerate(("ph0", "ph90", "ph180", "ph270")):
        phase = (t * frequency - p / 4) % 1
        high = 0.5 + (late_fall_deg / 360 if p == 0 else 0)
        phases[name] = np.where(phase < high, 1.8, 0.0)
    columns = dict(phases)
    for selection in range(8):
        # a detector that reads the true level plus xor_shift_deg at selection 4 only
        shift = xor_shift_deg if selection == 4 else 0.0
        if selection < 4:
            duty = 0.5 + (late_fall_deg / 360 if selection == 0 else 0) + shift / 360
            dx = np.full_like(t, 1.8 * duty)
            dy = np.full_like(t, 1.8 * (1 - duty))
        else:
            spacing = 90 + (-late_fall_deg / 2 if selection == 4 else late_fall_deg / 2 if selection == 7 else 0)
            share = (spacing + shift) / 180
            dx = np.full_like(t, 1.8 * share)
            dy = np.full_like(t, 1.8 * (1 - share))
        columns[f"xdet{selection}.dx"] = dx
        columns[f"xdet{selection}.dy"] = dy
    del period
    return record(columns, t)


def test_detector_residuals_against_the_phases_own_edges():
    raw = detector_record(700e6, 4.0, 0.5)
    found = blocks.detector_residuals(raw, 1.8, 700e6, settle=1e-9)
    assert found[4] == pytest.approx(0.5, abs=0.05)
    for selection in (0, 1, 2, 3, 5, 6, 7):
        assert found[selection] == pytest.approx(0.0, abs=0.05)


def test_detector_residuals_reject_the_wrong_clock():
    with pytest.raises(MeasureError):
        blocks.detector_residuals(detector_record(700e6, 0.0, 0.0), 1.8, 1.4e9, settle=1e-9)


def test_sweep_points_cover_both_ways():
    points, sweeps, held, edges = blocks.sweep_points(1.4e9, 700e6, 0.06, repeats=2)
    assert edges is None
    assert held == pytest.approx(blocks.INJECTION_HELD_NS * 1e-9)
    assert [rising for _, _, rising in sweeps] == [True, False, True, False]
    high = 2 * 700e6 * (1 + blocks.SWEEP_REACH * 0.06)
    low = 2 * 700e6 * (1 - blocks.SWEEP_REACH * 0.06)
    ends = {end: fin for end, fin in points}
    assert ends[sweeps[0][1]] == pytest.approx(low)
    assert ends[sweeps[1][1]] == pytest.approx(high)
    # the clock is held away from twice the ring's frequency while injection is held
    assert points[0][1] == pytest.approx(1.4e9 * blocks.HELD_CLOCK_SHARE)


def test_sweep_points_go_past_the_edges_after_the_last_index():
    points, sweeps, held, edges = blocks.sweep_points(1.4e9, 700e6, 0.06, repeats=2, edge_reach=3.0)
    assert [rising for _, _, rising in sweeps] == [True, False, True, False]
    fins = [fin for when, fin in points if when > held]
    # the clock is highest at -3 L and lowest at +3 L, both after the last sweep of the middle, and the run ends
    # past the lower edge
    assert min(fins) == pytest.approx(2 * 700e6 * (1 - 3.0 * 0.06))
    assert max(fins) == pytest.approx(2 * 700e6 * (1 + 3.0 * 0.06))
    assert edges[0] == pytest.approx(sweeps[-1][1]) and edges[1] == pytest.approx(points[-1][0])
    assert points[-1][1] == pytest.approx(max(fins))
    lengths = [end - start for start, end, _ in sweeps]
    assert max(lengths) == pytest.approx(min(lengths))
    # up to +3 L and down to -3 L at EDGE_CYCLES for each (3 - SWEEP_REACH) L
    cycle = 2 / 1.4e9
    rate = blocks.EDGE_CYCLES / (3.0 - blocks.SWEEP_REACH)
    assert edges[1] - edges[0] == pytest.approx(rate * (3.0 + blocks.SWEEP_REACH + 6.0) * cycle)


def test_filter_tau_from_an_empty_filter_charging():
    t = np.linspace(0, 12e-9, 24001)
    tau = 54e-9
    # a square drive at 700 MHz into an RC filter started at zero, integrated step by step
    drive = np.where((t * 700e6) % 1 < 0.5, 1.8, 0.0)
    filtered = np.zeros_like(t)
    for k in range(1, len(t)):
        filtered[k] = filtered[k - 1] + (t[k] - t[k - 1]) * (drive[k - 1] - filtered[k - 1]) / tau
    columns = {"xdet_tau.dx": drive, "xdet_tau.fx": filtered, "xdet_tau.dy": drive, "xdet_tau.fy": filtered}
    assert blocks.filter_tau(record(columns, t), 700e6) == pytest.approx(tau, rel=0.01)
    # a filter that never charges has no time constant
    columns |= {"xdet_tau.fx": np.zeros_like(t)}
    with pytest.raises(MeasureError):
        blocks.filter_tau(record(columns, t), 700e6)


def comparator_record(threshold, levels, period, vdd=1.8):
    t = np.arange(0, len(levels) * period, period / 40)
    step = np.minimum((t // period).astype(int), len(levels) - 1)
    q = np.where(np.array(levels)[step] > threshold, vdd, 0.0)
    return record({"q": q}, t)


def test_comparator_threshold_from_both_ways_of_the_staircase():
    _, levels, period = blocks.comparator_deck("t", "* header", "* cells", 1.8)
    assert len(levels) == 2 * blocks.COMPARATOR_STEPS and max(levels) == pytest.approx(blocks.COMPARATOR_REACH_V)
    found = blocks.comparator_threshold(comparator_record(1.3e-3, levels, period), levels, period, 1.8)
    assert found == pytest.approx(1.3e-3, abs=0.3e-3)
    negative = blocks.comparator_threshold(comparator_record(-2.1e-3, levels, period), levels, period, 1.8)
    assert negative == pytest.approx(-2.1e-3, abs=0.3e-3)


def test_comparator_threshold_beyond_the_staircase_or_turned_round_fails():
    _, levels, period = blocks.comparator_deck("t", "* header", "* cells", 1.8)
    with pytest.raises(MeasureError):
        blocks.comparator_threshold(comparator_record(20e-3, levels, period), levels, period, 1.8)
    turned = comparator_record(0.0, levels, period)
    turned.data[:, 1] = 1.8 - turned.data[:, 1]
    with pytest.raises(MeasureError):
        blocks.comparator_threshold(turned, levels, period, 1.8)
