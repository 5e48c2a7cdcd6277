import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sampler  # noqa: E402
from measure import MeasureError  # noqa: E402

OFFSETS = sampler.OFFSETS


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
    crossing, gap, near = sampler.index_crossing(reads, ring)
    # between offsets 1 and 2: sampling phases 211.2 and 212.4
    assert crossing == pytest.approx(211.8)
    assert gap == pytest.approx(1.2)
    assert sorted({phase for phase, _ in near}) == pytest.approx([211.2, 212.4])
    assert len(near) == 8


def test_crossing_moves_with_the_flip_and_the_gain():
    low, _, _ = sampler.index_crossing(*bracket(flip_after=-3))
    high, _, _ = sampler.index_crossing(*bracket(flip_after=3))
    assert high - low == pytest.approx(6 * 1.2)
    steep, _, _ = sampler.index_crossing(*bracket(flip_after=3, per_code=2.4))
    assert steep - 210.0 == pytest.approx(2 * (high - 210.0))


def test_swapped_sign_fails():
    with pytest.raises(MeasureError, match="gap"):
        sampler.index_crossing(*bracket(flip_after=1, fast_reads=0))


def test_no_flip_in_range_fails():
    reads, ring = bracket(flip_after=99)
    with pytest.raises(MeasureError):
        sampler.index_crossing(reads, ring)


def test_wrong_reads_beside_the_crossing_are_kept_for_judging():
    reads, ring = bracket(flip_after=1)
    reads[2] = [1, 0, 1, 1]
    reads[1] = [0, None, 0, 0]
    crossing, _, near = sampler.index_crossing(reads, ring)
    assert crossing == pytest.approx(211.8)
    assert [value for _, value in near] == [0, None, 0, 0, 1, 0, 1, 1]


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
