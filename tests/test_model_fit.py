import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import blocks, fit  # noqa: E402
from waveform import MeasureError  # noqa: E402


def test_zero_index_moves_against_the_detuning():
    changes = [(20, 1, 0), (84, 0, 1)]
    assert fit.zero_index(changes, 0.0, 0.06) == 20
    # a slow ring lags by half the inverse sine, 9.2 deg or three indices, so the crossing at zero lies higher
    assert fit.zero_index(changes, -0.0196, 0.062) == 23
    assert fit.zero_index(changes, 0.0196, 0.062) == 17
    assert fit.zero_index([(1, 1, 0), (65, 0, 1)], 0.0196, 0.062) == 126


def test_zero_index_rejects_garbled_changes():
    with pytest.raises(fit.FitError):
        fit.zero_index([(20, 0, 1), (84, 0, 1)], 0.0, 0.06)
    with pytest.raises(fit.FitError):
        fit.zero_index([(20, 1, 0), (84, 0, 1)], 0.07, 0.06)


def test_dac_law_known_answer():
    law = {code: 500e6 * (1 + 0.004 * (code - 32) - 2e-5 * (code - 32) ** 2) for code in (0, 16, 32, 48, 63)}
    g1, g2 = fit.dac_law(law)
    assert g1 == pytest.approx(0.004, rel=1e-9)
    assert g2 == pytest.approx(-2e-5, rel=1e-9)


def test_dac_law_rejects_a_falling_dac():
    with pytest.raises(fit.FitError):
        fit.dac_law({0: 600e6, 32: 500e6, 63: 420e6})


def test_slope_sign_and_reference():
    # 2 % from cold to hot over 165 C, against a reference of 100
    assert fit.slope(99.0, 101.0, 100.0) == pytest.approx(0.02 / 165)
    assert fit.slope(101.0, 99.0, 100.0) == pytest.approx(-0.02 / 165)
    assert fit.slope(99.0, 101.0, 50.0) == pytest.approx(0.04 / 165)


def test_at_temperature_interpolates():
    assert fit.at_temperature(1.0, 2.0, -40.0) == 1.0
    assert fit.at_temperature(1.0, 2.0, 125.0) == 2.0
    assert fit.at_temperature(1.0, 2.0, 27.0) == pytest.approx(1.0 + 67 / 165)


def test_good_index():
    assert fit.good_index(30, True) == 30
    assert fit.good_index(30, False) == 94
    assert fit.good_index(100, False) == 36


def test_crossing_drift_in_time():
    # 10 degrees of 700 MHz over the ramp is 39.7 ps
    drift = fit.crossing_drift(0.0, math.radians(10), 700e6)
    assert drift * 165 == pytest.approx(10 / 360 / 700e6)
    assert fit.crossing_drift(math.radians(10), 0.0, 700e6) == pytest.approx(-drift)


def adler_lead(detuning, lock, centre, theta0_deg):
    return theta0_deg + np.degrees(np.arcsin((np.asarray(detuning) - centre) / lock)) / 2


def test_fit_adler_known_answer():
    detuning = np.linspace(-0.045, 0.045, 31)
    lead = adler_lead(detuning, 0.062, -0.002, -168.0)
    lock, centre, theta0, residual = blocks.fit_adler(detuning, lead)
    assert lock == pytest.approx(0.062, rel=2e-3)
    assert centre == pytest.approx(-0.002, abs=2e-4)
    assert theta0 == pytest.approx(-168.0, abs=0.1)
    assert residual < 0.05


def test_fit_adler_tells_half_the_range():
    detuning = np.linspace(-0.02, 0.02, 21)
    wide = blocks.fit_adler(detuning, adler_lead(detuning, 0.08, 0.0, 0.0))[0]
    narrow = blocks.fit_adler(detuning, adler_lead(detuning, 0.04, 0.0, 0.0))[0]
    assert narrow == pytest.approx(wide / 2, rel=5e-3)


def test_fit_adler_rejects_a_phase_that_does_not_move():
    detuning = np.linspace(-0.02, 0.02, 21)
    with pytest.raises(MeasureError):
        blocks.fit_adler(detuning, np.zeros(21))


def test_fit_adler_rejects_too_few_points():
    with pytest.raises(MeasureError):
        blocks.fit_adler([0.0, 0.01], [0.0, 5.0])


def test_static_phase_cancels_the_lag():
    detuning = np.linspace(-0.04, 0.04, 41)
    truth = adler_lead(detuning, 0.06, 0.0, 10.0)
    up = truth - 3.0
    down = truth + 3.0
    points, static = blocks.static_phase(np.r_[detuning, detuning[::-1]], np.r_[up, down[::-1]],
                                         np.r_[np.ones(41, bool), np.zeros(41, bool)])
    assert static == pytest.approx(adler_lead(points, 0.06, 0.0, 10.0), abs=0.01)


def test_static_phase_needs_both_directions():
    with pytest.raises(MeasureError):
        blocks.static_phase([0.0, 0.01, 0.02], [0.0, 1.0, 2.0], [True, True, True])


def test_best_split_finds_a_noisy_change():
    reads = [0, 0, 1, 0, 0, 1, 1, None, 1, 1]
    assert blocks.best_split(reads, rising=True) == (5, 1)
    assert blocks.best_split([1, 1, 1, 0, 0], rising=False) == (3, 0)
    # asked the wrong way round, the best split misreads many
    assert blocks.best_split([1, 1, 1, 0, 0], rising=True)[1] == 2


def test_sweep_flip_is_midway_between_reads():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    flip, misread = blocks.sweep_flip(times, [0, 0, 1, 1, 1, 1], lambda when: 0.01 * when, True, "index 3")
    assert flip == pytest.approx(0.015)
    assert misread == 0
    # falling the other way, and a decision with the opposite sense
    flip, _ = blocks.sweep_flip(times, [1, 1, 1, 1, 0, 0], lambda when: 0.01 * when, False, "index 3")
    assert flip == pytest.approx(0.035)
    flip, _ = blocks.sweep_flip(times, [1, 1, 1, 1, 0, 0], lambda when: -0.01 * when, False, "index 3")
    assert flip == pytest.approx(-0.035)


def test_sweep_flip_takes_the_change_of_the_majority():
    times = [float(k) for k in range(10)]
    # chatter round the crossing: the change lies where the fewest reads disagree
    flip, misread = blocks.sweep_flip(times, [0, 0, 0, 1, 0, 1, 0, 1, 1, 1], lambda when: when, True, "index 3")
    assert flip == pytest.approx(4.5)
    assert misread == 2
    # tied changes after 3, 5 and 6 reads: midway between the first and the last
    flip, misread = blocks.sweep_flip(times, [0, 0, 0, 1, 0, None, 1, 1, 1, 1], lambda when: when, True, "i")
    assert flip == pytest.approx(4.0)
    assert misread == 1
    # an unresolved read between the two sides puts the flip on it
    flip, misread = blocks.sweep_flip(times, [0, 0, 0, 0, None, 1, 1, 1, 1, 1], lambda when: when, True, "i")
    assert flip == pytest.approx(4.0)
    assert misread == 0


def test_sweep_flip_past_the_end_gives_none():
    times = [0.0, 1.0, 2.0, 3.0]
    assert blocks.sweep_flip(times, [0, 0, 0, 0], lambda when: when, True, "index 3") == (None, 0)
    assert blocks.sweep_flip(times, [0, 0, 0, 1], lambda when: when, True, "index 3")[0] == pytest.approx(2.5)


def test_sweep_flip_fails_on_a_decision_that_changes_back():
    times = [float(k) for k in range(32)]
    # the reads of one index at ss_hot, 125 C: a dip of zeros inside a sweep that otherwise reads 1
    reads = [int(c) for c in "11111111111111000000111111111111"]
    with pytest.raises(MeasureError, match="index 18 in the rising sweep reads 1111"):
        blocks.sweep_flip(times, reads, lambda when: when, False, "index 18 in the rising sweep")
    with pytest.raises(MeasureError):
        blocks.sweep_flip(times, reads, lambda when: when, True, "index 18")
    with pytest.raises(MeasureError):
        blocks.sweep_flip(times, [None, None, None], lambda when: when, True, "index 18")


def test_coarse_pick_wraps_round():
    indices = list(range(0, 128, 8))
    decisions = [1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1, 1]
    assert blocks.coarse_pick(indices, decisions) == [(28, 1, 0), (92, 0, 1)]
    shifted = decisions[2:] + decisions[:2]
    assert blocks.coarse_pick(indices, shifted) == [(12, 1, 0), (76, 0, 1)]


def test_coarse_pick_rejects_a_garbled_pattern():
    indices = list(range(0, 128, 8))
    with pytest.raises(MeasureError):
        blocks.coarse_pick(indices, [1, 0] * 8)
    with pytest.raises(MeasureError):
        blocks.coarse_pick(indices, [1] * 16)


def test_index_decisions_need_agreement():
    times = [0.5, 1.5, 2.5, 3.5, 4.5, 5.5]
    reads = [1, 1, 0, 0, 1, None]
    found = blocks.index_decisions(times, reads, [(0, 2), (2, 4), (4, 6)], settle=0.0)
    assert found == [1, 0, None]
    assert blocks.index_decisions(times, reads, [(0, 2)], settle=1.0) == [1]


def test_phase_edges_of_ideal_quadrature():
    f0 = 500e6
    t = np.linspace(0, 40e-9, 40001)
    phases = {p: 1.8 * ((np.sin(2 * np.pi * f0 * t - np.radians(90 * p)) > 0).astype(float)) for p in range(4)}
    edges, period = blocks.phase_edges(t, phases, 1.8, settle=2e-9)
    assert period == pytest.approx(2e-9, rel=1e-3)
    for p in range(4):
        assert edges[("rise", p)] == pytest.approx(90 * p, abs=0.1)
        assert edges[("fall", p)] == pytest.approx(90 * p + 180, abs=0.1)


def test_phase_edges_sees_a_late_edge():
    f0 = 500e6
    t = np.linspace(0, 40e-9, 40001)
    phases = {p: 1.8 * ((np.sin(2 * np.pi * f0 * t - np.radians(90 * p)) > 0).astype(float)) for p in range(4)}
    late = 1.8 * ((np.sin(2 * np.pi * f0 * t - np.radians(90 + 6)) > 0).astype(float))
    phases[1] = late
    edges, _ = blocks.phase_edges(t, phases, 1.8, settle=2e-9)
    assert edges[("rise", 1)] == pytest.approx(96, abs=0.1)
    assert edges[("rise", 2)] == pytest.approx(180, abs=0.1)


def test_free_frequency_and_short_runs():
    f0 = 640e6
    t = np.linspace(0, 30e-9, 30001)
    positive = np.sin(2 * np.pi * f0 * t)
    assert blocks.free_frequency(t, positive, -positive) == pytest.approx(f0, rel=1e-4)
    with pytest.raises(MeasureError):
        blocks.free_frequency(t[:8000], positive[:8000], -positive[:8000])


def test_frequency_ramp_steps_once_a_cycle():
    schedule = blocks.frequency_ramp([(0.0, 1.4e9), (10e-9, 1.4e9), (20e-9, 1.5e9)])
    times = [when for when, _ in schedule]
    assert times == sorted(times)
    assert schedule[0] == (0.0, 1.4e9)
    assert schedule[-1] == (20e-9, 1.5e9)
    middle = [fin for when, fin in schedule if 10e-9 <= when < 20e-9]
    assert middle == sorted(middle)
    assert len(middle) == pytest.approx(10e-9 * 1.45e9 / 2, abs=1.5)


def test_two_point_range_known_answer():
    lock = 0.062
    first = (-0.025, math.degrees(math.asin(-0.025 / lock)) / 2 + 40.0)
    second = (0.025, math.degrees(math.asin(0.025 / lock)) / 2 + 40.0)
    assert blocks.two_point_range(first, second) == pytest.approx(lock, rel=1e-6)
    assert blocks.two_point_range(second, first) == pytest.approx(lock, rel=1e-6)
    half = (0.025, math.degrees(math.asin(0.025 / (lock / 2))) / 2 + 40.0)
    assert blocks.two_point_range((-0.025, 40 - (half[1] - 40)), half) == pytest.approx(lock / 2, rel=1e-6)


def test_two_point_range_rejects_a_phase_that_falls():
    with pytest.raises(MeasureError):
        blocks.two_point_range((-0.025, 10.0), (0.025, 5.0))


def settling_edges(final, offset, tau, stop=50e-9, ripple=0.0):
    t = np.linspace(0, stop, 200001)
    frequency = final * (1 - offset * np.exp(-t / tau)) * (1 + ripple * np.sin(2 * np.pi * 280e6 * t))
    phase = np.cumsum(frequency) * (t[1] - t[0])
    return t[np.nonzero(np.diff(np.floor(phase)) > 0)[0] + 1]


def test_settled_frequency_extrapolates_the_recovery():
    edges = settling_edges(720e6, 0.05, 26e-9)
    edges = edges[edges > 4e-9]
    assert blocks.settled_frequency(edges) == pytest.approx(720e6, rel=5e-4)
    # the last cycles alone read low
    assert (len(edges[-9:]) - 1) / (edges[-1] - edges[-9]) < 716e6


def test_settled_frequency_with_the_track_and_hold_ripple():
    edges = settling_edges(700e6, 0.03, 15e-9, ripple=0.004)
    assert blocks.settled_frequency(edges[edges > 4e-9]) == pytest.approx(700e6, rel=1e-3)


def test_settled_frequency_refuses_a_slow_ring():
    edges = settling_edges(700e6, 0.05, 200e-9)
    with pytest.raises(MeasureError):
        blocks.settled_frequency(edges[edges > 4e-9])
    with pytest.raises(MeasureError):
        blocks.settled_frequency(edges[:10])


def test_locked_span_leaves_out_the_slips():
    times = np.arange(40) * 1.0
    lead = np.r_[np.cumsum(np.full(10, 40.0)), 400 + np.cumsum(np.full(25, 3.0)), 475 + np.cumsum(np.full(5, 50.0))]
    first, last = blocks.locked_span(times, lead)
    assert (first, last) == (9.0, 34.0)
    with pytest.raises(MeasureError):
        blocks.locked_span(times, np.cumsum(np.full(40, 40.0)))


def test_phase_lines_step_over_their_edge():
    names = blocks.spicedeck.PHASE_BITS
    deck = "".join(f"vc_{name} {name} 0 pwl(0 0 1e-9 0 1.05e-9 1.8)\n" for name in names) + "vc_dac0 dac0 0 pwl(0 0)\n"
    text = blocks.stepped_phase_lines(deck)
    for name in names:
        assert f"vc_{name} {name} 0 pwl(0.000000e+00 0 1.000000e-09 0 1.200000e-09 1.8)\n" in text
    assert "vc_dac0 dac0 0 pwl(0 0)\n" in text
    with pytest.raises(MeasureError, match="samp_code1"):
        blocks.stepped_phase_lines(deck.replace("vc_samp_code1 samp_code1", "vc_samp_code1 other"))


def test_phase_code_steps_are_widened_to_their_edge():
    points = [(0.0, 0.0), (1e-9, 0.0), (1.05e-9, 1.8), (3e-9, 1.8), (3.05e-9, 0.0)]
    widened = blocks.widened_edges(points)
    assert widened == [(0.0, 0.0), (1e-9, 0.0), (pytest.approx(1.2e-9), 1.8), (3e-9, 1.8),
                       (pytest.approx(3.2e-9), 0.0)]
    assert blocks.widened_edges([(0.0, 1.8)]) == [(0.0, 1.8)]
    with pytest.raises(MeasureError, match="closer"):
        blocks.widened_edges([(0.0, 0.0), (1e-9, 0.0), (1.05e-9, 1.8), (1.1e-9, 1.8), (1.15e-9, 0.0)])
    with pytest.raises(MeasureError, match="ramps"):
        blocks.widened_edges([(0.0, 0.0), (1e-9, 1.8)])


def test_locking_curve_keeps_its_edges_and_takes_the_middle_slope():
    share = fit.bend(0.06, 0.08)
    # the edge at 45 deg, the slope in the middle that of an Adler ring of 6 %
    assert fit.pull(math.pi / 4, share) == pytest.approx(1.0)
    slope = (fit.pull(1e-6, share) - fit.pull(-1e-6, share)) / 2e-6
    assert slope * 0.08 == pytest.approx(2 * 0.06, rel=1e-6)
    assert fit.bend(0.08, 0.08) == 0.0
    for ratio in (-0.9, -0.3, 0.0, 0.5, 0.99):
        assert fit.pull(fit.locked_theta(ratio, share), share) == pytest.approx(ratio, abs=1e-9)
    with pytest.raises(fit.FitError):
        fit.locked_theta(1.01, share)
    with pytest.raises(fit.FitError):
        fit.bend(0.0, 0.08)


def test_slip_passes_read_each_pass_once_each_way():
    times = np.arange(40) * 1e-9
    # locked near the upper edge at 44 deg with some ripple, then slipping upward 30 deg a sample
    theta = np.r_[44 + 2 * np.sin(np.arange(10)), 44 + 30 * np.arange(1, 31)]
    found = fit.slip_passes(times, theta)
    assert [direction for _, direction in found] == [1] * 5
    # the first pass at 135 deg, 3.03 samples after the ripple ends
    assert found[0][0] == pytest.approx((9 + 91 / 30) * 1e-9)
    assert np.diff([when for when, _ in found]) == pytest.approx(np.full(4, 6e-9))
    down = fit.slip_passes(times, -theta)
    assert [direction for _, direction in down] == [-1] * 5
    # a ring that dithers about a pass point never slips
    assert fit.slip_passes(times, -45 + 3 * np.sin(np.arange(40))) == []
    with pytest.raises(fit.FitError):
        fit.slip_passes(times[:1], theta[:1])


def test_lock_edges_need_a_slip_past_each_edge():
    times = np.arange(40) * 1e-9
    theta = np.r_[44 + 2 * np.sin(np.arange(10)), 44 + 30 * np.arange(1, 31)]
    with pytest.raises(fit.FitError):
        fit.lock_edges(times, theta, lambda when: np.zeros_like(when), 700e6, 0.06, (-0.1, -0.05), (0.05, 0.1))


def test_pass_error_counts_missing_passes_and_time_offsets():
    measured = [(1e-9, 1), (3e-9, 1), (5e-9, -1)]
    assert fit.pass_error(measured, measured, 1e9) == 0.0
    assert fit.pass_error(measured, [(1.5e-9, 1), (3e-9, 1), (5e-9, -1)], 1e9) == pytest.approx(0.25)
    assert fit.pass_error(measured, [(1e-9, 1), (5e-9, -1)], 1e9) == pytest.approx(100.0)
    assert fit.pass_error(measured, [(1e-9, 1), (3e-9, 1)], 1e9) == pytest.approx(100.0)
