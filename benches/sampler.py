#!/usr/bin/env python3
"""Sampler bench on the ring's own nodes: the crossings of the two phase indices that bracket zero detuning,
the decisions one DAC LSB and more from them, and the drift of the nearer crossing from -40 to 125 C.

The ring is locked by rx at the row's forwarded clock in the reduced deck of the loop bench (bias, rx,
ring_core, the four phase_buf, the sampler and the first divider stages, with the same phase loads), so sclk,
sel and every load are the product's. Zero detuning is taken from the free-running ring with the forwarded clock
stopped. With the DAC at the nearest code, the ring's phase against the sampler is then moved by stepping the
forwarded clock, each step worth a fraction of a DAC code, and every phase is taken against the falling sclk edge
that opens the track-and-hold.
"""
import math
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicedeck  # noqa: E402
from crossing import drift_ps, wrong_decisions  # noqa: E402
from phase_index import (band_guess, clock_for_offset, nearest_band, window_decisions,  # noqa: E402
                         window_frequencies, window_reads, zero_detuning)
from waveform import MeasureError, crossings, wrap  # noqa: E402

# free-running runs with the forwarded clock stopped
# With the clock running and injection held, vinj moved by 0.1 to 0.2 V for about 100 ns after the start and f0
# by 4 % with it; with the clock stopped vinj stays at its bias. The ring's f0 settles to 0.1 % only 25 ns after
# its start or a DAC step (a 4-code step first overshoots by 4 %), so the runs that set zero detuning wait that
# long; those that only pick the band do not.
FREE_START_NS = 30.0
FREE_SETTLE_NS = 20.0
FREE_CYCLES = 4
BAND_START_NS = 12.0
BAND_SETTLE_NS = 6.0
BAND_TOLERANCE = 0.02
CANDIDATE_SPAN = 0.15
FIRST_SPAN = 0.5
ZERO_SPAN = 6
DAC_GAIN_GUESS = 0.004

# locked runs: a phase index is held at least INDEX_CYCLES output cycles and read after READ_AFTER of them;
# a clock step is read once its ring has moved and settled, one kept read a step, over more than a period since
# a stepped clock's period differs from the nominal by up to a percent
LOCK_NS = 25.0
INDEX_CYCLES = 4.5
READ_AFTER = 2.5
STEP_CYCLES = 4.75
STEP_READ_AFTER = 3.5
STEP_PHASE_AFTER = 2.75
JUMP_CYCLES = 4.5

# the phase search reads a window of indices at zero detuning; the pair lay at indices 18 and 19 at 1.4 GHz, tt,
# on the redesigned ring, and at 26 to 28 on the ring before it
SEARCH_START = 19
SEARCH_WIDTH = 8

# clock steps in sampling degrees from zero detuning, turned into DAC codes by the ring's phase a code, which
# the search measures one SLOPE_OFFSET either side of zero detuning (1.1 to 3.2 degrees a code has been seen):
# the pair's crossings lie within one index step (2 to 7 degrees) of it; the drift runs step evenly round the
# crossing found at the corner's temperature, out to the 5 degrees that it has moved over temperature
SLOPE_OFFSET = 0.5
PAIR_STEP_DEG = 0.75
PAIR_REACH_DEG = 4.8
PAIR_MARGIN_DEG = 0.45
DRIFT_STEP_DEG = 0.75
DRIFT_REACH_DEG = 3.75
RETRIES = 2

LSB_DEG = 1.2
WIDEST_GAP_DEG = 2.5
COLD, HOT = -40.0, 125.0


# zero detuning

def free_windows(fin, count, span, start_ns, settle_ns):
    """Windows of count steps of a free-running run, the first from start_ns and each later one settle_ns after
    its step, each long enough for FREE_CYCLES periods of a ring span below fin/2, and the run's end."""
    read = (FREE_CYCLES + 2) / ((1 - span) * fin / 2)
    windows = [(start_ns * 1e-9, start_ns * 1e-9 + read)]
    for _ in range(count - 1):
        begin = windows[-1][1] + settle_ns * 1e-9
        windows.append((begin, begin + read))
    return windows, windows[-1][1]


def free_running(fin, vdd, steps, folder, span=CANDIDATE_SPAN, tolerance=2e-3, start_ns=FREE_START_NS,
                 settle_ns=FREE_SETTLE_NS):
    """f0 in MHz at each (band, dac) of steps, stepped in one run with the forwarded clock stopped; a step whose
    period changes by more than tolerance between the halves of its window has not settled."""
    windows, stop = free_windows(fin, len(steps), span, start_ns, settle_ns)
    times = [0.0] + [start - settle_ns * 1e-9 for start, _ in windows[1:]]
    deck = (spicedeck.reduced_deck(f"beiquad sampler free-running ring, steps {steps}", fin, vdd,
                         [(when, band) for when, (band, _) in zip(times, steps)],
                         [(when, dac) for when, (_, dac) in zip(times, steps)], [(0.0, 0)], running=False)
            + spicedeck.control(stop * 1e9, ["v(ph0)"], fin))
    raw = spicedeck.run(deck, folder, "free")
    return window_frequencies(crossings(raw.time, raw.find("ph0"), vdd / 2), windows, FREE_CYCLES, tolerance)


def zero_search(fin, vdd, work, band=None, start=None):
    """Band, the fractional DAC code of zero detuning and the DAC's gain in MHz a code there.

    Without band, band 8 and then the bands either side of the guess are run at DAC 32; with band, the search
    starts from the code start. Zero detuning is taken between codes ZERO_SPAN either side of it, and again round
    the new estimate until it lies within a code of the two.
    """
    target = fin / 2e6
    if band is None:
        # these runs only pick the band, so their rings need not have settled fully
        quick = {"tolerance": BAND_TOLERANCE, "start_ns": BAND_START_NS, "settle_ns": BAND_SETTLE_NS}
        first = free_running(fin, vdd, [(8, 32)], work / "free_b8", span=FIRST_SPAN, **quick)[0]
        bands = band_pair(first, target)
        found = dict(zip(bands, free_running(fin, vdd, [(b, 32) for b in bands], work / "free_bands", **quick)))
        band = nearest_band(found, target)
        predicted = 32 + (target / found[band] - 1) / DAC_GAIN_GUESS
    else:
        predicted = start
    for attempt in range(3):
        middle = min(max(int(round(predicted)), ZERO_SPAN), 63 - ZERO_SPAN)
        codes = (middle - ZERO_SPAN, middle + ZERO_SPAN)
        frequencies = free_running(fin, vdd, [(band, code) for code in codes], work / f"free_zero{attempt}")
        predicted, gain = zero_detuning(codes, frequencies, target)
        print(f"sampler bench: band {band}, f0 {frequencies[0]:.2f} and {frequencies[1]:.2f} MHz at DAC "
              f"{codes[0]} and {codes[1]}, zero detuning at {predicted:.2f}", file=sys.stderr)
        if codes[0] - 1 <= predicted <= codes[1] + 1:
            return band, predicted, gain
    raise spicedeck.BenchError(f"zero detuning at {predicted:.2f} lies outside the codes of three runs at band {band}")


def band_pair(f_band8, target, step=spicedeck.BAND_STEP):
    """The band guessed from band 8's f0 and its neighbour on the side of target, the two that can lie nearest it
    where the guess is within half a band."""
    exact = 8 + math.log(target / f_band8) / math.log(1 + step)
    guess = min(max(band_guess(f_band8, 8, target, step), 0), 15)
    other = guess + (1 if exact > guess else -1)
    if not 0 <= other <= 15:
        other = guess - 1 if guess == 15 else guess + 1
    return tuple(sorted((guess, other)))


# locked runs

def step_plan(fin, gain, zero, dac, segments):
    """Clock and index schedules and windows of locked steps.

    segments are (index, [offset, ...]), offsets in DAC codes of detuning above zero detuning; index None keeps
    the index before it. Returns the clock schedule [(time, fin)], the index schedule [(time, index)], the steps
    [(index, offset)], their read and phase windows and the run's end. The first step waits LOCK_NS, and the first
    step of every later segment JUMP_CYCLES more.
    """
    period = 2 / fin
    clocks, indices, steps, reads, phases = [], [], [], [], []
    when = 0.0
    for number, (index, offsets) in enumerate(segments):
        if not offsets:
            raise MeasureError(f"index {index} has no step")
        if index is None and not indices:
            raise MeasureError("the first segment needs an index")
        for position, offset in enumerate(offsets):
            clock = clock_for_offset(fin, gain, zero - dac + offset)
            begin = when
            if not steps:
                begin += LOCK_NS * 1e-9
            elif position == 0:
                begin += JUMP_CYCLES * period
            if index is not None and (not indices or indices[-1][1] != index):
                indices.append((when, index))
            clocks.append((when, clock))
            end = begin + STEP_CYCLES * period
            steps.append((index, offset))
            reads.append((begin, end))
            phases.append((begin + STEP_PHASE_AFTER * period, end))
            when = end
    return clocks, indices, steps, reads, phases, when


def locked_steps(fin, vdd, band, dac, zero, gain, segments, folder):
    """Kept reads and the ring's phase against the falling sclk edge at each step of step_plan, as
    [(index, offset, phase, [reads])]; a step whose ring holds no lock has phase nan.

    The run ends with a step at zero detuning, index None, which sets where zero detuning lies. The ring's locked
    phase still creeps by a few tenths of a degree for some tens of ns after the start, while the injection
    gates' bias settles; a crossing is read where the decision flips whenever that is, but zero detuning is best
    read last.
    """
    clocks, indices, steps, reads, phases, stop = step_plan(fin, gain, zero, dac, list(segments) + [(None, [0.0])])
    period = 2 / fin
    select = spicedeck.sampler_select(spicedeck.analog_top())
    vectors = [f"v({select})", "v(samp_q)", "v(xana.o1p)", "v(xana.o1n)", "v(xana.sclk)"]
    deck = (spicedeck.reduced_deck(f"beiquad sampler clock steps, band {band} dac {dac}", fin, vdd, [(0.0, band)],
                         [(0.0, dac)], indices, clocks=clocks, stop=stop + 2 * period)
            + spicedeck.control((stop + period) * 1e9, vectors, fin))
    raw = spicedeck.run(deck, folder, "steps")
    return step_results(raw, select, steps, reads, phases, period, vdd)


def step_results(raw, select, steps, reads, phases, period, vdd):
    """[(index, offset, ring phase, [reads])] of the steps [(index, offset)] of a run: the kept reads half a period
    after each rising edge of select from STEP_READ_AFTER cycles into each read window, and the ring's phase after
    the falling sclk edge over each phase window, nan where the ring holds no lock there."""
    found = window_reads(raw.time, raw.find(select), raw.find("samp_q"), reads, period, vdd, STEP_READ_AFTER)
    ring = spicedeck.ring_against_sclk(raw, phases)
    return [(index, offset, phase, values) for (index, offset), phase, values in zip(steps, ring, found)]


def sampling_phase(ring_deg):
    # the ring's phase after the sclk edge: a ring that leads further is sampled later in its own cycle
    return (-ring_deg) % 360.0


def same_state(phase_deg, reference_deg):
    """Ring phase moved by whole input cycles to lie within 90 output degrees of reference.

    The ring locks in either of two states 180 degrees apart. The kept decision does not change with the state,
    because ph180 then picks the other sclk edge, so runs that locked differently are compared in one state.
    """
    return reference_deg + wrap(phase_deg - reference_deg, 180.0)


def majority(values):
    """The value most reads of one step give, None where they tie or none resolved."""
    ones, zeros = values.count(1), values.count(0)
    return 1 if ones > zeros else 0 if zeros > ones else None


def index_crossing(steps, index, widest=WIDEST_GAP_DEG):
    """Crossing of one index from the steps of a locked run, in sampling degrees against the sclk edge.

    steps are [(index, offset, ring phase, [reads])], the last of them at zero detuning with index None. Returns
    {crossing, gap, centre, offset, judged}: the crossing, the gap it lies in, the sampling phase at zero
    detuning, the crossing's offset in DAC codes and the judged reads [(phase, read)], those at least LSB_DEG
    from the crossing.
    """
    own = [(offset, phase, values) for number, offset, phase, values in steps
           if number == index and math.isfinite(phase)]
    if len(own) < 2:
        raise MeasureError(f"index {index}: fewer than two steps hold lock")
    last = steps[-1]
    if last[0] is not None or last[1] != 0 or not math.isfinite(last[2]):
        raise MeasureError("the run does not end locked at zero detuning")
    reference = own[0][1]
    own = [(offset, sampling_phase(same_state(phase, reference)), values) for offset, phase, values in own]
    known = [(phase, majority(values)) for _, phase, values in own if majority(values) is not None]
    if len({value for _, value in known}) < 2:
        raise MeasureError(f"index {index}: the steps do not give both decisions")
    crossing, gap, against = best_flip([phase for phase, _ in known], [value for _, value in known])
    if 3 * against >= len(known):
        raise MeasureError(f"index {index}: {against} of {len(known)} steps read against any one flip, so the "
                           "decisions read the wrong way round")
    if gap > widest:
        raise MeasureError(f"index {index}: the decisions flip across a gap of {gap:.1f} deg, so the crossing lies "
                           "outside the steps or reads the wrong way round")
    centre = sampling_phase(same_state(last[2], reference))
    judged = [(phase, value) for _, phase, values in own if abs(wrap(phase - crossing, 360)) >= LSB_DEG
              for value in values]
    offset = at_phase([(phase, offset) for offset, phase, _ in own], crossing)
    return {"crossing": crossing, "gap": gap, "centre": centre, "offset": offset, "judged": judged}


def best_flip(phases, values):
    """Where steps at phases (degrees, within a half turn of each other) change from reading 0 below to 1 above
    with the fewest steps reading the other way, the gap between the two steps it lies between, and how many read
    the other way; of equally good places the narrowest gap wins.

    A wrong decision at one step then costs one step against the flip, not the whole crossing.
    """
    if len(phases) != len(values) or len(phases) < 2:
        raise MeasureError("a flip needs at least two steps, each with its decision")
    reference = phases[0]
    ordered = sorted((reference + wrap(phase - reference, 360), value) for phase, value in zip(phases, values))
    best = None
    for split in range(1, len(ordered)):
        against = sum(value == 1 for _, value in ordered[:split]) + sum(value == 0 for _, value in ordered[split:])
        gap = ordered[split][0] - ordered[split - 1][0]
        if best is None or (against, gap) < best[:2]:
            best = (against, gap, split)
    against, gap, split = best
    return ((ordered[split - 1][0] + ordered[split][0]) / 2) % 360.0, gap, against


def at_phase(steps, phase):
    """Offset at a sampling phase, interpolated between the steps [(phase, offset)] either side of it."""
    reference = steps[0][0]
    ordered = sorted((reference + wrap(p - reference, 360), o) for p, o in steps)
    target = reference + wrap(phase - reference, 360)
    for (p1, o1), (p2, o2) in zip(ordered, ordered[1:]):
        if p1 <= target <= p2 and p2 > p1:
            return o1 + (o2 - o1) * (target - p1) / (p2 - p1)
    raise MeasureError(f"the phase {phase:.2f} deg lies outside the steps")


def one_way(steps, index):
    """1 or 0 where every resolved step of index reads the same, else None."""
    values = {majority(values) for number, _, phase, values in steps if number == index and math.isfinite(phase)}
    values.discard(None)
    return values.pop() if len(values) == 1 else None


def side_offsets(side, slope, step=PAIR_STEP_DEG, reach=PAIR_REACH_DEG, margin=PAIR_MARGIN_DEG):
    """Clock offsets in DAC codes for an index whose crossing lies below zero detuning (side -1) or above it
    (side +1), from margin on the far side across zero detuning to reach, in the order the run takes them; step,
    reach and margin are sampling degrees, slope the degrees a code."""
    if not slope > 0:
        raise MeasureError(f"the ring's phase moves {slope:.2f} deg a code, not a positive amount")
    count = int(round((reach + margin) / step))
    return [round((-side * margin + side * step * n) / slope, 6) for n in range(count + 1)]


def drift_offsets(expect, slope, step=DRIFT_STEP_DEG, reach=DRIFT_REACH_DEG):
    """Clock offsets in DAC codes round an expected crossing offset, evenly spaced by step sampling degrees out to
    reach either side, turned into codes by slope, in rising order."""
    if not slope > 0:
        raise MeasureError(f"the ring's phase moves {slope:.2f} deg a code, not a positive amount")
    count = int(round(reach / step))
    return [round(expect + n * step / slope, 6) for n in range(-count, count + 1)]


# the pair

def search_run(fin, vdd, band, dac, zero, gain, indices, work, name):
    """Kept decision {index: 1, 0 or None} of each index at zero detuning, each held INDEX_CYCLES output cycles
    and read after READ_AFTER, and the ring's phase a code, in sampling degrees, from two clock steps after them."""
    period = 2 / fin
    dwell = INDEX_CYCLES * period
    start = LOCK_NS * 1e-9
    windows = [(start + n * dwell, start + (n + 1) * dwell) for n in range(len(indices))]
    schedule = [(0.0, indices[0])] + [(begin, index) for index, (begin, _) in zip(indices[1:], windows[1:])]
    clocks = [(0.0, clock_for_offset(fin, gain, zero - dac))]
    steps, when = [], windows[-1][1]
    for offset in (SLOPE_OFFSET, -SLOPE_OFFSET):
        clocks.append((when, clock_for_offset(fin, gain, zero - dac + offset)))
        steps.append((when + STEP_PHASE_AFTER * period, when + STEP_CYCLES * period))
        when += STEP_CYCLES * period
    select = spicedeck.sampler_select(spicedeck.analog_top())
    vectors = [f"v({select})", "v(samp_q)", "v(xana.o1p)", "v(xana.o1n)", "v(xana.sclk)"]
    deck = (spicedeck.reduced_deck(f"beiquad sampler phase search, band {band} dac {dac}", fin, vdd, [(0.0, band)],
                         [(0.0, dac)], schedule, clocks=clocks, stop=when + 2 * period)
            + spicedeck.control((when + period) * 1e9, vectors, fin))
    raw = spicedeck.run(deck, work / name, "search")
    decisions = window_decisions(raw.time, raw.find(select), raw.find("samp_q"), windows, period, vdd, READ_AFTER)
    return dict(zip(indices, decisions)), phase_slope(spicedeck.ring_against_sclk(raw, steps), 2 * SLOPE_OFFSET)


def phase_slope(ring_deg, span):
    """Sampling degrees a DAC code from the ring's phase after the sclk edge at two offsets span codes apart, the
    upper first."""
    upper, lower = ring_deg
    if not (math.isfinite(upper) and math.isfinite(lower)) or not span > 0:
        raise MeasureError("the ring holds no lock at the search's clock steps")
    slope = wrap(sampling_phase(upper) - sampling_phase(same_state(lower, upper)), 360) / span
    if not slope > 0:
        raise MeasureError(f"a faster ring is sampled {-slope * span:.2f} deg earlier, not later")
    return slope


def falling_pair(indices, decisions, count=spicedeck.PHASE_COUNT):
    """The neighbouring indices (k, k + 1) of a window read in the order indices where the kept decision goes from
    1 to 0, and otherwise the first index of the window to read next.

    Returns (pair, None) or (None, start): a window that reads 1 throughout lies below the change, one that reads 0
    above it, and one that holds the change from 0 to 1 half a turn from it. Where crossings out of order give
    several changes from 1 to 0, each brackets zero detuning and the first is taken.
    """
    values = [decisions[index] for index in indices]
    if None in values:
        raise MeasureError(f"the phase search reads {values} at indices {indices}, not every index resolved")
    falls = [(a, b) for a, b in zip(indices, indices[1:]) if (decisions[a], decisions[b]) == (1, 0)]
    rises = [(a, b) for a, b in zip(indices, indices[1:]) if (decisions[a], decisions[b]) == (0, 1)]
    if falls:
        return falls[0], None
    width = len(indices)
    if rises:
        return None, (rises[0][1] + count // 2 - width // 2) % count
    return None, (indices[0] + (width - 1 if values[0] == 1 else 1 - width)) % count


def pair_search(fin, vdd, band, dac, zero, gain, work):
    """The two neighbouring indices whose decisions at zero detuning go from 1 to 0 as the index rises, where a
    faster ring reads 1, from windows of SEARCH_WIDTH indices, and the ring's phase a code there."""
    start = SEARCH_START - SEARCH_WIDTH // 2
    for attempt in range(3):
        indices = [(start + n) % spicedeck.PHASE_COUNT for n in range(SEARCH_WIDTH)]
        decisions, slope = search_run(fin, vdd, band, dac, zero, gain, indices, work, f"search_{attempt}")
        reads = " ".join(f"{index}:{'x' if decisions[index] is None else decisions[index]}" for index in indices)
        print(f"sampler bench: phase search {reads}", file=sys.stderr)
        pair, start = falling_pair(indices, decisions)
        if pair:
            changes = sum(decisions[a] != decisions[b] for a, b in zip(indices, indices[1:]))
            if changes > 1:
                print(f"sampler bench: the phase search changes {changes} times within its window, crossings out "
                      f"of order; the first change from 1 to 0 is taken", file=sys.stderr)
            print(f"sampler bench: the ring's phase moves {slope:.2f} deg a code at zero detuning", file=sys.stderr)
            return pair, slope
    raise MeasureError("the phase search found no change from 1 to 0 in three windows")


def pair_crossings(fin, vdd, band, dac, zero, gain, slope, pair, work, name, known=None):
    """Crossings of the pair (lower, upper) from clock steps, {index: index_crossing(...)}, with indices in known
    not run again; and the side of zero detuning of any index that reads one way at every step (+1 above, -1
    below), {index: side}."""
    known = dict(known or {})
    # the upper index first: the lower one's steps above zero detuning then come once the ring has settled
    segments = [(index, side_offsets(side, slope)) for index, side in zip(pair[::-1], (1, -1))
                if index not in known]
    beyond = {}
    if segments:
        steps = locked_steps(fin, vdd, band, dac, zero, gain, segments, work / name)
        for index, _ in segments:
            value = one_way(steps, index)
            if value is None:
                known[index] = index_crossing(steps, index)
            else:
                # reading 0 throughout, the index crosses above its steps, which reach past zero detuning
                beyond[index] = 1 if value == 0 else -1
    return known, beyond


def detuned_deg(found):
    """A crossing's sampling phase from zero detuning's, in degrees."""
    return wrap(found["crossing"] - found["centre"], 360)


def pair_sides(pair, known, beyond):
    """Side of zero detuning (+1 above, -1 below) of each index of the pair, from its crossing where it has one and
    otherwise from beyond {index: side}."""
    sides = dict(beyond)
    for index in pair:
        if index in known:
            sides[index] = 1 if detuned_deg(known[index]) > 0 else -1
    missing = [index for index in pair if index not in sides]
    if missing:
        raise MeasureError(f"indices {missing} have neither a crossing nor a side")
    return sides


def pair_move(lower, upper):
    """How far the pair of neighbouring indices moves, from the sides of zero detuning of its lower and upper
    crossing: 0 where they bracket it, towards the side both lie on otherwise. Crossings that fall as the index
    rises read the wrong way round."""
    if (lower, upper) == (-1, 1):
        return 0
    if (lower, upper) == (1, -1):
        raise MeasureError("the lower index crosses above zero detuning and the upper one below it")
    return 1 if upper == -1 else -1


def pair_figures(pair, found):
    """Figures of the pair (lower, upper): each crossing from zero detuning and its resolution, the step between
    them, the judged and wrong reads, and whether they bracket zero detuning."""
    figures, judged, wrong = {}, 0, 0
    detuned = {index: detuned_deg(found[index]) for index in pair}
    for index in pair:
        figures[f"crossing_n{index:02d}_deg"] = detuned[index]
        figures[f"crossing_n{index:02d}_resolution_deg"] = found[index]["gap"]
        near = found[index]["judged"]
        judged += len(near)
        if near:
            wrong += wrong_decisions([phase for phase, _ in near], [value for _, value in near],
                                     found[index]["crossing"])
    figures["step_centre_deg"] = abs(wrap(detuned[pair[1]] - detuned[pair[0]], 360))
    figures["judged_decisions"] = judged
    figures["wrong_decisions"] = wrong
    figures["pair_brackets_zero"] = int(detuned[pair[0]] < 0 < detuned[pair[1]])
    return figures


def nearer_index(pair, found):
    """The index of the pair whose crossing lies nearer zero detuning."""
    return min(pair, key=lambda index: (abs(detuned_deg(found[index])), index))


def bracket_pair(fin, vdd, band, dac, zero, gain, work):
    """The pair of neighbouring indices whose crossings bracket zero detuning and their crossings.

    The search's pair is measured first; where both crossings lie on one side, the pair moves one index that
    way, up to RETRIES times. Returns the last pair measured, its crossings, bracketing or not, and the ring's
    phase a code.
    """
    pair, slope = pair_search(fin, vdd, band, dac, zero, gain, work)
    known = {}
    for attempt in range(RETRIES + 1):
        known, beyond = pair_crossings(fin, vdd, band, dac, zero, gain, slope, pair, work, f"pair_{attempt}", known)
        sides = pair_sides(pair, known, beyond)
        shift = pair_move(sides[pair[0]], sides[pair[1]])
        if not shift or attempt == RETRIES:
            break
        print(f"sampler bench: indices {pair} lie on sides {sides[pair[0]]:+d} and {sides[pair[1]]:+d} of zero "
              f"detuning, the pair moves by {shift:+d}", file=sys.stderr)
        pair = tuple((index + shift) % spicedeck.PHASE_COUNT for index in pair)
        known = {index: found for index, found in known.items() if index in pair}
    missing = [index for index in pair if index not in known]
    if missing:
        raise MeasureError(f"indices {missing} of the pair {pair} do not cross within their steps")
    return pair, known, slope


# drift

def drift_crossing(fin, vdd, band, index, expect, slope, start, work):
    """Crossing of one index at the deck's temperature, with the band fixed and the DAC at its own zero
    detuning: (detuned, edge, centre edge, gap) in degrees, and the crossing's offset in DAC codes."""
    band, zero, gain = zero_search(fin, vdd, work, band=band, start=start)
    dac = int(round(zero))
    offsets = drift_offsets(expect, slope)
    for attempt in range(RETRIES + 1):
        steps = locked_steps(fin, vdd, band, dac, zero, gain, [(index, offsets)], work / f"steps_{attempt}")
        side = one_way(steps, index)
        if side is None or attempt == RETRIES:
            found = index_crossing(steps, index)
            return found | {"detuned": detuned_deg(found), "band": band, "dac": dac, "zero": zero}
        # every step reads one way: the crossing lies beyond the steps, above them where they read 0
        shift = (max(offsets) - min(offsets)) * (1 if side == 0 else -1)
        print(f"sampler bench: index {index} reads {side} at every step, the steps move {shift:+.2f} codes",
              file=sys.stderr)
        offsets = sorted(round(offset + shift, 6) for offset in offsets)


def main():
    # the loop bench's closed loop sets the wall time of a whole run, so this bench yields the cores to it
    os.nice(10)
    begin = time.process_time()
    fin = float(os.environ.get("SIGNOFF_FIN", "1.4e9"))
    vdd = float(spicedeck.env("SIGNOFF_VDD"))
    work = Path(spicedeck.env("SIGNOFF_DIR"))
    corner_temp = float(spicedeck.env("SIGNOFF_TEMP"))
    output_period = 2 / fin
    print(f"sampler bench: corner {spicedeck.env('SIGNOFF_CORNER')}, schematic netlists, every figure from transistor "
          "runs of the loop bench's reduced open-loop deck", file=sys.stderr)

    # zero detuning and the pair at the corner's temperature
    band, zero, gain = zero_search(fin, vdd, work / "room")
    dac = int(round(zero))
    print(f"band = {band}")
    print(f"centre_dac = {dac}")
    print(f"zero_detuning_code = {zero:.2f}")
    print(f"dac_gain_mhz = {gain:.3f}")
    print(f"sampler bench: {cpu(begin):.0f} s of CPU after zero detuning", file=sys.stderr)
    pair, found, slope = bracket_pair(fin, vdd, band, dac, zero, gain, work / "room")
    print(f"sampler bench: {cpu(begin):.0f} s of CPU after the pair", file=sys.stderr)
    figures = pair_figures(pair, found)
    for figure, value in figures.items():
        print(figure_line(figure, value))
    sys.stdout.flush()
    if not figures["pair_brackets_zero"]:
        raise MeasureError(f"the judged indices {pair} cross at {detuned_deg(found[pair[0]]):+.2f} and "
                           f"{detuned_deg(found[pair[1]]):+.2f} deg from zero detuning, not on opposite sides of it")

    # drift of the index nearer zero detuning, at the corner's process and supply, with the band and the sampler's
    # code fixed as after calibration; the corner's own temperature reads the pair's run
    nearest = nearer_index(pair, found)
    print(f"drift_index = {nearest}")
    results = {}
    for temp in (COLD, HOT):
        if temp == corner_temp:
            results[temp] = found[nearest] | {"detuned": detuned_deg(found[nearest]), "dac": dac, "zero": zero}
            continue
        spicedeck.HEADER_TEMP = temp
        try:
            results[temp] = drift_crossing(fin, vdd, band, nearest, found[nearest]["offset"], slope, zero,
                                           work / f"temp_{temp:g}")
        except (spicedeck.BenchError, MeasureError) as error:
            # the other figures stand; the drift figures stay unprinted, so their rows fail as not measured
            print(f"sampler bench: no crossing of index {nearest} at {temp:g} C: {error}", file=sys.stderr)
        print(f"sampler bench: {cpu(begin):.0f} s of CPU after {temp:g} C", file=sys.stderr)
    spicedeck.HEADER_TEMP = None
    print(f"drift_found = {int(len(results) == 2)}")
    for figure, value in drift_figures(results, nearest, output_period).items():
        print(figure_line(figure, value))
    print(f"cpu_s = {cpu(begin):.0f}")


def cpu(begin):
    """CPU seconds of this bench and its ngspice runs since begin (a process time)."""
    return time.process_time() - begin + spicedeck.cpu_seconds()


def figure_line(name, value):
    return f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.2f}"


def drift_figures(results, index, output_period):
    """Figures of the crossing at each temperature found, {COLD: ..., HOT: ...}, and with both, its moves against
    zero detuning, against the sclk edge, and of zero detuning against that edge, in ps.

    The two runs may lock in different states, so the hot run's phases against the edge are taken in the cold
    run's state first.
    """
    to_ps = output_period * 1e12 / 360
    figures = {}
    for temp, found in sorted(results.items()):
        label = "cold" if temp == COLD else "hot"
        figures[f"centre_dac_{label}"] = found["dac"]
        figures[f"zero_detuning_code_{label}"] = found["zero"]
        figures[f"crossing_{label}_ps"] = found["detuned"] * to_ps
        figures[f"crossing_{label}_resolution_ps"] = found["gap"] * to_ps
        figures[f"edge_crossing_{label}_ps"] = found["crossing"] * to_ps
        figures[f"edge_centre_{label}_ps"] = found["centre"] * to_ps
    if set(results) == {COLD, HOT}:
        cold, hot = results[COLD], results[HOT]
        for figure, key in (("drift_ps", "detuned"), ("edge_drift_ps", "crossing"), ("centre_drift_ps", "centre")):
            figures[figure] = drift_ps({index: cold[key]}, {index: same_state(hot[key], cold[key])}, output_period)
    return figures


if __name__ == "__main__":
    try:
        main()
    except (spicedeck.BenchError, MeasureError) as error:
        print(f"sampler bench: {error}", file=sys.stderr)
        sys.exit(1)
