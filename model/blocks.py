import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spicedeck  # noqa: E402
from waveform import MeasureError, crossings, differential_edges, output_phase  # noqa: E402

NODES = ("o1p", "o2p", "o1n", "o2n")
COMPLEMENT = {"o1p": "o1n", "o1n": "o1p", "o2p": "o2n", "o2n": "o2p"}
# The ring settles from its kick, 3 % fast at first, with a time constant of 4 to 6 ns, and f0 is taken from a
# fit to the settling. Runs of 20 ns and 14 cycles gave the same f0 as runs of 30 to 60 ns within 0.035 % at
# every band and corner.
FREE_SETTLE_NS = 2.0
FREE_CYCLES = 14
FREE_MIN_NS = 20.0
STEPS_PER_CYCLE = 50
FASTEST_HZ = 1.4e9

# sampler runs, in output cycles
# The clock, coupled into the held injection gates, pulls vinj down by a tenth of a volt at the start, and the
# ring's frequency recovers with it with a time constant of 13 to 26 ns, so the held part lasts 50 ns and the
# settled frequency is taken from a fit to the recovery.
INJECTION_HELD_NS = 50.0
HELD_TAU_LIMIT = 60e-9
HELD_SCATTER = 5e-3
LOCK_CYCLES = 12
INDEX_CYCLES = 4.5
INDEX_READ_AFTER = 2.5
COARSE_INDICES = tuple(range(0, 128, 8))
COARSE_PROBE = 0.025
PHASE_EDGE = 200e-12
HELD_CLOCK_SHARE = 0.8
PROBE_CYCLES = 10
SWEEP_LEAD_CYCLES = 8
SWEEP_CYCLES = 24
# The sweeps reach 1.15 of the first range either side, wider than the 0.85 that the Adler fit of the middle
# takes, so that indices up to about six from the crossing at zero detuning flip within them: at tt an index four
# from it crossed only at the sweeps' end with a reach of 0.85, and the coarse change lies anywhere in 8 indices.
SWEEP_REACH = 1.15
MIDDLE_REACH = 0.85
# After the last index's sweeps the clock goes on past both lock edges, so that the ring slips past each. At tt
# the edges lay 1 and 1.8 middle ranges from zero detuning at 125 C and 1.8 and 2.4 at -40 C, where the ring
# slipped only once past each with the sweeps reaching 3 in 20 output cycles, so they reach 3.5, at EDGE_CYCLES for
# the way from the middle's end to the edges' reach.
EDGE_REACH = 3.5
EDGE_CYCLES = 16
# a locked ring's lead moves a few degrees an output cycle in a sweep; a slip moves it tens
SLIP_STEP_DEG = 12.0
# The locked sweep at tt and -40 C stopped with the time step too small 211 to 212 ns in, at a clock edge with no
# source stepping near, with the default trapezoidal error tolerance (also with a tighter reltol, a shunt on every
# node or ten times the gmin). A tolerance of 1 in place of 7 runs it through with the free ring's frequency
# unchanged within 1e-5 (Gear's method also runs it, but reads that frequency 0.04 % low) for a fifth more CPU.
SAMPLER_RUN_OPTIONS = "trtol=1"
MIN_LOCKED_EDGES = 8
MAX_MISREADS = 2


def phase_buf_instance(name, node, complement, out, code, cells):
    """A phase_buf on a ring node and its complement with every trim code at code, its ports read from the cell
    netlist."""
    match = re.search(r"(?im)^\.subckt\s+phase_buf\s+(.*)$", cells)
    if not match:
        raise MeasureError("the cell list has no phase_buf")
    ports = match.group(1).split()
    trims = [port for port in ports if re.fullmatch(r"t[ud]\d", port)]
    width = len(trims) // 2
    if len(trims) != 2 * width or width < 4:
        raise MeasureError(f"phase_buf ports {ports} hold no tu and td codes")
    levels = {port: "vdd" if (code >> int(port[2])) & 1 else "0" for port in trims}
    connect = {"inp": node, "inn": complement, "out": out, "vdd": "vdd", "vss": "0"} | levels
    missing = [port for port in ports if port not in connect]
    if missing:
        raise MeasureError(f"phase_buf has ports the bench does not know: {missing}")
    return f"{name} " + " ".join(connect[port] for port in ports) + " phase_buf\n", width


def free_ring(label, band, dac, cells):
    """One ring with its own bias and the top level's loads on every node, injection held.

    Each node carries a phase_buf at the middle code driving four sampler clock inputs and 20 fF, a stand-in
    for the sampler's track-and-hold input (a CMOS switch held on into 2.25 fF) and 6 fF of wire. With band and
    dac None, the code lines are the nodes of CODE_SOURCES.
    """
    lines = [f"* ring {label}: band {band} dac {dac}",
             f"xbias_{label} vdd 0 vbn_{label} vbp_{label} vdd bias"]
    if band is None:
        band_bits, dac_bits = " ".join(CODE_SOURCES[:4]), " ".join(CODE_SOURCES[4:])
    else:
        band_bits = " ".join("vdd" if level else "0" for level in spicedeck.bits(band, 4))
        dac_bits = " ".join("vdd" if level else "0" for level in spicedeck.bits(dac, 6))
    nodes = {node: f"{node}_{label}" for node in NODES}
    lines.append(f"xring_{label} 0 0 0 {band_bits} {dac_bits} vbn_{label} {nodes['o1p']} {nodes['o1n']} "
                 f"{nodes['o2p']} {nodes['o2n']} vdd 0 ring_core")
    _, width = phase_buf_instance("x", "a", "b", "c", 0, cells)
    for node, net in nodes.items():
        text, _ = phase_buf_instance(f"xb_{net}", net, nodes[COMPLEMENT[node]], f"ph_{net}", 1 << (width - 1),
                                     cells)
        lines += [text.rstrip(), f"xld_{net} ph_{net} vdd 0 sampler_clock_load", f"cwp_{net} ph_{net} 0 20f",
                  f"xh_{net} {net} vdd 0 hold_standin", f"cw_{net} {net} 0 6f"]
    ic = {nodes["o1p"]: 0.5, nodes["o1n"]: 0.5, nodes["o2p"]: 0.15, nodes["o2n"]: 0.85}
    lines.append(".ic " + " ".join(f"v({net})={{{level}*vdd}}" for net, level in ic.items()))
    return "\n".join(lines) + "\n"


HOLD_STANDIN = """.subckt hold_standin in vdd vss
xn in vdd h vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp in vss h vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc h vss sky130_fd_pr__cap_mim_m3_1 w=1.06 l=1.06
.ends hold_standin
"""


def free_step_ps(fastest_hz):
    """Step limit that gives 50 steps a cycle of the fastest ring in a deck."""
    if not fastest_hz > 0:
        raise MeasureError("the fastest ring's frequency must be positive")
    return math.floor(1e13 / (STEPS_PER_CYCLE * fastest_hz)) / 10


def free_deck(title, header, cells, rings, stop_ns, fastest_hz=FASTEST_HZ):
    """Several free-running rings in one deck, each with its own bias; rings are (label, band, dac)."""
    step = free_step_ps(fastest_hz)
    body = [title, header, cells, HOLD_STANDIN, spicedeck.sampler_clock_load(), "vdd vdd 0 {vdd}"]
    saves = []
    for label, band, dac in rings:
        body.append(free_ring(label, band, dac, cells))
        saves += [f"v({node}_{label})" for node in NODES]
        saves += [f"v(ph_{node}_{label})" for node in NODES]
    body += [".control", "set num_threads=1", "set filetype=binary",
             "option method=trap klu reltol=2e-3 vntol=1e-4 abstol=1e-10",
             f"save {' '.join(saves)}", f"tran {step}p {stop_ns}n 0 {step}p",
             f"write free.raw {' '.join(saves)}", ".endc", ".end", ""]
    return "\n".join(body)


CODE_SOURCES = [f"band{bit}" for bit in range(3, -1, -1)] + [f"dac{bit}" for bit in range(5, -1, -1)]


def free_batch_deck(title, header, cells, runs, vdd):
    """One free-running ring run again at each code, in one ngspice session so that the kit is read once; runs
    are (band, dac, stop in ns, step in ps), and each run writes free_b<band>d<dac>.raw."""
    body = [title, header, cells, HOLD_STANDIN, spicedeck.sampler_clock_load(), "vdd vdd 0 {vdd}",
            free_ring("r", None, None, cells)]
    body += [f"v{name} {name} 0 dc 0" for name in CODE_SOURCES]
    saves = [f"v({node}_r)" for node in NODES] + [f"v(ph_{node}_r)" for node in NODES]
    body += [".control", "set num_threads=1", "set filetype=binary",
             "option method=trap klu reltol=2e-3 vntol=1e-4 abstol=1e-10", f"save {' '.join(saves)}"]
    for band, dac, stop_ns, step_ps in runs:
        levels = spicedeck.bits(band, 4) + spicedeck.bits(dac, 6)
        body += [f"alter v{name} dc = {vdd if level else 0:g}" for name, level in zip(CODE_SOURCES, levels)]
        body += [f"tran {step_ps}p {stop_ns}n 0 {step_ps}p", f"write free_b{band}d{dac}.raw {' '.join(saves)}",
                 "destroy all"]
    body += [".endc", ".end", ""]
    return "\n".join(body)


def free_stop_ns(slowest_hz, settle=FREE_SETTLE_NS, cycles=FREE_CYCLES, least=FREE_MIN_NS):
    return max(settle + (cycles + 1.5) / slowest_hz * 1e9, least)


def free_frequency(t, positive, negative, settle=FREE_SETTLE_NS * 1e-9):
    """A free-running ring's frequency where its settling from the kick tends (settled_frequency)."""
    edges = differential_edges(t, positive, negative)
    return settled_frequency(edges[edges > settle])


def edge_times(t, v, level, start):
    rising = crossings(t, v, level)
    falling = crossings(t, v, level, rising=False)
    return rising[rising > start], falling[falling > start]


def phase_edges(t, phases, vdd, settle=FREE_SETTLE_NS * 1e-9):
    """Mean rising and falling edge of each buffered phase in degrees of the first phase's cycle.

    phases maps 0, 1, 2, 3 to the waveforms of ph0, ph90, ph180 and ph270. Edge k of phase p is placed against
    the rising edge of ph0 before it, so ideal edges read 90 p (rising) and 90 p + 180 (falling).
    """
    reference, _ = edge_times(t, phases[0], vdd / 2, settle)
    if len(reference) < 4:
        raise MeasureError(f"ph0 has {len(reference)} rising edges after the settling time")
    period = float(np.mean(np.diff(reference)))
    found = {}
    for phase, wave in phases.items():
        rising, falling = edge_times(t, wave, vdd / 2, settle)
        for kind, edges, ideal in (("rise", rising, 90 * phase), ("fall", falling, 90 * phase + 180)):
            edges = edges[(edges > reference[0]) & (edges < reference[-1])]
            if len(edges) < 2:
                raise MeasureError(f"phase {phase} has too few {kind} edges")
            before = reference[np.searchsorted(reference, edges) - 1]
            degrees = (edges - before) / period * 360.0
            # keep each edge within half a turn of where it belongs
            degrees = ideal + (degrees - ideal + 180.0) % 360.0 - 180.0
            found[(kind, phase)] = float(np.mean(degrees))
    return found, period


# sampler runs on the loop bench's reduced deck

def frequency_ramp(points, cycles_per_step=1.0):
    """A clock schedule [(time, fin)] stepping once an output cycle along pwl points [(time, fin)]."""
    schedule = []
    for (start, first), (end, last) in zip(points, points[1:]):
        when = start
        while when < end - 1e-15:
            fin = first + (last - first) * (when - start) / (end - start)
            schedule.append((when, fin))
            when += cycles_per_step * 2.0 / fin
    schedule.append(points[-1])
    # the clock's schedule must rise strictly
    clean = [schedule[0]]
    for item in schedule[1:]:
        if item[0] > clean[-1][0] + 1e-15:
            clean.append(item)
    return clean


def injection_source(deck_text, vdd, start):
    """The deck with inj_en held low until start, then high."""
    pattern = r"(?m)^vc_inj_en inj_en 0 \S+$"
    if len(re.findall(pattern, deck_text)) != 1:
        raise MeasureError("the reduced deck has no single inj_en source")
    source = f"vc_inj_en inj_en 0 pwl(0 0 {start:.6e} 0 {start + 50e-12:.6e} {vdd:g})"
    return re.sub(pattern, source, deck_text)


def widened_edges(points, edge=PHASE_EDGE):
    """pwl points [(time, volts), ...] with each step, two points at different levels, lasting edge."""
    widened = list(points[:1])
    for (start, level), (end, value) in zip(points, points[1:]):
        if value != level:
            if end - start > edge:
                raise MeasureError(f"a phase code line ramps over {(end - start) * 1e12:.0f} ps, more than a step")
            end = start + edge
        widened.append((end, value))
    if any(later <= earlier for (earlier, _), (later, _) in zip(widened, widened[1:])):
        raise MeasureError("phase code steps lie closer than their widened edges")
    return widened


def stepped_phase_lines(deck_text):
    """The deck with each phase code source stepping over PHASE_EDGE.

    Each code line carries a MIM capacitor inside the sampler. Driven from ideal sources with 50 ps steps, the
    coarse run at ff_cold stopped with a timestep too small at the clock edge after a code step. Through the
    kit buffers of the closed loop the sweep at tt, -40 °C stopped the same way at a clock edge with no code
    step, so the lines keep their ideal sources and step over 200 ps.
    """
    for name in spicedeck.PHASE_BITS:
        pattern = rf"(?m)^vc_{name} {name} 0 pwl\((.*)\)$"
        found = re.findall(pattern, deck_text)
        if len(found) != 1:
            raise MeasureError(f"the reduced deck has no single {name} source")
        numbers = [float(number) for number in found[0].split()]
        if len(numbers) < 2 or len(numbers) % 2:
            raise MeasureError(f"the {name} source holds an odd pwl list")
        points = widened_edges(list(zip(numbers[::2], numbers[1::2])))
        text = " ".join(f"{when:.6e} {volts:g}" for when, volts in points)
        deck_text = re.sub(pattern, lambda _: f"vc_{name} {name} 0 pwl({text})", deck_text)
    return deck_text


def sampler_run(title, folder, fin_points, vdd, band, dac, index_schedule, held_until, stop):
    """Reduced open-loop deck of the loop bench with a stepped forwarded clock and injection held at first."""
    _, ports = spicedeck.open_loop_top(spicedeck.analog_top())
    select = spicedeck.sampler_select(spicedeck.analog_top())
    schedule = frequency_ramp(fin_points)
    deck = spicedeck.open_loop_deck(title, ports, fin_points[0][1], vdd, band, [(0.0, dac)], index_schedule,
                               clock_schedule=schedule, stop=stop)
    deck = injection_source(deck, vdd, held_until)
    deck = stepped_phase_lines(deck)
    vectors = ["v(ph0)", f"v({select})", "v(samp_q)", "v(ckin_p)", "v(ckin_n)", "v(xana.o1p)", "v(xana.o1n)",
               "v(xana.sclk)"]
    deck += spicedeck.control(stop * 1e9, vectors, max(fin for _, fin in fin_points), options=SAMPLER_RUN_OPTIONS)
    raw = spicedeck.run(deck, folder, "run")
    return raw, select, schedule


def settled_frequency(edges, slowest=HELD_TAU_LIMIT, scatter=HELD_SCATTER):
    """Frequency that a ring settling as f - b exp(-t / tau) tends to, from its rising edges.

    Periods are taken over pairs of cycles, which halves the ripple of the clocked track-and-hold, and tau is
    searched from 3 ns to slowest. A fit that scatters by more than scatter, relative, fails.
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 13:
        raise MeasureError(f"{len(edges)} edges, 13 needed to follow the ring's settling")
    middle = (edges[2::2] + edges[:-2:2]) / 2
    frequency = 2 / (edges[2::2] - edges[:-2:2])
    start = middle[0]
    best = None
    for tau in np.geomspace(3e-9, slowest, 200):
        rows = np.column_stack([np.ones_like(middle), np.exp(-(middle - start) / tau)])
        terms, *_ = np.linalg.lstsq(rows, frequency, rcond=None)
        error = float(np.sum((rows @ terms - frequency) ** 2))
        if best is None or error < best[0]:
            best = (error, tau, terms)
    error, tau, (final, step) = best
    if math.sqrt(error / len(frequency)) > scatter * final:
        raise MeasureError(f"the ring's frequency scatters by more than {scatter * 100:.1f} % about its settling")
    # a ring already settled fits any time constant, so only a recovery still under way must be fast enough
    remaining = abs(step) * math.exp(-(middle[-1] - start) / tau)
    if tau >= slowest * 0.99 and remaining > scatter * final:
        raise MeasureError(f"the ring settles slower than {slowest * 1e9:.0f} ns")
    return float(final)


def held_frequency(raw, held_until, settle=FREE_SETTLE_NS * 1e-9):
    """The ring's frequency with injection held, where its settling tends (settled_frequency)."""
    t = raw.time
    edges = differential_edges(t, raw.find("xana.o1p"), raw.find("xana.o1n"))
    return settled_frequency(edges[(edges > settle) & (edges <= held_until)])


def kept_reads(t, sel, q, vdd, start, stop, period):
    """Times of the rising sel edges between start and stop and the kept decision half a period after each
    (1, 0, or None between 0.2 and 0.8 vdd)."""
    edges = crossings(t, sel, vdd / 2)
    edges = edges[(edges >= start) & (edges < stop) & (edges + period / 2 <= t[-1])]
    levels = np.interp(edges + period / 2, t, q)
    reads = [1 if level > 0.8 * vdd else 0 if level < 0.2 * vdd else None for level in levels]
    return edges, reads


def index_decisions(times, reads, windows, settle):
    """The agreed read of each index window (start, end), skipping its first settle seconds; None where the
    reads in the window disagree or none resolved."""
    found = []
    for start, end in windows:
        values = [read for when, read in zip(times, reads) if start + settle <= when < end]
        known = [value for value in values if value is not None]
        if not values:
            raise MeasureError(f"no read in the index window from {start * 1e9:.2f} ns")
        found.append(known[0] if known and len(known) == len(values) and len(set(known)) == 1 else None)
    return found


def coarse_pick(indices, decisions):
    """Index midway across each change of the coarse decisions, as (index, old value, new value) going up in
    index and wrapping round."""
    known = [(index, value) for index, value in zip(indices, decisions) if value is not None]
    if len(known) < 4 or len({value for _, value in known}) < 2:
        raise MeasureError(f"the coarse decisions {decisions} hold no change")
    found = []
    for (index, value), (following, after) in zip(known, known[1:] + known[:1]):
        if value != after:
            gap = (following - index) % 128
            found.append(((index + gap // 2) % 128, value, after))
    if len(found) != 2:
        raise MeasureError(f"the coarse decisions {decisions} change {len(found)} times, not twice")
    return found


def read_text(reads):
    return "".join("x" if read is None else str(read) for read in reads)


def tied_splits(values, rising):
    """Positions of a single change in a sequence of 0 and 1 (None skipped) that misread the fewest values, each
    k placing the change between values[k - 1] and values[k]. rising asks for 0 then 1. Returns (positions,
    misreads)."""
    known = [(position, value) for position, value in enumerate(values) if value is not None]
    if not known:
        raise MeasureError("no resolved read")
    low, high = (0, 1) if rising else (1, 0)
    counts = [sum(1 for position, value in known if value != (low if position < split else high))
              for split in range(len(values) + 1)]
    fewest = min(counts)
    return [split for split, count in enumerate(counts) if count == fewest], fewest


def best_split(values, rising):
    """The first of tied_splits, as (k, misreads)."""
    splits, misread = tied_splits(values, rising)
    return splits[0], misread


def sweep_flip(times, reads, detuning_at, rising, label):
    """Detuning at the flip of the kept decision in one sweep, with the reads that disagree with it.

    The flip is the single change that the fewest reads disagree with, placed midway between the reads either
    side, so reads that flip back and forth near the crossing are taken where the majority changes. Where
    several changes tie, the flip lies midway between the first and the last of them. With more than
    MAX_MISREADS reads disagreeing the decision holds no crossing, and the run fails with its reads. A sweep
    whose best change lies at its start or end holds its flip past the end, behind the sweep's lag, and gives
    None.
    """
    splits, misread = tied_splits(reads, rising)
    if misread > MAX_MISREADS:
        raise MeasureError(f"{label} reads {read_text(reads)}: {misread} reads disagree with the best single "
                           f"change, more than {MAX_MISREADS}, so the kept decision holds no crossing")
    inside = [split for split in splits if 0 < split < len(reads)]
    if not inside:
        return None, misread
    ends = [float(detuning_at((times[split - 1] + times[split]) / 2)) for split in (inside[0], inside[-1])]
    return (ends[0] + ends[1]) / 2, misread


def fit_adler(detuning, theta_deg, iterations=80):
    """Least-squares fit of sin 2(theta - theta0) = (detuning - centre) / L to a locked ring's phase.

    theta_deg is the ring's lead on the input in output degrees at each detuning (1 - fin / 2 f0). Returns L,
    centre and theta0 in degrees, and the rms residual in degrees.
    """
    detuning = np.asarray(detuning, dtype=float)
    theta = np.radians(np.asarray(theta_deg, dtype=float))
    if len(detuning) != len(theta) or len(detuning) < 3 or np.ptp(detuning) <= 0:
        raise MeasureError("the Adler fit needs three detunings or more")
    span = float(np.max(np.abs(detuning - detuning.mean())))

    def solve(lock):
        # for a given L the model is linear in the centre and theta0 after the inverse sine is taken about theta0
        best = None
        for centre in np.linspace(detuning.min(), detuning.max(), 41):
            ratio = (detuning - centre) / lock
            if np.any(np.abs(ratio) >= 1):
                continue
            predicted = np.arcsin(ratio) / 2
            offset = float(np.mean(theta - predicted))
            error = float(np.sum((theta - predicted - offset) ** 2))
            if best is None or error < best[0]:
                best = (error, centre, offset)
        return best

    low, high = span * 0.51, span * 40
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(iterations):
        a, b = high - golden * (high - low), low + golden * (high - low)
        first, second = solve(a), solve(b)
        if first is None or (second is not None and second[0] < first[0]):
            low = a
        else:
            high = b
    lock = (low + high) / 2
    found = solve(lock)
    if found is None:
        raise MeasureError("no locking range fits the ring's phase")

    # refine the centre on a finer grid round the best
    error, centre, offset = found
    step = (detuning.max() - detuning.min()) / 40
    for _ in range(3):
        grid = np.linspace(centre - step, centre + step, 21)
        for trial in grid:
            ratio = (detuning - trial) / lock
            if np.any(np.abs(ratio) >= 1):
                continue
            predicted = np.arcsin(ratio) / 2
            trial_offset = float(np.mean(theta - predicted))
            trial_error = float(np.sum((theta - predicted - trial_offset) ** 2))
            if trial_error < error:
                error, centre, offset = trial_error, float(trial), trial_offset
        step /= 10
    if lock >= span * 39:
        raise MeasureError("the ring's phase does not move with the detuning as a locked ring's does")
    return lock, centre, math.degrees(offset), math.degrees(math.sqrt(error / len(theta)))


def static_phase(detuning, lead, sweeps_up, grid=25):
    """The ring's lead against detuning with the sweep's lag taken out: the up and down sweeps, each
    interpolated on a common grid of detunings, averaged.

    sweeps_up holds, for each sample, whether it belongs to a sweep of rising detuning.
    """
    detuning = np.asarray(detuning, dtype=float)
    lead = np.asarray(lead, dtype=float)
    rising = np.asarray(sweeps_up, dtype=bool)
    if not rising.any() or rising.all():
        raise MeasureError("the static phase needs sweeps in both directions")
    low = max(detuning[rising].min(), detuning[~rising].min())
    high = min(detuning[rising].max(), detuning[~rising].max())
    if not high > low:
        raise MeasureError("the up and down sweeps share no detuning")
    points = np.linspace(low, high, grid)
    curves = []
    for part in (rising, ~rising):
        order = np.argsort(detuning[part])
        curves.append(np.interp(points, detuning[part][order], lead[part][order]))
    return points, (curves[0] + curves[1]) / 2


def cycles_to_time(fin, cycles):
    return cycles * 2.0 / fin


def held_points(fin, held, share=HELD_CLOCK_SHARE):
    """Clock points of the part with injection held: the clock runs, so the sampler's track-and-hold loads the
    ring as in a count, but far from twice the ring's frequency.

    Near zero detuning the track-and-hold, switching at the clock's rate, pulls the ring towards half the clock
    even with injection held, and a held frequency read there came out up to 5 % low.
    """
    return [(0.0, fin * share), (held, fin * share), (held + 1e-12, fin)]


def coarse_plan(fin, probe=COARSE_PROBE, indices=COARSE_INDICES):
    """Clock points, detuning steps, index windows and schedule of a coarse run (see coarse_run)."""
    held = INJECTION_HELD_NS * 1e-9
    points = held_points(fin, held) + [(held + cycles_to_time(fin, LOCK_CYCLES), fin)]
    steps = []
    for share in (-probe, probe):
        start = points[-1][0]
        points.append((start + 1e-12, fin * (1 - share)))
        end = start + cycles_to_time(fin, PROBE_CYCLES)
        points.append((end, fin * (1 - share)))
        steps.append((end - cycles_to_time(fin, PROBE_CYCLES / 2), end, share))
    start = points[-1][0] + cycles_to_time(fin, PROBE_CYCLES / 2)
    points += [(points[-1][0] + 1e-12, fin), (start, fin)]
    dwell = cycles_to_time(fin, INDEX_CYCLES)
    windows = [(start + n * dwell, start + (n + 1) * dwell) for n in range(len(indices))]
    schedule = [(0.0, indices[0])] + [(begin, index) for (begin, _), index in zip(windows[1:], indices[1:])]
    stop = windows[-1][1] + 0.2e-9
    points.append((stop, fin))
    return {"points": points, "steps": steps, "windows": windows, "schedule": schedule, "held": held,
            "stop": stop}


def coarse_run(folder, vdd, band, dac, fin):
    """Kept decision of every coarse index at one forwarded clock, after two short locked steps of detuning.

    Injection is held at first. Locked at fin, the clock then detunes the ring by -probe and +probe (as
    1 - fin / 2 f0 for a ring at fin / 2) and comes back before the indices are stepped (see coarse_read).
    """
    plan = coarse_plan(fin)
    raw, select, _ = sampler_run(f"beiquad model coarse phase indices, band {band} dac {dac}", folder,
                                 plan["points"], vdd, band, dac, plan["schedule"], plan["held"], plan["stop"])
    return coarse_read(raw, select, fin, plan, vdd)


def coarse_read(raw, select, fin, plan, vdd):
    """The ring's frequency with injection held, the two steps as (detuning, the ring's lead in degrees), and the
    agreed decision of each index."""
    t = raw.time
    f_held = held_frequency(raw, plan["held"])
    inputs = differential_edges(t, raw.find("ckin_p"), raw.find("ckin_n"))
    times, phase = output_phase(crossings(t, raw.find("ph0"), vdd / 2), inputs)
    leads = []
    for begin, end, share in plan["steps"]:
        inside = phase[(times >= begin) & (times < end)]
        if len(inside) < 2 or np.ptp(inside) > 10:
            raise MeasureError(f"the ring holds no lock at a detuning of {share:.3f}")
        leads.append((1 - fin * (1 - share) / (2 * f_held), -float(np.mean(inside))))
    start = plan["windows"][0][0]
    times, reads = kept_reads(t, raw.find(select), raw.find("samp_q"), vdd, start, plan["stop"], 2.0 / fin)
    decisions = index_decisions(times, reads, plan["windows"], cycles_to_time(fin, INDEX_READ_AFTER))
    return f_held, leads, decisions


def two_point_range(first, second):
    """One-sided locking range from the ring's lead in degrees at two detunings (detuning, lead), the range's
    centre taken at zero detuning: the lead moves by half the difference of the inverse sines."""
    (low, lead_low), (high, lead_high) = sorted((first, second))
    moved = math.radians(lead_high - lead_low)
    if not 0 < moved < math.pi / 2:
        raise MeasureError(f"the ring's lead moves {math.degrees(moved):.1f} deg between the two detunings")

    def spread(lock):
        return (math.asin(high / lock) - math.asin(low / lock)) / 2

    bottom, top = max(abs(low), abs(high)) * (1 + 1e-9), 100.0 * (high - low)
    if spread(bottom) < moved:
        return bottom
    for _ in range(100):
        middle = (bottom + top) / 2
        if spread(middle) > moved:
            bottom = middle
        else:
            top = middle
    return (bottom + top) / 2


def sweep_points(fin_centre, f_guess, lock, reach=SWEEP_REACH, repeats=1, edge_reach=None, edge_cycles=EDGE_CYCLES):
    """Forwarded-clock pwl points of a sweep run: held and locked at fin_centre, led out to a detuning of
    -reach L, then up to +reach L and back, repeats times. With edge_reach, the clock then goes up to
    +edge_reach L and down to -edge_reach L, edge_cycles output cycles for each (edge_reach - reach) L, so the ring
    slips past both edges after every index has been read, since a slip puts it in the other lock state, where its
    lead on the input reads half a turn of the input away. The lower edge lies nearer the middle, so the run ends
    past it. Returns the points, the start and end of each sweep of the middle (up, then down) as
    [(start, end, rising), ...], the end of the held part, and the start and end of the part past the edges (None
    without edge_reach)."""
    def clock(share):
        return 2 * f_guess * (1 - share * lock)

    held = INJECTION_HELD_NS * 1e-9
    when = held + cycles_to_time(fin_centre, LOCK_CYCLES)
    points = held_points(fin_centre, held) + [(when, fin_centre)]
    when += cycles_to_time(fin_centre, SWEEP_LEAD_CYCLES)
    points.append((when, clock(-reach)))
    sweeps, edges = [], None
    for _ in range(repeats):
        for share, rising in ((reach, True), (-reach, False)):
            end = when + cycles_to_time(fin_centre, SWEEP_CYCLES)
            points.append((end, clock(share)))
            sweeps.append((when, end, rising))
            when = end
    if edge_reach is not None:
        start = when
        rate = edge_cycles / (edge_reach - reach)
        when += cycles_to_time(fin_centre, rate * (edge_reach + reach))
        points.append((when, clock(edge_reach)))
        when += cycles_to_time(fin_centre, rate * 2 * edge_reach)
        points.append((when, clock(-edge_reach)))
        edges = (start, when)
    return points, sweeps, held, edges


def sweep_run(folder, vdd, band, dac, fin_centre, f_guess, lock, indices, edge_reach=EDGE_REACH):
    """Locked sweeps of the forwarded clock over the locking range's middle, one up-and-down pair for each
    phase index given, the last pair going on past the lock edges, with injection held at first (see
    sweep_read)."""
    points, sweeps, held, edges = sweep_points(fin_centre, f_guess, lock, repeats=len(indices),
                                               edge_reach=edge_reach)
    stop = points[-1][0]
    schedule = [(0.0, indices[0])]
    for number, index in enumerate(indices[1:], start=1):
        schedule.append((sweeps[2 * number][0], index))
    raw, select, clock = sampler_run(
        f"beiquad model locked sweep, band {band} dac {dac}, indices {indices}", folder, points, vdd, band, dac,
        schedule, held, stop)
    return sweep_read(raw, select, clock, sweeps, held, vdd, fin_centre, indices, edges)


def locked_span(times, lead, step=SLIP_STEP_DEG):
    """First and last time of the longest run of output edges over which the ring's lead moves less than step
    degrees an edge; a sweep that reaches past the locking range slips there, and that part reads nothing."""
    if len(times) < 2:
        raise MeasureError("a sweep holds fewer than two output edges")
    steady = np.abs(np.diff(lead)) < step
    best, begin = (0, 0), None
    for position, ok in enumerate(np.r_[steady, False]):
        if ok and begin is None:
            begin = position
        elif not ok and begin is not None:
            if position - begin > best[1] - best[0]:
                best = (begin, position)
            begin = None
    if best[1] - best[0] < MIN_LOCKED_EDGES:
        raise MeasureError("the ring holds lock over no part of a sweep")
    return float(times[best[0]]), float(times[best[1]])


def sweep_read(raw, select, clock, sweeps, held, vdd, fin_centre, indices, edges=None):
    """The held frequency, the ring's lead in degrees, the detuning and whether the detuning rises at each output
    edge inside the sweeps, for each index the detuning at its flip in the rising and the falling sweep, with
    whether its decision followed the ring (1 for a faster ring) or the opposite, and the misreads (sweep_flip),
    and a dict of the rest: the detuning as a function of time ("detuning"), each index's reads in each sweep
    with their detunings ("reads"), the ring's phase after the sclk edge that opens the track-and-hold against
    detuning in the middle, the up and down sweeps averaged ("sclk"), and with edges (start, end), the times and
    the ring's lead over that part ("edge_times", "edge_lead") and the detunings it spans ("edge_span")."""
    t = raw.time
    f_held = held_frequency(raw, held)
    clock_times = np.array([when for when, _ in clock])
    clock_fin = np.array([fin for _, fin in clock])

    def detuning_at(when):
        fin = clock_fin[np.searchsorted(clock_times, when, side="right") - 1]
        return 1 - fin / (2 * f_held)

    inputs = differential_edges(t, raw.find("ckin_p"), raw.find("ckin_n"))
    times, phase = output_phase(crossings(t, raw.find("ph0"), vdd / 2), inputs)
    lead = -phase
    inside = np.zeros(len(times), dtype=bool)
    upward = np.zeros(len(times), dtype=bool)
    spans = []
    for start, end, rising in sweeps:
        part = (times >= start) & (times < end)
        held = locked_span(times[part], lead[part])
        spans.append(held)
        part &= (times >= held[0]) & (times <= held[1])
        inside |= part
        upward |= rising & part
    detuning = np.array([detuning_at(when) for when in times[inside]])
    rest = {"detuning": detuning_at, "reads": []}

    # the ring (o1p over o1n) after the falling sclk edge, one sclk edge an input cycle
    ring = differential_edges(t, raw.find("xana.o1p"), raw.find("xana.o1n"))
    sclk = raw.find("xana.sclk")
    ring_times, after_sclk = output_phase(ring, crossings(t, sclk, float(np.min(sclk) + np.ptp(sclk) / 2),
                                                            rising=False))
    locked = np.zeros(len(ring_times), dtype=bool)
    rising_sclk = np.zeros(len(ring_times), dtype=bool)
    for (start, end, rising), (first, last) in zip(sweeps, spans):
        part = (ring_times >= max(start, first)) & (ring_times <= min(end, last))
        locked |= part
        rising_sclk |= rising & part
    rest["sclk"] = static_phase(detuning_at(ring_times[locked]), after_sclk[locked], rising_sclk[locked])

    if edges is not None:
        part = (times >= edges[0]) & (times <= edges[1])
        rest["edge_times"], rest["edge_lead"] = times[part], lead[part]
        spanned = detuning_at(clock_times[(clock_times >= edges[0]) & (clock_times <= edges[1])])
        rest["edge_span"] = (float(spanned.min()), float(spanned.max()))

    flips = []
    for number in range(len(indices)):
        found, kept = {}, {}
        for (start, end, rising), (first, last) in zip(sweeps[2 * number:2 * number + 2],
                                                        spans[2 * number:2 * number + 2]):
            # a new index reaches the kept decision some cycles after it is set, at the first sweep's start
            if rising:
                start += cycles_to_time(fin_centre, INDEX_CYCLES)
            read_times, reads = kept_reads(t, raw.find(select), raw.find("samp_q"), vdd, max(start, first),
                                           min(end, last), 2.0 / fin_centre)
            direction = "rising" if rising else "falling"
            follows = best_split(reads, rising)[1] <= best_split(reads, not rising)[1]
            flip, misread = sweep_flip(read_times, reads, detuning_at, rising == follows,
                                       f"index {indices[number]} in the {direction} sweep")
            found[direction] = (flip, misread, follows)
            kept[direction] = (detuning_at(np.asarray(read_times)), reads)
        flips.append(found)
        rest["reads"].append(kept)
    return f_held, lead[inside], detuning, upward[inside], flips, rest


# detector

DETECTOR_SETTLE_NS = 4.0
DETECTOR_CYCLES = 3

PHASE_DRIVER = """.subckt model_phase_driver in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends model_phase_driver
"""


def detector_deck(title, header, cells, frequency):
    """Eight detectors, one at each selection with the swap low and the comparator's clock held, on four
    phases 90 degrees apart, each a pulse behind 50 ohm and two inverters."""
    period = 1 / frequency
    lines = [title, header, cells, PHASE_DRIVER, "vdd vdd 0 {vdd}"]
    phases = ("ph0", "ph90", "ph180", "ph270")
    for number, phase in enumerate(phases):
        lines.append(f"vs_{phase} s_{phase} 0 pulse(0 {{vdd}} {0.2e-9 + number * period / 4:.6e} 40p 40p "
                     f"{period / 2 - 40e-12:.6e} {period:.6e})")
        lines.append(f"rs_{phase} s_{phase} d_{phase} 50")
        lines.append(f"xdrv_{phase} d_{phase} {phase} vdd 0 model_phase_driver")
    saves = [f"v({phase})" for phase in phases]

    # phase buffers at the lowest and highest trim codes on a fifth phase like ph0, for the step a code
    lines.append(f"vs_trim s_trim 0 pulse(0 {{vdd}} 0.2e-9 40p 40p {period / 2 - 40e-12:.6e} {period:.6e})")
    lines.append(f"vs_trimb s_trimb 0 pulse({{vdd}} 0 0.2e-9 40p 40p {period / 2 - 40e-12:.6e} {period:.6e})")
    lines += ["rs_trim s_trim d_trim 50", "xdrv_trim d_trim trim_in vdd 0 model_phase_driver",
              "rs_trimb s_trimb d_trimb 50", "xdrv_trimb d_trimb trim_inb vdd 0 model_phase_driver"]
    top = None
    for label in ("low", "high"):
        if top is None:
            _, width = phase_buf_instance("x", "trim_in", "trim_inb", "x", 0, cells)
            top = (1 << width) - 1
        code = 0 if label == "low" else top
        text, _ = phase_buf_instance(f"xtrim_{label}", "trim_in", "trim_inb", f"trim_{label}", code, cells)
        lines += [text.rstrip(), f"xld_trim_{label} trim_{label} vdd 0 sampler_clock_load",
                  f"cw_trim_{label} trim_{label} 0 20f"]
        saves.append(f"v(trim_{label})")
    lines.insert(4, spicedeck.sampler_clock_load())
    for selection in range(8):
        select = " ".join("vdd" if (selection >> bit) & 1 else "0" for bit in (2, 1, 0))
        lines.append(f"xdet{selection} ph0 ph90 ph180 ph270 {select} 0 0 q{selection} vdd 0 quad_det")
        lines.append(f".ic v(xdet{selection}.fx)={{vdd/2}} v(xdet{selection}.fy)={{vdd/2}}")
        saves += [f"v(xdet{selection}.dx)", f"v(xdet{selection}.dy)"]
    # one more with its filters started empty, whose charging gives their time constant
    lines.append("xdet_tau ph0 ph90 ph180 ph270 0 0 0 0 0 q_tau vdd 0 quad_det")
    lines.append(".ic v(xdet_tau.fx)=0 v(xdet_tau.fy)=0")
    saves += [f"v(xdet_tau.{node})" for node in ("dx", "dy", "fx", "fy")]
    step = math.floor(1e13 / (STEPS_PER_CYCLE * frequency)) / 10
    lines += [".control", "set num_threads=1", "set filetype=binary",
              "option method=trap klu reltol=2e-3 vntol=1e-4 abstol=1e-10",
              f"save {' '.join(saves)}",
              f"tran {step}p {DETECTOR_SETTLE_NS + (DETECTOR_CYCLES + 0.5) * 1e9 / frequency:.3f}n 0 {step}p",
              f"write detector.raw {' '.join(saves)}", ".endc", ".end", ""]
    return "\n".join(lines)


def whole_cycle_mean(t, v, start, period):
    """Time-weighted mean of v over the whole periods after start."""
    cycles = math.floor((t[-1] - start) / period)
    if cycles < 2:
        raise MeasureError("fewer than two whole cycles to average")
    end = start + cycles * period
    inside = (t > start) & (t < end)
    times = np.concatenate([[start], t[inside], [end]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(end, t, v)]])
    return float(np.trapezoid(values, times) / (end - start))


def trim_steps(raw, vdd, frequency, cells, settle=DETECTOR_SETTLE_NS * 1e-9):
    """Step a code of tu (rising edge) and td (falling edge) in output degrees, from the phase buffers at the lowest
    and highest codes; negative when a higher code makes the edge earlier."""
    _, width = phase_buf_instance("x", "a", "b", "c", 0, cells)
    top = (1 << width) - 1
    t = raw.time
    found = {}
    for label in ("low", "high"):
        rising, falling = edge_times(t, raw.find(f"trim_{label}"), vdd / 2, settle)
        if len(rising) < 2 or len(falling) < 2:
            raise MeasureError(f"the {label} trim buffer has too few edges")
        found[label] = (rising[:2], falling[:2])
    degrees = 360.0 * frequency / top
    rise = float(np.mean(found["high"][0] - found["low"][0])) * degrees
    fall = float(np.mean(found["high"][1] - found["low"][1])) * degrees
    # the model counts 5-bit codes, so a code of a 4-bit buffer is two steps
    scale = 2 ** (5 - width)
    return rise / scale, fall / scale


def detector_residuals(raw, vdd, frequency, settle=DETECTOR_SETTLE_NS * 1e-9):
    """Error of each selection's XOR less XNOR average against the phases' own edges, in output degrees of the
    duty (selections 0 to 3) and of the mean spacing (4 to 7), as the trim path takes them."""
    t = raw.time
    waves = {p: raw.find(name) for p, name in enumerate(("ph0", "ph90", "ph180", "ph270"))}
    edges, period = phase_edges(t, waves, vdd, settle)
    if abs(period * frequency - 1) > 0.01:
        raise MeasureError(f"the phases run at {1e-6 / period:.1f} MHz, not {frequency / 1e6:.1f}")
    found = []
    for selection in range(8):
        difference = whole_cycle_mean(t, raw.find(f"xdet{selection}.dx") - raw.find(f"xdet{selection}.dy"),
                                      settle, period) / vdd
        if selection < 4:
            reading = difference * 180
            actual = edges[("fall", selection)] - edges[("rise", selection)] - 180
        else:
            first, second = selection - 4, (selection - 3) % 4
            reading = difference * 90
            turn = 360 if second == 0 else 0
            actual = (edges[("rise", second)] + edges[("fall", second)] + 2 * turn
                      - edges[("rise", first)] - edges[("fall", first)]) / 2 - 90
        found.append(reading - actual)
    return found


def filter_tau(raw, frequency, settle=DETECTOR_SETTLE_NS * 1e-9):
    """Time constant of the detector's filters, from the detector whose filters start empty: over whole cycles
    after settle, the charge the resistor passed over the change of the filter's voltage, the mean of both."""
    t = raw.time
    period = 1 / frequency
    found = []
    for drive, node in (("dx", "fx"), ("dy", "fy")):
        source, filtered = raw.find(f"xdet_tau.{drive}"), raw.find(f"xdet_tau.{node}")
        cycles = math.floor((t[-1] - settle) / period)
        if cycles < 2:
            raise MeasureError("fewer than two whole cycles to follow the filters")
        end = settle + cycles * period
        rise = float(np.interp(end, t, filtered) - np.interp(settle, t, filtered))
        if not rise > 0:
            raise MeasureError(f"the detector's filter {node} does not charge")
        found.append(whole_cycle_mean(t, source - filtered, settle, period) * (end - settle) / rise)
    return sum(found) / len(found)


# comparator

COMPARATOR_CLOCK_HZ = 250e6
COMPARATOR_REACH_V = 8e-3
COMPARATOR_STEPS = 32


def comparator_deck(title, header, cells, vdd, reach=COMPARATOR_REACH_V, steps=COMPARATOR_STEPS,
                    clock=COMPARATOR_CLOCK_HZ):
    """The detector's comparator alone at its offset code (8), clocked at clock, its inputs about vdd/2 apart
    by a staircase from -reach to +reach and back, one step a clock while the clock is low."""
    period = 1 / clock
    levels = list(np.linspace(-reach, reach, steps)) + list(np.linspace(reach, -reach, steps))
    points = [(0.0, levels[0])]
    for number in range(1, len(levels)):
        when = number * period
        points += [(when + 0.1e-9, levels[number - 1]), (when + 0.2e-9, levels[number])]
    pwl_text = " ".join(f"{when:.6e} {level:.6e}" for when, level in points)
    stop = len(levels) * period
    lines = [title, header, cells, f"vdd vdd 0 {vdd:g}",
             f"vclk clk 0 pulse(0 {vdd:g} {period / 2:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})",
             f"vdiff diff 0 pwl({pwl_text})",
             f"einp inp cm diff 0 0.5", f"einn inn cm diff 0 -0.5", f"vcm cm 0 {vdd / 2:g}",
             "xcomp clk inp inn vdd 0 0 0 q qb vdd 0 strongarm",
             "cq q 0 2f", "cqb qb 0 2f",
             ".control", "set num_threads=1", "set filetype=binary",
             "option method=trap klu reltol=2e-3 vntol=1e-4 abstol=1e-10",
             # a step limit of 100 ps misread decisions beside the threshold
             "save v(q) v(clk)", f"tran 10p {stop:.6e} 0 20p", "write comparator.raw v(q) v(clk)", ".endc", ".end", ""]
    return "\n".join(lines), levels, period


def comparator_threshold(raw, levels, period, vdd):
    """The input difference (inp less inn) at which the comparator's decision turns from 0 to 1, the mean of the
    staircase's way up and way down; a decision read at the end of each clock's high half."""
    t = raw.time
    q = raw.find("q")
    reads = []
    for number in range(len(levels)):
        level = float(np.interp(number * period + period - 0.1e-9, t, q))
        reads.append(1 if level > 0.8 * vdd else 0 if level < 0.2 * vdd else None)
    half = len(levels) // 2
    found = []
    for part, rising in ((slice(0, half), True), (slice(half, len(levels)), False)):
        values, steps = reads[part], levels[part]
        splits, misread = tied_splits(values, rising)
        if misread or splits[0] == 0 or splits[-1] == len(values):
            raise MeasureError(f"the comparator reads {read_text(values)} on the staircase "
                               f"{'up' if rising else 'down'}, which holds no single change inside it")
        found.append((steps[splits[0] - 1] + steps[splits[0]]) / 2)
    return sum(found) / len(found)
