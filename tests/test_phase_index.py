import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import (MeasureError, flip_code, indices_between, irregular_indices,  # noqa: E402
                     phase_transitions, pick_phase_index, transition_gap, transitions_between, window_decisions,
                     window_reads)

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


# transitions of a sweep on the whole deck

def test_transitions_between_known_answer():
    decisions = {index: int(20 <= index < 84) for index in range(0, 128, 8)}
    assert transitions_between(decisions) == [(16, 24), (88, 80)]
    decisions = {index: int(21 <= index < 85) for index in range(128)}
    assert transitions_between(decisions) == [(20, 21), (85, 84)]


def test_transitions_between_wraps_and_skips_unresolved():
    decisions = {index: int(not 40 <= index < 104) for index in range(128)}
    decisions[104] = None
    assert transitions_between(decisions) == [(40, 39), (103, 105)]
    with pytest.raises(MeasureError):
        transitions_between({0: 1, 5: None})
    with pytest.raises(MeasureError):
        transitions_between({0: 1, 5: 2, 9: 0})


@pytest.mark.parametrize("pairs, gap", [([(20, 21), (85, 84)], 64), ([(85, 84), (20, 21)], 64),
                                        ([(125, 126), (62, 61)], 64), ([(20, 21), (86, 85)], 65)])
def test_transition_gap(pairs, gap):
    assert transition_gap(pairs) == gap


def test_transition_gap_needs_both_kinds():
    with pytest.raises(MeasureError):
        transition_gap([(20, 21), (84, 85)])


def test_indices_between():
    assert indices_between(16, 24) == [17, 18, 19, 20, 21, 22, 23]
    assert indices_between(120, 0) == [121, 122, 123, 124, 125, 126, 127]
    assert indices_between(5, 6) == []


@pytest.mark.parametrize("reads, found", [
    ({30: 0, 31: 0, 32: 1, 33: 1}, (31.5, True)),
    ({30: 1, 31: 0, 32: 0, 33: 0}, (30.5, False)),
    ({29: 0, 30: None, 31: 1}, (30.0, True)),
    ({30: 1, 31: 1, 32: 1}, None),
])
def test_flip_code(reads, found):
    assert flip_code(reads) == found


def test_flip_code_rejects_two_changes():
    with pytest.raises(MeasureError):
        flip_code({30: 0, 31: 1, 32: 0})


def test_nearest_flip_in_both_orders():
    from measure import nearest_flip
    assert nearest_flip({13: 29.5, 12: 27.5}, 29.32) == 13
    assert nearest_flip({12: 27.5, 13: 29.5}, 29.32) == 13
    assert nearest_flip({13: 31.5, 12: 27.5}, 29.32) == 12
    assert nearest_flip({13: 30.5, 12: 28.5}, 29.5) == 12
    with pytest.raises(MeasureError):
        nearest_flip({}, 29.3)


# crossing code from the ring's phase against the clock edge

PHASES = {20: 40.0, 26: 34.0, 27: 33.0, 28: 32.0, 30: 30.0, 31: 29.0, 32: 28.0}


def test_crossing_from_dac_steps_alone():
    from measure import crossing_from_phases
    reads = {29: 0, 30: 1, 31: 1, 32: 1}
    assert crossing_from_phases(PHASES, reads, []) == pytest.approx((29.5, 1.0))


def test_crossing_from_clock_steps_placed_by_phase():
    from measure import crossing_from_phases
    # the clock steps moved the ring's phase less than the DAC steps they stand for, and are placed by it
    steps = [(31.2, 0), (30.9, 0), (30.7, 0), (30.5, 0), (30.3, 1), (30.1, 1)]
    crossing, gap = crossing_from_phases(PHASES, {29: 0, 30: 1, 31: 1}, steps)
    assert crossing == pytest.approx(29.6) and gap == pytest.approx(0.2)


def test_crossing_placed_past_the_end_codes():
    from measure import crossing_from_phases
    crossing, gap = crossing_from_phases({30: 30.0, 31: 29.0}, {30: 1, 31: 1}, [(30.5, 0), (30.25, 1)])
    assert crossing == pytest.approx(29.625) and gap == pytest.approx(0.25)


def test_crossing_with_the_phase_rising_with_the_code():
    from measure import crossing_from_phases
    rising = {code: -phase for code, phase in PHASES.items()}
    assert crossing_from_phases(rising, {29: 0, 30: 1}, [(-30.5, 0), (-30.3, 1)])[0] == pytest.approx(29.6)


def test_crossing_in_a_small_overlap_of_two_runs():
    from measure import crossing_from_phases
    # a clock step placed at 30.1 reads 0 where DAC 30 read 1
    crossing, width = crossing_from_phases(PHASES, {29: 0, 30: 1, 31: 1}, [(29.9, 0), (29.7, 1)])
    assert crossing == pytest.approx(30.05) and width == pytest.approx(0.1)


@pytest.mark.parametrize("reads, steps", [
    ({29: 0, 30: 0}, []),
    ({29: 1, 30: 1}, [(31.5, 1)]),
    ({29: 1, 30: 0}, []),
    ({29: 0, 30: 1}, [(29.3, 0)]),
])
def test_crossing_fails_without_a_clean_flip(reads, steps):
    from measure import crossing_from_phases
    with pytest.raises(MeasureError):
        crossing_from_phases(PHASES, reads, steps)


def test_crossing_needs_a_phase_that_moves_one_way():
    from measure import crossing_from_phases
    with pytest.raises(MeasureError):
        crossing_from_phases({28: 32.0, 29: 33.0, 30: 30.0}, {29: 0, 30: 1}, [])
