import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import deck, settling  # noqa: E402

FIN = 1.4e9


def fitted(zero=31.25, gain=3.937, width=13.21, crossing=32.15, index=23):
    return settling.ring_parameters(FIN, 9, zero, gain, width, crossing, index, 27.0)


def law(ring, band, code):
    x = code - 32
    return ring[f"f0_b{band}"] * (1 + ring["g1_mid"] * x + ring["g2_mid"] * x * x)


def test_ring_meets_half_the_clock_at_zero_detuning():
    ring = fitted()
    assert law(ring, 9, 31.25) == pytest.approx(FIN / 2)
    # gain in Hz a code
    assert law(ring, 9, 32.25) - law(ring, 9, 31.25) == pytest.approx(3.937e6)
    assert ring["f0_b10"] / ring["f0_b9"] == pytest.approx(1.075)
    assert ring["tref"] == 27.0 and ring["kt_mid"] == 0 and ring["centre"] == 0
    assert ring["cross_index"] == 23 and ring["cross_sign"] == 1


def test_locking_range_in_codes():
    ring = fitted()
    # at width codes above zero detuning the ring sits at the lock edge, 45 degrees of output phase
    assert settling.detuning(FIN, 3.937e6, 31.25, 31.25 + 13.21) == pytest.approx(ring["lock"])
    assert math.degrees(settling.locked_theta(ring, FIN, 3.937, 31.25, 31.25 + 13.2)) == pytest.approx(44.2, abs=0.3)
    with pytest.raises(settling.SettlingError):
        settling.locked_theta(ring, FIN, 3.937, 31.25, 31.25 + 13.3)


@pytest.mark.parametrize("crossing", [32.15, 30.4])
def test_crossing_at_the_locked_phase_of_the_crossing_code(crossing):
    ring = fitted(crossing=crossing)
    # the sampler's sin(theta - crossing) changes sign where the ring locks at the crossing code; a faster ring
    # (higher code) leads and reads 1
    assert settling.locked_theta(ring, FIN, 3.937, 31.25, crossing) == pytest.approx(ring["crossing"])
    above = settling.locked_theta(ring, FIN, 3.937, 31.25, crossing + 0.5)
    below = settling.locked_theta(ring, FIN, 3.937, 31.25, crossing - 0.5)
    assert math.sin(above - ring["crossing"]) > 0 > math.sin(below - ring["crossing"])


def test_ring_parameters_refuse_bad_input():
    with pytest.raises(settling.SettlingError):
        fitted(gain=0.0)
    with pytest.raises(settling.SettlingError):
        fitted(width=-1.0)
    with pytest.raises(settling.SettlingError):
        fitted(crossing=31.25 + 14.0)
    with pytest.raises(settling.SettlingError):
        fitted(index=128)


def test_settling_deck_starts_theta_and_enters_at_acquisition():
    text = settling.settling_deck("t", fitted(), FIN, 27.0, (9, 24, 23), -0.25, 2e-6)
    assert ".ic v(theta)=-0.25\n" in text and ".ic v(theta)=0\n" not in text
    # the ring rests at its start phase until injection rises
    assert "hold_phase=-0.25" in text
    # entry 1 and the presets on the logic's inputs
    assert "ap_entry1 p_entry1 low" in text and "ap_entry0 p_entry0 high" in text
    assert "ap_dac5 p_dac5 low" in text and "ap_dac3 p_dac3 high" in text and "ap_dac2 p_dac2 low" in text
    assert "trrandom" not in text and "asign [samp] [samp_raw] sign" in text


def test_settling_deck_with_a_random_sampler():
    text = settling.settling_deck("t", fitted(), FIN, 27.0, (9, 24, 23), -0.25, 2e-6, coin_seed=5)
    assert "asign [coin] [samp_raw] sign" in text and "asign [samp]" not in text
    assert "set rndseed=5" in text and "trrandom(1 1.142857e-08 0 1)" in text
