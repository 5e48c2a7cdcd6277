import numpy as np
import pytest

import ringlock
from waveform import MeasureError
from spicedeck import BenchError


def edges(fin, fout, count=60, phase_deg=30.0):
    clock = np.arange(2 * count + 4) / fin
    start = phase_deg / 360.0 / fout
    return start + 1 / fin + np.arange(count) / fout, clock


def test_locked_at_half_the_clock():
    out, clock = edges(1.4e9, 0.7e9)
    assert ringlock.locked(out, clock)


def test_not_locked_when_the_output_runs_one_percent_fast():
    out, clock = edges(1.4e9, 0.707e9)
    assert not ringlock.locked(out, clock)


def test_not_locked_when_the_output_runs_slow():
    out, clock = edges(1.4e9, 0.693e9)
    assert not ringlock.locked(out, clock)


def test_small_drift_within_the_spread_is_locked_and_twice_it_is_not():
    # 2 degrees over the judged cycles holds, 8 does not
    cycles = ringlock.JUDGED_CYCLES
    for total, expected in ((2.0, True), (8.0, False)):
        fout = 0.7e9 / (1 + total / 360.0 / cycles)
        out, clock = edges(1.4e9, fout)
        assert ringlock.locked(out, clock) is expected


def test_too_few_edges_fail():
    out, clock = edges(1.4e9, 0.7e9, count=5)
    with pytest.raises(MeasureError):
        ringlock.locked(out, clock)


def test_garbled_edges_fail():
    out, clock = edges(1.4e9, 0.7e9)
    with pytest.raises(MeasureError):
        ringlock.locked(out[::-1], clock)


def test_bracket_finds_a_known_edge():
    edge = 1503.3e6
    calls = []

    def is_locked(fin):
        calls.append(fin)
        return fin <= edge

    low, high = ringlock.bracket(is_locked, 1400e6, 1600e6)
    assert low <= edge < high
    assert high - low <= ringlock.RESOLUTION_HZ


def test_bracket_widens_either_end():
    for edge, low, high in ((1700e6, 1400e6, 1600e6), (1350e6, 1400e6, 1600e6)):
        found, above = ringlock.bracket(lambda fin: fin <= edge, low, high)
        assert found <= edge < above


def test_bracket_fails_when_nothing_locks_or_everything_does():
    with pytest.raises(BenchError):
        ringlock.bracket(lambda fin: False, 1400e6, 1600e6)
    with pytest.raises(BenchError):
        ringlock.bracket(lambda fin: True, 1400e6, 1600e6)
