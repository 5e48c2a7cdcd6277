import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import endbands  # noqa: E402
from waveform import MeasureError, Raw  # noqa: E402

PERIOD = 1 / 700e6
T = np.arange(0, 20e-9, 2e-12)


def square(duty, delay=0.3e-9, edge=40e-12, vdd=1.8):
    """A trapezoid at 700 MHz, high for duty of each period measured at half swing."""
    phase = ((T - delay) % PERIOD) / PERIOD
    high = duty / 100
    ramp = edge / PERIOD
    v = np.clip(np.minimum(phase / ramp, (high + ramp - phase) / ramp), 0, 1)
    return vdd * np.where(T < delay, 0.0, v)


def phases_raw(duties):
    columns = {f"v({phase})": square(duty, delay=0.3e-9 + k * PERIOD / 4)
               for k, (phase, duty) in enumerate(zip(endbands.PHASES.values(), duties))}
    data = np.column_stack([T, *columns.values()])
    return Raw("test", "Transient Analysis", "real", ["time", *columns], ["time"] + ["voltage"] * len(columns), data)


def test_duty_of_a_known_wave():
    assert endbands.buffered_duty(T, square(53.0), 0.9, 2e-9) == pytest.approx(53.0, abs=0.05)
    assert endbands.buffered_duty(T, square(46.5), 0.9, 2e-9) == pytest.approx(46.5, abs=0.05)


def test_swapped_edges_give_the_complement():
    # the same wave turned over has its rising and falling edges swapped
    assert endbands.buffered_duty(T, 1.8 - square(53.0), 0.9, 2e-9) == pytest.approx(47.0, abs=0.05)


def test_duty_needs_whole_cycles_after_the_start():
    with pytest.raises(MeasureError):
        endbands.buffered_duty(T, square(50.0), 0.9, T[-1] - 1.5 * PERIOD)


def test_garbled_waves_fail():
    with pytest.raises(MeasureError):
        endbands.buffered_duty(T, np.full_like(T, 0.2), 0.9, 2e-9)
    noisy = square(50.0) + 1.0 * np.sin(2 * np.pi * 9e9 * T)
    with pytest.raises(MeasureError):
        endbands.buffered_duty(T, noisy, 0.9, 2e-9)
    broken = square(50.0)
    broken[len(T) // 2] = math.nan
    with pytest.raises(MeasureError):
        endbands.buffered_duty(T, broken, 0.9, 2e-9)


def test_deviations_of_every_phase_in_lock():
    found = endbands.duty_deviations(phases_raw((52.0, 49.0, 51.5, 47.0)), 1.8, 2e-9, True)
    assert list(found) == ["ph0", "ph90", "ph180", "ph270"]
    assert [round(value, 1) for value in found.values()] == [2.0, -1.0, 1.5, -3.0]
    unlocked = endbands.duty_deviations(phases_raw((52.0, 49.0, 51.5, 47.0)), 1.8, 2e-9, False)
    assert all(math.isnan(value) for value in unlocked.values())


def test_largest_deviation_in_either_order():
    first = {"cold": {"ph0": 1.0, "ph90": -3.5}, "hot": {"ph0": 2.0, "ph90": 0.5}}
    second = {"hot": {"ph90": 0.5, "ph0": 2.0}, "cold": {"ph90": -3.5, "ph0": 1.0}}
    assert endbands.largest_deviation(first) == -3.5
    assert endbands.largest_deviation(second) == -3.5
    assert endbands.largest_deviation({"own": {"ph0": 3.9}, "cold": {"ph0": -1.0}}) == 3.9
    assert math.isnan(endbands.largest_deviation({"own": {"ph0": 1.0}, "hot": {"ph0": math.nan}}))
    with pytest.raises(MeasureError):
        endbands.largest_deviation({})
