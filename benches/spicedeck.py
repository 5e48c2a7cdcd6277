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
from waveform import crossings, differential_edges, output_phase, read_raw  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

STEPS_PER_CYCLE = 50
BAND_STEP = 0.075
PHASE_COUNT = 128

OPEN_LOOP_BLOCKS = ("bias", "rx", "ring_core", "phase_buf", "sampler")
PHASES = ("ph0", "ph90", "ph180", "ph270")
TRIM_BITS = [f"{name}{phase}_{bit}" for phase in range(4) for name in ("tu", "td") for bit in range(4, -1, -1)]
BAND_BITS = [f"band{b}" for b in range(3, -1, -1)]
DAC_BITS = [f"dac{b}" for b in range(5, -1, -1)]
DETECTOR_BITS = [f"det_sel{b}" for b in range(2, -1, -1)] + ["det_swap"]
PHASE_BITS = ["samp_quad1", "samp_quad0"] + [f"samp_code{b}" for b in range(4, -1, -1)]
# a window of a stepped run counts as locked when the ring's phase stays within this, peak to peak
LOCK_SPREAD_DEG = 5.0
# the sampler's track-and-hold lets go on the falling edge of sclk
SAMPLING_RISING = False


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


def netlist_kind(text, name):
    """"extracted" when the cells' subcircuit name comes from a layout extraction, else "schematic"."""
    subckt_lines(text, name)
    return "extracted" if re.search(rf"(?im)^\*\s*{name}, extracted by ", text) else "schematic"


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
    levels |= dict(zip(TRIM_BITS, bits(16, 5) * 8)) | dict.fromkeys(DETECTOR_BITS, 0)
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


def replace_sources(deck, names, text):
    """deck with the static source of each named line replaced by text, which takes the first one's place."""
    for number, name in enumerate(names):
        deck, count = re.subn(rf"(?m)^vc_{name} {name} 0 \S+\n", lambda _: text if number == 0 else "", deck)
        if count != 1:
            raise BenchError(f"the open-loop deck holds {count} static sources on {name}, not one")
    return deck


def injection_start(vdd):
    # rx drives inj_p and inj_n near vdd at the operating point, so the injection coupling capacitors would start
    # 0.8 V from their running mean and pull vinj down for about 100 ns; starting both at mid-supply avoids that
    return f".ic v(xana.inj_p)={vdd / 2:.3f} v(xana.inj_n)={vdd / 2:.3f}\n"


def balanced_start(deck):
    """deck with both sources of a stepped forwarded clock starting at their mean.

    The operating point then finds rx's input pair balanced, so its coupling capacitors and the self-biased
    buffers start at their running mean, and sclk's edges do not creep for the first tens of ns.
    """
    def middle(match):
        mean = (float(match.group(2)) + float(match.group(4))) / 2
        return f"{match.group(1)}{mean:g}\n{match.group(3)}"
    deck, count = re.subn(r"(?m)^(vs[pn] src[pn] 0 pwl\(\n\+ 0\.000000e\+00 )(\S+)\n(\+ \S+ (\S+)\n)", middle,
                          deck)
    if count != 2:
        raise BenchError(f"the open-loop deck holds {count} stepped clock sources, not two")
    return deck


def reduced_deck(title, fin, vdd, bands, dacs, indices, running=True, clocks=None, stop=None):
    """The loop bench's open-loop deck with band, DAC and phase index following their schedules
    [(time, code), ...], and the forwarded clock stopped, or running at fin or following clocks
    [(time, fin), ...]."""
    _, ports = open_loop_top(analog_top())
    deck = open_loop_deck(title, ports, fin, vdd, bands[0][1], dacs, indices, running=running,
                          clock_schedule=clocks, stop=stop)
    if len(bands) > 1:
        deck = replace_sources(deck, BAND_BITS, stepped_sources(BAND_BITS, bands, 4, vdd))
    if clocks:
        deck = balanced_start(deck)
    return deck + (injection_start(vdd) if running else "")


# the ring's injection gate bias and the receiver's coupling settle over about 100 ns from the operating point
SETTLE_RUN_NS = 150.0
TOP_NETS = ("ph0", "ph90", "ph180", "ph270", "clk", "ck_ref8", "samp_q", "det_q")


def settled_nodes(raw):
    """The last sample of every node of the analog top and its output nets; nodes inside a device are left out."""
    found = {}
    for name, kind in zip(raw.names, raw.kinds):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if kind not in ("voltage", "v") or "#" in node:
            continue
        if node.startswith("xana.") or node in TOP_NETS:
            found[node] = float(raw.data[-1, raw.names.index(name)])
    if not any(node.startswith("xana.") for node in found):
        raise BenchError("the settling run holds no node of the analog top")
    return found


def ring_ic(vdd, nodes=None):
    """Start of a run: every node of a snapshot {node: volts} where one is given, else the ring at output phase
    zero (o1 crossing upward, o2p at its low, o2n at its high)."""
    if nodes:
        items = [f"v({node})={volts:.5f}" for node, volts in sorted(nodes.items())]
        return "".join(".ic " + " ".join(items[n:n + 6]) + "\n" for n in range(0, len(items), 6))
    low, high, mid = 0.15 * vdd, 0.85 * vdd, 0.5 * vdd
    return f".ic v(xana.o1p)={mid:.3f} v(xana.o1n)={mid:.3f} v(xana.o2p)={low:.3f} v(xana.o2n)={high:.3f}\n"


def step_ps(fin):
    return math.floor(1e13 / (STEPS_PER_CYCLE * fin)) / 10


def control(tstop_ns, vectors, fin, raw="run.raw", stop=None, start_ns=0.0, options=""):
    # KLU and a looser reltol cut the run time by a quarter. Device bypass would save more, but it settled
    # the bias at another operating point at ss_hot, ff_cold and with some loads at tt. The bias from a
    # plain operating point is printed first, and run() checks that the transient starts from it.
    vectors = [*vectors, "v(xana.vbn)"]
    step = step_ps(fin)
    return (".control\nset num_threads=1\nset filetype=binary\n"
            "option method=trap klu reltol=2e-3 vntol=1e-4 abstol=1e-10\n"
            + (f"option {options}\n" if options else "")
            + "op\nprint v(xana.vbn)\n"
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


def run_bench(main, name, errors):
    """Runs a bench's main and exits with its status; a listed error is printed under the bench's name and
    exits with 1, so that signoff reads the run as failed."""
    try:
        sys.exit(main())
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
