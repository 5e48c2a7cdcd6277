import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import bench, fit  # noqa: E402

RING = {"g1_low": 4e-3, "g1_mid": 3e-3, "g1_high": 2e-3, "g2_low": 0.0, "g2_mid": -2e-5, "g2_high": 0.0,
        "kt_low": 1e-4, "kt_mid": 0.0, "kt_high": -2e-4}


def test_band_share_is_linear_between_the_three_bands():
    assert bench.band_share(RING, "g1", 0) == pytest.approx(4e-3)
    assert bench.band_share(RING, "g1", 4) == pytest.approx(3.5e-3)
    assert bench.band_share(RING, "g1", 8) == pytest.approx(3e-3)
    assert bench.band_share(RING, "g1", 15) == pytest.approx(2e-3)
    assert bench.band_slope(RING, 12) == pytest.approx(-2e-4 * 4 / 7)


def test_step_size_of_four_codes():
    # band 0 is linear: four codes of 0.4 %
    assert bench.step_size(RING, 0, 32) == pytest.approx(0.016)
    # band 8 bends: from code 40, (1 + 12 g1 + 144 g2) / (1 + 8 g1 + 64 g2) - 1
    expected = (1 + 12 * 3e-3 - 144 * 2e-5) / (1 + 8 * 3e-3 - 64 * 2e-5) - 1
    assert bench.step_size(RING, 8, 40) == pytest.approx(expected)
    assert bench.step_size(RING, 8, 40, codes=-4) < 0


def flips(rising, falling, follows=True):
    return {"rising": (rising, 0, follows), "falling": (falling, 0, follows)}


F0 = 700e6
LOWER, UPPER, MIDDLE = -0.05, 0.09, 0.05


def slipping_ring(lower=LOWER, upper=UPPER, middle=MIDDLE, span=(-0.12, 0.15)):
    """A model ring swept from its lower edge's side past both edges, stepped once an output cycle: the
    detuning as a function of time, and the ring's lead in degrees once a cycle."""
    centre, lock = (lower + upper) / 2, (upper - lower) / 2
    share = fit.bend(middle, lock)
    ramp = ([0.0, 40 / F0, 240 / F0], [lower + 0.01, span[0], span[1]])

    def detuning(when):
        return np.interp(np.floor(np.asarray(when) * F0) / F0, *ramp)

    step = 1 / F0 / 200
    theta = fit.locked_theta((lower + 0.01 - centre) / lock, share)
    times, leads = [], []
    for n in range(int(240 / F0 / step)):
        when = n * step
        rate = 2 * math.pi * F0 * (detuning(when) - centre - lock * fit.pull(theta, share))
        half = theta + step / 2 * rate
        theta += step * 2 * math.pi * F0 * (detuning(when + step / 2) - centre - lock * fit.pull(half, share))
        if n % 200 == 0:
            times.append(when)
            leads.append(math.degrees(theta))
    return detuning, np.array(times), np.array(leads), span


def swept(flip_rising=0.022, flip_falling=0.006, lower=LOWER, upper=UPPER, middle=MIDDLE):
    centre, lock = (lower + upper) / 2, (upper - lower) / 2
    share = fit.bend(middle, lock)
    detuning = np.linspace(-0.04, 0.04, 41)
    lead = 12.0 + np.degrees(fit.locked_theta((detuning - centre) / lock, share))
    both = np.r_[detuning, detuning[::-1]]
    leads = np.r_[lead - 2.0, lead[::-1] + 2.0]
    rising = np.r_[np.ones(41, bool), np.zeros(41, bool)]
    ramp, times, edge_lead, span = slipping_ring(lower, upper, middle)
    reads = {"rising": (detuning, [int(value > flip_rising) for value in detuning]),
             "falling": (detuning[::-1], [int(value > flip_falling) for value in detuning[::-1]])}
    rest = {"detuning": ramp, "edge_times": times, "edge_lead": edge_lead + 12.0, "edge_span": span,
            "reads": [reads], "sclk": (detuning, 100.0 - lead)}
    return (F0, leads, both, rising, [flips(flip_rising, flip_falling)], rest)


def test_adler_takes_the_middle_and_the_edges_from_a_sweep():
    found = bench.adler(swept())
    assert found["lower"] == pytest.approx(LOWER, abs=2e-3)
    assert found["upper"] == pytest.approx(UPPER, abs=2e-3)
    assert found["lock"] == pytest.approx((UPPER - LOWER) / 2, abs=2e-3)
    assert found["centre"] == pytest.approx((UPPER + LOWER) / 2, abs=2e-3)
    # the curve is steeper in the middle than an Adler ring's with those edges
    assert MIDDLE <= found["middle"] < 0.06
    angle, follows, flip, two = found["angles"][0]
    assert flip == pytest.approx(0.014)
    assert follows and two
    share = fit.bend(found["middle"], found["lock"])
    assert angle == pytest.approx(fit.locked_theta((0.014 - found["centre"]) / found["lock"], share), abs=1e-6)
    assert angle == pytest.approx(math.asin((0.014 - 0.02) / 0.07) / 2, abs=0.02)


def test_adler_swapped_edges_read_swapped():
    found = bench.adler(swept(lower=-0.09, upper=0.05))
    assert found["lower"] == pytest.approx(-0.09, abs=2e-3) and found["upper"] == pytest.approx(0.05, abs=2e-3)


def test_adler_refuses_an_index_that_flips_both_ways():
    detuning = np.linspace(-0.04, 0.04, 41)
    lead = np.degrees(np.arcsin(detuning / 0.06)) / 2
    mixed = {"rising": (0.01, 0, True), "falling": (0.0, 0, False)}
    result = swept()
    with pytest.raises(bench.BenchError):
        bench.adler(result[:4] + ([mixed], result[5]))


def test_sweep_lag_and_one_sided_flips():
    both = flips(0.022, 0.006)
    assert bench.sweep_lag([both, {"rising": (0.03, 0, True), "falling": (None, None, True)}]) == pytest.approx(0.008)
    assert bench.index_flip(both, 0.008) == pytest.approx(0.014)
    assert bench.index_flip({"rising": (0.03, 0, True), "falling": (None, None, True)}, 0.008) == pytest.approx(0.022)
    assert bench.index_flip({"rising": (None, None, True), "falling": (-0.01, 0, True)}, 0.008) == pytest.approx(-0.002)
    with pytest.raises(bench.BenchError):
        bench.sweep_lag([{"rising": (0.03, 0, True), "falling": (None, None, True)}])
    with pytest.raises(bench.BenchError):
        bench.index_flip({"rising": (None, None, True), "falling": (None, None, True)}, 0.008)


def test_crossing_step_and_the_crossing_of_a_reference_index():
    indices = (20, 24, 28)
    both = [(0.10, True, 0.01, True), (0.30, True, 0.02, True), (0.50, True, 0.03, True)]
    one = [None, (0.40, True, 0.03, True), (0.60, True, 0.04, True)]
    assert bench.crossing_step([(indices, both), (indices, one)]) == pytest.approx(0.05)
    # the reference moved by the step from the nearest index that crossed
    assert bench.crossing_at(indices, one, 0.05, 22) == (pytest.approx(0.30), True)
    assert bench.crossing_at(indices, both, 0.05, 20) == (0.10, True)
    # round the turn: index 126 lies four below index 2
    assert bench.crossing_at((2, 6), [(0.3, False, 0.0, True), None], 0.05, 126) == (pytest.approx(0.1), False)
    with pytest.raises(bench.BenchError):
        bench.crossing_step([((20, 24), [None, (0.4, True, 0.0, True)])])
    with pytest.raises(bench.BenchError):
        bench.crossing_at(indices, [None, None, None], 0.05, 20)
    with pytest.raises(bench.BenchError):
        bench.crossing_step([((20, 24), [(0.1, True, 0.0, True), (0.3, False, 0.0, True)])])
    # steps of opposite signs in two runs
    with pytest.raises(bench.BenchError):
        bench.crossing_step([((20, 24), [(0.1, True, 0.0, True), (0.3, True, 0.0, True)]),
                             ((20, 24), [(0.3, True, 0.0, True), (0.1, True, 0.0, True)])])


def test_one_sided_flips_give_way_to_two_sided():
    # the case of ss_hot at -40 C: the first index flipped in one sweep, where the second did, so both give one
    # crossing; the indices that flipped both ways give the step and the crossing
    stuck = [(0.157, True, 0.0089, False), (0.157, True, 0.0089, True), (0.417, True, 0.02, True)]
    assert bench.crossing_step([((20, 24, 28), stuck)]) == pytest.approx(0.26 / 4)
    assert bench.crossing_at((20, 24, 28), stuck, 0.065, 20) == (pytest.approx(0.157 - 0.26), True)
    # with fewer than two indices two-sided, every index that crossed counts
    assert bench.crossing_step([((20, 24), [(0.1, True, 0.0, False), (0.3, True, 0.0, True)])]) == pytest.approx(0.05)


def test_dac_gain_over_the_whole_range():
    table = {(8, 0): 500e6, (8, 32): 600e6, (8, 63): 726e6}
    assert bench.dac_gain(table) == pytest.approx(226e6 / (63 * 600e6))
    with pytest.raises(KeyError):
        bench.dac_gain({(8, 0): 500e6, (8, 32): 600e6})


def test_free_step_gives_fifty_steps_a_cycle():
    from model import blocks
    assert blocks.free_step_ps(1.4e9) == pytest.approx(14.2)
    assert blocks.free_step_ps(500e6) == pytest.approx(40.0)
    with pytest.raises(Exception):
        blocks.free_step_ps(0.0)


def test_batches_deal_one_batch_a_job(monkeypatch):
    rings = [(band, 32, 1e8, 2e8) for band in range(5)]
    monkeypatch.setenv("MODEL_JOBS", "2")
    assert [[ring[0] for ring in batch] for batch in bench.batches(rings)] == [[0, 2, 4], [1, 3]]
    monkeypatch.setenv("MODEL_JOBS", "8")
    assert len(bench.batches(rings)) == 5
    monkeypatch.setenv("MODEL_JOBS", "0")
    with pytest.raises(bench.BenchError):
        bench.batches(rings)


def test_batch_deck_sets_every_code_before_its_run(monkeypatch, tmp_path):
    from model import blocks
    root = Path(__file__).resolve().parent.parent
    cells = (root / "spice/strongarm.sp").read_text() + (root / "spice/phase_buf.sp").read_text()
    (tmp_path / "cells.sp").write_text(cells)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.sp"))
    text = blocks.free_batch_deck("t", "* header", cells, [(9, 63, 20.0, 15.2), (0, 32, 45.5, 35.0)], 1.8)
    lines = text.splitlines()
    first, second = lines.index("tran 15.2p 20.0n 0 15.2p"), lines.index("tran 35.0p 45.5n 0 35.0p")
    assert first < second
    # band 9 is 1001 and DAC 63 all ones; band 0 with DAC 32 leaves dac5 alone high
    before = lines[first - 10:first]
    assert before[:4] == ["alter vband3 dc = 1.8", "alter vband2 dc = 0", "alter vband1 dc = 0",
                          "alter vband0 dc = 1.8"]
    assert all(line.endswith("= 1.8") for line in before[4:])
    levels = [line.split()[-1] for line in lines[second - 10:second]]
    assert levels == ["0", "0", "0", "0", "1.8", "0", "0", "0", "0", "0"]
    assert lines[first + 1].startswith("write free_b9d63.raw v(o1p_r)")
    assert lines[second + 1].startswith("write free_b0d32.raw")
    assert "xring_r 0 0 0 band3 band2 band1 band0 dac5 dac4 dac3 dac2 dac1 dac0 vbn_r" in text


def crossing_run(centre, angle, after_sclk, reads=None):
    """Sweep fits of two indices four apart crossing 0.2 rad apart, the first at angle."""
    lock = 0.08
    points = np.linspace(-0.06, 0.06, 25)
    angles, found, kept = [], [], []
    for number, crossing in enumerate((angle, angle + 0.2)):
        flip = centre + lock * fit.pull(crossing, 0.0)
        angles.append((crossing, True, flip, True))
        found.append(flips(flip, flip))
        kept.append({"rising": (points, [int(value > flip) for value in points]),
                     "falling": (points[::-1], [int(value > flip) for value in points[::-1]])})
    if reads:
        kept[0] = reads
    return {"middle": lock, "lock": lock, "centre": centre, "angles": angles, "flips": found,
            "rest": {"reads": kept, "sclk": (points, after_sclk + 0 * points)}}


def test_sampler_figures_against_zero_detuning_and_the_sclk_edge():
    frequency = 700e6
    cold = crossing_run(0.0, 0.10, 40.0)
    # at 125 C the locking range's centre moves up, so zero detuning's phase moves down, and the crossing moves
    # 0.02 rad beyond that; the sclk edge moves 3 deg
    zero_hot = fit.locked_theta(-0.01 / 0.08, 0.0)
    hot = crossing_run(0.01, 0.10 + zero_hot + 0.02, 43.0)
    found = bench.sampler_figures(((20, 24), cold), ((20, 24), hot), frequency)
    to_ps = 1e12 / (360 * frequency)
    assert found["sampler_drift_ps"] == pytest.approx(math.degrees(0.02) * to_ps, rel=1e-6)
    assert found["sampler_edge_drift_ps"] == pytest.approx(3.0 * to_ps, rel=1e-6)
    assert found["sampler_wrong_decisions"] == 0
    # either order of the temperatures gives the same moves
    swapped = bench.sampler_figures(((20, 24), hot), ((20, 24), cold), frequency)
    assert swapped["sampler_drift_ps"] == pytest.approx(found["sampler_drift_ps"])


def test_sampler_figures_count_misreads_far_from_the_flip_only():
    points = np.linspace(-0.06, 0.06, 25)
    flip = 0.08 * fit.pull(0.10, 0.0)
    values = [int(value > flip) for value in points]
    # one read next to the flip and one far below it turned round
    near = int(np.argmin(np.abs(points - flip)))
    values[near] = 1 - values[near]
    values[0] = 1
    reads = {"rising": (points, values), "falling": (points[::-1], [int(value > flip) for value in points[::-1]])}
    found = bench.sampler_figures(((20, 24), crossing_run(0.0, 0.10, 40.0, reads)),
                                  ((20, 24), crossing_run(0.0, 0.10, 40.0)), 700e6)
    assert found["sampler_wrong_decisions"] == 1


def test_worst_midway_takes_the_clock_whose_fitted_residual_is_largest():
    ring = {f"f0_b{band}": 500e6 * 1.075 ** band for band in range(16)}
    ring |= {"g1_low": 4.6e-3, "g1_mid": 4.6e-3, "g1_high": 4.6e-3, "g2_low": 0.0, "g2_mid": 0.0, "g2_high": 0.0,
             "gain_slope": 0.0, "kt_low": 0.0, "kt_mid": 0.0, "kt_high": 0.0, "tref": 27.0, "lock": 0.08,
             "lock_slope": 0.0, "centre": 0.0, "centre_slope": 0.0, "middle": 0.08, "middle_slope": 0.0,
             "crossing": 0.0, "cross_index": 0, "cross_sign": 1, "phase_step": 2 * math.pi / 128,
             "cross_drift": 0.0}
    # a steeper DAC law at the low bands makes their LSB, and so their fitted residual, larger
    steep = ring | {"g1_low": 9e-3}
    fin, ratio = bench.worst_midway(steep, 27.0)
    lows = [fin for fin in (steep[f"f0_b{b}"] + steep[f"f0_b{b + 1}"] for b in range(15)) if 1e9 <= fin <= 1.4e9]
    assert fin == pytest.approx(min(lows))
    assert ratio > bench.worst_midway(ring, 27.0)[1]


def test_sampler_figures_judge_reads_past_the_lock_edges_at_the_edge():
    # reads beyond the fitted edges (L 0.08 about 0) have no locked phase; they are judged as far from the flip
    points = np.array([-0.09, -0.06, -0.03, 0.0, 0.03, 0.06, 0.09])
    flip = 0.08 * fit.pull(0.10, 0.0)
    right = [int(value > flip) for value in points]
    reads = {"rising": (points, right), "falling": (points[::-1], right[::-1])}
    cold = crossing_run(0.0, 0.10, 40.0, reads)
    found = bench.sampler_figures(((20, 24), cold), ((20, 24), crossing_run(0.0, 0.10, 40.0)), 700e6)
    assert found["sampler_wrong_decisions"] == 0
    # the read at -0.09 turned round counts as wrong, in either sweep direction
    wrong = list(right)
    wrong[0] = 1
    for direction in ("rising", "falling"):
        turned = dict(reads)
        turned[direction] = (points, wrong) if direction == "rising" else (points[::-1], wrong[::-1])
        found = bench.sampler_figures(((20, 24), crossing_run(0.0, 0.10, 40.0, turned)),
                                      ((20, 24), crossing_run(0.0, 0.10, 40.0)), 700e6)
        assert found["sampler_wrong_decisions"] == 1
