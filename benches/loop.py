#!/usr/bin/env python3
import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (MeasureError, crossings, differential_edges, output_phase, phase_transitions,  # noqa: E402
                     agreed, pick_phase_index, read_raw, window_decisions, window_reads, wrap)

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COSIM = ROOT / "build/cosim/beiquad_cosim.so"

RUN_NS = 1300.0
STEPS_PER_CYCLE = 50
PRESET_OFFSET = 4
PHASE_ERROR_DEG = 30.0
SEARCH_NS = 24.0
BAND_STEP = 0.066

# sampler phase index, in output cycles and DAC codes
PHASE_COUNT = 128
SWEEP_SETTLE_NS = 50.0
SWEEP_CYCLES = 2.25
BRACKET_SETTLE_NS = 40.0
BRACKET_DAC_SETTLE_NS = 8.0
BRACKET_CYCLES = 3.0
# in order, since a jump of several codes can slip the ring where its locking range is narrow
BRACKET_OFFSETS = (-6, -3, -1, 0, 1, 3, 6)
PHASE_SETTLED_CYCLES = 40

OPEN_LOOP_BLOCKS = ("bias", "rx", "ring_core", "phase_buf", "sampler")
PHASES = ("ph0", "ph90", "ph180", "ph270")
TRIM_BITS = [f"{name}{phase}_{bit}" for phase in range(4) for name in ("tu", "td") for bit in range(3, -1, -1)]
BAND_BITS = [f"band{b}" for b in range(3, -1, -1)]
DAC_BITS = [f"dac{b}" for b in range(5, -1, -1)]
DETECTOR_BITS = [f"det_sel{b}" for b in range(2, -1, -1)] + ["det_swap"]
# a window of a stepped run counts as locked when the ring's phase stays within this, peak to peak
LOCK_SPREAD_DEG = 5.0
# the sampler's track-and-hold lets go on the falling edge of sclk
SAMPLING_RISING = False
PHASE_BITS = ["samp_quad1", "samp_quad0"] + [f"samp_code{b}" for b in range(4, -1, -1)]


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def kit_cell(name):
    text = KIT_CELLS.read_text()
    match = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", text)
    if not match:
        raise BenchError(f"{name} not found in {KIT_CELLS}")
    return match.group(0) + "\n"


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


# deck pieces

# die temperature of the decks, in place of the corner's own, for benches that run a corner hot and cold
HEADER_TEMP = None


def header_at(text, temp):
    """A corner's header with its one .temp line set to temp."""
    changed, count = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temp:g}", text)
    if count != 1:
        raise BenchError(f"the header holds {count} .temp lines, not one")
    return changed


def preamble(title, top_text):
    header = Path(env("SIGNOFF_HEADER")).read_text()
    if HEADER_TEMP is not None:
        header = header_at(header, HEADER_TEMP)
    cells = Path(env("SIGNOFF_NETLIST")).read_text()
    return "\n".join([title, header, cells, top_text, ".param vdd_run={vdd}", ""])


def analog_top():
    return (ROOT / "spice/beiquad_analog.sp").read_text()


def subckt_lines(text, name):
    """Ports and body lines of one subcircuit, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    start = next((i for i, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{name}\s", line)), None)
    if start is None:
        raise BenchError(f"no subcircuit {name}")
    end = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise BenchError(f"subcircuit {name} has no .ends")
    return lines[start].split()[2:], lines[start + 1:end]


def open_loop_top(text):
    """beiquad_analog cut to the blocks of the open-loop runs, as subcircuit beiquad_open, and its ports."""
    ports, body = subckt_lines(text, "beiquad_analog")
    kept = []
    nets = set()
    for line in body:
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("x") and words[-1] in OPEN_LOOP_BLOCKS:
            kept.append(line)
            nets.update(words[1:-1])
    # the dividers' first stages, so that sclk and ph0 carry the same clock loads as in the whole IP
    clocked = set(nets)
    for line in body:
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("x") and words[-1] == "tspc_div2" and words[1] in clocked:
            kept.append(line)
            nets.update(words[1:-1])
    for block, wanted in (("bias", 1), ("rx", 1), ("ring_core", 1), ("phase_buf", 4), ("sampler", 1),
                          ("tspc_div2", 2)):
        found = sum(1 for line in kept if line.split()[-1] == block)
        if found != wanted:
            raise BenchError(f"beiquad_analog holds {found} {block}, the open-loop deck expects {wanted}")
    for line in body:
        words = line.split("$")[0].split()
        if len(words) >= 4 and words[0].lower().startswith("c") and {words[1], words[2]} <= nets | {"vss"}:
            kept.append(line)
    used = [port for port in ports if port in nets]
    return ".subckt beiquad_open " + " ".join(used) + "\n" + "\n".join(kept) + "\n.ends beiquad_open\n", used


def sampler_select(text):
    """The output phase that clocks the sampler's decision latch in beiquad_analog."""
    _, body = subckt_lines(text, "beiquad_analog")
    found = [line.split()[2] for line in body if line.split() and line.split()[-1] == "sampler"]
    if len(found) != 1 or found[0] not in PHASES:
        raise BenchError(f"beiquad_analog clocks its sampler's decisions from {found}, not one output phase")
    return found[0]


def clock_edges(schedule, stop):
    """Rising-edge times of a clock that keeps each frequency of schedule [(time, fin), ...] from its time on.

    Each cycle takes the frequency in force when it starts, so the phase runs on without a jump.
    """
    if not schedule or schedule[0][0] != 0.0 or any(b[0] <= a[0] for a, b in zip(schedule, schedule[1:])):
        raise BenchError("a clock schedule starts at time 0 and its times rise")
    if any(not f > 0 for _, f in schedule):
        raise BenchError("a clock schedule holds a frequency that is not positive")
    starts = [when for when, _ in schedule]
    edges, when = [], 0.0
    while when < stop:
        edges.append(when)
        when += 1.0 / schedule[np.searchsorted(starts, when, side="right") - 1][1]
    return edges


def stepped_clock(schedule, stop, edge=60e-12, high=0.6):
    """The forwarded clock's two pwl sources for a frequency schedule, edges and levels as the pulse sources."""
    edges = clock_edges(schedule, stop)
    points = [(0.0, 0.0)]
    for start, end in zip(edges, edges[1:]):
        middle = (start + end) / 2
        points += [(start + edge, high), (middle, high), (middle + edge, 0.0), (end, 0.0)]
    lines = []
    for name, invert in (("vsp srcp", False), ("vsn srcn", True)):
        text = [f"{name} 0 pwl("] + [f"+ {when:.6e} {high - level if invert else level:g}" for when, level in points]
        lines.append("\n".join(text) + ")")
    return "\n".join(lines) + "\nrsp srcp ckin_p 50\nrsn srcn ckin_n 50\n"


def forwarded_clock(fin, delay, running=True, schedule=None, stop=None):
    period = 1.0 / fin
    if not running:
        return ("vsp srcp 0 0\nvsn srcn 0 0\n"
                "rsp srcp ckin_p 50\nrsn srcn ckin_n 50\n")
    if schedule is not None:
        if delay:
            raise BenchError("a stepped clock starts at time 0")
        return stepped_clock(schedule, stop)
    width = period / 2 - 60e-12
    return (f"vsp srcp 0 pulse(0 0.6 {delay:.5e} 60p 60p {width:.5e} {period:.5e})\n"
            f"vsn srcn 0 pulse(0.6 0 {delay:.5e} 60p 60p {width:.5e} {period:.5e})\n"
            "rsp srcp ckin_p 50\nrsn srcn ckin_n 50\n")


def phase_loads():
    # four sampler clock inputs and 20 fF of wire on every phase
    lines = [f"xld_{phase} {phase} vdd 0 sampler_clock_load\ncwire_{phase} {phase} 0 20f" for phase in PHASES]
    return "\n".join(lines) + "\n"


def sampler_clock_load(copies=4):
    """The clock devices and clock wire of the strongarm cell, four in parallel, channels on the rails they see."""
    text = Path(env("SIGNOFF_NETLIST")).read_text()
    body = re.search(r"(?ms)^\.subckt strongarm (.*?)$(.*?)^\.ends", text)
    if not body or "clk" not in body.group(1).split():
        raise BenchError("the cell list has no strongarm with a clk port")
    lines = [".subckt sampler_clock_load ck vdd vss"]
    for line in body.group(2).splitlines():
        words = line.split("$")[0].split()
        if len(words) >= 4 and words[0].lower().startswith("c") and words[1] == "clk":
            lines.append(f"cw ck vss {{{copies}*{words[3].lower().replace('f', 'e-15')}}}")
        if len(words) < 6 or not words[0].lower().startswith("x") or words[2] != "clk":
            continue
        name, model = words[0], words[5]
        rail = "vss" if "nfet" in model else "vdd"
        params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        width, fingers = float(params.pop("w")), int(float(params.pop("nf", "1")))
        extra = " ".join(f"{key}={value}" for key, value in params.items())
        lines.append(f"{name} {rail} ck {rail} {words[4]} {model} w={width * copies:g} nf={fingers * copies} {extra}")
    if len(lines) < 3:
        raise BenchError("no clock device found in the strongarm cell")
    return "\n".join(lines + [".ends sampler_clock_load", ""])


def analog_ports():
    return (["ckin_p", "ckin_n", "inj_en"] + BAND_BITS + DAC_BITS + TRIM_BITS + DETECTOR_BITS + PHASE_BITS
            + list(PHASES) + ["clk", "ck_ref8", "samp_q", "det_q", "vdd", "vss"])


def analog_instance(text):
    ports, _ = subckt_lines(text, "beiquad_analog")
    if ports != analog_ports():
        raise BenchError("the ports of beiquad_analog differ from the bench's: " + " ".join(ports))
    return "xana " + " ".join(analog_ports()[:-1] + ["0"]) + " beiquad_analog\n"


def open_instance(ports):
    return "xana " + " ".join("0" if port == "vss" else port for port in ports) + " beiquad_open\n"


def code_levels(band, dac, phase_index):
    levels = {"inj_en": 1} | dict(zip(BAND_BITS, bits(band, 4))) | dict(zip(DAC_BITS, bits(dac, 6)))
    levels |= dict(zip(TRIM_BITS, bits(8, 4) * 8)) | dict.fromkeys(DETECTOR_BITS, 0)
    levels |= dict(zip(PHASE_BITS, bits(phase_index, len(PHASE_BITS))))
    return levels


def stepped_sources(names, schedule, width, vdd, edge=50e-12):
    """A source on each bit of a code that follows schedule [(time, code), ...], codes MSB first."""
    lines = []
    for position, name in enumerate(names):
        points = []
        level = None
        for when, code in schedule:
            value = bits(code, width)[position] * vdd
            if level is None:
                points.append((0.0, value))
            elif value != level:
                points += [(when, level), (when + edge, value)]
            level = value
        text = " ".join(f"{when:.6e} {value:g}" for when, value in points)
        lines.append(f"vc_{name} {name} 0 pwl({text})")
    return "\n".join(lines) + "\n"


def open_loop_deck(title, ports, fin, vdd, band, dac_schedule, phase_schedule, delay=0.0, running=True,
                   clock_schedule=None, stop=None):
    top, _ = open_loop_top(analog_top())
    static = {name: level for name, level in code_levels(band, 0, 0).items()
              if name in ports and name not in DAC_BITS + PHASE_BITS}
    return (preamble(title, top) + sampler_clock_load() + kit_cell("sky130_fd_sc_hd__buf_2")
            + "vdd vdd 0 {vdd}\n" + open_instance(ports) + phase_loads()
            + "xbq samp_q 0 0 vdd vdd samp_qb sky130_fd_sc_hd__buf_2\ncbq samp_qb 0 2f\n"
            + "".join(f"vc_{name} {name} 0 {vdd * level:g}\n" for name, level in static.items())
            + stepped_sources(DAC_BITS, dac_schedule, 6, vdd)
            + stepped_sources(PHASE_BITS, phase_schedule, len(PHASE_BITS), vdd)
            + forwarded_clock(fin, delay, running, clock_schedule, stop) + ring_ic(vdd))


def ring_ic(vdd):
    # ring at output phase zero: o1 crossing upward, o2p at its low, o2n at its high
    low, high, mid = 0.15 * vdd, 0.85 * vdd, 0.5 * vdd
    return f".ic v(xana.o1p)={mid:.3f} v(xana.o1n)={mid:.3f} v(xana.o2p)={low:.3f} v(xana.o2n)={high:.3f}\n"


def step_ps(fin):
    return math.floor(1e13 / (STEPS_PER_CYCLE * fin)) / 10


def control(tstop_ns, vectors, fin, raw="run.raw", stop=None):
    # KLU and a looser reltol cut the run time by a quarter. Device bypass would save more, but it settled
    # the bias at another operating point at ss_hot, ff_cold and with some loads at tt. The bias from a
    # plain operating point is printed first, and run() checks that the transient starts from it.
    vectors = [*vectors, "v(xana.vbn)"]
    step = step_ps(fin)
    return (".control\nset num_threads=1\nset filetype=binary\n"
            "option method=trap klu reltol=2e-3 vntol=1e-4 abstol=1e-10\n"
            "op\nprint v(xana.vbn)\n"
            f"save {' '.join(vectors)}\n"
            + (f"stop when {stop}\n" if stop else "")
            + f"tran {step}p {tstop_ns}n 0 {step}p\n"
            f"write {raw} {' '.join(vectors)}\n"
            ".endc\n.end\n")


def ngspice(deck_text, folder, name):
    """Writes NAME.sp in folder, runs it in ngspice and returns the text of NAME.log; a failed run, an error line
    or an aborted analysis in the log raises BenchError."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    bad = re.search(r"(?im)^\s*(error|fatal)\b.*$|^.*(timestep too small|simulation\(s\) aborted|singular matrix).*$", text)
    if done.returncode != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit {done.returncode}"
        raise BenchError(f"ngspice failed in {deck}: {reason}")
    return text


def run(deck_text, folder, name):
    text = ngspice(deck_text, folder, name)
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    raw = read_raw(folder / "run.raw")
    plain = re.search(r"(?m)^v\(xana\.vbn\) = (\S+)", text)
    if not plain:
        raise BenchError(f"no operating point of vbn in {log}")
    start = float(raw.find("xana.vbn")[0])
    if abs(start - float(plain.group(1))) > 2e-3:
        raise BenchError(f"{deck}: vbn starts at {start:.4f} V against {float(plain.group(1)):.4f} V")
    return raw


def parallel(jobs):
    # BEIQUAD_LOOP_JOBS lowers the number of decks run side by side on a shared machine
    workers = int(os.environ.get("BEIQUAD_LOOP_JOBS", "4"))
    if not 1 <= workers <= 4:
        raise BenchError(f"BEIQUAD_LOOP_JOBS is {workers}, not 1 to 4")
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: job[0](*job[1:]), jobs))


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# open-loop runs at this corner

def free_running_mhz(band, dac, vdd, folder):
    _, ports = open_loop_top(analog_top())
    deck = (open_loop_deck(f"beiquad free-running ring, band {band} dac {dac}", ports, 1e9, vdd, band,
                           [(0.0, dac)], [(0.0, 0)], running=False)
            + control(SEARCH_NS, ["v(ph0)"], 1.4e9))
    raw = run(deck, folder, "free")
    t, ph0 = raw.time, raw.find("ph0")
    edges = crossings(t, ph0, vdd / 2)
    edges = edges[edges > SEARCH_NS * 1e-9 / 3]
    if len(edges) < 6:
        raise BenchError(f"band {band} dac {dac}: the ring does not oscillate ({len(edges)} late edges)")
    return 1e-6 / float(np.median(np.diff(edges)))


def centre_codes(fin, vdd, work, band=None):
    """Band whose f0 at DAC 32 lies nearest half the forwarded clock, the DAC code that centres it there, f0 at
    DAC 32 and the DAC's gain in MHz a code. With band given, only the DAC code is searched."""
    target = fin / 2 / 1e6
    if band is None:
        found = {8: free_running_mhz(8, 32, vdd, work / "search_b8")}
        guess = min(max(int(round(8 + math.log(target / found[8]) / math.log(1 + BAND_STEP))), 1), 14)
        bands = [b for b in (guess - 1, guess, guess + 1) if b not in found]
        found |= dict(zip(bands, parallel([(free_running_mhz, b, 32, vdd, work / f"search_b{b}") for b in bands])))
        band = min((b for b in (guess - 1, guess, guess + 1)), key=lambda b: abs(math.log(found[b] / target)))
        low, high = parallel([(free_running_mhz, band, d, vdd, work / f"search_d{d}") for d in (16, 48)])
    else:
        centre, low, high = parallel([(free_running_mhz, band, d, vdd, work / f"search_d{d}") for d in (32, 16, 48)])
        found = {band: centre}
    gain = (high - low) / 32
    if gain <= 0:
        raise BenchError(f"the DAC does not raise f0 at band {band}: {low:.1f} to {high:.1f} MHz")
    dac = int(round(32 + (target - found[band]) / gain))
    if not max(PRESET_OFFSET, -min(BRACKET_OFFSETS)) <= dac <= 63 - max(BRACKET_OFFSETS):
        raise BenchError(f"{target:.1f} MHz needs DAC {dac} at band {band}, too near the end of the DAC")
    return band, dac, found[band], gain


def phase_sweep(fin, vdd, band, dac, work):
    """Decisions of every phase index at the centre DAC code, and the ring's start and settled phase."""
    period = 2 / fin
    dwell = SWEEP_CYCLES * period
    start = SWEEP_SETTLE_NS * 1e-9
    windows = [(start + n * dwell, start + (n + 1) * dwell) for n in range(PHASE_COUNT)]
    schedule = [(0.0, 0)] + [(begin, n) for n, (begin, _) in enumerate(windows)]
    _, ports = open_loop_top(analog_top())
    select = sampler_select(analog_top())
    vectors = sorted({"v(ph0)", f"v({select})", "v(samp_q)", "v(ckin_p)", "v(ckin_n)"})
    deck = (open_loop_deck(f"beiquad sampler phase sweep, band {band} dac {dac}", ports, fin, vdd, band,
                           [(0.0, dac)], schedule)
            + control(windows[-1][1] * 1e9 + 1.0, vectors, fin))
    raw = run(deck, work / "sweep", "sweep")
    t = raw.time
    decisions = window_decisions(t, raw.find(select), raw.find("samp_q"), windows, period, vdd)

    inputs = differential_edges(t, raw.find("ckin_p"), raw.find("ckin_n"))
    _, phase = output_phase(crossings(t, raw.find("ph0"), vdd / 2), inputs)
    if len(phase) < PHASE_SETTLED_CYCLES + 10:
        raise BenchError(f"the phase sweep gave {len(phase)} output edges")
    settled = phase[-PHASE_SETTLED_CYCLES:]
    if np.ptp(settled) > 5:
        raise BenchError(f"the ring does not hold lock open loop at band {band} dac {dac}: "
                         f"{np.ptp(settled):.1f} deg pp")
    return decisions, float(phase[0]), float(np.mean(settled))


def window_phases(output_edges, input_edges, windows, spread=LOCK_SPREAD_DEG):
    """Mean output phase of the output edges against the input edges within each window (start, end).

    A window whose phase moves by more than spread degrees peak to peak holds no lock, and gives nan.
    """
    times, phase = output_phase(output_edges, input_edges)
    found = []
    for start, end in windows:
        inside = phase[(times >= start) & (times < end)]
        if len(inside) == 0:
            raise BenchError(f"no output edge in the window from {start * 1e9:.3f} ns")
        found.append(float(np.mean(inside)) if np.ptp(inside) <= spread else math.nan)
    return found


def ring_against_sclk(raw, windows):
    """The ring's phase (o1p over o1n) after the sclk edge that opens the sampler's track-and-hold."""
    t = raw.time
    ring = differential_edges(t, raw.find("xana.o1p"), raw.find("xana.o1n"))
    sclk = crossings(t, raw.find("xana.sclk"), float(np.ptp(raw.find("xana.sclk"))) / 2, rising=SAMPLING_RISING)
    return window_phases(ring, sclk, windows)


def phase_bracket(fin, vdd, band, dac, index, work, offsets=BRACKET_OFFSETS, cycles=BRACKET_CYCLES, name=None,
                  sclk=False):
    """Reads {dac offset: [q, ...]} of one phase index, and the ring's phase at each offset.

    The index is held through the whole run, because the sampler's decision after a code change depends on
    the code before it for longer than a short dwell. With sclk, the ring's phase against the sampler's
    clock edge at each offset comes third.
    """
    period = 2 / fin
    dwell = cycles * period
    time = BRACKET_SETTLE_NS * 1e-9
    dac_schedule = [(0.0, dac + offsets[0])]
    windows = []
    for number, offset in enumerate(offsets):
        if number:
            dac_schedule.append((time, dac + offset))
            time += BRACKET_DAC_SETTLE_NS * 1e-9
        windows.append((time, time + dwell))
        time += dwell
    _, ports = open_loop_top(analog_top())
    select = sampler_select(analog_top())
    vectors = {"v(ph0)", f"v({select})", "v(samp_q)", "v(ckin_p)", "v(ckin_n)"}
    if sclk:
        vectors |= {"v(xana.o1p)", "v(xana.o1n)", "v(xana.sclk)"}
    deck = (open_loop_deck(f"beiquad sampler phase index {index}, band {band} dac {dac}", ports, fin, vdd, band,
                           dac_schedule, [(0.0, index)])
            + control(time * 1e9 + 1.0, sorted(vectors), fin))
    raw = run(deck, work / (name or f"bracket_{index}"), "bracket")
    t = raw.time
    reads = window_reads(t, raw.find(select), raw.find("samp_q"), windows, period, vdd)
    inputs = differential_edges(t, raw.find("ckin_p"), raw.find("ckin_n"))
    phases = window_phases(crossings(t, raw.find("ph0"), vdd / 2), inputs, windows)
    if not sclk:
        return dict(zip(offsets, reads)), dict(zip(offsets, phases))
    return dict(zip(offsets, reads)), dict(zip(offsets, phases)), dict(zip(offsets, ring_against_sclk(raw, windows)))


def sampler_phase(fin, vdd, band, dac, work):
    decisions, start, settled = phase_sweep(fin, vdd, band, dac, work)
    print("sweep decisions: " + "".join("x" if value is None else str(value) for value in decisions),
          file=sys.stderr)
    transitions = phase_transitions(decisions, PHASE_COUNT)
    indices = [index for span in transitions for index in span]
    found = parallel([(phase_bracket, fin, vdd, band, dac, index, work) for index in indices])
    reads = {}
    offsets = sorted(BRACKET_OFFSETS)
    for index, (series, phases) in zip(indices, found):
        # a step whose ring holds no lock reads nothing that bears on the crossing
        series = {offset: agreed(values) if math.isfinite(phases[offset]) else None
                  for offset, values in series.items()}
        reads |= {(offset, index): value for offset, value in series.items()}
        row = "".join("x" if series[offset] is None else str(series[offset]) for offset in offsets)
        ring = " ".join(f"{phases[offset]:.1f}" for offset in offsets)
        print(f"bracket_{index}: reads {row}, ring phase {ring} deg at DAC offsets {offsets}", file=sys.stderr)
        if series[0] is not None and decisions[index] is not None and series[0] != decisions[index]:
            print(f"bracket_{index}: reads {series[0]} held at the centre, {decisions[index]} in the sweep",
                  file=sys.stderr)
    index, offset, _ = pick_phase_index(reads, transitions)
    return index, offset, start, settled


def input_delay(start_deg, settled_deg, fin, error_deg=PHASE_ERROR_DEG):
    """Delay of the forwarded clock that puts the ring's first edges error_deg after its locked phase.

    Phases are output degrees of the output edge after the input edge, from a run whose input starts at 0.
    Delaying the input by one input period moves the output phase by -180 degrees, an equivalent lock state.
    """
    error = wrap(start_deg - settled_deg)
    return ((error - error_deg) / 180.0 / fin) % (1.0 / fin)


# closed loop

def cosim_lines(band, dac, phase_index):
    # d_cosim takes the first node of a bracketed list as the vector's MSB
    moving = BAND_BITS + DAC_BITS + PHASE_BITS
    codes = BAND_BITS + DAC_BITS + DETECTOR_BITS + PHASE_BITS
    trims = ([f"tu{p}_{b}" for p in range(3, -1, -1) for b in range(3, -1, -1)]
             + [f"td{p}_{b}" for p in range(3, -1, -1) for b in range(3, -1, -1)])
    port_out = ["d_reg_ack"] + [f"d_reg_rdata{b}" for b in range(7, -1, -1)]
    code_out = ["d_done", "d_lock", "d_ready", "d_cal_fail", "d_rail", "d_finish"] + [f"d_{name}" for name in codes]
    trim_out = [f"d_{name}" for name in trims]
    preset = (dict(zip(BAND_BITS, bits(band, 4))) | dict(zip(DAC_BITS, bits(dac, 6)))
              | dict(zip(PHASE_BITS, bits(phase_index, len(PHASE_BITS)))))
    preset_inputs = [f"p_{name}" for name in BAND_BITS + DAC_BITS + PHASE_BITS]
    analog_in = ["d_clk", "d_ck_ref8", "d_samp_q", "d_det_q", "d_rst_n"] + preset_inputs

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
    start = dict(preset) | dict.fromkeys(DETECTOR_BITS, 0) | {name: int(name.endswith("_3")) for name in trims}
    for name in codes + trims:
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
        lines.append(f"xbi_{name} {name} 0 0 vdd vdd b_{name} sky130_fd_sc_hd__buf_2")
        lines.append(f"abi_{name} [b_{name}] [d_{name}] to_logic")
    lines.append("vrst lvl_rst_n 0 {vdd}")
    lines.append("abi_rst [lvl_rst_n] [d_rst_n] to_logic")
    for name, level in preset.items():
        lines.append(f"vpre_{name} lvl_{name} 0 {'{vdd}' if level else '0'}")
        lines.append(f"abi_p_{name} [lvl_{name}] [p_{name}] to_logic")
    return "\n".join(lines) + "\n"


def closed_loop(fin, vdd, band, preset, phase_index, delay, work):
    if not COSIM.exists():
        raise BenchError(f"{COSIM} is missing: run make cosim first")
    folder = work / "loop"
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "beiquad_cosim.so"
    link.unlink(missing_ok=True)
    link.symlink_to(COSIM)
    vectors = (["v(ckin_p)", "v(ckin_n)", "v(ph0)", "v(lock)", "v(done)", "v(finish)"]
               + [f"v(dac{b})" for b in range(6)] + [f"v(band{b})" for b in range(4)])
    text = analog_top()
    deck = (preamble(f"beiquad closed loop, band {band} preset dac {preset} phase index {phase_index}", text)
            + sampler_clock_load() + kit_cell("sky130_fd_sc_hd__buf_2")
            + "vdd vdd 0 {vdd}\nvc_inj_en inj_en 0 {vdd}\n" + analog_instance(text) + phase_loads()
            + cosim_lines(band, preset, phase_index)
            + forwarded_clock(fin, delay) + ring_ic(vdd)
            + control(RUN_NS, vectors, fin, stop=f"v(finish) > {vdd / 2:.3f}"))
    raw = run(deck, folder, "loop")
    finish = raw.find("finish")
    return folder / "run.raw", float(raw.time[-1]), bool(finish[-1] > vdd / 2)


def main():
    fin = float(os.environ.get("SIGNOFF_FIN", "1.4e9"))
    vdd = float(env("SIGNOFF_VDD"))
    work = Path(env("SIGNOFF_DIR"))
    open_only = os.environ.get("BEIQUAD_LOOP_OPEN_ONLY", "") == "1"

    # open loop: band, centre DAC code and sampler phase index at this corner
    cpu_start = cpu_seconds()
    band, centre, f_band, gain = centre_codes(fin, vdd, work)
    print(f"search_band = {band}")
    print(f"search_centre_dac = {centre}")
    print(f"search_f0_mhz = {f_band:.2f}")
    print(f"search_dac_gain_mhz = {gain:.3f}")
    phase_index, flip_offset, start, settled = sampler_phase(fin, vdd, band, centre, work)
    delay = input_delay(start, settled, fin)
    cpu_open = cpu_seconds() - cpu_start
    print(f"phase_index = {phase_index}")
    print(f"phase_flip_dac_offset = {flip_offset:.1f}")
    print(f"input_delay_ps = {delay * 1e12:.1f}")
    print(f"cpu_open_loop_s = {cpu_open:.1f}")
    sys.stdout.flush()

    # BEIQUAD_LOOP_OPEN_ONLY=1 ends the bench here, for trying the open-loop part alone; no locked figure
    # is printed, so the loop rows fail
    if open_only:
        return

    preset = centre - PRESET_OFFSET
    cpu_start = cpu_seconds()
    raw, end, finished = closed_loop(fin, vdd, band, preset, phase_index, delay, work)
    cpu_closed = cpu_seconds() - cpu_start
    done = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "loop", str(raw), "--fin", str(fin),
                           "--vdd", str(vdd), "--preset-dac", str(preset), "--centre-dac", str(centre)],
                          capture_output=True, text=True)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        raise BenchError("measure.py could not read the closed-loop run")
    sys.stdout.write(done.stdout)
    print(f"run_ns = {end * 1e9:.1f}")
    print(f"finished = {int(finished)}")
    print(f"cpu_closed_loop_s = {cpu_closed:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
