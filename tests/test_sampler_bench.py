import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spicedeck  # noqa: E402
import sampler  # noqa: E402
from conftest import write_raw  # noqa: E402
from waveform import MeasureError, read_raw  # noqa: E402

FIN = 1.4e9
PERIOD = 2 / FIN
VDD = 1.8


def square(t, first_rise, period, duty=0.5):
    return np.where(((t - first_rise) % period) < duty * period, VDD, 0.0)


def step_raw(path, ring_delay, sclk_duty=0.4, pulses=None):
    """A run of eight output cycles: sclk at the input rate falling at 0.1 ns and every half period after, the
    ring's o1 pair crossing upward ring_delay after a falling sclk edge, sel (ph180) rising at 0.3 ns and every
    period after, and samp_q high from 0.3 to 0.7 of a period after each rising sel edge, or pulses given."""
    t = np.arange(0, 8 * PERIOD, PERIOD / 2000)
    half = PERIOD / 2
    fall = 0.1e-9
    # sclk high for sclk_duty of its period, falling at fall + n half periods
    sclk = square(t, fall - sclk_duty * half, half, sclk_duty)
    o1 = np.sin(2 * np.pi * (t - fall - ring_delay) / PERIOD)
    sel = square(t, 0.3e-9, PERIOD)
    phase = (t - 0.3e-9) % PERIOD
    q = np.where((phase > 0.3 * PERIOD) & (phase < 0.7 * PERIOD), VDD, 0.0) if pulses is None else pulses(t)
    return write_raw(path, ["time", "v(ph180)", "v(samp_q)", "v(xana.o1p)", "v(xana.o1n)", "v(xana.sclk)"],
                     [t, sel, q, VDD / 2 + o1 / 2, VDD / 2 - o1 / 2, sclk])


def steps_at(phases_and_reads, index=7, zero_ring=100.0):
    # every run ends with a step at zero detuning
    return [(index, offset, ring, reads) for offset, ring, reads in phases_and_reads] + [(None, 0.0, zero_ring, [])]


# reading a run

def test_step_results_read_after_rising_sel_and_phase_after_falling_sclk(tmp_path):
    # the ring crosses 0.2 of an output period after the falling sclk edge: 72 degrees
    raw = read_raw(step_raw(tmp_path / "run.raw", 0.2 * PERIOD))
    windows = [(0.0, 4.5 * PERIOD), (2.5 * PERIOD, 7.0 * PERIOD)]
    phases = [(2.5 * PERIOD, 4.5 * PERIOD), (5.0 * PERIOD, 7.0 * PERIOD)]
    found = sampler.step_results(raw, "ph180", [(7, 0.0), (7, 0.5)], windows, phases, PERIOD, VDD)
    assert [(index, offset) for index, offset, _, _ in found] == [(7, 0.0), (7, 0.5)]
    for _, _, ring, reads in found:
        assert ring == pytest.approx(72.0, abs=0.3)
        # q is high half a period after each rising sel edge and low half a period after each falling one
        assert reads and all(read == 1 for read in reads)


def test_step_results_sclk_duty_does_not_move_the_phase(tmp_path):
    # only the falling sclk edge counts: a rising edge would move with the duty
    found = [sampler.step_results(read_raw(step_raw(tmp_path / f"run{duty}.raw", 0.2 * PERIOD, duty)), "ph180",
                                  [(7, 0.0)], [(0.0, 4.5 * PERIOD)], [(2.5 * PERIOD, 4.5 * PERIOD)], PERIOD, VDD)
             for duty in (0.3, 0.6)]
    assert found[0][0][2] == pytest.approx(found[1][0][2], abs=0.3)


def test_step_results_fail_on_a_missing_vector(tmp_path):
    path = write_raw(tmp_path / "run.raw", ["time", "v(ph180)", "v(samp_q)"],
                     [np.linspace(0, 1e-8, 100), np.zeros(100), np.zeros(100)])
    with pytest.raises(MeasureError):
        sampler.step_results(read_raw(path), "ph180", [(7, 0.0)], [(0.0, 1e-8)], [(0.0, 1e-8)], PERIOD, VDD)


def test_garbled_run_fails(tmp_path):
    path = step_raw(tmp_path / "run.raw", 0.2 * PERIOD)
    content = path.read_bytes()
    path.write_bytes(content[: len(content) // 2])
    with pytest.raises(MeasureError, match="truncated"):
        read_raw(path)


def test_reads_take_the_step_read_after_cycles(tmp_path):
    # q high only from 4 periods on: a step read from 3.5 periods sees it, one read from 1.25 would not
    raw = read_raw(step_raw(tmp_path / "run.raw", 0.2 * PERIOD,
                            pulses=lambda t: np.where(t > 3.9 * PERIOD, VDD, 0.0)))
    found = sampler.step_results(raw, "ph180", [(7, 0.0)], [(0.0, 4.5 * PERIOD)], [(2.5 * PERIOD, 4.5 * PERIOD)],
                                 PERIOD, VDD)
    assert found[0][3] == [1]


# one index's crossing

def ramp_steps(crossing_offset=-1.1, offsets=sampler.side_offsets(-1, 1.0, step=0.4, reach=2.8, margin=0.8),
               degrees_per_code=1.5, wrong=(),
               zero_ring=100.0):
    # ring phase after the sclk edge falls 1.5 degrees a code as the ring speeds up; a faster ring reads 1; three
    # reads a step, the last of them wrong at the offsets in wrong
    steps = []
    for offset in offsets:
        ring = 100.0 - degrees_per_code * offset
        value = int(offset > crossing_offset)
        steps.append((offset, ring, [value, value, 1 - value if offset in wrong else value]))
    return steps_at(steps, zero_ring=zero_ring)


def test_index_crossing_known_answer():
    found = sampler.index_crossing(ramp_steps(), 7)
    # the flip lies between offsets -0.8 and -1.2, sampling phases 258.8 and 258.2; zero detuning at 260
    assert found["crossing"] == pytest.approx(258.5)
    assert found["gap"] == pytest.approx(0.6)
    assert found["centre"] == pytest.approx(260.0)
    assert found["offset"] == pytest.approx(-1.0)
    assert sampler.detuned_deg(found) == pytest.approx(-1.5)


def test_index_crossing_scales_with_the_ring_phase():
    steep = sampler.index_crossing(ramp_steps(degrees_per_code=3.0), 7)
    assert sampler.detuned_deg(steep) == pytest.approx(-3.0)
    assert steep["offset"] == pytest.approx(-1.0)


def test_index_crossing_judges_reads_one_lsb_away():
    found = sampler.index_crossing(ramp_steps(wrong=(0.8, -1.2, -2.8)), 7)
    phases = sorted({round(phase, 2) for phase, _ in found["judged"]})
    # steps within 1.2 degrees of 258.5 (offsets -0.4 to -1.6) are not judged, so the wrong read at -1.2 is not
    assert phases == [255.8, 256.4, 257.0, 260.0, 260.6, 261.2]
    judged = found["judged"]
    assert len(judged) == 18
    assert sampler.wrong_decisions([p for p, _ in judged], [v for _, v in judged], found["crossing"]) == 2


def test_index_crossing_reading_the_wrong_way_fails():
    steps = [(index, offset, ring, [1 - read for read in reads]) for index, offset, ring, reads in ramp_steps()]
    with pytest.raises(MeasureError, match="wrong way"):
        sampler.index_crossing(steps, 7)


def test_index_crossing_outlasts_one_wrong_step():
    # a step far below the crossing that reads 1 costs one step against the flip; the crossing stays
    steps = ramp_steps()
    steps[-2] = (7, steps[-2][1], steps[-2][2], [1, 1, 1])
    found = sampler.index_crossing(steps, 7)
    assert found["crossing"] == pytest.approx(258.5)
    judged = found["judged"]
    assert sampler.wrong_decisions([p for p, _ in judged], [v for _, v in judged], found["crossing"]) == 3


def test_best_flip_known_answer_and_ties():
    assert sampler.best_flip([10.0, 11.0, 12.0, 13.0], [0, 0, 1, 1]) == (pytest.approx(11.5), pytest.approx(1.0), 0)
    # across the wrap, in any order
    crossing, gap, against = sampler.best_flip([0.5, 359.5, 1.5, 358.5], [1, 0, 1, 0])
    assert crossing == pytest.approx(0.0) and gap == pytest.approx(1.0) and against == 0
    # one wrong step: the flip keeps its place and counts it
    assert sampler.best_flip([10.0, 11.0, 12.0, 13.0, 14.0], [1, 0, 0, 1, 1])[::2] == (pytest.approx(12.5), 1)
    with pytest.raises(MeasureError):
        sampler.best_flip([10.0], [1])


def test_index_crossing_needs_steps_of_its_own_index():
    with pytest.raises(MeasureError):
        sampler.index_crossing(ramp_steps(), 8)


def test_index_crossing_leaves_out_unlocked_steps():
    steps = ramp_steps()
    steps[-2] = (7, steps[-2][1], math.nan, [1, 1, 1])
    found = sampler.index_crossing(steps, 7)
    assert found["crossing"] == pytest.approx(258.5)
    assert len(found["judged"]) == 5 * 3


def test_index_crossing_takes_zero_detuning_from_the_last_step():
    # the ring settled 0.6 degrees further by the end of the run: the crossing stays, zero detuning moves
    found = sampler.index_crossing(ramp_steps(zero_ring=99.4), 7)
    assert found["crossing"] == pytest.approx(258.5)
    assert sampler.detuned_deg(found) == pytest.approx(-2.1)


def test_index_crossing_needs_the_zero_step_last():
    steps = ramp_steps()
    with pytest.raises(MeasureError, match="zero detuning"):
        sampler.index_crossing(steps[:-1], 7)
    steps[-1] = (None, 0.0, math.nan, [])
    with pytest.raises(MeasureError, match="zero detuning"):
        sampler.index_crossing(steps, 7)


def test_index_crossing_in_the_other_lock_state():
    # a run that locked 180 degrees away reads the same crossing from zero detuning
    steps = [(index, offset, ring + 180.0 * (index is not None), reads)
             for index, offset, ring, reads in ramp_steps()]
    assert sampler.detuned_deg(sampler.index_crossing(steps, 7)) == pytest.approx(-1.5)


def test_one_way():
    assert sampler.one_way(ramp_steps(crossing_offset=5.0), 7) == 0
    assert sampler.one_way(ramp_steps(crossing_offset=-5.0), 7) == 1
    assert sampler.one_way(ramp_steps(), 7) is None


# step plans

def test_side_offsets_cross_zero_detuning_in_degrees():
    below = sampler.side_offsets(-1, 2.0, step=0.5, reach=4.0, margin=1.0)
    # 1 degree on the far side to 4 on its own, at 2 degrees a code
    assert below == pytest.approx([0.5, 0.25, 0.0, -0.25, -0.5, -0.75, -1.0, -1.25, -1.5, -1.75, -2.0])
    above = sampler.side_offsets(1, 2.0, step=0.5, reach=4.0, margin=1.0)
    assert above == pytest.approx([-offset for offset in below])
    assert sampler.side_offsets(-1, 1.0, step=0.5, reach=4.0, margin=1.0)[-1] == pytest.approx(-4.0)
    with pytest.raises(MeasureError):
        sampler.side_offsets(-1, -1.5)


def test_drift_offsets_hold_the_expected_crossing():
    offsets = sampler.drift_offsets(-0.7, 2.0, step=0.5, reach=1.5)
    assert offsets == pytest.approx([-1.45, -1.2, -0.95, -0.7, -0.45, -0.2, 0.05])
    with pytest.raises(MeasureError):
        sampler.drift_offsets(-0.7, 0.0)


def test_phase_slope_known_answer():
    # the ring leads 1.6 degrees further half a code up and lags 1.6 further half a code down
    assert sampler.phase_slope([98.4, 101.6], 1.0) == pytest.approx(3.2)
    # the lower step locked in the other state
    assert sampler.phase_slope([98.4, 281.6], 1.0) == pytest.approx(3.2)
    with pytest.raises(MeasureError, match="earlier"):
        sampler.phase_slope([101.6, 98.4], 1.0)
    with pytest.raises(MeasureError, match="lock"):
        sampler.phase_slope([math.nan, 98.4], 1.0)


def test_step_plan_known_answer():
    clocks, indices, steps, reads, phases, stop = sampler.step_plan(FIN, 2.5, 30.3, 30, [(28, [0.4, 0.0]),
                                                                                         (29, [0.0])])
    # a step of offset x detunes the ring by (zero - dac + x) codes: 2.5 MHz of f0 a code is 5 MHz of input
    assert [clock for _, clock in clocks] == pytest.approx([FIN - 5e6 * 0.7, FIN - 5e6 * 0.3, FIN - 5e6 * 0.3])
    assert steps == [(28, 0.4), (28, 0.0), (29, 0.0)]
    assert reads[0][0] == pytest.approx(sampler.LOCK_NS * 1e-9)
    assert indices == [(0.0, 28), (reads[1][1], 29)]
    # the new index is held JUMP_CYCLES before its step, and every step lasts STEP_CYCLES
    assert reads[2][0] - indices[1][0] == pytest.approx(sampler.JUMP_CYCLES * PERIOD)
    for (begin, end), (phase_begin, phase_end) in zip(reads, phases):
        assert end - begin == pytest.approx(sampler.STEP_CYCLES * PERIOD)
        assert phase_begin - begin == pytest.approx(sampler.STEP_PHASE_AFTER * PERIOD) and phase_end == end
    assert stop == pytest.approx(reads[-1][1])


def test_step_plan_holds_an_index_as_the_plan_asks():
    _, indices, _, reads, _, _ = sampler.step_plan(FIN, 2.5, 30.0, 30, [(28, [0.0]), (29, [0.0, 0.4])])
    first_read = reads[1][0] + sampler.STEP_READ_AFTER * PERIOD
    assert first_read - indices[1][0] >= 2.5 * PERIOD
    assert reads[2][1] - indices[1][0] >= 4.5 * PERIOD


def test_step_plan_needs_steps():
    with pytest.raises(MeasureError):
        sampler.step_plan(FIN, 2.5, 30.0, 30, [(28, [])])
    with pytest.raises(MeasureError):
        sampler.step_plan(FIN, 2.5, 30.0, 30, [(None, [0.0])])


def test_step_plan_ends_at_zero_detuning_with_the_index_kept():
    clocks, indices, steps, reads, _, _ = sampler.step_plan(FIN, 2.5, 30.3, 30, [(28, [2.0]), (None, [0.0])])
    assert indices == [(0.0, 28)]
    assert steps[-1] == (None, 0.0)
    assert clocks[-1][1] == pytest.approx(FIN - 5e6 * 0.3)
    # the jump back to zero detuning waits JUMP_CYCLES first
    assert reads[1][0] - reads[0][1] == pytest.approx(sampler.JUMP_CYCLES * PERIOD)


# the pair

def test_falling_pair_and_where_to_read_next():
    window = list(range(23, 35))
    assert sampler.falling_pair(window, {i: int(i < 29) for i in window}) == ((28, 29), None)
    assert sampler.falling_pair(window, dict.fromkeys(window, 1)) == (None, 34)
    assert sampler.falling_pair(window, dict.fromkeys(window, 0)) == (None, 12)
    # a change from 0 to 1 lies half a turn from the one sought
    assert sampler.falling_pair(window, {i: int(i >= 29) for i in window}) == (None, 87)
    wrapped = [122, 123, 124, 125, 126, 127, 0, 1, 2]
    assert sampler.falling_pair(wrapped, {i: int(i in (122, 123, 124, 125, 126, 127)) for i in wrapped}) == \
        ((127, 0), None)


def test_falling_pair_fails_on_unresolved_and_takes_the_first_of_several():
    window = list(range(6))
    with pytest.raises(MeasureError, match="resolved"):
        sampler.falling_pair(window, {0: 1, 1: 1, 2: None, 3: 0, 4: 0, 5: 0})
    # crossings out of order: both changes from 1 to 0 bracket zero detuning
    assert sampler.falling_pair(window, {0: 1, 1: 0, 2: 1, 3: 0, 4: 0, 5: 0}) == ((0, 1), None)


def test_pair_move_brackets_zero_detuning():
    assert sampler.pair_move(-1, 1) == 0
    # both above: the pair one index lower brackets it; both below: one higher
    assert sampler.pair_move(1, 1) == -1
    assert sampler.pair_move(-1, -1) == 1
    with pytest.raises(MeasureError):
        sampler.pair_move(1, -1)


def crossing_found(detuned, centre=200.0, gap=0.5, judged=()):
    return {"crossing": centre + detuned, "centre": centre, "gap": gap, "offset": detuned / 1.5,
            "judged": list(judged)}


def test_pair_sides_from_crossings_and_one_way_reads():
    known = {30: crossing_found(1.98), 31: crossing_found(4.25)}
    assert sampler.pair_sides((30, 31), known, {}) == {30: 1, 31: 1}
    assert sampler.pair_sides((29, 30), {30: crossing_found(1.98)}, {29: -1}) == {29: -1, 30: 1}
    with pytest.raises(MeasureError):
        sampler.pair_sides((29, 30), {30: crossing_found(1.98)}, {})


def test_pair_figures_known_answer():
    found = {29: crossing_found(-1.2, judged=[(197.0, 0), (197.5, 1), (203.0, 1)]),
             30: crossing_found(1.9, judged=[(199.0, 0), (204.0, None)])}
    figures = sampler.pair_figures((29, 30), found)
    assert figures["crossing_n29_deg"] == pytest.approx(-1.2)
    assert figures["crossing_n30_deg"] == pytest.approx(1.9)
    assert figures["step_centre_deg"] == pytest.approx(3.1)
    assert figures["judged_decisions"] == 5
    # 197.5 reads 1 below the crossing at 198.8, and 204.0 is unresolved
    assert figures["wrong_decisions"] == 2
    assert figures["pair_brackets_zero"] == 1


def test_pair_on_one_side_does_not_bracket():
    # the case of the earlier sweep that read every transition one index late
    found = {30: crossing_found(1.98), 31: crossing_found(4.25)}
    figures = sampler.pair_figures((30, 31), found)
    assert figures["pair_brackets_zero"] == 0
    assert figures["step_centre_deg"] == pytest.approx(2.27)


def test_nearer_index_in_both_orders():
    found = {29: crossing_found(-1.2), 30: crossing_found(1.9)}
    assert sampler.nearer_index((29, 30), found) == 29
    found = {29: crossing_found(-2.2), 30: crossing_found(0.9)}
    assert sampler.nearer_index((29, 30), found) == 30


# drift

def drift_result(detuned, crossing, centre, gap=0.4):
    return {"detuned": detuned, "crossing": crossing, "centre": centre, "gap": gap, "dac": 30, "zero": 30.2}


def test_drift_figures_known_answer():
    period = 1 / 700e6
    cold = drift_result(1.0, 100.0, 99.0)
    hot = drift_result(3.0, 102.5, 99.5)
    figures = sampler.drift_figures({sampler.COLD: cold, sampler.HOT: hot}, 29, period)
    # 2, 2.5 and 0.5 degrees of a 1428.6 ps output period
    assert figures["drift_ps"] == pytest.approx(7.937, abs=1e-3)
    assert figures["edge_drift_ps"] == pytest.approx(9.921, abs=1e-3)
    assert figures["centre_drift_ps"] == pytest.approx(1.984, abs=1e-3)
    assert figures["crossing_cold_ps"] == pytest.approx(3.968, abs=1e-3)
    assert figures["edge_crossing_hot_ps"] == pytest.approx(102.5 / 360 / 700e6 * 1e12)
    assert figures["centre_dac_cold"] == 30


def test_drift_figures_in_both_orders_and_lock_states():
    period = 1 / 700e6
    cold = drift_result(1.0, 100.0, 99.0)
    hot = drift_result(3.0, 102.5, 99.5)
    forward = sampler.drift_figures({sampler.COLD: cold, sampler.HOT: hot}, 29, period)
    backward = sampler.drift_figures({sampler.COLD: hot, sampler.HOT: cold}, 29, period)
    for name in ("drift_ps", "edge_drift_ps", "centre_drift_ps"):
        assert backward[name] == pytest.approx(forward[name])
    # a hot run locked in the other state, 180 degrees away against the sclk edge
    other = drift_result(3.0, 282.5, 279.5)
    turned = sampler.drift_figures({sampler.COLD: cold, sampler.HOT: other}, 29, period)
    assert turned["edge_drift_ps"] == pytest.approx(forward["edge_drift_ps"])


def test_drift_figures_need_both_temperatures():
    figures = sampler.drift_figures({sampler.COLD: drift_result(1.0, 100.0, 99.0)}, 29, 1 / 700e6)
    assert "drift_ps" not in figures and "crossing_cold_ps" in figures


# deck pieces

def test_free_windows_fit_the_slowest_ring():
    windows, stop = sampler.free_windows(FIN, 3, 0.15, 30.0, 25.0)
    slowest = 1 / (0.85 * FIN / 2)
    for start, end in windows:
        assert end - start >= (sampler.FREE_CYCLES + 1) * slowest
    assert windows[0][0] == pytest.approx(30e-9)
    assert windows[1][0] - windows[0][1] == pytest.approx(25e-9)
    assert stop == pytest.approx(windows[-1][1])


def test_band_pair_takes_the_guess_and_its_neighbour_towards_the_target():
    # band 8 at 545 MHz with 6.6 % steps: 700 MHz lies 3.92 bands up, between 11 and 12 nearer 12
    assert sampler.band_pair(545.0, 700.0, 0.066) == (11, 12)
    # 3.3 bands up: the guess 11 and band 12 above it; 2.7 up: the guess 11 and band 10 below it
    assert sampler.band_pair(700.0 / 1.066 ** 3.3, 700.0, 0.066) == (11, 12)
    assert sampler.band_pair(700.0 / 1.066 ** 2.7, 700.0, 0.066) == (10, 11)
    # at the ends of the bands the pair stays inside them
    assert sampler.band_pair(300.0, 700.0, 0.066) == (14, 15)
    assert sampler.band_pair(2000.0, 700.0, 0.066) == (0, 1)
