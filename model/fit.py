import math

import numpy as np


class FitError(ValueError):
    pass


def dac_law(codes):
    """g1 and g2 of f0(d) / f0(32) = 1 + g1 (d - 32) + g2 (d - 32)^2 from {code: f0}, which holds code 32."""
    if 32 not in codes or len(codes) < 3:
        raise FitError("the DAC law needs code 32 and two more codes")
    centre = codes[32]
    if not centre > 0:
        raise FitError("f0 at code 32 must be positive")
    x = np.array([code - 32 for code in codes if code != 32], dtype=float)
    y = np.array([codes[code] / centre - 1 for code in codes if code != 32])
    rows = np.column_stack([x, x * x])
    (g1, g2), *_ = np.linalg.lstsq(rows, y, rcond=None)
    if not g1 > 0:
        raise FitError(f"the DAC does not raise f0 (g1 = {g1:.3g})")
    return float(g1), float(g2)


def slope(cold, hot, reference, span=165.0):
    """Change from -40 to 125 C a degree, relative to the value at the reference temperature."""
    if not reference:
        raise FitError("the reference value is zero")
    return (hot - cold) / (span * reference)


def at_temperature(cold, hot, temp, low=-40.0, high=125.0):
    """A quantity measured at -40 and 125 C, taken linearly at temp."""
    return cold + (hot - cold) * (temp - low) / (high - low)


def index_step(flip_low, flip_high, indices_apart):
    """Crossing step a phase index in radians of theta, signed: positive when a higher index crosses later."""
    if indices_apart == 0:
        raise FitError("two different indices are needed")
    step = (flip_high - flip_low) / indices_apart
    if step == 0:
        raise FitError("the two indices cross at the same phase")
    return step


def good_index(index, follows):
    """The index whose decision reads 1 for a faster ring at the crossing measured: the index itself when its
    decision followed the ring, else the index half a turn away."""
    return index if follows else (index + 64) % 128


def crossing_drift(angle_cold, angle_hot, frequency, span=165.0):
    """The crossing's drift in seconds a degree C, from its angle in radians of output phase at -40 and 125 C."""
    if not frequency > 0:
        raise FitError("the output frequency must be positive")
    return (angle_hot - angle_cold) / (2 * math.pi * frequency * span)


def midway_clock(table, target):
    """Forwarded clock midway between two neighbouring bands' f0, the pair nearest target: (clock, lower band)."""
    if len(table) < 2:
        raise FitError("two bands are needed")
    pairs = [(table[band] + table[band + 1], band) for band in range(len(table) - 1)]
    return min(pairs, key=lambda pair: abs(pair[0] - target))


def nearest_band(table, frequency):
    return min(range(len(table)), key=lambda band: abs(math.log(table[band] / frequency)))


def zero_index(changes, detuning, lock, step=2 * math.pi / 128):
    """Phase index whose crossing lies nearest zero detuning, from the coarse changes [(index, old, new), ...]
    read at a detuning: the change from 1 to 0 as the index grows, moved by the indices that the ring's lead at
    that detuning spans, a higher index crossing later."""
    falling = [index for index, old, new in changes if (old, new) == (1, 0)]
    if len(falling) != 1:
        raise FitError(f"the coarse changes {changes} hold no single change from 1 to 0")
    if not abs(detuning) < lock:
        raise FitError(f"the coarse run's detuning {detuning:.4f} lies outside the locking range {lock:.4f}")
    lead = math.asin(detuning / lock) / 2
    return (falling[0] - round(lead / step)) % 128
