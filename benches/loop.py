#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop_verdict import (PRESET_DISTANCE, beat_frequency, crossing_from_phases, flip_code,  # noqa: E402
                          indices_between, locking_range, residual_detuning, transition_gap, transitions_between)
from phase_index import (band_guess, clock_for_offset, nearest_band, same_state, window_decisions,  # noqa: E402
                         zero_detuning)
from waveform import MeasureError, crossings, differential_edges, wrap  # noqa: E402
from spicedeck import (BAND_BITS, BAND_STEP, DAC_BITS, DETECTOR_BITS, PHASE_BITS, PHASE_COUNT,  # noqa: E402
                       ROOT, BenchError, analog_instance, analog_top, bits, code_levels, control, cpu_seconds, env,
                       forwarded_clock, kit_cell, netlist_kind, parallel, phase_loads, preamble, ring_against_sclk,
                       ring_ic, run,
                       sampler_clock_load, sampler_select, settled_nodes, stepped_sources, window_phases)

COSIM = ROOT / "build/cosim/beiquad_cosim.so"
WRAPPER = ROOT / "benches/cosim/beiquad_cosim.v"

PHASE_ERROR_DEG = 30.0

# closed loop: the cap in logic clocks (fin/16), the preset's side of the crossing code at each corner (+1 below)
CAP_LOGIC_CLOCKS = 170
FINISH_LOGIC_CLOCKS = 13
PRESET_SIDE = {"tt": 1, "ff_cold": 1, "ss_hot": -1}
# at most this many ngspice runs side by side
JOBS = 3

# a new phase index reaches the kept decision up to two output cycles later, so every index is held this long
# and read only after the first READ_AFTER_CYCLES
HOLD_CYCLES = 4.5
READ_AFTER_CYCLES = 2.5

# The receiver's and the injection divider's coupling settle within about 50 ns of the operating point with the
# clock running (tt). The first run lasts SETTLE_RUN_NS and fails where band 8's f0 still moves by more than
# SETTLE_DRIFT between its two windows, each SETTLE_WINDOW_NS long.
SETTLE_RUN_NS = 90.0
SETTLE_WINDOW_NS = 25.0
SETTLE_DRIFT = 2e-3

# free-running runs, inj_en low with the forwarded clock running
# a DAC or band step moves f0 by several percent for about 8 ns while the ring's tail bias recovers
FREE_START_NS = 10.0
FREE_SETTLE_NS = 10.0
FREE_CYCLES = 8
FREE_LONGEST_NS = 60.0
DAC_GAIN_GUESS = 0.005
# the clock beats with the free ring through the held injection and pulls it by up to a percent, so zero
# detuning is taken between codes far enough either side for a short beat, where the pull is symmetric
ZERO_SPAN = 9

# locked runs of the whole deck, in ns and DAC codes
LOCK_SETTLE_NS = 10.0
ENABLE_SETTLE_NS = 30.0
DAC_SETTLE_NS = 8.0
JUMP_SETTLE_NS = 12.0
CLOCK_SETTLE_NS = 4.0
COARSE_STEP = 8
# codes read on the preset's side of the sweep's code and beyond it; the kept index flips beyond it
CROSSING_NEAR = 2
CROSSING_FAR = 3
FAR_OFFSET = 9
FAR_CYCLES = 10
# a quarter of a code apart round the lower code of the flip; a clock step moves the ring against the sampler's
# clock edge by up to a code less than the DAC step it stands for, so the steps reach past the upper code
FINE_OFFSETS = (-0.125, 0.125, 0.375, 0.625, 0.875, 1.125, 1.375, 1.625)


def input_delay(start_deg, settled_deg, fin, error_deg=PHASE_ERROR_DEG):
    """Delay of the forwarded clock that puts the ring's first edges error_deg after its locked phase.

    Phases are output degrees of the output edge after the input edge, from a run whose input starts at 0.
    Delaying the input by one input period moves the output phase by -180 degrees, an equivalent lock state.
    """
    error = wrap(start_deg - settled_deg)
    return ((error - error_deg) / 180.0 / fin) % (1.0 / fin)


def side_by_side(jobs):
    """Runs jobs [(function, *arguments), ...] at most JOBS at a time and returns their results in order."""
    if len(jobs) > JOBS:
        return side_by_side(jobs[:JOBS]) + side_by_side(jobs[JOBS:])
    return parallel(jobs)


class Stages:
    """Wall and CPU time of the bench's stages; a stage's CPU is every ngspice run it waited for."""

    def __init__(self):
        self.done = []
        self.begin = time.monotonic()

    def run(self, name, function, *arguments):
        wall, cpu = time.monotonic(), cpu_seconds()
        result = function(*arguments)
        self.done.append((name, time.monotonic() - wall, cpu_seconds() - cpu))
        print(f"loop bench: stage {name} took {self.done[-1][1]:.0f} s of wall and {self.done[-1][2]:.0f} s of "
              "CPU", file=sys.stderr)
        return result

    def print(self):
        for name, wall, cpu in self.done:
            print(f"wall_{name}_s = {wall:.0f}")
            print(f"cpu_{name}_s = {cpu:.0f}")
        print(f"wall_s = {time.monotonic() - self.begin:.0f}")
        print(f"cpu_s = {self.cpu():.0f}")

    def cpu(self):
        return sum(cpu for _, _, cpu in self.done)


# open-loop runs of the whole deck

def logic_inputs():
    """The kit buffers that take clk, ck_ref8, samp_q and det_q into the logic, as in the closed loop."""
    return "".join(f"xbi_{name} {name} 0 0 vdd vdd b_{name} sky130_fd_sc_hd__buf_2\n"
                   for name in ("clk", "ck_ref8", "samp_q", "det_q"))


def buffered_sources(names, schedule, width, vdd):
    """A code as stepped_sources gives it, each line through the kit buffer that the closed loop drives it with.

    The sampler's phase code lines are kicked by the sampler every cycle, and through a kit buffer's output
    resistance the kick moved the crossing of a phase index by two DAC codes against ideal sources.
    """
    text = stepped_sources([f"l_{name}" for name in names], schedule, width, vdd)
    return text + "".join(f"xbf_{name} l_{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2\n" for name in names)


def whole_deck(title, fin, vdd, band_schedule, dac_schedule, phase_schedule, nodes, inj_en=1, delay=0.0,
               clock_schedule=None, stop=None):
    """beiquad_analog whole, with its phase loads and the logic's input buffers, every code line driven from a
    source: band, DAC and phase index follow their schedules [(time, code), ...] through the kit buffers of the
    closed loop, trims 8, detector 0 and inj_en straight, as the closed loop holds them. The run starts from the
    snapshot nodes."""
    text = analog_top()
    static = {name: level for name, level in code_levels(0, 0, 0).items()
              if name not in BAND_BITS + DAC_BITS + PHASE_BITS} | {"inj_en": inj_en}
    return (preamble(title, text) + sampler_clock_load() + kit_cell("sky130_fd_sc_hd__buf_2")
            + "vdd vdd 0 {vdd}\n" + analog_instance(text) + phase_loads() + logic_inputs()
            + "".join(f"vc_{name} {name} 0 {vdd * level:g}\n" for name, level in static.items())
            + buffered_sources(BAND_BITS, band_schedule, 4, vdd)
            + buffered_sources(DAC_BITS, dac_schedule, 6, vdd)
            + buffered_sources(PHASE_BITS, phase_schedule, len(PHASE_BITS), vdd)
            + forwarded_clock(fin, delay, True, clock_schedule, stop) + ring_ic(vdd, nodes))


def snapshot_vectors(nodes, vectors):
    """Vectors to save for a run that ends in a snapshot of the nodes that the first snapshot holds."""
    return sorted(set(vectors) | {f"v({node})" for node in nodes})


def free_running(fin, vdd, steps, expected, folder, nodes):
    """f0 in MHz at each (band, dac) of steps, stepped in one run of the whole deck with inj_en low and the
    forwarded clock running, from the snapshot nodes. Each step is held long enough for FREE_CYCLES cycles and for
    a whole beat period with fin/2 at the frequency expected there (MHz), up to FREE_LONGEST_NS."""
    when, windows = FREE_START_NS * 1e-9 - FREE_SETTLE_NS * 1e-9, []
    bands, dacs = [], []
    for (band, dac), guess in zip(steps, expected):
        period = 1e-6 / guess
        beat = 1.2e-6 / max(abs(guess - fin / 2e6), 1e-3) + period
        dwell = FREE_SETTLE_NS * 1e-9 + min(max((FREE_CYCLES + 2) * period, beat), FREE_LONGEST_NS * 1e-9)
        bands.append((0.0 if not windows else when, band))
        dacs.append((0.0 if not windows else when, dac))
        windows.append((when + FREE_SETTLE_NS * 1e-9, when + dwell))
        when += dwell
    deck = (whole_deck(f"beiquad free-running ring, steps {steps}", fin, vdd, bands, dacs, [(0.0, 0)], nodes,
                       inj_en=0)
            + control(when * 1e9, ["v(ph0)"], fin))
    raw = run(deck, folder, "free")
    edges = crossings(raw.time, raw.find("ph0"), vdd / 2)
    return [beat_frequency(edges, window, fin / 2, FREE_CYCLES) for window in windows]


def settle_run(fin, vdd, work):
    """f0 of band 8 at DAC 32 after the coupling capacitors have settled from the operating point, and the
    snapshot that every later run starts from."""
    period = 2 / fin
    late = (SETTLE_RUN_NS - SETTLE_WINDOW_NS) * 1e-9
    early = late - SETTLE_WINDOW_NS * 1e-9
    # The run ends on an input edge, where the clock sources stand as they do at time zero, so that the
    # receiver's coupling capacitors start the next runs charged as they were.
    stop = math.ceil(SETTLE_RUN_NS * 1e-9 * fin) / fin
    deck = (whole_deck("beiquad free-running ring settling, band 8 dac 32", fin, vdd, [(0.0, 8)], [(0.0, 32)],
                       [(0.0, 0)], None, inj_en=0)
            + control(stop * 1e9, ["all"], fin, start_ns=early * 1e9 - period * 1e9))
    raw = run(deck, work / "free_b8", "free")
    edges = crossings(raw.time, raw.find("ph0"), vdd / 2)
    before, after = (beat_frequency(edges, window, fin / 2, FREE_CYCLES) for window in ((early, late), (late, stop)))
    drift = after / before - 1
    print(f"loop bench: band 8 at DAC 32 {before:.2f} MHz from {early * 1e9:.0f} ns and {after:.2f} MHz from "
          f"{late * 1e9:.0f} ns", file=sys.stderr)
    if not abs(drift) <= SETTLE_DRIFT:
        raise BenchError(f"band 8's f0 still moves {drift * 100:+.3f} % over the last {SETTLE_WINDOW_NS:g} ns of the "
                         f"{SETTLE_RUN_NS:g} ns settling run, {SETTLE_DRIFT * 100:g} % allowed")
    return after, settled_nodes(raw), drift


def pick_band(f_band, step, target):
    """The band offset (-1, 0 or +1) whose f0 at DAC 32 lies nearest target, from the band's own f0 there and its
    neighbours' estimated a step of step (a fraction) away."""
    if not step > 0:
        raise BenchError(f"a band step of {step:.4f} is not positive")
    return nearest_band({-1: f_band / (1 + step), 0: f_band, 1: f_band * (1 + step)}, target)


def band_and_zero(fin, vdd, f8, nodes, work):
    """Band nearest fin/2 at DAC 32, its zero-detuning code, the DAC gain there in MHz a code and {band: f0 at DAC
    32}, band 8 measured and the others from the zero runs' line.

    The zero runs go straight to the band that band 8's f0 predicts. Its neighbours are estimated a band step away,
    the step taken between band 8 and that band where they differ, and where one lies nearer fin/2 its own zero
    runs follow.
    """
    target = fin / 2 / 1e6
    band = band_guess(f8, 8, target, BAND_STEP)
    predicted = 32 + (target / (f8 * (1 + BAND_STEP) ** (band - 8)) - 1) / DAC_GAIN_GUESS
    found, zeros = {8: f8}, {}
    while band not in zeros:
        zero, gain = zero_runs(fin, vdd, band, predicted, nodes, work)
        zeros[band] = zero, gain
        found[band] = target + gain * (32 - zero)
        step = BAND_STEP if band == 8 else (found[band] / f8) ** (1 / (band - 8)) - 1
        move = pick_band(found[band], step, target)
        if not move or not 0 <= band + move <= 15:
            break
        band += move
        neighbour = found[band - move] * (1 + step) ** move
        predicted = 32 + (target - neighbour) / (gain * (1 + step) ** move)
    band = nearest_band({searched: found[searched] for searched in zeros}, target)
    zero, gain = zeros[band]
    if not FAR_OFFSET <= zero <= 63 - FAR_OFFSET:
        raise BenchError(f"zero detuning at DAC {zero:.2f} leaves no room for the preset at band {band}")
    return band, zero, gain, found


def zero_runs(fin, vdd, band, predicted, nodes, work):
    """DAC code of zero detuning at band (a fraction) and the DAC's gain in MHz a code round it, from f0 at two
    codes ZERO_SPAN either side of the code predicted, one run each side by side."""
    target = fin / 2 / 1e6
    for attempt in range(3):
        middle = min(max(int(round(predicted)), ZERO_SPAN), 63 - ZERO_SPAN)
        codes = (middle - ZERO_SPAN, middle + ZERO_SPAN)
        expected = [target * (1 + DAC_GAIN_GUESS * (code - predicted)) for code in codes]
        results = side_by_side([(free_running, fin, vdd, [(band, code)], [guess],
                                 work / f"free_b{band}_zero{attempt}_{code}", nodes)
                                for code, guess in zip(codes, expected)])
        frequencies = [result[0] for result in results]
        predicted, gain = zero_detuning(codes, frequencies, target)
        print(f"loop bench: band {band}, f0 {frequencies[0]:.2f} and {frequencies[1]:.2f} MHz at DAC {codes[0]} "
              f"and {codes[1]}, zero detuning at {predicted:.2f}", file=sys.stderr)
        if codes[0] <= predicted <= codes[1]:
            return predicted, gain
    raise BenchError(f"zero detuning at {predicted:.2f} lies outside DAC {codes[0]} to {codes[1]} after three runs")


def locked_windows(start, count, fin, settle=0.0):
    """count windows of HOLD_CYCLES output cycles from start, the first after settle."""
    dwell = HOLD_CYCLES * 2 / fin
    begin = start + settle
    return [(begin + n * dwell, begin + (n + 1) * dwell) for n in range(count)]


def index_sweep(fin, vdd, band, dac, indices, work, name, nodes, settle_ns=LOCK_SETTLE_NS, snapshot=False):
    """Kept decision {index: 1, 0 or None} of each phase index, injection on at one DAC code, each index held
    HOLD_CYCLES output cycles and read after READ_AFTER_CYCLES, from the snapshot nodes. With snapshot, the run
    ends on an input edge and its own snapshot comes second."""
    period = 2 / fin
    windows = locked_windows(0.0, len(indices), fin, settle_ns * 1e-9)
    schedule = [(0.0, indices[0])] + [(begin, index) for index, (begin, _) in zip(indices[1:], windows[1:])]
    select = sampler_select(analog_top())
    stop = windows[-1][1] + 0.5e-9
    vectors = [f"v({select})", "v(samp_q)"]
    if snapshot:
        stop = math.ceil(stop * fin) / fin
        vectors = snapshot_vectors(nodes, vectors)
    deck = (whole_deck(f"beiquad phase index sweep, band {band} dac {dac}", fin, vdd, [(0.0, band)], [(0.0, dac)],
                       schedule, nodes)
            + control(stop * 1e9, vectors, fin))
    raw = run(deck, work / name, "sweep")
    decisions = dict(zip(indices, window_decisions(raw.time, raw.find(select), raw.find("samp_q"), windows, period,
                                                   vdd, READ_AFTER_CYCLES)))
    return (decisions, settled_nodes(raw)) if snapshot else decisions


def coarse_sweep(fin, vdd, band, dac, nodes, work):
    """Decisions at every COARSE_STEP-th index and the snapshot of a locked ring at dac that the later locked runs
    start from."""
    # Raising inj_en steps the injection gates' bias, which recovers over about 40 ns, so this sweep waits
    # longer and its end starts the later locked runs.
    return index_sweep(fin, vdd, band, dac, list(range(0, PHASE_COUNT, COARSE_STEP)), work, "sweep_coarse", nodes,
                       ENABLE_SETTLE_NS, True)


def fine_parts(coarse):
    """The indices inside each of the coarse sweep's two gaps where the decision changes, for a run each."""
    print("loop bench: coarse sweep " + " ".join(f"{index}:{'x' if value is None else value}"
                                                 for index, value in coarse.items()), file=sys.stderr)
    gaps = transitions_between(coarse)
    if len(gaps) != 2:
        raise BenchError(f"the coarse sweep changes {len(gaps)} times, not twice")
    return [indices_between(*ordered(pair)) for pair in gaps]


def fine_pairs(coarse, parts, found):
    """The pairs of neighbouring indices (reads 0, reads 1) at the two transitions, from the coarse sweep and the
    decisions found over its gaps' indices."""
    decisions = dict(coarse)
    for part in found:
        decisions |= part
    swept = [index for part in parts for index in part]
    print("loop bench: fine sweep " + " ".join(f"{index}:{'x' if decisions[index] is None else decisions[index]}"
                                               for index in swept), file=sys.stderr)
    pairs = transitions_between(decisions)
    if len(pairs) != 2 or any(abs(wrap(a - b, PHASE_COUNT)) > 2 for a, b in pairs):
        raise BenchError(f"the sweep gives transitions {pairs}, not two between neighbouring indices")
    return pairs


def ordered(pair, count=PHASE_COUNT):
    """The two indices of a pair in increasing order round the turn, the shorter way."""
    a, b = pair
    return (a, b) if (b - a) % count <= count // 2 else (b, a)


def pick_index(pairs, direction, count=PHASE_COUNT):
    """Phase index for the loop and its read at the sweep's DAC code, from the two transitions (reads 0, reads 1).

    On the sampler as built a faster ring reads 1 at the transition where the decision falls as the index rises.
    Of its two indices the one whose crossing lies beyond the sweep's code, seen from the preset, is kept: the
    index reading 0 where the DAC rises from a preset below (direction +1), the one reading 1 where it falls from
    above, so that a preset 8 codes from the sweep's code lies at least 8 codes from the crossing.
    """
    if direction not in (1, -1):
        raise BenchError("direction is +1 or -1")
    falling = [pair for pair in pairs if (pair[1] - pair[0]) % count > count // 2]
    if len(falling) != 1:
        raise BenchError(f"transitions {pairs} hold {len(falling)} where the decision falls as the index rises")
    zero_index, one_index = falling[0]
    return (zero_index, 0) if direction > 0 else (one_index, 1)


def preset_run(fin, vdd, band, preset, nodes, work):
    """The ring locked at the preset from the locked snapshot nodes: its locked phase (output degrees against the
    input) and the snapshot at the run's end, on an input edge, that the closed loop starts from."""
    period = 2 / fin
    settle = JUMP_SETTLE_NS * 1e-9
    stop = math.ceil((settle + FAR_CYCLES * period) * fin) / fin
    vectors = snapshot_vectors(nodes, ["v(ph0)", "v(ckin_p)", "v(ckin_n)"])
    deck = (whole_deck(f"beiquad locked at the preset, band {band} dac {preset}", fin, vdd, [(0.0, band)],
                       [(0.0, preset)], [(0.0, 0)], nodes)
            + control(stop * 1e9, vectors, fin))
    raw = run(deck, work / "preset", "preset")
    inputs = differential_edges(raw.time, raw.find("ckin_p"), raw.find("ckin_n"))
    outputs = crossings(raw.time, raw.find("ph0"), vdd / 2)
    phase = window_phases(outputs, inputs, [(settle, stop)])[0]
    if not math.isfinite(phase):
        raise BenchError(f"the ring does not hold lock at the preset {preset}")
    print(f"loop bench: locked at the preset {preset}, phase {phase:.2f} deg", file=sys.stderr)
    return phase, settled_nodes(raw)


def crossing_run(fin, vdd, band, dac, index, known, direction, nodes, work, name):
    """Reads of one index round DAC code dac, and the ring's locked phase at each code against the input and
    against the sampler's clock edge.

    The run starts FAR_OFFSET codes from dac on the preset's side, for the locking range, then steps from
    CROSSING_NEAR codes on that side to CROSSING_FAR codes past dac one code at a time. known is the index's read
    at dac in the sweep. Returns {code: read}, and {code: phase} against the input and against the clock edge.
    """
    period = 2 / fin
    far = dac - direction * FAR_OFFSET
    codes = ([dac - direction * offset for offset in range(CROSSING_NEAR, 0, -1)]
             + [dac + direction * offset for offset in range(1, CROSSING_FAR + 1)])

    windows = [(LOCK_SETTLE_NS * 1e-9, LOCK_SETTLE_NS * 1e-9 + FAR_CYCLES * period)]
    dac_schedule = [(0.0, far)]
    when = windows[0][1]
    for number, code in enumerate(codes):
        dac_schedule.append((when, code))
        when += (JUMP_SETTLE_NS if number == 0 else DAC_SETTLE_NS) * 1e-9
        windows += locked_windows(when, 1, fin)
        when = windows[-1][1]
    select = sampler_select(analog_top())
    vectors = {"v(ph0)", f"v({select})", "v(samp_q)", "v(ckin_p)", "v(ckin_n)", "v(xana.o1p)", "v(xana.o1n)",
               "v(xana.sclk)"}
    deck = (whole_deck(f"beiquad crossing of index {index}, band {band} round dac {dac}", fin, vdd, [(0.0, band)],
                       dac_schedule, [(0.0, index)], nodes)
            + control(when * 1e9 + 0.5, sorted(vectors), fin))
    raw = run(deck, work / name, "crossing")
    t = raw.time
    reads = window_decisions(t, raw.find(select), raw.find("samp_q"), windows[1:], period, vdd, READ_AFTER_CYCLES)
    inputs = differential_edges(t, raw.find("ckin_p"), raw.find("ckin_n"))
    outputs = crossings(t, raw.find("ph0"), vdd / 2)
    phases = window_phases(outputs, inputs, windows)
    found = {dac: known} | dict(zip(codes, reads))
    edge = same_state(ring_against_sclk(raw, windows))
    return dict(sorted(found.items())), dict(zip([far] + codes, phases)), dict(zip([far] + codes, edge))


def fine_crossing(fin, vdd, band, low, gain, index, nodes, work, name):
    """Reads of one index and the ring's phase against the sampler's clock edge at each step of the forwarded
    clock, stepped so that the ring is detuned about as by FINE_OFFSETS of a code above DAC code low, which is
    held, as [(phase, read), ...]."""
    period = 2 / fin
    clocks = [clock_for_offset(fin, gain, offset) for offset in FINE_OFFSETS]
    windows, schedule = [], [(0.0, clocks[0])]
    when = LOCK_SETTLE_NS * 1e-9
    for number, clock in enumerate(clocks):
        if number:
            schedule.append((when, clock))
            when += CLOCK_SETTLE_NS * 1e-9
        windows += locked_windows(when, 1, fin)
        when = windows[-1][1]
    select = sampler_select(analog_top())
    vectors = [f"v({select})", "v(samp_q)", "v(xana.o1p)", "v(xana.o1n)", "v(xana.sclk)"]
    deck = (whole_deck(f"beiquad fine crossing of index {index}, band {band} dac {low}", fin, vdd, [(0.0, band)],
                       [(0.0, low)], [(0.0, index)], nodes, clock_schedule=schedule, stop=when + 2 * period)
            + control(when * 1e9 + 0.5, vectors, fin))
    raw = run(deck, work / name, "fine")
    reads = window_decisions(raw.time, raw.find(select), raw.find("samp_q"), windows, period, vdd,
                             READ_AFTER_CYCLES)
    edge = ring_against_sclk(raw, windows)
    print(f"loop bench: index {index} reads {reads} at {FINE_OFFSETS} codes above DAC {low} by the clock, ring "
          "against the sampler's clock edge " + " ".join(f"{phase:.2f}" for phase in edge) + " deg", file=sys.stderr)
    return list(zip(edge, reads))


def crossing_measure(fin, vdd, band, zero, gain, index, known, direction, nodes, work):
    """Crossing code of one index (a fraction) and its resolution, and the ring's locking range in codes, from
    runs that start from the snapshot nodes."""
    dac = int(round(zero))
    reads, phases, edges = crossing_run(fin, vdd, band, dac, index, known, direction, nodes, work, "crossing")
    print(f"loop bench: index {index} reads " + " ".join(f"{code}:{'x' if value is None else value}"
                                                          for code, value in reads.items()), file=sys.stderr)
    flip = flip_code(reads)
    if flip is None:
        raise BenchError(f"index {index} does not flip from {CROSSING_NEAR} codes before DAC {dac} to "
                         f"{CROSSING_FAR} codes past it")
    if not flip[1]:
        raise BenchError(f"index {index} reads 0 as the ring speeds up past DAC {flip[0]:.1f}")

    codes = sorted(code for code, phase in phases.items() if math.isfinite(phase))
    folded = same_state([phases[code] for code in codes])
    width, _, residual = locking_range(codes, folded, zero)
    print("loop bench: locked phase " + " ".join(f"{code}:{phase:.2f}" for code, phase in zip(codes, folded))
          + f" deg, fit residual {residual:.3f} deg", file=sys.stderr)
    print("loop bench: ring against the sampler's clock edge " + " ".join(f"{code}:{edges[code]:.2f}" for code in codes)
          + " deg", file=sys.stderr)

    # the crossing code, the DAC steps and the clock steps placed by the ring's phase against the clock edge
    low = int(math.floor(flip[0]))
    steps = fine_crossing(fin, vdd, band, low, gain, index, nodes, work, "fine")
    reference = edges[codes[0]]
    steps = [(phase, value) for phase, value in zip(same_state([phase for phase, _ in steps], reference),
                                                    [value for _, value in steps])]
    crossing, resolution = crossing_from_phases(edges, reads, steps)
    return {"crossing": crossing, "resolution": resolution, "width": width}


# closed loop

def wrapper_has_entry(text=None):
    """Whether the co-simulation wrapper takes the entry code and gives inj_en (24-bit analog_in, 28-bit code_out),
    or is the earlier one without them (22 and 27 bits)."""
    text = WRAPPER.read_text() if text is None else text
    widths = []
    for name in ("analog_in", "code_out"):
        match = re.search(rf"\[(\d+):0\]\s+{name}\b", text)
        if not match:
            raise BenchError(f"the co-simulation wrapper has no vector {name}")
        widths.append(int(match.group(1)) + 1)
    if widths not in ([24, 28], [22, 27]):
        raise BenchError(f"the co-simulation wrapper's analog_in and code_out are {widths} bits wide")
    # every bit of the five-bit trims, in two vectors
    for name in ("tu_out", "td_out"):
        if not re.search(rf"\[19:0\]\s+{name}\b", text):
            raise BenchError(f"the co-simulation wrapper has no 20-bit vector {name}")
    return widths == [24, 28]


def cosim_lines(band, dac, phase_index, entry=True):
    # d_cosim takes the first node of a bracketed list as the vector's MSB
    moving = BAND_BITS + DAC_BITS + PHASE_BITS
    codes = BAND_BITS + DAC_BITS + DETECTOR_BITS + PHASE_BITS
    trims = ([f"tu{p}_{b}" for p in range(3, -1, -1) for b in range(4, -1, -1)]
             + [f"td{p}_{b}" for p in range(3, -1, -1) for b in range(4, -1, -1)])
    port_out = ["d_reg_ack"] + [f"d_reg_rdata{b}" for b in range(7, -1, -1)]
    status = ["d_done", "d_lock", "d_ready", "d_cal_fail", "d_rail", "d_finish"] + (["d_inj_en"] if entry else [])
    code_out = status + [f"d_{name}" for name in codes]
    trim_out = [f"d_{name}" for name in trims]
    preset = (dict(zip(BAND_BITS, bits(band, 4))) | dict(zip(DAC_BITS, bits(dac, 6)))
              | dict(zip(PHASE_BITS, bits(phase_index, len(PHASE_BITS)))))
    levels = ({"entry1": 0, "entry0": 1} if entry else {}) | preset
    analog_in = (["d_clk", "d_ck_ref8", "d_samp_q", "d_det_q", "d_rst_n"]
                 + [f"p_{name}" for name in levels])

    lines = [".model cosim d_cosim simulation=\"./beiquad_cosim.so\" delay=10p",
             ".model to_analog dac_bridge(out_low=0 out_high={vdd_run} out_undef={vdd_run/2} "
             "input_load=1e-15 t_rise=50p t_fall=50p)",
             ".model to_logic adc_bridge(in_low={vdd_run/2} in_high={vdd_run/2} rise_delay=1p fall_delay=1p)",
             ".model gate_not d_inverter(rise_delay=1p fall_delay=1p)",
             ".model gate_and d_and(rise_delay=1p fall_delay=1p)",
             ".model gate_or d_or(rise_delay=1p fall_delay=1p)",
             f"acosim [{' '.join(analog_in)}] [{' '.join(port_out + code_out + trim_out)}] cosim",
             "anot d_done d_not_done gate_not"]

    # d_cosim drives zeros at the operating point, so codes take their start values until done
    held = codes + trims + (["inj_en"] if entry else [])
    start = (dict(preset) | dict.fromkeys(DETECTOR_BITS, 0) | {name: int(name.endswith("_4")) for name in trims}
             | {"inj_en": 1})
    for name in held:
        if name in preset:
            lines.append(f"ahp_{name} [p_{name} d_not_done] h1_{name} gate_and")
            lines.append(f"ahc_{name} [d_{name} d_done] h2_{name} gate_and")
            lines.append(f"aho_{name} [h1_{name} h2_{name}] h_{name} gate_or")
        elif start[name]:
            lines.append(f"aho_{name} [d_{name} d_not_done] h_{name} gate_or")
        else:
            lines.append(f"aho_{name} [d_{name} d_done] h_{name} gate_and")
        # lines that the logic holds still go straight from the bridge, since a kit buffer costs as much
        # simulation time as an analog block
        if name in moving:
            lines.append(f"abr_{name} [h_{name}] [l_{name}] to_analog")
            lines.append(f"xbf_{name} l_{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
        else:
            lines.append(f"abr_{name} [h_{name}] [{name}] to_analog")

    # monitors, bench only
    for name in ("lock", "done", "finish"):
        lines.append(f"abr_{name} [d_{name}] [{name}] to_analog")

    for name in ("clk", "ck_ref8", "samp_q", "det_q"):
        lines.append(f"abi_{name} [b_{name}] [d_{name}] to_logic")
    lines.append("vrst lvl_rst_n 0 {vdd}")
    lines.append("abi_rst [lvl_rst_n] [d_rst_n] to_logic")
    for name, level in levels.items():
        lines.append(f"vpre_{name} lvl_{name} 0 {'{vdd}' if level else '0'}")
        lines.append(f"abi_p_{name} [lvl_{name}] [p_{name}] to_logic")
    return "\n".join(lines) + "\n"


def cap_ns(fin, clocks=CAP_LOGIC_CLOCKS):
    """The closed loop's cap in ns, clocks logic clocks of fin/16."""
    if not fin > 0:
        raise BenchError("fin must be positive")
    return clocks * 16 / fin * 1e9


def unfinished_reason(lock_time_ns, run_ns, cap):
    """Why a closed-loop run ended before the lock flag had held FINISH_LOGIC_CLOCKS logic clocks."""
    if not math.isfinite(lock_time_ns):
        return f"the lock flag never rose before the cap of {cap:.1f} ns"
    if run_ns < cap - 1.0:
        return f"the run ended at {run_ns:.1f} ns, before its cap of {cap:.1f} ns, without finish"
    return (f"the lock flag rose {lock_time_ns:.1f} ns after the entry but had not held {FINISH_LOGIC_CLOCKS} "
            f"logic clocks when the run reached its cap of {cap:.1f} ns")


def check_cosim():
    if not COSIM.exists():
        raise BenchError(f"{COSIM} is missing: run make cosim first")
    sources = [WRAPPER, *sorted((ROOT / "rtl").glob("*.sv"))]
    stale = [source.name for source in sources if source.stat().st_mtime > COSIM.stat().st_mtime]
    if stale:
        raise BenchError(f"{COSIM} is older than {', '.join(stale)}: run make cosim first")


def analysis_seconds(log):
    """ngspice's own analysis time of a run, from its log."""
    match = re.search(r"(?m)^Total analysis time \(seconds\) = (\S+)", log)
    if not match:
        raise BenchError("the run's log gives no analysis time")
    return float(match.group(1))


def closed_loop(fin, vdd, band, preset, phase_index, delay, nodes, work, name="loop", stop_ns=None):
    """The whole deck with the logic co-simulated, entered at acquisition from the presets and started from the
    snapshot nodes; it stops on the finish, or at stop_ns where that is given. Returns the raw file, the run's
    end, whether it finished, and its analysis time."""
    check_cosim()
    entry = wrapper_has_entry()
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "beiquad_cosim.so"
    link.unlink(missing_ok=True)
    link.symlink_to(COSIM)
    text = analog_top()
    vectors = (["v(ckin_p)", "v(ckin_n)", "v(ph0)", "v(lock)", "v(done)", "v(finish)", "v(inj_en)", "v(samp_q)",
                f"v({sampler_select(text)})", "v(clk)"]
               + [f"v({name})" for name in DAC_BITS + BAND_BITS + PHASE_BITS])
    # until the wrapper gives inj_en, injection is held on from a source as the acquisition entry does
    injection = "" if entry else "vc_inj_en inj_en 0 {vdd}\n"
    finish = None if stop_ns else f"v(finish) > {vdd / 2:.3f}"
    commands = control(stop_ns or cap_ns(fin), vectors, fin, stop=finish)
    deck = (preamble(f"beiquad closed loop, band {band} preset dac {preset} phase index {phase_index}", text)
            + sampler_clock_load() + kit_cell("sky130_fd_sc_hd__buf_2")
            + "vdd vdd 0 {vdd}\n" + injection + analog_instance(text) + phase_loads() + logic_inputs()
            + cosim_lines(band, preset, phase_index, entry)
            + forwarded_clock(fin, delay) + ring_ic(vdd, nodes)
            + commands.replace("\nwrite ", "\nrusage everything\nwrite ", 1))
    raw = run(deck, folder, "loop")
    seconds = analysis_seconds((folder / "loop.log").read_text())
    return folder / "run.raw", float(raw.time[-1]), bool(raw.find("finish")[-1] > vdd / 2), seconds


def figure_lines(text):
    """{name: value} of the name = value lines of a bench's output."""
    return dict(line.split(" = ", 1) for line in text.splitlines() if " = " in line)


def main():
    fin = float(os.environ.get("SIGNOFF_FIN", "1.4e9"))
    vdd = float(env("SIGNOFF_VDD"))
    work = Path(env("SIGNOFF_DIR"))
    corner = env("SIGNOFF_CORNER")
    if corner not in PRESET_SIDE:
        raise BenchError(f"no preset side is set for corner {corner}")
    direction = PRESET_SIDE[corner]
    check_cosim()
    open_only = os.environ.get("BEIQUAD_LOOP_OPEN_ONLY", "") == "1"
    kind = netlist_kind(Path(env("SIGNOFF_NETLIST")).read_text(), "ring_core")
    print(f"loop bench: corner {corner}, {kind} ring core and schematic netlists of the other blocks, every "
          "figure from transistor runs of the whole analog top level", file=sys.stderr)
    stages = Stages()

    # open loop in the closed loop's deck: band and zero detuning
    f8, free, drift = stages.run("settle", settle_run, fin, vdd, work)
    band, zero, gain, found = stages.run("zero", band_and_zero, fin, vdd, f8, free, work)
    print(f"settle_drift_pct = {drift * 100:.3f}")
    for searched in sorted(found):
        print(f"f0_b{searched}_d32_mhz = {found[searched]:.2f}")
    print(f"band = {band}")
    print(f"zero_detuning_code = {zero:.2f}")
    print(f"dac_gain_mhz = {gain:.3f}")
    sys.stdout.flush()

    # phase search at the code of zero detuning, and the ring locked at the preset beside the fine sweeps
    dac = int(round(zero))
    preset = dac - direction * int(PRESET_DISTANCE)
    coarse, locked = stages.run("coarse", coarse_sweep, fin, vdd, band, dac, free, work)
    parts = fine_parts(coarse)
    jobs = [(index_sweep, fin, vdd, band, dac, part, work, f"sweep_fine{number}", locked)
            for number, part in enumerate(parts) if part]
    *sweeps, (preset_phase, at_preset) = stages.run(
        "fine", side_by_side, jobs + [(preset_run, fin, vdd, band, preset, locked, work)])
    pairs = fine_pairs(coarse, parts, sweeps)
    index, known = pick_index(pairs, direction)
    print(f"transition_gap = {transition_gap(pairs, PHASE_COUNT)}")
    print(f"phase_index = {index}")
    print(f"preset = {preset}")
    sys.stdout.flush()

    def measured():
        return crossing_measure(fin, vdd, band, zero, gain, index, known, direction, locked, work)

    # the crossing is needed only for the verdict, so it is measured beside the closed loop
    delay = input_delay(preset_phase, preset_phase, fin)
    if open_only:
        open_loop = stages.run("crossing", measured)
    else:
        open_loop, (raw, end, finished, closed_seconds) = stages.run(
            "crossing_and_loop", side_by_side, [(measured,), (closed_loop, fin, vdd, band, preset, index, delay,
                                                              at_preset, work)])
    crossing, width = open_loop["crossing"], open_loop["width"]
    print(f"crossing_code = {crossing:.3f}")
    print(f"crossing_resolution_codes = {open_loop['resolution']:.2f}")
    print(f"lock_range_codes = {width:.2f}")
    print(f"residual_detuning_ratio = {residual_detuning(crossing, zero, width):.4f}")
    sys.stdout.flush()

    # BEIQUAD_LOOP_OPEN_ONLY=1 ends the bench here, for trying the open-loop part alone; no locked figure
    # is printed, so the loop rows fail
    if open_only:
        stages.print()
        return

    print(f"input_delay_ps = {delay * 1e12:.1f}")
    done = subprocess.run([sys.executable, str(ROOT / "benches/loop_verdict.py"), "loop", str(raw), "--fin", str(fin),
                           "--vdd", str(vdd), "--preset-dac", str(preset), "--crossing-code", f"{crossing:.3f}",
                           "--direction", "up" if direction > 0 else "down"],
                          capture_output=True, text=True)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        raise BenchError("loop_verdict.py could not read the closed-loop run")
    sys.stdout.write(done.stdout)
    figures = figure_lines(done.stdout)
    cap = cap_ns(fin)
    print(f"cap_ns = {cap:.1f}")
    print(f"run_ns = {end * 1e9:.1f}")
    print(f"finished = {int(finished)}")
    if not finished:
        print("loop bench: unfinished: " + unfinished_reason(float(figures["lock_time_ns"]), end * 1e9, cap),
              file=sys.stderr)
    # ngspice's own analysis time of the closed loop, which runs beside the crossing runs
    print(f"cpu_closed_loop_s = {closed_seconds:.0f}")
    print(f"cpu_open_loop_s = {stages.cpu() - closed_seconds:.0f}")
    stages.print()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
