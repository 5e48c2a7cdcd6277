import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ring_startup  # noqa: E402


def running(t, f_ring, lag_deg=90.0, amplitude=0.8):
    first = np.sin(2 * np.pi * f_ring * t)
    second = np.sin(2 * np.pi * f_ring * t - np.radians(lag_deg))
    return 0.9 + amplitude * first, 0.9 - amplitude * first, 0.9 + amplitude * second, 0.9 - amplitude * second


def test_steady_ring_has_no_period_spread():
    t = np.arange(0, 40e-9, 2e-12)
    positive, negative, *_ = running(t, 500e6)
    assert ring_startup.steady(t, positive, negative) == pytest.approx(0.0, abs=0.01)


def test_a_ring_still_speeding_up_shows_its_spread():
    t = np.arange(0, 40e-9, 1e-12)
    # the frequency rises 1 % a ns, so three periods of about 2 ns spread by about 3 %
    phase = 500e6 * (t + 0.005e9 * t ** 2)
    wave = np.sin(2 * np.pi * phase)
    spread = ring_startup.steady(t, 0.9 + 0.8 * wave, 0.9 - 0.8 * wave)
    assert 1.0 < spread < 10.0
    still = np.full_like(t, 0.9)
    assert math.isnan(ring_startup.steady(t, still, still))


def test_verdict_needs_a_steady_ring_in_quadrature():
    assert ring_startup.verdict(500e6, 1.5, 90.0, 0.1, 1.8) == 1
    assert ring_startup.verdict(500e6, 1.5, 90.0, 0.6, 1.8) == 0
    assert ring_startup.verdict(500e6, 1.5, 270.0, 0.1, 1.8) == 0
    assert ring_startup.verdict(500e6, 0.4, 90.0, 0.1, 1.8) == 0
    assert ring_startup.verdict(math.nan, math.nan, math.nan, math.nan, 1.8) == 0


def test_step_holds_fifty_steps_a_cycle_at_every_band():
    # the fastest extracted ring, ff_cold at -40 C and DAC 63, runs about 560 MHz at band 0 and 1260 at band 15
    for band in range(16):
        fastest = 560e6 * (1260 / 560) ** (band / 15)
        assert ring_startup.step_for(band) * fastest * 50 <= 1.0
    assert ring_startup.step_for(0) * 1.5 * 560e6 * 50 > 1.0


def test_deck_runs_every_band_and_code_without_ic():
    text = ring_startup.deck("* corner\n.temp 27\n", "* cells", "* loads", 1.8,
                             [("cwo1p", "o1p", "0", 8e-15)])
    assert ".ic" not in text and "ikick 0 o1p pwl(" in text
    assert text.count("\ntran ") == 48
    assert "write b15_d63.raw" in text and "write b0_d0.raw" in text
