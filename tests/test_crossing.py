import math

import numpy as np
import pytest

import crossing
from conftest import CASES
from waveform import MeasureError


def test_flip_known_answer():
    decisions = crossing.read_decisions(CASES / "crossing_decisions.csv")
    where, gap = crossing.flip(*decisions[5])
    assert where == pytest.approx(100.2, abs=1e-9)
    assert gap == pytest.approx(0.4, abs=1e-9)


def test_flip_across_the_wrap():
    where, gap = crossing.flip(*crossing.read_decisions(CASES / "crossing_decisions.csv")[6])
    assert min(where, 360.0 - where) == pytest.approx(0.0, abs=1e-9)
    assert gap == pytest.approx(0.4, abs=1e-9)


def test_flip_takes_the_rising_edge_not_the_falling_one():
    # inverted decisions flip from 0 to 1 where the originals fall, half a turn away
    phases, values = crossing.read_decisions(CASES / "crossing_decisions.csv")[5]
    where, _ = crossing.flip(phases, [1 - value for value in values])
    assert 140.0 < where < 300.0


def test_flip_fails_on_a_second_rise():
    with pytest.raises(MeasureError, match="2 times"):
        crossing.flip(*crossing.read_decisions(CASES / "crossing_nonmonotonic.csv")[7])


def test_flip_fails_on_one_value():
    with pytest.raises(MeasureError, match="every decision reads 1"):
        crossing.flip([10.0, 20.0], [1, 1])


def test_garbled_and_missing_inputs_fail():
    with pytest.raises(MeasureError, match="not index,phase_deg,kept"):
        crossing.read_decisions(CASES / "crossing_garbled.csv")
    with pytest.raises(MeasureError, match="cannot read"):
        crossing.read_decisions(CASES / "no_such_file.csv")


def test_wrong_decisions_counts_each_side():
    phases = [98.8, 99.0, 101.4, 101.6]
    assert crossing.wrong_decisions(phases, [0, 0, 1, 1], 100.2) == 0
    assert crossing.wrong_decisions(phases, [0, 1, 1, None], 100.2) == 2
    # a swapped sign reads every decision wrong
    assert crossing.wrong_decisions(phases, [1, 1, 0, 0], 100.2) == 4


def test_drift_known_answer_and_order():
    period = 1 / 700e6
    cold = {4: 10.0, 20: 100.0}
    hot = {4: 12.0, 20: 99.0}
    # 2 degrees of 1.4286 ns is 7.94 ps, the larger of the two moves
    assert crossing.drift_ps(cold, hot, period) == pytest.approx(2.0 / 360 * period * 1e12)
    assert crossing.drift_ps(hot, cold, period) == pytest.approx(crossing.drift_ps(cold, hot, period))
    assert crossing.drift_ps({4: 359.0}, {4: 1.0}, period) == pytest.approx(2.0 / 360 * period * 1e12)


def test_drift_fails_on_unmatched_indices():
    with pytest.raises(MeasureError):
        crossing.drift_ps({4: 1.0}, {5: 1.0}, 1e-9)
