#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, adler_phase, band_guess, beat_frequency, clock_for_offset,  # noqa: E402
                     crossing_from_phases, crossings, differential_edges, flip_code, indices_between,
                     locking_range, nearest_band, nearest_flip, output_phase, preset_code, residual_detuning,
                     same_state, transition_gap, transitions_between, window_decisions, wrap, zero_detuning)
from spicedeck import (BAND_BITS, BAND_STEP, DAC_BITS, DETECTOR_BITS, PHASE_BITS, PHASE_COUNT,  # noqa: E402
                       ROOT, SETTLE_RUN_NS, SETTLED, BenchError, analog_instance, analog_top, bits, code_levels,
                       control, cpu_seconds, env, forwarded_clock, kit_cell, phase_loads, preamble,
                       ring_against_sclk, ring_ic, run, sampler_clock_load, sampler_select, settled_nodes,
                       stepped_sources, window_phases)

COSIM = ROOT / "build/cosim/beiquad_cosim.so"
WRAPPER = ROOT / "benches/cosim/beiquad_cosim.v"

PHASE_ERROR_DEG = 30.0

# closed loop: the cap in logic clocks (fin/16), the preset's side of the crossing code at each corner (+1 below)
CAP_LOGIC_CLOCKS = 170
FINISH_LOGIC_CLOCKS = 13
PRESET_SIDE = {"tt": 1, "ff_cold": 1, "ss_hot": -1}
# The whole deck's open loop and closed loop take about 50 minutes of one core at tt, over the 30 minutes that a
# corner may take. The other corners need the settling run on the fitted model and ten reference cycles on
# transistors in their place, which are not built, so the bench runs on transistors at these corners only.
TRANSISTOR_LOOP_CORNERS = ("tt",)

# a new phase index reaches the kept decision up to two output cycles later, so every index is held this long
# and read only after the first READ_AFTER_CYCLES
HOLD_CYCLES = 4.5
READ_AFTER_CYCLES = 2.5

# free-running runs, inj_en low with the forwarded clock running
# a DAC or band step moves f0 by several percent for about 20 ns while the ring's tail bias recovers
FREE_START_NS = 20.0
FREE_SETTLE_NS = 20.0
FREE_CYCLES = 8
FREE_LONGEST_NS = 60.0
DAC_GAIN_GUESS = 0.004
# the clock beats with the free ring through the held injection and pulls it by up to a percent, so zero
# detuning is taken between codes far enough either side for a short beat, where the pull is symmetric
ZERO_SPAN = 6

# locked runs of the whole deck, in ns and DAC codes
LOCK_SETTLE_NS = 20.0
ENABLE_SETTLE_NS = 60.0
DAC_SETTLE_NS = 15.0
JUMP_SETTLE_NS = 25.0
CLOCK_SETTLE_NS = 4.0
COARSE_STEP = 8
CROSSING_REACH = 3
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


def whole_deck(title, fin, vdd, band_schedule, dac_schedule, phase_schedule, inj_en=1, delay=0.0,
               clock_schedule=None, stop=None):
    """beiquad_analog whole, with its phase loads and the logic's input buffers, every code line driven from a
    source: band, DAC and phase index follow their schedules [(time, code), ...] through the kit buffers of the
    closed loop, trims 8, detector 0 and inj_en straight, as the closed loop holds them."""
    text = analog_top()
    static = {name: level for name, level in code_levels(0, 0, 0).items()
              if name not in BAND_BITS + DAC_BITS + PHASE_BITS} | {"inj_en": inj_en}
    return (preamble(title, text) + sampler_clock_load() + kit_cell("sky130_fd_sc_hd__buf_2")
            + "vdd vdd 0 {vdd}\n" + analog_instance(text) + phase_loads() + logic_inputs()
            + "".join(f"vc_{name} {name} 0 {vdd * level:g}\n" for name, level in static.items())
            + buffered_sources(BAND_BITS, band_schedule, 4, vdd)
            + buffered_sources(DAC_BITS, dac_schedule, 6, vdd)
            + buffered_sources(PHASE_BITS, phase_schedule, len(PHASE_BITS), vdd)
            + forwarded_clock(fin, delay, True, clock_schedule, stop) + ring_ic(vdd))


def free_running(fin, vdd, steps, expected, folder, start_ns=FREE_START_NS, snapshot=False, beats=True):
    """f0 in MHz at each (band, dac) of steps, stepped in one run of the whole deck with inj_en low and the
    forwarded clock running. Each step is held long enough for FREE_CYCLES cycles and, with beats, for a whole
    beat period with fin/2 at the frequency expected there (MHz), up to FREE_LONGEST_NS. With snapshot, every
    node is saved over the last step and the settled nodes come second."""
    when, windows = start_ns * 1e-9 - FREE_SETTLE_NS * 1e-9, []
    bands, dacs = [], []
    for (band, dac), guess in zip(steps, expected):
        period = 1e-6 / guess
        beat = 1.2e-6 / max(abs(guess - fin / 2e6), 1e-3) + period if beats else 0.0
        dwell = FREE_SETTLE_NS * 1e-9 + min(max((FREE_CYCLES + 2) * period, beat), FREE_LONGEST_NS * 1e-9)
        bands.append((0.0 if not windows else when, band))
        dacs.append((0.0 if not windows else when, dac))
        windows.append((when + FREE_SETTLE_NS * 1e-9, when + dwell))
        when += dwell
    first = windows[-1][0] * 1e9 if snapshot else 0.0
    if snapshot:
        # The run ends on an input edge, where the clock sources stand as they do at time zero, so that the
        # receiver's coupling capacitors start the next runs charged as they were.
        when = math.ceil(when * fin) / fin
    deck = (whole_deck(f"beiquad free-running ring, steps {steps}", fin, vdd, bands, dacs, [(0.0, 0)], inj_en=0)
            + control(when * 1e9, ["all"] if snapshot else ["v(ph0)"], fin, start_ns=first))
    raw = run(deck, folder, "free")
    edges = crossings(raw.time, raw.find("ph0"), vdd / 2)
    frequencies = [beat_frequency(edges, window, fin / 2, FREE_CYCLES) for window in windows]
    return (frequencies, settled_nodes(raw)) if snapshot else frequencies


def zero_detuning_search(fin, vdd, work):
    """Band whose f0 at DAC 32 lies nearest fin/2, the DAC code of zero detuning there (a fraction), the DAC's gain
    in MHz a code round it, and f0 at DAC 32 of each band measured."""
    target = fin / 2 / 1e6
    # the first run lets the coupling capacitors settle from the operating point, and the later runs start there
    first, settled = free_running(fin, vdd, [(8, 32)], [0.6 * target], work / "free_b8", start_ns=SETTLE_RUN_NS,
                                  snapshot=True)
    SETTLED.update(settled)
    found = {8: first[0]}
    print(f"loop bench: {len(settled)} nodes settled; band 8 at DAC 32 {found[8]:.2f} MHz", file=sys.stderr)
    guess = min(max(band_guess(found[8], 8, target, BAND_STEP), 1), 14)
    bands = [band for band in (guess - 1, guess, guess + 1) if band not in found]
    expected = [found[8] * (1 + BAND_STEP) ** (band - 8) for band in bands]
    # a band is picked to a few percent, so these steps need not last a whole beat
    found |= dict(zip(bands, free_running(fin, vdd, [(band, 32) for band in bands], expected, work / "free_bands",
                                          beats=False)))
    band = nearest_band({b: found[b] for b in (guess - 1, guess, guess + 1)}, target)

    predicted = 32 + (target / found[band] - 1) / DAC_GAIN_GUESS
    for attempt in range(3):
        middle = min(max(int(round(predicted)), ZERO_SPAN), 63 - ZERO_SPAN)
        codes = (middle - ZERO_SPAN, middle + ZERO_SPAN)
        expected = [target * (1 + DAC_GAIN_GUESS * (code - predicted)) for code in codes]
        frequencies = free_running(fin, vdd, [(band, code) for code in codes], expected, work / f"free_zero{attempt}")
        predicted, gain = zero_detuning(codes, frequencies, target)
        print(f"loop bench: band {band}, f0 {frequencies[0]:.2f} and {frequencies[1]:.2f} MHz at DAC {codes[0]} "
              f"and {codes[1]}, zero detuning at {predicted:.2f}", file=sys.stderr)
        if codes[0] <= predicted <= codes[1]:
            break
    else:
        raise BenchError(f"zero detuning at {predicted:.2f} lies outside DAC {codes[0]} to {codes[1]} after "
                         "three runs")
    if not CROSSING_REACH + FAR_OFFSET <= predicted <= 63 - CROSSING_REACH - FAR_OFFSET:
        raise BenchError(f"zero detuning at DAC {predicted:.2f} leaves no room for the preset at band {band}")
    return band, predicted, gain, found


def locked_windows(start, count, fin, settle=0.0):
    """count windows of HOLD_CYCLES output cycles from start, the first after settle."""
    dwell = HOLD_CYCLES * 2 / fin
    begin = start + settle
    return [(begin + n * dwell, begin + (n + 1) * dwell) for n in range(count)]


def index_sweep(fin, vdd, band, dac, indices, work, name, settle_ns=LOCK_SETTLE_NS, snapshot=False):
    """Kept decision {index: 1, 0 or None} of each phase index, injection on at one DAC code, each index held
    HOLD_CYCLES output cycles and read after READ_AFTER_CYCLES. With snapshot, the run ends on an input edge and
    the nodes of SETTLED there come second."""
    period = 2 / fin
    windows = locked_windows(0.0, len(indices), fin, settle_ns * 1e-9)
    schedule = [(0.0, indices[0])] + [(begin, index) for index, (begin, _) in zip(indices[1:], windows[1:])]
    select = sampler_select(analog_top())
    stop = windows[-1][1] + 0.5e-9
    vectors = [f"v({select})", "v(samp_q)"]
    if snapshot:
        stop = math.ceil(stop * fin) / fin
        vectors = sorted(set(vectors) | {f"v({node})" for node in SETTLED})
    deck = (whole_deck(f"beiquad phase index sweep, band {band} dac {dac}", fin, vdd, [(0.0, band)], [(0.0, dac)],
                       schedule)
            + control(stop * 1e9, vectors, fin))
    raw = run(deck, work / name, "sweep")
    decisions = dict(zip(indices, window_decisions(raw.time, raw.find(select), raw.find("samp_q"), windows, period,
                                                   vdd, READ_AFTER_CYCLES)))
    return (decisions, settled_nodes(raw)) if snapshot else decisions


def phase_search(fin, vdd, band, dac, work):
    """Decisions at every COARSE_STEP-th index, then at every index of the gaps where they change: the pairs of
    neighbouring indices (reads 0, reads 1) at the two transitions."""
    # Raising inj_en steps the injection gates' bias, which recovers over about 40 ns, so the first locked run
    # waits longer and its end starts the later ones.
    coarse, settled = index_sweep(fin, vdd, band, dac, list(range(0, PHASE_COUNT, COARSE_STEP)), work,
                                  "sweep_coarse", ENABLE_SETTLE_NS, snapshot=True)
    SETTLED.update(settled)
    print("loop bench: coarse sweep " + " ".join(f"{index}:{'x' if value is None else value}"
                                                 for index, value in coarse.items()), file=sys.stderr)
    gaps = transitions_between(coarse)
    if len(gaps) != 2:
        raise BenchError(f"the coarse sweep changes {len(gaps)} times, not twice")
    fine = [index for pair in gaps for index in indices_between(*ordered(pair))]
    decisions = dict(coarse)
    if fine:
        decisions |= index_sweep(fin, vdd, band, dac, fine, work, "sweep_fine")
    print("loop bench: fine sweep " + " ".join(f"{index}:{'x' if decisions[index] is None else decisions[index]}"
                                               for index in fine), file=sys.stderr)
    pairs = transitions_between(decisions)
    if len(pairs) != 2 or any(abs(wrap(a - b, PHASE_COUNT)) > 2 for a, b in pairs):
        raise BenchError(f"the sweep gives transitions {pairs}, not two between neighbouring indices")
    return pairs


def ordered(pair, count=PHASE_COUNT):
    """The two indices of a pair in increasing order round the turn, the shorter way."""
    a, b = pair
    return (a, b) if (b - a) % count <= count // 2 else (b, a)


def crossing_run(fin, vdd, band, dac, pair, direction, work, name):
    """Reads of the two indices of a transition round DAC code dac, the ring's locked phase at each code against
    the input and against the sampler's clock edge, and the phase of the first output edges.

    The run starts FAR_OFFSET codes from dac on the preset's side, for the locking range and the start phase,
    then steps towards dac and past it one code at a time. Below dac it holds the index that reads 1 there, above
    it the one that reads 0, since each flips on that side where a faster ring reads 1. Returns {code: read} of
    each index, and {code: phase} against the input and against the clock edge.
    """
    zero_index, one_index = pair
    period = 2 / fin
    far = dac - direction * FAR_OFFSET
    near = [dac - direction * offset for offset in range(CROSSING_REACH, 0, -1)]
    beyond = [dac + direction * offset for offset in range(1, CROSSING_REACH + 1)]
    steps = [(code, one_index if code < dac else zero_index) for code in near + beyond]

    windows = [(LOCK_SETTLE_NS * 1e-9, LOCK_SETTLE_NS * 1e-9 + FAR_CYCLES * period)]
    dac_schedule, phase_schedule = [(0.0, far)], [(0.0, steps[0][1])]
    when = windows[0][1]
    for number, (code, index) in enumerate(steps):
        dac_schedule.append((when, code))
        if phase_schedule[-1][1] != index:
            phase_schedule.append((when, index))
        when += (JUMP_SETTLE_NS if number == 0 else DAC_SETTLE_NS) * 1e-9
        windows += locked_windows(when, 1, fin)
        when = windows[-1][1]
    select = sampler_select(analog_top())
    vectors = {"v(ph0)", f"v({select})", "v(samp_q)", "v(ckin_p)", "v(ckin_n)", "v(xana.o1p)", "v(xana.o1n)",
               "v(xana.sclk)"}
    deck = (whole_deck(f"beiquad crossing of indices {pair}, band {band} round dac {dac}", fin, vdd, [(0.0, band)],
                       dac_schedule, phase_schedule)
            + control(when * 1e9 + 0.5, sorted(vectors), fin))
    raw = run(deck, work / name, "crossing")
    t = raw.time
    reads = window_decisions(t, raw.find(select), raw.find("samp_q"), windows[1:], period, vdd, READ_AFTER_CYCLES)
    inputs = differential_edges(t, raw.find("ckin_p"), raw.find("ckin_n"))
    outputs = crossings(t, raw.find("ph0"), vdd / 2)
    phases = window_phases(outputs, inputs, windows)
    _, phase = output_phase(outputs, inputs)
    found = {zero_index: {dac: 0}, one_index: {dac: 1}}
    for (code, index), value in zip(steps, reads):
        found[index][code] = value
    codes = [far] + [code for code, _ in steps]
    edge = same_state(ring_against_sclk(raw, windows))
    return found, dict(zip(codes, phases)), dict(zip(codes, edge)), float(phase[0])


def fine_crossing(fin, vdd, band, low, gain, index, work, name):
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
                       [(0.0, low)], [(0.0, index)], clock_schedule=schedule, stop=when + 2 * period)
            + control(when * 1e9 + 0.5, vectors, fin))
    raw = run(deck, work / name, "fine")
    reads = window_decisions(raw.time, raw.find(select), raw.find("samp_q"), windows, period, vdd,
                             READ_AFTER_CYCLES)
    edge = ring_against_sclk(raw, windows)
    print(f"loop bench: index {index} reads {reads} at {FINE_OFFSETS} codes above DAC {low} by the clock, ring "
          "against the sampler's clock edge " + " ".join(f"{phase:.2f}" for phase in edge) + " deg", file=sys.stderr)
    return list(zip(edge, reads))


def crossing_search(fin, vdd, band, zero, gain, direction, work):
    """Phase index whose flip lies nearest zero detuning, its crossing code (a fraction), the ring's locking range
    in codes with its phase at zero detuning, and the phase of the first output edges."""
    dac = int(round(zero))
    pairs = phase_search(fin, vdd, band, dac, work)
    # On the sampler as built a faster ring reads 1 where the decision falls as the index rises, so that
    # transition is tried first; the other follows where it does not flip.
    ordered_pairs = sorted(pairs, key=lambda pair: (pair[1] - pair[0]) % PHASE_COUNT <= PHASE_COUNT // 2)
    for number, pair in enumerate(ordered_pairs):
        reads, phases, edges, start = crossing_run(fin, vdd, band, dac, pair, direction, work, f"crossing_{number}")
        for index, series in reads.items():
            row = " ".join(f"{code}:{'x' if value is None else value}" for code, value in sorted(series.items()))
            print(f"loop bench: index {index} reads {row}", file=sys.stderr)
        flips = {index: flip_code(series) for index, series in reads.items()}
        flips = {index: found for index, found in flips.items() if found is not None}
        if flips:
            print(f"loop bench: transition {number} ({pair[0]} reads 0, {pair[1]} reads 1) turns 0 into 1 as the "
                  "ring speeds up", file=sys.stderr)
            break
        print(f"loop bench: transition {number} ({pair}) does not flip within {CROSSING_REACH} codes of DAC {dac}",
              file=sys.stderr)
    else:
        raise BenchError("no index beside either transition flips within the DAC steps")

    codes = sorted(code for code, phase in phases.items() if math.isfinite(phase))
    folded = same_state([phases[code] for code in codes])
    width, centre, residual = locking_range(codes, folded, zero)
    print("loop bench: locked phase " + " ".join(f"{code}:{phase:.2f}" for code, phase in zip(codes, folded))
          + f" deg, fit residual {residual:.3f} deg", file=sys.stderr)
    print("loop bench: ring against the sampler's clock edge " + " ".join(f"{code}:{edges[code]:.2f}" for code in codes)
          + " deg", file=sys.stderr)

    # the crossing code, the DAC steps and the clock steps placed by the ring's phase against the clock edge
    index = nearest_flip({index: middle for index, (middle, _) in flips.items()}, zero)
    low = int(math.floor(flips[index][0]))
    steps = fine_crossing(fin, vdd, band, low, gain, index, work, "fine")
    reference = edges[codes[0]]
    steps = [(phase, value) for phase, value in zip(same_state([phase for phase, _ in steps], reference),
                                                    [value for _, value in steps])]
    crossing, resolution = crossing_from_phases(edges, reads[index], steps)
    return {"index": index, "crossing": crossing, "resolution": resolution, "width": width, "centre": centre,
            "start": start, "gap": transition_gap(pairs, PHASE_COUNT)}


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
    return widths == [24, 28]


def cosim_lines(band, dac, phase_index, entry=True):
    # d_cosim takes the first node of a bracketed list as the vector's MSB
    moving = BAND_BITS + DAC_BITS + PHASE_BITS
    codes = BAND_BITS + DAC_BITS + DETECTOR_BITS + PHASE_BITS
    trims = ([f"tu{p}_{b}" for p in range(3, -1, -1) for b in range(3, -1, -1)]
             + [f"td{p}_{b}" for p in range(3, -1, -1) for b in range(3, -1, -1)])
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
    start = (dict(preset) | dict.fromkeys(DETECTOR_BITS, 0) | {name: int(name.endswith("_3")) for name in trims}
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


def closed_loop(fin, vdd, band, preset, phase_index, delay, work):
    if not COSIM.exists():
        raise BenchError(f"{COSIM} is missing: run make cosim first")
    sources = [WRAPPER, *sorted((ROOT / "rtl").glob("*.sv"))]
    stale = [source.name for source in sources if source.stat().st_mtime > COSIM.stat().st_mtime]
    if stale:
        raise BenchError(f"{COSIM} is older than {', '.join(stale)}: run make cosim first")
    entry = wrapper_has_entry()
    folder = work / "loop"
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
    deck = (preamble(f"beiquad closed loop, band {band} preset dac {preset} phase index {phase_index}", text)
            + sampler_clock_load() + kit_cell("sky130_fd_sc_hd__buf_2")
            + "vdd vdd 0 {vdd}\n" + injection + analog_instance(text) + phase_loads() + logic_inputs()
            + cosim_lines(band, preset, phase_index, entry)
            + forwarded_clock(fin, delay) + ring_ic(vdd)
            + control(cap_ns(fin), vectors, fin, stop=f"v(finish) > {vdd / 2:.3f}"))
    raw = run(deck, folder, "loop")
    finish = raw.find("finish")
    return folder / "run.raw", float(raw.time[-1]), bool(finish[-1] > vdd / 2)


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
    if corner not in TRANSISTOR_LOOP_CORNERS:
        raise BenchError(f"no run at {corner}: the closed loop on transistors passes 30 minutes of one core there, "
                         "and the settling run on the model with ten reference cycles on transistors that stand in "
                         "its place is not built yet")
    open_only = os.environ.get("BEIQUAD_LOOP_OPEN_ONLY", "") == "1"
    print(f"loop bench: corner {corner}, schematic netlists, every figure from transistor runs of the whole "
          "analog top level", file=sys.stderr)

    # open loop in the closed loop's deck: band, zero detuning, phase index, crossing code and locking range
    cpu_start = cpu_seconds()
    band, zero, gain, found = zero_detuning_search(fin, vdd, work)
    for searched in sorted(found):
        print(f"f0_b{searched}_d32_mhz = {found[searched]:.2f}")
    print(f"band = {band}")
    print(f"zero_detuning_code = {zero:.2f}")
    print(f"dac_gain_mhz = {gain:.3f}")
    sys.stdout.flush()
    found = crossing_search(fin, vdd, band, zero, gain, direction, work)
    index, crossing, width = found["index"], found["crossing"], found["width"]
    preset = preset_code(crossing, direction)
    delay = input_delay(found["start"], float(adler_phase(preset, found["centre"], zero, width)), fin)
    cpu_open = cpu_seconds() - cpu_start
    print(f"transition_gap = {found['gap']}")
    print(f"phase_index = {index}")
    print(f"crossing_code = {crossing:.3f}")
    print(f"crossing_resolution_codes = {found['resolution']:.2f}")
    print(f"lock_range_codes = {width:.2f}")
    print(f"residual_detuning_ratio = {residual_detuning(crossing, zero, width):.4f}")
    print(f"preset = {preset}")
    print(f"input_delay_ps = {delay * 1e12:.1f}")
    print(f"cpu_open_loop_s = {cpu_open:.1f}")
    sys.stdout.flush()

    # BEIQUAD_LOOP_OPEN_ONLY=1 ends the bench here, for trying the open-loop part alone; no locked figure
    # is printed, so the loop rows fail
    if open_only:
        return

    cpu_start = cpu_seconds()
    raw, end, finished = closed_loop(fin, vdd, band, preset, index, delay, work)
    cpu_closed = cpu_seconds() - cpu_start
    done = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "loop", str(raw), "--fin", str(fin),
                           "--vdd", str(vdd), "--preset-dac", str(preset), "--crossing-code", f"{crossing:.3f}",
                           "--direction", "up" if direction > 0 else "down"],
                          capture_output=True, text=True)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        raise BenchError("measure.py could not read the closed-loop run")
    sys.stdout.write(done.stdout)
    figures = figure_lines(done.stdout)
    cap = cap_ns(fin)
    print(f"cap_ns = {cap:.1f}")
    print(f"run_ns = {end * 1e9:.1f}")
    print(f"finished = {int(finished)}")
    if not finished:
        print("loop bench: unfinished: " + unfinished_reason(float(figures["lock_time_ns"]), end * 1e9, cap),
              file=sys.stderr)
    print(f"cpu_closed_loop_s = {cpu_closed:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
