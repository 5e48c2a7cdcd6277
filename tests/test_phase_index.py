import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from phase_index import (band_guess, clock_for_offset, irregular_indices, nearest_band,  # noqa: E402
                         phase_transitions, pick_phase_index, same_state, window_decisions, window_frequencies,
                         window_reads, zero_detuning)
from waveform import MeasureError  # noqa: E402

VDD = 1.8
PERIOD = 1 / 0.7e9


def sweep(ones):
    return [1 if index in ones else 0 for index in range(64)]


def reads_from(flips, offsets=(0, 2, 4, -2, -4)):
    """Reads of each index from its flip: {index: (offset of the flip, +1 for 0 to 1 as the ring speeds up)}."""
    reads = {}
    for index, (flip, direction) in flips.items():
        for offset in offsets:
            above = offset > flip
            reads[(offset, index)] = int(above) if direction > 0 else int(not above)
    return reads


# transitions of a sweep

def test_transitions_known_answer():
    rising, falling = phase_transitions(sweep(range(10, 42)))
    assert rising == [9, 10]
    assert falling == [41, 42]


def test_transitions_wrap_round():
    rising, falling = phase_transitions(sweep(set(range(50, 64)) | set(range(0, 12))))
    assert rising == [49, 50]
    assert falling == [11, 12]


def test_transitions_keep_an_unresolved_index():
    decisions = sweep(range(10, 42))
    decisions[10] = None
    rising, falling = phase_transitions(decisions)
    assert rising == [9, 10, 11]
    assert falling == [41, 42]


@pytest.mark.parametrize("decisions", [
    sweep(range(64)),
    sweep(()),
    sweep(set(range(10, 20)) | set(range(30, 40))),
    sweep(range(10, 42))[:-1],
    [None] * 64,
    [2] + sweep(range(10, 42))[1:],
])
def test_transitions_reject_garbled_sweeps(decisions):
    with pytest.raises(MeasureError):
        phase_transitions(decisions)


def test_transitions_reject_unresolved_inside_a_run():
    decisions = sweep(range(10, 42))
    decisions[25] = None
    with pytest.raises(MeasureError):
        phase_transitions(decisions)


# pick

def test_pick_known_answer_on_rising():
    # rising transition turns 0 into 1 as the ring speeds up, falling the other way
    reads = reads_from({9: (1, 1), 10: (-3, 1), 41: (1, -1), 42: (-3, -1)})
    assert pick_phase_index(reads, ([9, 10], [41, 42])) == (9, 1.0, 0)


def test_pick_known_answer_on_falling():
    reads = reads_from({9: (-1, -1), 10: (3, -1), 41: (-1, 1), 42: (3, 1)})
    assert pick_phase_index(reads, ([9, 10], [41, 42])) == (41, -1.0, 1)


def test_pick_nearer_of_the_pair_in_both_orders():
    lower = reads_from({9: (3, 1), 10: (-1, 1), 41: (1, -1), 42: (-3, -1)})
    upper = reads_from({9: (1, 1), 10: (-3, 1), 41: (1, -1), 42: (-3, -1)})
    assert pick_phase_index(lower, ([9, 10], [41, 42]))[0] == 10
    assert pick_phase_index(upper, ([9, 10], [41, 42]))[0] == 9


def test_pick_tie_keeps_the_index_reading_one_at_the_centre():
    reads = reads_from({9: (1, 1), 10: (-1, 1), 41: (1, -1), 42: (-3, -1)})
    assert pick_phase_index(reads, ([9, 10], [41, 42]))[0] == 10


def test_pick_with_an_index_beyond_the_offsets():
    reads = reads_from({9: (9, 1), 10: (-3, 1), 41: (1, -1), 42: (-3, -1)})
    assert pick_phase_index(reads, ([9, 10], [41, 42])) == (10, -3.0, 0)


def test_pick_fails_when_nothing_flips():
    reads = reads_from({9: (9, 1), 10: (-9, 1), 41: (9, -1), 42: (-9, -1)})
    with pytest.raises(MeasureError):
        pick_phase_index(reads, ([9, 10], [41, 42]))


def test_pick_fails_when_both_transitions_speed_up_to_one():
    reads = reads_from({9: (1, 1), 10: (-3, 1), 41: (-1, 1), 42: (3, 1)})
    with pytest.raises(MeasureError):
        pick_phase_index(reads, ([9, 10], [41, 42]))


def test_pick_leaves_out_an_index_that_flips_back():
    reads = reads_from({9: (1, 1), 10: (-3, 1), 41: (1, -1), 42: (-3, -1)})
    reads[(4, 9)] = 0
    assert irregular_indices(reads, ([9, 10], [41, 42])) == {9: [0, 0, 0, 1, 0]}
    assert pick_phase_index(reads, ([9, 10], [41, 42])) == (10, -3.0, 0)


def test_an_index_that_flips_back_in_the_other_transition_leaves_the_pick_alone():
    reads = reads_from({9: (1, 1), 10: (-3, 1), 41: (1, -1), 42: (-3, -1)})
    reads[(4, 42)] = 1
    assert irregular_indices(reads, ([9, 10], [41, 42])) == {42: [1, 0, 0, 0, 1]}
    assert pick_phase_index(reads, ([9, 10], [41, 42])) == (9, 1.0, 0)


def test_pick_fails_when_every_index_of_the_rising_transition_flips_back():
    reads = reads_from({9: (1, 1), 10: (-3, 1), 41: (1, -1), 42: (-3, -1)})
    reads[(4, 9)] = 0
    reads[(4, 10)] = 0
    reads[(-4, 10)] = 1
    with pytest.raises(MeasureError):
        pick_phase_index(reads, ([9, 10], [41, 42]))


def test_pick_fails_on_mixed_directions_in_one_transition():
    reads = reads_from({9: (1, 1), 10: (-3, -1), 41: (1, -1), 42: (-3, -1)})
    with pytest.raises(MeasureError):
        pick_phase_index(reads, ([9, 10], [41, 42]))


def test_pick_needs_offsets_on_both_sides():
    reads = reads_from({9: (1, 1), 10: (-3, 1), 41: (1, -1), 42: (-3, -1)}, offsets=(0, 2, 4))
    with pytest.raises(MeasureError):
        pick_phase_index(reads, ([9, 10], [41, 42]))


def test_pick_needs_a_centre_read():
    reads = reads_from({9: (1, 1), 10: (-3, 1), 41: (1, -1), 42: (-3, -1)})
    reads[(0, 10)] = None
    with pytest.raises(MeasureError):
        pick_phase_index(reads, ([9, 10], [41, 42]))


# decisions from waveforms

def waves(q_levels, cycles_per_window=3, first_edge=0.3, skew=0.2):
    """sel with rising edges at (k + first_edge) periods, q changing skew periods after each edge."""
    windows = len(q_levels)
    t = np.linspace(0, windows * cycles_per_window * PERIOD, 20000)
    position = t / PERIOD - first_edge
    sel = np.where((position % 1.0) < 0.5, VDD, 0.0)
    sel[position < 0] = 0.0
    q = np.zeros_like(t)
    for number, level in enumerate(q_levels):
        begin = number * cycles_per_window * PERIOD
        q[t >= begin + (first_edge + skew) * PERIOD] = level
    ranges = [(n * cycles_per_window * PERIOD, (n + 1) * cycles_per_window * PERIOD) for n in range(windows)]
    return t, sel, q, ranges


def test_window_decisions_known_answer():
    t, sel, q, ranges = waves([VDD, 0.0, VDD, VDD, 0.0])
    assert window_decisions(t, sel, q, ranges, PERIOD, VDD) == [1, 0, 1, 1, 0]


def test_window_decisions_skip_the_first_edge():
    # q reads the old value at the first edge of each window only
    t, sel, q, ranges = waves([VDD, 0.0])
    late = t >= ranges[1][0] + 1.0 * PERIOD
    q[(t >= ranges[1][0]) & ~late] = VDD
    assert window_decisions(t, sel, q, ranges, PERIOD, VDD) == [1, 0]


def test_window_decisions_unresolved():
    t, sel, q, ranges = waves([VDD, 0.5 * VDD])
    assert window_decisions(t, sel, q, ranges, PERIOD, VDD) == [1, None]


def test_window_decisions_need_an_edge():
    t, sel, q, ranges = waves([VDD, 0.0])
    with pytest.raises(MeasureError):
        window_decisions(t, np.zeros_like(sel), q, ranges, PERIOD, VDD)



def test_window_reads_follow_the_rising_sel_edge():
    # q is high only in the second half of each sel cycle, so a read half a period after a falling edge would
    # give 0 where the rising edge gives 1
    t = np.linspace(0, 6 * PERIOD, 60001)
    position = t / PERIOD
    sel = np.where(position % 1.0 < 0.5, VDD, 0.0)
    q = np.where((position % 1.0 >= 0.4) & (position % 1.0 < 0.9), VDD, 0.0)
    reads = window_reads(t, sel, q, [(0.0, 5.5 * PERIOD)], PERIOD, VDD, settle=2.5)
    assert reads == [[1, 1, 1]]


def test_window_reads_start_after_the_settle():
    t, sel, q, ranges = waves([VDD, 0.0], cycles_per_window=5)
    assert [len(reads) for reads in window_reads(t, sel, q, ranges, PERIOD, VDD, settle=2.5)] == [2, 2]
    assert [len(reads) for reads in window_reads(t, sel, q, ranges, PERIOD, VDD, settle=1.25)] == [4, 4]


# band and zero detuning

def test_nearest_band_picks_the_nearest_by_ratio():
    found = {11: 660.0, 12: 702.0, 13: 745.0}
    assert nearest_band(found, 700.0) == 12
    assert nearest_band(found, 724.0) == 13
    # the ratio, not the difference: 680 lies 3.0 % above 660 and 3.2 % below 702
    assert nearest_band({11: 660.0, 12: 702.0}, 680.0) == 11
    with pytest.raises(MeasureError):
        nearest_band({}, 700.0)


@pytest.mark.parametrize("f_band, target, band", [(545.0, 700.0, 12), (545.0, 545.0, 8), (545.0, 400.0, 3),
                                                  (545.0, 5000.0, 15)])
def test_band_guess(f_band, target, band):
    assert band_guess(f_band, 8, target, 0.066) == band


def test_zero_detuning_known_answer():
    # 2 MHz a code, 700 MHz reached 1.5 codes above 28
    code, gain = zero_detuning((28, 32), (697.0, 705.0), 700.0)
    assert code == pytest.approx(29.5) and gain == pytest.approx(2.0)
    code, gain = zero_detuning((28, 32), (697.0, 705.0), 695.0)
    assert code == pytest.approx(27.0)


def test_zero_detuning_order_of_codes():
    assert zero_detuning((32, 28), (705.0, 697.0), 700.0) == pytest.approx((29.5, 2.0))


def test_zero_detuning_needs_a_rising_dac():
    with pytest.raises(MeasureError):
        zero_detuning((28, 32), (705.0, 697.0), 700.0)
    with pytest.raises(MeasureError):
        zero_detuning((28, 28), (697.0, 697.0), 700.0)


def test_clock_for_offset():
    # a ring 2 MHz a code faster by half a code is matched by a clock 2 MHz lower
    assert clock_for_offset(1.4e9, 2.0, 0.5) == pytest.approx(1.398e9)
    assert clock_for_offset(1.4e9, 2.0, -0.25) == pytest.approx(1.401e9)


# locked phase

def test_same_state_folds_whole_input_cycles():
    assert same_state([20.0, 200.0, -160.0, 110.5]) == pytest.approx([20.0, 20.0, 20.0, -69.5])
    assert same_state([2717.7, 2711.5], 0.0) == pytest.approx([17.7, 11.5])
    assert same_state([]) == []


def test_window_frequencies_known_answer():
    # 700 MHz with a period alternating 2 ps either way, then 600 MHz
    periods = [1 / 700e6 + (2e-12 if n % 2 else -2e-12) for n in range(20)] + [1 / 600e6] * 20
    edges = np.cumsum([0.0] + periods)
    windows = [(0.0, edges[20] + 1e-12), (edges[21], edges[40] + 1e-12)]
    found = window_frequencies(edges, windows, 6, 2e-3)
    assert found == pytest.approx([700.0, 600.0], rel=1e-9)


def test_window_frequencies_fail_unsettled_short_or_odd():
    periods = [1 / 700e6 * (1 + 0.002 * n) for n in range(12)]
    edges = np.cumsum([0.0] + periods)
    with pytest.raises(MeasureError, match="changes"):
        window_frequencies(edges, [(0.0, edges[-1] + 1e-12)], 6, 2e-3)
    assert window_frequencies(edges, [(0.0, edges[-1] + 1e-12)], 6, 0.02)
    with pytest.raises(MeasureError, match="edges"):
        window_frequencies(edges[:4], [(0.0, 1e-8)], 6, 2e-3)
    with pytest.raises(MeasureError, match="even"):
        window_frequencies(edges, [(0.0, edges[-1] + 1e-12)], 5, 2e-3)
