import math

import numpy as np

from waveform import MeasureError, check_waveform, crossings, wrap


# band and zero detuning

def nearest_band(found, target):
    """Band whose frequency in found {band: MHz} lies nearest target, as a ratio."""
    if not found or not target > 0 or any(not value > 0 for value in found.values()):
        raise MeasureError("the band pick needs positive frequencies")
    return min(found, key=lambda band: (abs(math.log(found[band] / target)), band))


def band_guess(f_band, band, target, step):
    """Band expected nearest target from one band's frequency, with band steps of step (a fraction)."""
    if not f_band > 0 or not target > 0 or not step > 0:
        raise MeasureError("the band guess needs positive frequencies and step")
    return min(max(int(round(band + math.log(target / f_band) / math.log(1 + step))), 0), 15)


def zero_detuning(codes, frequencies, target):
    """DAC code where the free-running ring runs at target (f0 = fin/2), interpolated or extrapolated on the line
    through two codes, and the DAC's gain in MHz a code there."""
    (low, high), (f_low, f_high) = codes, frequencies
    if low == high:
        raise MeasureError("zero detuning needs two different codes")
    gain = (f_high - f_low) / (high - low)
    if not gain > 0:
        raise MeasureError(f"the DAC does not raise f0: {f_low:.2f} MHz at {low}, {f_high:.2f} MHz at {high}")
    return low + (target - f_low) / gain, gain


def clock_for_offset(fin, gain_mhz, offset):
    """Forwarded clock that detunes the ring as a DAC move of offset codes would: a lower clock, a faster ring."""
    if not fin > 0 or not gain_mhz > 0:
        raise MeasureError("fin and the DAC gain must be positive")
    return fin - 2 * gain_mhz * 1e6 * offset


def window_frequencies(edges, windows, cycles, tolerance):
    """Mean frequency in MHz of the rising edges within each window (start, end), over its last cycles periods.

    cycles is even, so a period that alternates from one cycle to the next averages out. A window whose first and
    second halves differ in period by more than tolerance has not settled.
    """
    if cycles < 2 or cycles % 2:
        raise MeasureError("a window is read over an even number of periods")
    edges = np.asarray(edges, dtype=float)
    found = []
    for start, end in windows:
        inside = edges[(edges >= start) & (edges < end)][-(cycles + 1):]
        if len(inside) < cycles + 1:
            raise MeasureError(f"{len(inside)} edges in the window from {start * 1e9:.3f} ns, {cycles + 1} needed")
        half = cycles // 2
        first, second = inside[half] - inside[0], inside[-1] - inside[-1 - half]
        if abs(second / first - 1) > tolerance:
            raise MeasureError(f"the period changes by {abs(second / first - 1) * 100:.2f} % within the window "
                               f"from {start * 1e9:.3f} ns")
        found.append(1e-6 * cycles / (inside[-1] - inside[0]))
    return found


# locked phase

def same_state(phases, reference=None):
    """Locked phases (output degrees) moved by whole input cycles to lie within 90 degrees of reference, by
    default the first, since the ring locks in either of two states 180 degrees apart."""
    phases = [float(phase) for phase in phases]
    if not phases:
        return []
    reference = phases[0] if reference is None else reference
    return [reference + wrap(phase - reference) for phase in phases]


# sampler phase index

def window_reads(t, sel, q, windows, period, vdd, settle=1.25):
    """Every read of q in each window (start, end), half a period after each rising sel edge.

    Edges less than settle periods after the window's start are skipped. A read is 1 above 0.8 vdd, 0 below
    0.2 vdd and None between.
    """
    t, sel = check_waveform(t, sel)
    q = check_waveform(t, q)[1]
    if period <= 0 or vdd <= 0:
        raise MeasureError("period and vdd must be positive")
    edges = crossings(t, sel, vdd / 2)
    reads = []
    for start, end in windows:
        if not start < end:
            raise MeasureError(f"window ({start}, {end}) is empty")
        chosen = edges[(edges >= start + settle * period) & (edges < end)]
        chosen = chosen[chosen + period / 2 <= t[-1]]
        if len(chosen) == 0:
            raise MeasureError(f"no sel edge to read in the window from {start * 1e9:.3f} ns")
        levels = np.interp(chosen + period / 2, t, q)
        reads.append([1 if level > 0.8 * vdd else 0 if level < 0.2 * vdd else None for level in levels])
    return reads


def agreed(reads):
    """1 or 0 when every read of a window agrees, None otherwise."""
    if not reads:
        raise MeasureError("a window holds no read")
    return reads[0] if reads[0] is not None and all(read == reads[0] for read in reads) else None


def window_decisions(t, sel, q, windows, period, vdd, settle=1.25):
    """Decision of each window: 1 or 0 when every read agrees, None otherwise (see window_reads)."""
    return [agreed(reads) for reads in window_reads(t, sel, q, windows, period, vdd, settle)]


def phase_transitions(decisions, count=64):
    """The two transitions of one sweep over every phase index, wrapping at the end.

    Returns (rising, falling): each the indices, in increasing order modulo the count, from the last
    index of the old value to the first of the new, with any unresolved index between.
    """
    if len(decisions) != count:
        raise MeasureError(f"a sweep holds {len(decisions)} decisions, not {count}")
    if any(value not in (0, 1, None) for value in decisions):
        raise MeasureError("a sweep holds a decision other than 0, 1 or unresolved")
    known = [index for index, value in enumerate(decisions) if value is not None]
    if not any(decisions[index] == 0 for index in known) or not any(decisions[index] == 1 for index in known):
        raise MeasureError("the sweep reads one value at every index, so the crossing was not found")

    found = {0: [], 1: []}
    for position, index in enumerate(known):
        following = known[(position + 1) % len(known)]
        if decisions[following] == decisions[index]:
            gap = (following - index) % count
            if gap > 1:
                raise MeasureError(f"unresolved decision between equal decisions after index {index}")
            continue
        span = [(index + step) % count for step in range((following - index) % count + 1)]
        if len(span) > 4:
            raise MeasureError(f"{len(span) - 2} unresolved decisions in a row after index {index}")
        found[decisions[following]].append(span)
    if len(found[0]) != 1 or len(found[1]) != 1:
        raise MeasureError(f"the sweep changes {len(found[0]) + len(found[1])} times, not twice")
    return found[1][0], found[0][0]


def _flip(series):
    """Direction and DAC offset of one index's flip from its reads {offset: decision}."""
    known = sorted((offset, value) for offset, value in series.items() if value is not None)
    if not known:
        raise MeasureError("an index has no resolved read")
    values = [value for _, value in known]
    changes = sum(1 for first, second in zip(values, values[1:]) if first != second)
    if changes > 1:
        raise MeasureError(f"reads {values} change more than once over the DAC offsets")
    if changes == 0:
        return 0, (-math.inf if values[0] == 1 else math.inf)
    step = next(position for position in range(len(values) - 1) if values[position] != values[position + 1])
    middle = (known[step][0] + known[step + 1][0]) / 2
    return (1 if values[0] == 0 else -1), middle


def irregular_indices(reads, transitions):
    """Indices of the transitions whose reads change more than once over the DAC offsets, as {index: reads}.

    A read taken with the ring right at an index's crossing can go either way, so such an index says nothing of
    the direction of its transition.
    """
    offsets = sorted({offset for offset, _ in reads})
    found = {}
    for index in (index for indices in transitions for index in indices):
        values = [reads[(offset, index)] for offset in offsets
                  if (offset, index) in reads and reads[(offset, index)] is not None]
        if sum(1 for first, second in zip(values, values[1:]) if first != second) > 1:
            found[index] = values
    return found


def pick_phase_index(reads, transitions):
    """Phase index whose flip lies nearest the centre DAC code, on the transition where a faster ring reads 1.

    reads maps (dac_offset, index) to 1, 0 or None, with offsets in DAC codes from the centre (a positive
    offset is a faster ring) and offset 0 among them. transitions are index lists as phase_transitions
    gives them. Returns the index, the offset of its flip and which transition (0 or 1) it lies on. Indices
    whose reads change more than once (irregular_indices) are left out.
    """
    offsets = sorted({offset for offset, _ in reads})
    if 0 not in offsets or offsets[0] >= 0 or offsets[-1] <= 0:
        raise MeasureError(f"reads at DAC offsets {offsets} do not bracket the centre")
    irregular = irregular_indices(reads, transitions)
    kinds = []
    flips = []
    for indices in transitions:
        found = {}
        for index in indices:
            series = {offset: reads[(offset, index)] for offset in offsets if (offset, index) in reads}
            if 0 not in series or series[0] is None:
                raise MeasureError(f"index {index} has no resolved read at the centre")
            if index not in irregular:
                found[index] = (series[0],) + _flip(series)
        directions = {direction for _, direction, _ in found.values() if direction}
        if len(directions) > 1:
            raise MeasureError(f"indices {indices} flip both ways as the DAC moves")
        kinds.append(directions.pop() if directions else 0)
        flips.append(found)
    negative = [number for number, kind in enumerate(kinds) if kind == 1]
    if len(negative) != 1 or kinds.count(-1) > 1:
        raise MeasureError(f"transitions flip {kinds} as the ring speeds up, not one from 0 to 1")

    number = negative[0]
    index, (_, _, offset) = min(flips[number].items(), key=lambda item: (abs(item[1][2]), -item[1][0]))
    if math.isinf(offset):
        raise MeasureError("no index of the transition flips within the DAC offsets")
    return index, offset, number
