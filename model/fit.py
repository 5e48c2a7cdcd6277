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


def good_index(index, follows):
    """The index whose decision reads 1 for a faster ring at the crossing measured: the index itself when its
    decision followed the ring, else the index half a turn away."""
    return index if follows else (index + 64) % 128


def crossing_drift(angle_cold, angle_hot, frequency, span=165.0):
    """The crossing's drift in seconds a degree C, from its angle in radians of output phase at -40 and 125 C."""
    if not frequency > 0:
        raise FitError("the output frequency must be positive")
    return (angle_hot - angle_cold) / (2 * math.pi * frequency * span)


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


# the locking curve: Adler's sin 2 theta bent by a third harmonic (the Verilog-A ring's pull)
STEEP_LOW, STEEP_HIGH = 0.3, 1.45


def bend(middle, lock):
    """The third harmonic's share that gives the slope of the locked phase in the middle of a ring whose lock
    edges lie lock either side of their centre; middle is the locking range that slope gives an Adler ring."""
    if not (middle > 0 and lock > 0):
        raise FitError("both locking ranges must be positive")
    steep = min(max(middle / lock, STEEP_LOW), STEEP_HIGH)
    return (1 - steep) / (3 + steep)


def pull(theta, share):
    """The locking curve over L at the ring's phase theta in radians: 1 at the upper edge (theta 45 deg)."""
    return (np.sin(2 * theta) - share * np.sin(6 * theta)) / (1 + share)


def locked_theta(ratio, share, iterations=60):
    """The locked phase in radians at (detuning - centre) / L, the inverse of pull between -45 and 45 deg."""
    ratio = np.asarray(ratio, dtype=float)
    if np.any(np.abs(ratio) >= 1):
        raise FitError("a detuning beyond the lock edges has no locked phase")
    found = locked_theta_each(ratio, np.full(ratio.shape, share, dtype=float), iterations)
    return float(found) if found.ndim == 0 else found


# lock edges from the slips past them

def slip_passes(times, theta_deg, margin=30.0):
    """Passes of a ring's phase through the point of the locking curve where it moves fastest as it slips past
    an edge: [(time, direction)], in time order.

    theta_deg is the ring's unwrapped phase in degrees against the middle's, sampled at times. Going up (beyond the
    upper edge) the phase passes -45 deg plus whole half turns, going down 45 deg less them. A ring locked near an
    edge sits at the other direction's point, so a pass counts only once the phase has moved margin degrees
    either side of it.
    """
    times = np.asarray(times, dtype=float)
    theta = np.asarray(theta_deg, dtype=float)
    if len(times) != len(theta) or len(times) < 2:
        raise FitError("the slips need the phase at two times or more")
    passes = []
    share = margin / 180.0
    for direction, offset in ((1, -45.0), (-1, 45.0)):
        position = direction * (theta - offset) / 180.0
        # the lowest pass that the phase lies clearly below
        armed = math.ceil(position[0] + share)
        for k in range(1, len(position)):
            armed = min(armed, math.ceil(position[k] + share))
            for level in range(armed, math.floor(position[k] - share) + 1):
                j = k
                while position[j - 1] >= level:
                    j -= 1
                fraction = (level - position[j - 1]) / (position[j] - position[j - 1])
                passes.append((float(times[j - 1] + fraction * (times[j] - times[j - 1])), direction))
                armed = level + 1
    return sorted(passes)


def model_phases(times, detuning, f0, middle, lows, highs, steps_a_cycle=40):
    """The model ring's phase in degrees at times, for every pair of lower and upper edges (lows[k], highs[k]): an
    array [pair, time]. The ring starts locked at its static phase at the first time (at the nearer edge where
    the detuning lies beyond it), and detuning(time array) gives the forwarded clock's detuning 1 - fin / 2 f0;
    the phase moves at 2 pi f0 (detuning - centre - L pull)."""
    times = np.asarray(times, dtype=float)
    lows, highs = np.asarray(lows, dtype=float), np.asarray(highs, dtype=float)
    centre, lock = (lows + highs) / 2, (highs - lows) / 2
    if np.any(lock <= 0):
        raise FitError("an upper edge lies at or below its lower edge")
    share = np.array([bend(middle, value) for value in lock])
    step = 1 / (steps_a_cycle * f0)
    count = int(math.ceil((times[-1] - times[0]) / step))
    grid = times[0] + np.arange(count + 1) * step
    drive = detuning(np.r_[grid, grid[:-1] + step / 2])
    start = np.clip((drive[0] - centre) / lock, -0.999, 0.999)
    theta = locked_theta_each(start, share)
    omega = 2 * math.pi * f0
    found = np.empty((len(lows), count + 1))
    found[:, 0] = theta
    for n in range(count):
        rate = omega * (drive[n] - centre - lock * pull(theta, share))
        half = theta + step / 2 * rate
        theta = theta + step * omega * (drive[count + 1 + n] - centre - lock * pull(half, share))
        found[:, n + 1] = theta
    return np.degrees(np.array([np.interp(times, grid, row) for row in found]))


def locked_theta_each(ratio, share, iterations=60):
    """locked_theta for arrays of ratios and shares, element by element."""
    low, high = np.full(ratio.shape, -math.pi / 4), np.full(ratio.shape, math.pi / 4)
    for _ in range(iterations):
        middle = (low + high) / 2
        above = pull(middle, share) > ratio
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return (low + high) / 2


def pass_error(measured, predicted, f0, missing=10.0):
    """Mismatch of two lists of passes [(time, direction)] in output cycles squared: each direction's passes
    matched in order, and missing squared cycles for each pass that one list has and the other lacks."""
    total = 0.0
    for direction in (-1, 1):
        first = [when for when, found in measured if found == direction]
        second = [when for when, found in predicted if found == direction]
        total += missing ** 2 * abs(len(first) - len(second))
        total += sum(((a - b) * f0) ** 2 for a, b in zip(first, second))
    return total


def lock_edges(times, theta_deg, detuning, f0, middle, low_bracket, high_bracket, points=21, rounds=3):
    """The lower and upper lock edges in detuning whose model ring (model_phases) slips past them when and as
    often as the measured ring did over the same forwarded clock, searched within the brackets on a grid refined
    rounds times; the ring must slip past each edge at least once. Returns (lower, upper, rms pass-time error in
    output cycles)."""
    measured = slip_passes(times, theta_deg)
    sides = {direction: sum(1 for _, found in measured if found == direction) for direction in (-1, 1)}
    if not sides[-1] or not sides[1]:
        raise FitError(f"the ring slipped {sides[-1]} times past the lower edge and {sides[1]} past the upper one, "
                       f"once needed on each side")
    (low_a, low_b), (high_a, high_b) = sorted(low_bracket), sorted(high_bracket)
    best = None
    for _ in range(rounds):
        lows, highs = np.meshgrid(np.linspace(low_a, low_b, points), np.linspace(high_a, high_b, points))
        lows, highs = lows.ravel(), highs.ravel()
        phases = model_phases(times, detuning, f0, middle, lows, highs)
        errors = [pass_error(measured, slip_passes(times, row), f0) for row in phases]
        pick = int(np.argmin(errors))
        best = (float(lows[pick]), float(highs[pick]), math.sqrt(errors[pick] / len(measured)))
        low_span, high_span = (low_b - low_a) / (points - 1), (high_b - high_a) / (points - 1)
        low_a, low_b = best[0] - 2 * low_span, best[0] + 2 * low_span
        high_a, high_b = best[1] - 2 * high_span, best[1] + 2 * high_span
    return best
