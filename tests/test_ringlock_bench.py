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
        found, above = ringlock.bracket(lambda fin: fin <= edge, low, high, down=1.06, up=1.06)
        assert found <= edge < above
    # the bench's own steps: 0.4 % down to an edge just below the start, 3 % up past one above the end
    found, above = ringlock.bracket(lambda fin: fin <= 1395e6, 1400e6, 1450e6)
    assert found <= 1395e6 < above
    found, above = ringlock.bracket(lambda fin: fin <= 1480e6, 1400e6, 1450e6)
    assert found <= 1480e6 < above
    with pytest.raises(ringlock.BenchError):
        ringlock.bracket(lambda fin: fin <= 1370e6, 1400e6, 1450e6)


def test_bracket_fails_when_nothing_locks_or_everything_does():
    with pytest.raises(BenchError):
        ringlock.bracket(lambda fin: False, 1400e6, 1600e6)
    with pytest.raises(BenchError):
        ringlock.bracket(lambda fin: True, 1400e6, 1600e6)


def test_code_lines_follow_the_codes():
    lines = ringlock.code_lines(9, 33, 1.8).splitlines()
    assert "vb3 band3 0 1.8" in lines and "vb2 band2 0 0" in lines and "vb0 band0 0 1.8" in lines
    assert "vd5 dac5 0 1.8" in lines and "vd4 dac4 0 0" in lines and "vd0 dac0 0 1.8" in lines
    assert len(lines) == 10
    for band, dac in ((16, 0), (0, 64), (-1, 0)):
        with pytest.raises(BenchError):
            ringlock.code_lines(band, dac, 1.8)


def test_runs_end_on_whole_clock_cycles():
    fin = 1.7e9
    for first in (True, False):
        cycles = ringlock.run_stop_ns(fin, first) * 1e-9 * fin
        assert cycles == pytest.approx(round(cycles), abs=1e-6)
    # a run from lock settles and then judges its output cycles, two clock cycles each
    later = ringlock.run_stop_ns(fin, False) * 1e-9 * fin / 2
    assert later == pytest.approx(ringlock.SETTLE_CYCLES + ringlock.JUDGED_CYCLES + 2)
    assert ringlock.run_stop_ns(fin, True) > 2 * ringlock.run_stop_ns(fin, False)


def test_code_values_from_the_at_values():
    assert ringlock.code_value("0.0") == 0 and ringlock.code_value(15) == 15
    with pytest.raises(BenchError):
        ringlock.code_value("7.5")
    with pytest.raises(ValueError):
        ringlock.code_value("fifteen")
