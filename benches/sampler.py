#!/usr/bin/env python3
"""Sampler bench on the ring's own nodes: the crossings of the phase indices that bracket the middle of the
locking range, decisions one DAC LSB either side of them, and their drift from -40 to 125 C.

The ring is locked by rx at the row's forwarded clock in the reduced deck of the loop bench (bias, rx,
ring_core, the four phase_buf and the sampler, with the same phase loads), so sclk, sel and every load are the
product's. The sampling phase is moved against the ring by stepping the DAC, which moves the locked ring
about 1.2 degrees a code, and every kept decision of every step is judged.
"""
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
from crossing import drift_ps, flip, wrong_decisions  # noqa: E402
from measure import MeasureError, phase_transitions, pick_phase_index, window_decisions, wrap  # noqa: E402

OFFSETS = tuple(range(-6, 7))
COARSE_OFFSETS = tuple(range(-16, 17, 4))
CYCLES = 6.0
PROBE_OFFSET = 4
PROBE_CYCLES = 3.0
COLD, HOT = -40.0, 125.0
WIDEST_GAP_DEG = 5.0


def sampling_phase(ring_deg):
    # sclk follows the input, so a ring that lags the input further is sampled earlier in its own cycle
    return (-np.asarray(ring_deg, dtype=float)) % 360.0


def majority(values):
    """The value most reads of one step give, None where they tie or none resolved."""
    ones, zeros = values.count(1), values.count(0)
    return 1 if ones > zeros else 0 if zeros > ones else None


def index_crossing(reads, ring, offsets=OFFSETS, widest=WIDEST_GAP_DEG):
    """Crossing of one index in sampling phase, and every read of the two steps either side of it.

    The crossing lies between the steps whose majorities read 0 below and 1 above it, so a wrong read beside
    the crossing is counted by the caller instead of hiding it.
    """
    steps = [(float(sampling_phase(ring[offset])), majority(reads[offset]), offset) for offset in offsets]
    known = [(phase, value, offset) for phase, value, offset in steps if value is not None]
    if len(known) < 2:
        raise MeasureError("fewer than two DAC steps give a steady decision")
    crossing, gap = flip([phase for phase, _, _ in known], [value for _, value, _ in known])
    if gap > widest:
        raise MeasureError(f"the decisions flip across a gap of {gap:.1f} deg, so the crossing lies outside "
                           "the stepped DAC codes or reads the wrong way round")
    below = min(known, key=lambda step: abs(wrap(step[0] - (crossing - gap / 2), 360)))
    above = min(known, key=lambda step: abs(wrap(step[0] - (crossing + gap / 2), 360)))
    near = [(below[0], value) for value in reads[below[2]]] + [(above[0], value) for value in reads[above[2]]]
    return crossing, gap, near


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
    probed = window_decisions(raw.time, raw.find(select), raw.find("samp_q"), windows, period, vdd)
    keys = [(offset, index) for offset in (PROBE_OFFSET, -PROBE_OFFSET) for index in indices]
    reads |= dict(zip(keys, probed))
    return transitions, reads


def centre_phase(ring, offset):
    """Sampling phase at a fractional DAC offset, from the ring's phase at the stepped offsets."""
    steps = sorted(ring)
    phases = np.unwrap(np.radians([ring[o] for o in steps]))
    return float(sampling_phase(np.degrees(np.interp(offset, steps, phases))))


def coarse_flip(reads):
    """The two coarse DAC offsets between which the majority reads 0 and then 1 as the ring speeds up."""
    steps = [(offset, majority(reads[offset])) for offset in sorted(reads)]
    found = [(low, high) for (low, first), (high, second) in zip(steps, steps[1:]) if first == 0 and second == 1]
    if len(found) != 1:
        raise MeasureError(f"the coarse DAC steps read {[value for _, value in steps]}, not one flip from 0 to 1")
    return found[0]


def crossing_from_centre(fin, vdd, index, work):
    """Crossing of one index in degrees from the sampling phase at zero detuning, at the deck's temperature.

    A coarse run finds the two DAC codes the crossing lies between, then a run of single codes places it.
    """
    band, dac, f_band, gain = loop.centre_codes(fin, vdd, work)
    if not 0 <= dac + min(COARSE_OFFSETS) <= dac + max(COARSE_OFFSETS) <= 63:
        raise loop.BenchError(f"the centre code {dac} leaves no room for DAC steps {COARSE_OFFSETS}")
    exact = 32 + (fin / 2e6 - f_band) / gain - dac
    reads, coarse = loop.phase_bracket(fin, vdd, band, dac, index, work, COARSE_OFFSETS, CYCLES, f"coarse_{index}")
    low, high = coarse_flip(reads)
    offsets = tuple(range(low, high + 1))
    reads, ring = loop.phase_bracket(fin, vdd, band, dac, index, work, offsets, CYCLES, f"fine_{index}")
    crossing, gap, _ = index_crossing(reads, ring, offsets)
    return wrap(crossing - centre_phase(coarse | ring, exact), 360), gap, band, dac


def main():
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
    _, _, number = pick_phase_index(reads, transitions)
    pair = (transitions[number][0], transitions[number][-1])
    found = loop.parallel([(loop.phase_bracket, fin, vdd, band, dac, index, work / "room", OFFSETS, CYCLES)
                           for index in pair])
    crossings, judged, wrong = {}, 0, 0
    for index, (reads, ring) in zip(pair, found):
        crossing, gap, near = index_crossing(reads, ring)
        crossings[index] = wrap(crossing - centre_phase(ring, exact), 360)
        judged += len(near)
        wrong += wrong_decisions([p for p, _ in near], [v for _, v in near], crossing)
        print(f"crossing_n{index:02d}_deg = {crossings[index]:.2f}")
        print(f"crossing_n{index:02d}_resolution_deg = {gap:.2f}")
    step = abs(wrap(crossings[pair[1]] - crossings[pair[0]], 360))
    print(f"step_centre_deg = {step:.2f}")
    print(f"judged_decisions = {judged}")
    print(f"wrong_decisions = {wrong}")

    # drift of the index nearer the middle, at the corner's process and supply
    nearest = min(pair, key=lambda index: abs(crossings[index]))
    print(f"drift_index = {nearest}")
    found = {}
    for temp in (COLD, HOT):
        loop.HEADER_TEMP = temp
        try:
            found[temp] = crossing_from_centre(fin, vdd, nearest, work / f"temp_{temp:g}")
        except MeasureError as error:
            # the other figures stand; drift_ps stays unprinted, so its row fails as not measured
            print(f"sampler bench: no crossing of index {nearest} at {temp:g} C: {error}", file=sys.stderr)
    loop.HEADER_TEMP = None
    for temp, (crossing, gap, band_t, dac_t) in found.items():
        label = "cold" if temp == COLD else "hot"
        print(f"band_{label} = {band_t}")
        print(f"centre_dac_{label} = {dac_t}")
        print(f"crossing_{label}_ps = {crossing / 360 * output_period * 1e12:.2f}")
        print(f"crossing_{label}_resolution_ps = {gap / 360 * output_period * 1e12:.2f}")
    print(f"drift_found = {int(len(found) == 2)}")
    if len(found) == 2:
        print(f"drift_ps = {drift_ps({nearest: found[COLD][0]}, {nearest: found[HOT][0]}, output_period):.2f}")
    print(f"cpu_s = {time.process_time() - begin + loop.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (loop.BenchError, MeasureError) as error:
        print(f"sampler bench: {error}", file=sys.stderr)
        sys.exit(1)
