import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import endbands  # noqa: E402
from measure import MeasureError  # noqa: E402

HEADER = "* corner\n.param vdd=1.8\n.temp 27\n.include models.spice\n"


def pair(t, f0, start=0.0):
    wave = np.sin(2 * np.pi * f0 * (t - start))
    return 0.9 + 0.7 * wave, 0.9 - 0.7 * wave


def test_free_f0_of_a_known_ring():
    t = np.arange(0, 40e-9, 2e-12)
    assert endbands.free_f0(t, *pair(t, 347e6)) == pytest.approx(347e6, rel=1e-3)


def test_free_f0_ignores_the_start():
    # a slower start before the settling time must not count
    t = np.arange(0, 40e-9, 2e-12)
    slow_p, slow_n = pair(t, 100e6)
    fast_p, fast_n = pair(t, 900e6)
    early = t < 12e-9
    p = np.where(early, slow_p, fast_p)
    n = np.where(early, slow_n, fast_n)
    assert endbands.free_f0(t, p, n) == pytest.approx(900e6, rel=2e-3)


def test_free_f0_needs_enough_edges():
    t = np.arange(0, 40e-9, 2e-12)
    with pytest.raises(MeasureError):
        endbands.free_f0(t, *pair(t, 100e6))
    with pytest.raises(MeasureError):
        endbands.free_f0(t, np.full_like(t, 1.0), np.full_like(t, 0.8))


def test_drift_sign_and_size():
    assert endbands.drift_pct(800e6, 848e6) == pytest.approx(6.0)
    assert endbands.drift_pct(848e6, 800e6) == pytest.approx(-5.660377, rel=1e-6)


def test_drift_refuses_a_missing_f0():
    with pytest.raises(MeasureError):
        endbands.drift_pct(0.0, 800e6)
    with pytest.raises(MeasureError):
        endbands.drift_pct(800e6, float("nan"))


def test_worst_drift_picks_the_largest_size_in_either_order():
    assert endbands.worst_drift({0: 5.0, 8: -1.0, 15: -7.0}) == (15, -7.0)
    assert endbands.worst_drift({0: -7.0, 8: -1.0, 15: 5.0}) == (0, -7.0)
    assert endbands.worst_drift({0: 7.0, 8: 1.0, 15: -5.0}) == (0, 7.0)
    with pytest.raises(MeasureError):
        endbands.worst_drift({})


def test_header_temperature_is_replaced_once():
    assert ".temp -40\n" in endbands.header_at(HEADER, -40.0)
    assert ".temp 27" not in endbands.header_at(HEADER, 125.0)


def test_header_without_one_temperature_fails():
    with pytest.raises(endbands.BenchError):
        endbands.header_at(HEADER.replace(".temp 27\n", ""), -40.0)
    with pytest.raises(endbands.BenchError):
        endbands.header_at(HEADER + ".temp 50\n", -40.0)


def test_deck_sets_every_band():
    text = endbands.deck(HEADER, "* cells", 1.8)
    for band in endbands.BANDS:
        assert f"write band{band}.raw" in text
    # band 8 sets bit 3 alone
    block = text.split("write band0.raw")[1].split("write band8.raw")[0]
    assert "alter vb3 dc=1.8" in block and "alter vb0 dc=0" in block


def test_deck_runs_each_band_for_its_own_time():
    text = endbands.deck(HEADER, "* cells", 1.8)
    for band in endbands.BANDS:
        block = text.split(f"write band{band}.raw")[0].rsplit("alter vb0", 1)[1]
        assert f"tran 14p {endbands.STOP_NS[band]:g}n 0 14p" in block
    assert ".tran" not in text
