#!/usr/bin/env python3
"""Sampler bench on the ring's own nodes: the crossings of the phase indices that bracket the middle of the
locking range, the decisions one DAC LSB and more from them, and their drift from -40 to 125 C.

The ring is locked by rx at the row's forwarded clock in the reduced deck of the loop bench (bias, rx,
ring_core, the four phase_buf, the sampler and the first divider stages, with the same phase loads), so sclk,
sel and every load are the product's. The sampling phase is moved against the ring by stepping the DAC, which
moves the locked ring about 1.3 to 1.9 degrees a code, and within the code where a decision flips by stepping
the forwarded clock a quarter of a code's detuning at a time. Every kept decision at least one LSB from a
crossing is judged.
"""
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
from crossing import drift_ps, flip, wrong_decisions  # noqa: E402
from measure import (MeasureError, crossings, differential_edges, irregular_indices,  # noqa: E402
                     phase_transitions, pick_phase_index, window_decisions, window_reads, wrap)

# about 1.9 degrees a DAC code at tt: the DAC steps span 15 degrees round the middle of the locking range, and
# the clock steps place a crossing to half a degree
OFFSETS = tuple(range(-4, 5))
SUBSTEPS = 4
MARGIN = 3
EXPECT_REACH = 2
LSB_DEG = 1.2
COARSE_OFFSETS = tuple(range(-16, 17, 4))
CYCLES = 6.0
PROBE_OFFSET = 4
PROBE_CYCLES = 5.0
# a new phase index reaches the kept decision after up to two output cycles: the next instant, the retiming
# flip-flop one instant later and the next rising edge of sel
PROBE_SETTLE = 2.5
COLD, HOT = -40.0, 125.0
WIDEST_GAP_DEG = 5.0


def sampling_phase(ring_deg):
    # sclk follows the input, so a ring that lags the input further is sampled earlier in its own cycle
    return (-np.asarray(ring_deg, dtype=float)) % 360.0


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


def index_crossing(reads, ring, offsets=OFFSETS, widest=WIDEST_GAP_DEG):
    """Crossing of one index in sampling phase, the gap it lies in, and the DAC offset of the step below it.

    The crossing lies between the steps whose majorities read 0 below and 1 above it.
    """
    steps = [(float(sampling_phase(ring[offset])), majority(reads[offset]), offset) for offset in offsets
             if math.isfinite(ring[offset])]
    known = [(phase, value, offset) for phase, value, offset in steps if value is not None]
    if len(known) < 2:
        raise MeasureError("fewer than two DAC steps give a steady decision")
    crossing, gap = flip([phase for phase, _, _ in known], [value for _, value, _ in known])
    if gap > widest:
        raise MeasureError(f"the decisions flip across a gap of {gap:.1f} deg, so the crossing lies outside "
                           "the stepped DAC codes or reads the wrong way round")
    below = min(known, key=lambda step: abs(wrap(step[0] - (crossing - gap / 2), 360)))
    return crossing, gap, below[2]


def judged_reads(reads, ring, crossing, offsets=OFFSETS, nearest=LSB_DEG):
    """Every read of the DAC steps that lie at least nearest degrees of sampling phase from the crossing."""
    found = []
    for offset in offsets:
        if not math.isfinite(ring[offset]):
            continue
        phase = float(sampling_phase(ring[offset]))
        if abs(wrap(phase - crossing, 360)) >= nearest:
            found += [(phase, value) for value in reads[offset]]
    return found


def fine_frequencies(fin, gain_mhz, substeps=SUBSTEPS, margin=MARGIN):
    """Forwarded clocks that detune the ring by 1/substeps of a DAC code each, from margin steps short of the
    lower code to margin steps past the next code; a lower clock leaves a faster ring.

    The margin covers the degree or so by which a run on a stepped clock and a run on DAC steps can place the
    crossing differently.
    """
    if not gain_mhz > 0 or substeps < 1 or margin < 0:
        raise MeasureError("the DAC gain and the number of steps must be positive")
    step = 2 * gain_mhz * 1e6 / substeps
    return [fin - number * step for number in range(-margin, substeps + margin + 1)]


def fine_crossing(fin, vdd, band, dac, gain_mhz, index, reference_deg, work, name, reference_sclk_deg=None):
    """Crossing of one index placed inside its DAC bracket by stepping the forwarded clock, and its gap.

    The DAC stays at dac, the lower code of the bracket, whose ring phase reference_deg sets the lock state.
    Each clock is held as long as a DAC step of the bracket, so the ring's phase settles and the sampler's
    history is the same as there. With reference_sclk_deg (the ring's phase against the sampler's clock edge
    at the lower code), the crossing's sampling phase against that edge comes third.
    """
    period = 2 / fin
    dwell = CYCLES * period
    when = loop.BRACKET_SETTLE_NS * 1e-9
    frequencies = fine_frequencies(fin, gain_mhz)
    schedule, windows = [(0.0, frequencies[0])], []
    for number, frequency in enumerate(frequencies):
        if number:
            schedule.append((when, frequency))
            when += loop.BRACKET_DAC_SETTLE_NS * 1e-9
        windows.append((when, when + dwell))
        when += dwell
    _, ports = loop.open_loop_top(loop.analog_top())
    select = loop.sampler_select(loop.analog_top())
    vectors = {"v(ph0)", f"v({select})", "v(samp_q)", "v(ckin_p)", "v(ckin_n)"}
    if reference_sclk_deg is not None:
        vectors |= {"v(xana.o1p)", "v(xana.o1n)", "v(xana.sclk)"}
    deck = (loop.open_loop_deck(f"beiquad sampler fine crossing of index {index}, band {band} dac {dac}", ports,
                                fin, vdd, band, [(0.0, dac)], [(0.0, index)], clock_schedule=schedule,
                                stop=when + 2 * period)
            + loop.control(when * 1e9 + 1.0, sorted(vectors), fin))
    raw = loop.run(deck, work / name, "fine")
    t = raw.time
    reads = window_reads(t, raw.find(select), raw.find("samp_q"), windows, period, vdd)
    inputs = differential_edges(t, raw.find("ckin_p"), raw.find("ckin_n"))
    ring = [same_state(phase, reference_deg)
            for phase in loop.window_phases(crossings(t, raw.find("ph0"), vdd / 2), inputs, windows)]
    steps = [(float(sampling_phase(r)), majority(values)) for r, values in zip(ring, reads) if math.isfinite(r)]
    known = [(phase, value) for phase, value in steps if value is not None]
    if len(known) < 2:
        raise MeasureError(f"index {index}: fewer than two clock steps give a steady decision")
    crossing, gap = flip([phase for phase, _ in known], [value for _, value in known])
    if reference_sclk_deg is None:
        return crossing, gap
    edge = [same_state(phase, reference_sclk_deg) for phase, r in zip(loop.ring_against_sclk(raw, windows), ring)
            if math.isfinite(r)]
    return crossing, gap, edge_phase(crossing, [phase for phase, _ in steps], edge)


def clock_or_bracket(clock_args, bracket):
    """The crossing from the clock steps, or from the DAC steps (bracket, with its wider gap) where the clock
    steps do not flip."""
    try:
        return fine_crossing(*clock_args)
    except MeasureError as error:
        print(f"sampler bench: index {clock_args[5]}: {error}; the DAC steps place the crossing", file=sys.stderr)
        return bracket


def edge_phase(crossing_deg, sampling_deg, ring_edge_deg):
    """Sampling phase against the sampler's clock edge at a crossing given in the bench's sampling phase.

    Both phases of each step move together, so the one is interpolated at the crossing from the other.
    """
    if len(sampling_deg) != len(ring_edge_deg) or len(sampling_deg) < 2:
        raise MeasureError("each step needs both phases")
    sampled = np.unwrap(np.radians(sampling_deg))
    edge = np.unwrap(np.radians(sampling_phase(ring_edge_deg)))
    order = np.argsort(sampled)
    at = np.radians(crossing_deg)
    at += 2 * np.pi * np.round((sampled[order][0] - at) / (2 * np.pi))
    if not sampled[order][0] - 1e-9 <= at <= sampled[order][-1] + 1e-9:
        raise MeasureError(f"the crossing at {crossing_deg:.2f} deg lies outside the stepped phases")
    return float(np.degrees(np.interp(at, sampled[order], edge[order])) % 360.0)


def sweep(fin, vdd, band, dac, work):
    """Kept decision of every phase index at the centre code (the loop bench's sweep), then of the indices
    beside each transition with the ring PROBE_OFFSET codes faster and slower, in one more run.

    Returns the transitions and reads {(dac offset, index): value} for pick_phase_index.
    """
    period = 2 / fin
    top = loop.analog_top()
    _, ports = loop.open_loop_top(top)
    select = loop.sampler_select(top)
    decisions, _, _ = loop.phase_sweep(fin, vdd, band, dac, work)
    print("sweep decisions: " + "".join("x" if d is None else str(d) for d in decisions), file=sys.stderr)
    transitions = phase_transitions(decisions, loop.PHASE_COUNT)
    reads = {(0, index): value for index, value in enumerate(decisions)}

    indices = [index for span in transitions for index in span]
    when = loop.BRACKET_SETTLE_NS * 1e-9
    dac_schedule = [(0.0, dac + PROBE_OFFSET)]
    schedule = [(0.0, indices[0])]
    windows = []
    for offset in (PROBE_OFFSET, -PROBE_OFFSET):
        if offset != PROBE_OFFSET:
            dac_schedule.append((when, dac + offset))
            when += loop.BRACKET_DAC_SETTLE_NS * 1e-9
        for index in indices:
            schedule.append((when, index))
            windows.append((when, when + PROBE_CYCLES * period))
            when += PROBE_CYCLES * period
    deck = loop.open_loop_deck(f"beiquad sampler probe, band {band} dac {dac}", ports, fin, vdd, band,
                               dac_schedule, schedule)
    raw = loop.run(deck + loop.control(when * 1e9 + 1.0, [f"v({select})", "v(samp_q)"], fin),
                   work / "probe", "probe")
    probed = window_decisions(raw.time, raw.find(select), raw.find("samp_q"), windows, period, vdd,
                              settle=PROBE_SETTLE)
    keys = [(offset, index) for offset in (PROBE_OFFSET, -PROBE_OFFSET) for index in indices]
    reads |= dict(zip(keys, probed))
    return transitions, reads


def centre_phase(ring, offset):
    """Sampling phase at a fractional DAC offset, from the ring's phase at the stepped offsets in lock."""
    steps = sorted(step for step in ring if math.isfinite(ring[step]))
    if len(steps) < 2:
        raise MeasureError("fewer than two DAC steps hold lock")
    phases = np.unwrap(np.radians([ring[o] for o in steps]))
    return float(sampling_phase(np.degrees(np.interp(offset, steps, phases))))


def coarse_flip(reads):
    """The two coarse DAC offsets between which the majority reads 0 and then 1 as the ring speeds up."""
    steps = [(offset, majority(reads[offset])) for offset in sorted(reads)]
    found = [(low, high) for (low, first), (high, second) in zip(steps, steps[1:]) if first == 0 and second == 1]
    if len(found) != 1:
        raise MeasureError(f"the coarse DAC steps read {[value for _, value in steps]}, not one flip from 0 to 1")
    return found[0]


def single_offsets(expect, reach=EXPECT_REACH):
    """DAC offsets of a run of single codes round an expected lower code of the bracket, always holding the codes
    either side of the centre, where zero detuning lies."""
    return tuple(range(min(expect - reach, -1), max(expect + reach + 1, 1) + 1))


def crossing_from_centre(fin, vdd, index, work, band=None, expect=None):
    """Crossing of one index at the deck's temperature: from the sampling phase at zero detuning, and against
    the sampler's clock edge, with the sampling phase at zero detuning against that edge, all in degrees.

    With band given, the band stays fixed and only the centre DAC code is searched. With expect, the DAC offset
    of the lower code that brackets the crossing at another temperature, a run of single codes round it comes
    first. Where it holds no single flip, or without expect, a coarse run finds the two DAC codes the crossing
    lies between and a run of single codes places it between two codes. A run of clock steps inside that code
    follows.
    """
    band, dac, f_band, gain = loop.centre_codes(fin, vdd, work, band=band)
    exact = 32 + (fin / 2e6 - f_band) / gain - dac
    found = None
    if expect is not None:
        offsets = single_offsets(expect)
        if not 1 <= dac + offsets[0] <= dac + offsets[-1] <= 62:
            raise loop.BenchError(f"the centre code {dac} leaves no room for DAC steps {offsets}")
        reads, ring, ring_edge = loop.phase_bracket(fin, vdd, band, dac, index, work, offsets, CYCLES,
                                                    f"single_{index}", sclk=True)
        try:
            found = offsets, reads, ring, ring_edge, index_crossing(reads, ring, offsets)
        except MeasureError as error:
            print(f"sampler bench: index {index}: {error}; a coarse run follows", file=sys.stderr)
    if found is None:
        if not 1 <= dac + min(COARSE_OFFSETS) <= dac + max(COARSE_OFFSETS) <= 62:
            raise loop.BenchError(f"the centre code {dac} leaves no room for DAC steps {COARSE_OFFSETS}")
        reads, coarse, coarse_edge = loop.phase_bracket(fin, vdd, band, dac, index, work, COARSE_OFFSETS,
                                                        CYCLES, f"coarse_{index}", sclk=True)
        # a code either side, since a run of single codes can place the ring a degree away from the coarse run
        low, high = coarse_flip(reads)
        offsets = tuple(range(low - 1, high + 2))
        reads, ring, ring_edge = loop.phase_bracket(fin, vdd, band, dac, index, work, offsets, CYCLES,
                                                    f"fine_{index}", sclk=True)
        ring = {offset: same_state(phase, coarse[low]) for offset, phase in ring.items()}
        ring_edge = {offset: same_state(phase, coarse_edge[low]) for offset, phase in ring_edge.items()}
        found = offsets, reads, coarse | ring, coarse_edge | ring_edge, index_crossing(reads, ring, offsets)
    offsets, reads, ring, ring_edge, (crossing, gap, below) = found
    steps = [offset for offset in offsets if math.isfinite(ring[offset]) and math.isfinite(ring_edge[offset])]
    bracket = (crossing, gap, edge_phase(crossing, [float(sampling_phase(ring[o])) for o in steps],
                                         [ring_edge[o] for o in steps]))
    crossing, gap, edge = clock_or_bracket((fin, vdd, band, dac + below, gain, index, ring[below], work,
                                            f"clock_{index}", ring_edge[below]), bracket)
    centre = centre_phase(ring, exact)
    centre_edge = centre_phase(ring_edge, exact)
    return {"detuned": wrap(crossing - centre, 360), "edge": edge, "centre_edge": centre_edge,
            "gap": gap, "band": band, "dac": dac}


def main():
    # the loop bench's closed loop sets the wall time of a whole run, so this bench yields the cores to it
    os.nice(10)
    begin = time.process_time()
    fin = float(os.environ.get("SIGNOFF_FIN", "1.4e9"))
    vdd = float(loop.env("SIGNOFF_VDD"))
    work = Path(loop.env("SIGNOFF_DIR"))
    output_period = 2 / fin

    band, dac, f_band, gain = loop.centre_codes(fin, vdd, work / "room")
    exact = 32 + (fin / 2e6 - f_band) / gain - dac
    print(f"band = {band}")
    print(f"centre_dac = {dac}")
    transitions, reads = sweep(fin, vdd, band, dac, work / "room")
    rising, falling = transitions
    print(f"transition_gap = {(falling[0] - rising[0]) % loop.PHASE_COUNT}")

    # the two indices that bracket the middle of the locking range, a faster ring reading 1
    for index, values in irregular_indices(reads, transitions).items():
        print(f"sampler bench: index {index} reads {values} over the probe's DAC offsets, left out of the pick",
              file=sys.stderr)
    _, _, number = pick_phase_index(reads, transitions)
    pair = (transitions[number][0], transitions[number][-1])
    found = loop.parallel([(loop.phase_bracket, fin, vdd, band, dac, index, work / "room", OFFSETS, CYCLES)
                           for index in pair])
    coarse = [index_crossing(reads, ring) for reads, ring in found]
    placed = loop.parallel([(clock_or_bracket, (fin, vdd, band, dac + below, gain, index, ring[below],
                                                work / "room", f"clock_{index}"), (crossing, gap))
                            for index, (crossing, gap, below), (_, ring) in zip(pair, coarse, found)])
    placed_deg, below_of, judged, wrong = {}, {}, 0, 0
    for index, (reads, ring), (crossing, gap), (_, _, below) in zip(pair, found, placed, coarse):
        below_of[index] = below
        placed_deg[index] = wrap(crossing - centre_phase(ring, exact), 360)
        near = judged_reads(reads, ring, crossing)
        judged += len(near)
        wrong += wrong_decisions([p for p, _ in near], [v for _, v in near], crossing)
        print(f"crossing_n{index:02d}_deg = {placed_deg[index]:.2f}")
        print(f"crossing_n{index:02d}_resolution_deg = {gap:.2f}")
    step = abs(wrap(placed_deg[pair[1]] - placed_deg[pair[0]], 360))
    print(f"step_centre_deg = {step:.2f}")
    print(f"judged_decisions = {judged}")
    print(f"wrong_decisions = {wrong}")

    # drift of the index nearer the middle, at the corner's process and supply, with the band and the sampler's
    # code fixed as after calibration
    nearest = min(pair, key=lambda index: abs(placed_deg[index]))
    print(f"drift_index = {nearest}")
    found = {}
    for temp in (COLD, HOT):
        loop.HEADER_TEMP = temp
        try:
            found[temp] = crossing_from_centre(fin, vdd, nearest, work / f"temp_{temp:g}", band=band,
                                               expect=below_of[nearest])
        except (loop.BenchError, MeasureError) as error:
            # the other figures stand; the drift figures stay unprinted, so their rows fail as not measured
            print(f"sampler bench: no crossing of index {nearest} at {temp:g} C: {error}", file=sys.stderr)
    loop.HEADER_TEMP = None
    to_ps = output_period * 1e12 / 360
    for temp, figures in found.items():
        label = "cold" if temp == COLD else "hot"
        print(f"band_{label} = {figures['band']}")
        print(f"centre_dac_{label} = {figures['dac']}")
        print(f"crossing_{label}_ps = {figures['detuned'] * to_ps:.2f}")
        print(f"crossing_{label}_resolution_ps = {figures['gap'] * to_ps:.2f}")
        print(f"edge_crossing_{label}_ps = {figures['edge'] * to_ps:.2f}")
        print(f"edge_centre_{label}_ps = {figures['centre_edge'] * to_ps:.2f}")
    print(f"drift_found = {int(len(found) == 2)}")
    if len(found) == 2:
        cold, hot = found[COLD], found[HOT]
        for figure, key in (("drift_ps", "detuned"), ("edge_drift_ps", "edge"), ("centre_drift_ps", "centre_edge")):
            print(f"{figure} = {drift_ps({nearest: cold[key]}, {nearest: hot[key]}, output_period):.2f}")
    print(f"cpu_s = {time.process_time() - begin + loop.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (loop.BenchError, MeasureError) as error:
        print(f"sampler bench: {error}", file=sys.stderr)
        sys.exit(1)
