import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sampler  # noqa: E402
from measure import MeasureError  # noqa: E402

# DAC steps of these tests, wider than the bench's own
OFFSETS = tuple(range(-6, 7))


def bracket(flip_after, per_code=1.2, reads=4, fast_reads=1):
    # the ring lags the input 150 deg at the centre and 1.2 deg less a code up; a fast ring reads fast_reads
    ring = {offset: 150.0 - per_code * offset for offset in OFFSETS}
    values = {offset: [fast_reads if offset > flip_after else 1 - fast_reads] * reads for offset in OFFSETS}
    return values, ring


def test_sampling_phase_runs_against_the_ring():
    assert float(sampler.sampling_phase(150.0)) == pytest.approx(210.0)
    assert float(sampler.sampling_phase(-10.0)) == pytest.approx(10.0)


def test_crossing_known_answer():
    reads, ring = bracket(flip_after=1)
    crossing, gap, below = sampler.index_crossing(reads, ring, OFFSETS)
    # between offsets 1 and 2: sampling phases 211.2 and 212.4
    assert crossing == pytest.approx(211.8)
    assert gap == pytest.approx(1.2)
    assert below == 1


def test_crossing_moves_with_the_flip_and_the_gain():
    low, _, _ = sampler.index_crossing(*bracket(flip_after=-3), OFFSETS)
    high, _, below = sampler.index_crossing(*bracket(flip_after=3), OFFSETS)
    assert high - low == pytest.approx(6 * 1.2)
    assert below == 3
    steep, _, _ = sampler.index_crossing(*bracket(flip_after=3, per_code=2.4), OFFSETS)
    assert steep - 210.0 == pytest.approx(2 * (high - 210.0))


def test_swapped_sign_fails():
    with pytest.raises(MeasureError, match="gap"):
        sampler.index_crossing(*bracket(flip_after=1, fast_reads=0), OFFSETS)


def test_no_flip_in_range_fails():
    reads, ring = bracket(flip_after=99)
    with pytest.raises(MeasureError):
        sampler.index_crossing(reads, ring, OFFSETS)


def test_judged_reads_leave_out_the_code_round_the_crossing():
    reads, ring = bracket(flip_after=1)
    reads[2] = [1, 0, 1, 1]
    reads[3] = [1, None, 1, 1]
    reads[-6] = [0, 1, 0, 0]
    # crossing at 211.8: offsets 1 and 2 lie 0.6 deg away, offset 3 lies 1.8 deg away
    near = sampler.judged_reads(reads, ring, 211.8, OFFSETS)
    phases = sorted({phase for phase, _ in near})
    assert phases == pytest.approx([210.0 + 1.2 * o for o in OFFSETS if o not in (1, 2)])
    assert len(near) == 4 * (len(OFFSETS) - 2)
    assert sampler.wrong_decisions([p for p, _ in near], [v for _, v in near], 211.8) == 2


def test_judged_reads_at_one_lsb_and_more():
    reads, ring = bracket(flip_after=1)
    # a crossing at 212.3 judges offsets 3 (1.3 deg away) and 0 (2.3 deg) but not 2 (0.1) or 1 (1.1)
    near = sampler.judged_reads(reads, ring, 212.3, OFFSETS)
    phases = {round(phase, 1) for phase, _ in near}
    assert 213.6 in phases and 210.0 in phases
    assert 212.4 not in phases and 211.2 not in phases


def test_fine_frequencies_quarter_codes_downwards():
    steps = sampler.fine_frequencies(1.4e9, 3.0, substeps=4, margin=1)
    # 3 MHz of output a code is 6 MHz of input, 1.5 MHz a quarter
    assert steps[1] == pytest.approx(1.4e9)
    assert steps[0] - steps[1] == pytest.approx(1.5e6)
    assert steps[-1] == pytest.approx(1.4e9 - 5 * 1.5e6)
    assert len(steps) == 7
    wide = sampler.fine_frequencies(1.4e9, 3.0, substeps=4, margin=3)
    assert wide[3] == pytest.approx(1.4e9) and len(wide) == 11
    assert all(a > b for a, b in zip(steps, steps[1:]))


def test_fine_frequencies_need_a_positive_gain():
    with pytest.raises(MeasureError):
        sampler.fine_frequencies(1.4e9, -3.0)
    with pytest.raises(MeasureError):
        sampler.fine_frequencies(1.4e9, 3.0, substeps=0)
    with pytest.raises(MeasureError):
        sampler.fine_frequencies(1.4e9, 3.0, margin=-1)


def test_same_state_moves_by_whole_input_cycles():
    assert sampler.same_state(-30.0, 150.0) == pytest.approx(150.0)
    assert sampler.same_state(152.0, 150.0) == pytest.approx(152.0)
    assert sampler.same_state(330.5, 150.0) == pytest.approx(150.5)
    # 100 deg off is nearer the other state, 80 deg off is kept
    assert sampler.same_state(250.0, 150.0) == pytest.approx(70.0)
    assert sampler.same_state(230.0, 150.0) == pytest.approx(230.0)


def test_majority_ties_and_unresolved():
    assert sampler.majority([1, 1, 0]) == 1
    assert sampler.majority([0, None, 0]) == 0
    assert sampler.majority([1, 0]) is None
    assert sampler.majority([None, None]) is None


def test_centre_phase_interpolates_between_codes():
    _, ring = bracket(flip_after=0)
    assert sampler.centre_phase(ring, 0.5) == pytest.approx(210.6)
    assert sampler.centre_phase(ring, -2.25) == pytest.approx(207.3)


def test_coarse_flip_known_answer_and_failures():
    reads = {offset: [int(offset > 2)] * 3 for offset in sampler.COARSE_OFFSETS}
    assert sampler.coarse_flip(reads) == (0, 4)
    # a swapped sign reads 1 then 0 and gives no flip from 0 to 1
    with pytest.raises(MeasureError):
        sampler.coarse_flip({offset: [1 - values[0]] * 3 for offset, values in reads.items()})
    with pytest.raises(MeasureError):
        sampler.coarse_flip({offset: [0] * 3 for offset in sampler.COARSE_OFFSETS})


def test_edge_phase_follows_the_steps():
    # the clock edge sees the ring 90 deg later than the bench's phase, so its sampling phase is 90 deg more
    sampled = [10.0, 11.0, 12.0, 13.0]
    ring_edge = [-(phase + 90.0) for phase in sampled]
    assert sampler.edge_phase(11.5, sampled, ring_edge) == pytest.approx(101.5)
    # the steps may come in any order
    assert sampler.edge_phase(12.25, sampled[::-1], ring_edge[::-1]) == pytest.approx(102.25)


def test_edge_phase_across_zero():
    sampled = [358.5, 359.5, 0.5, 1.5]
    ring_edge = [-(phase + 10.0) for phase in sampled]
    assert sampler.edge_phase(0.0, sampled, ring_edge) == pytest.approx(10.0)
    assert sampler.edge_phase(359.0, sampled, ring_edge) == pytest.approx(9.0)


def test_edge_phase_fails_outside_or_unpaired():
    with pytest.raises(MeasureError):
        sampler.edge_phase(20.0, [10.0, 11.0], [-100.0, -101.0])
    with pytest.raises(MeasureError):
        sampler.edge_phase(10.5, [10.0, 11.0], [-100.0])


def test_unlocked_steps_are_left_out():
    reads, ring = bracket(flip_after=1)
    # the ring slips at the top two codes; their reads would otherwise count as wrong
    ring[5] = ring[6] = float("nan")
    reads[5] = reads[6] = [0, 0, 0, 0]
    crossing, gap, below = sampler.index_crossing(reads, ring, OFFSETS)
    assert crossing == pytest.approx(211.8) and below == 1
    near = sampler.judged_reads(reads, ring, crossing, OFFSETS)
    assert len(near) == 4 * (len(OFFSETS) - 4)
    assert sampler.wrong_decisions([p for p, _ in near], [v for _, v in near], crossing) == 0
    assert sampler.centre_phase(ring, 0.5) == pytest.approx(210.6)


def test_centre_phase_needs_two_locked_steps():
    with pytest.raises(MeasureError):
        sampler.centre_phase({0: 150.0, 1: float("nan")}, 0.5)


def test_clock_or_bracket_falls_back_to_the_dac_steps(monkeypatch, capsys):
    def no_flip(*args):
        raise MeasureError("every decision reads 1, so the flip was not found")
    monkeypatch.setattr(sampler, "fine_crossing", no_flip)
    assert sampler.clock_or_bracket((0, 0, 0, 0, 0, 37), (211.8, 1.2)) == (211.8, 1.2)
    assert "index 37" in capsys.readouterr().err
    monkeypatch.setattr(sampler, "fine_crossing", lambda *args: (211.5, 0.3))
    assert sampler.clock_or_bracket((0, 0, 0, 0, 0, 37), (211.8, 1.2)) == (211.5, 0.3)


def test_single_offsets_round_the_expected_code_keep_the_centre():
    assert sampler.single_offsets(0, reach=2) == (-2, -1, 0, 1, 2, 3)
    assert sampler.single_offsets(-1, reach=2) == (-3, -2, -1, 0, 1, 2)
    # far from the centre, the codes either side of it stay in the run for zero detuning
    assert sampler.single_offsets(4, reach=2) == (-1, 0, 1, 2, 3, 4, 5, 6, 7)
    assert sampler.single_offsets(-5, reach=1) == (-6, -5, -4, -3, -2, -1, 0, 1)
