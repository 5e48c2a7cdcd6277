#!/usr/bin/env python3
"""End bands, band steps, DAC reach, headroom and injection gates of the ring core at one corner."""
import math
import re
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicedeck import (BenchError, analog_top, clock_edges, cpu_seconds, env, header_at, kit_cell,  # noqa: E402
                       netlist_kind, ngspice, phase_loads, run_bench, sampler_clock_load, step_ps, stepped_sources,
                       subckt_lines)
from waveform import MeasureError, crossings, differential_edges, output_phase, read_raw  # noqa: E402

BANDS = tuple(range(16))
END_BANDS = (0, 15)
DRIFT_BANDS = (0, 8, 15)
DAC = 32
DAC_LOW, DAC_HIGH = 0, 63
COLD, HOT = -40.0, 125.0
RING_NODES = ("o1p", "o1n", "o2p", "o2n")
RING_PORTS = ["inj_p", "inj_n", "inj_en", "band3", "band2", "band1", "band0", "dac5", "dac4", "dac3", "dac2", "dac1",
              "dac0", "vbn", *RING_NODES, "vdd", "vss"]
PHASES = {"o1p": "ph0", "o2p": "ph90", "o1n": "ph180", "o2n": "ph270"}
COMPLEMENT = {"o1p": "o1n", "o1n": "o1p", "o2p": "o2n", "o2n": "o2p"}
INJECTION_INPUTS = ("inj_p", "inj_n")
TAIL_REFERENCE = "vtail"
UPPER_REFERENCE = "vbpr"
RAILS = ("vdd", "vss")

# free-running runs, forwarded clock at rest and inj_en low. One deck serves a temperature: each run's step
# and length follow the period that ngspice measured in a run before it, so a run is checked afterwards for 50
# steps a cycle and its cycles, and one that missed runs again from its own period.
STEPS_PER_CYCLE = 50
# the ring's f0 settles with the bias of its injection gates, within 10 cycles of its start at the lower bands and
# about 20 at the upper ones
SETTLE_EDGES = 10
MEASURED_CYCLES = 3
SPARE_CYCLES = 1.0
PROBE_STEP_PS = 100
PROBE_NS = 20.0
# f0 expected against the run it follows: the probe's unsettled period, the next band, DAC 0, DAC 63, the
# doubled wire load, the margin load, another temperature
FROM_PROBE = (0.85, 1.1)
NEXT_BAND = (0.95, 1.12)
LOW_CODE = (0.75, 0.95)
HIGH_CODE = (1.05, 1.25)
DOUBLED = (0.8, 1.0)
MARGIN_RANGE = (0.8, 0.97)
# margin for drawing: band 15 at DAC 32 with each ring node's capacitance raised by this fraction. The node's
# capacitance comes from the run with its extracted wiring doubled, taking f0 as inversely proportional to
# the node's capacitance: C = C_wire / (f / f_doubled - 1).
MARGIN = 0.15
MARGIN_BAND = 15
OTHER_TEMPERATURE = (0.88, 1.12)
RETRY = (0.95, 1.05)
# a run whose period still moves more than this from its first measured cycle to its last has not settled. It
# runs once more from the start with more settling edges, following its own period, and the rows built on f0
# read nan while its longer run has not settled either.
SETTLED_PCT = 0.2
LONGER_SETTLE_EDGES = 20

# headroom: the free-running run at band 15 and DAC 63 has every current source on at the highest band
# current, and the injection run at -40 and 125 C locks the ring at 1.4 GHz at DAC 63 in the band whose f0
# there lies nearest 700 MHz. The injection run has inj_en high and the clock on from t = 0. The gates' bias
# settles over tens of ns, so the run starts as if the clock had run long: the receiver's pads and its outputs
# inj_p and inj_n start at their clock's middle level. Near the edge of its locking range the ring pulls in
# over 20 to 30 ns (at ss_hot and 125 C its phase still moved 14 degrees from 12 to 25 ns and 1.5 degrees
# from 35 to 45 ns), so the drains are read from 25 ns and the lock from 35 ns.
HEADROOM_RUN = f"b15_d{DAC_HIGH}"
INJECTION_LABELS = ("cold", "hot")
INJECTION_FIN = 1.4e9
CLOCK_EDGE = 60e-12
CLOCK_HIGH = 0.6
CLOCK_START = 0.1e-9
START_NS = 25.0
INJECTION_NS = 45.0
# the extreme of the window's last quarter may pass that of the quarter before by this much
SETTLED_V = 0.01
# locked: the ring's phase against the clock moves less than this over the window's second half
LOCK_SPREAD_DEG = 5.0

# DAC carries at band 8: each carry (an odd lower code, so two or more segments switch on the step up) is taken
# with the forwarded clock at twice f0 at its lower code, f0 there interpolated over DAC 0, 32 and 63. The ring
# locks at the first lower code, and each carry then follows the last: the code steps up across the carry,
# and after the observed cycles it moves on to the next lower code with the clock.
CARRY_BAND = 8
CARRY_CODES = tuple(range(1, DAC_HIGH, 2))
CARRY_LOCK_NS = 20.0
CARRY_OBSERVE_CYCLES = 1.5
CARRY_SETTLE_CYCLES = 2.0
CARRY_INPUT_EDGE = 60e-12
# the ring counts as locked before a step when its phase moved less than the lock runs' spread over the three
# edges up to it; it may still be settling from the move to the lower code
CARRY_LOCKED_DEG = LOCK_SPREAD_DEG

# start-up at the reset codes from the operating point, without .ic. A charge of about a ring node's kT/C
# noise (30 aC) on o1p stands in for the noise that starts a real ring. Over its last cycles the ring must run
# as the free run at the same codes, started by .ic, does over its own: within START_F0_PCT of its f0, at
# START_SWING of its swing or more, and with stage 2 a quarter period behind stage 1.
RESET_BAND, RESET_DAC = 8, 32
START_KICK_A = 1.5e-6
START_KICK_S = 20e-12
START_RUN_NS = 30.0
START_CYCLES = 3
START_F0_PCT = 2.0
START_SWING = 0.9
START_QUADRATURE_DEG = 20.0

TOP = """
vsup vdd 0 {vdd}
xbias vdd 0 vbn vbp vdd bias

* receiver with its pads behind 50 ohm, the forwarded clock at rest until the injection run
vsp srcp 0 pwl(0 0 1 0)
vsn srcn 0 pwl(0 0 1 0)
rsp srcp ckin_p 50
rsn srcn ckin_n 50
xrx ckin_p ckin_n inj_p inj_n sclk vbn vdd 0 rx

* codes, set by alter
ven inj_en 0 pwl(0 0 1 0)
vb3 band3 0 0
vb2 band2 0 0
vb1 band1 0 0
vb0 band0 0 0
vd5 dac5 0 0
vd4 dac4 0 0
vd3 dac3 0 0
vd2 dac2 0 0
vd1 dac1 0 0
vd0 dac0 0 0
xring inj_p inj_n inj_en band3 band2 band1 band0 dac5 dac4 dac3 dac2 dac1 dac0 vbn o1p o1n o2p o2n vdd 0 ring_core

* the ring's loads at the top level: a phase buffer at its middle trim codes and a track-and-hold input on
* every node, with the top level's wire read from beiquad_analog. The sampler's track-and-hold is stood in for
* by a cmos switch held on into 4.5 fF, its heavier state.
.subckt hold in vdd vss
xn in vdd h vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xp in vss h vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xc h vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
.ends hold
xh1p o1p vdd 0 hold
xh1n o1n vdd 0 hold
xh2p o2p vdd 0 hold
xh2n o2n vdd 0 hold

* the ring starts on its cycle, stage 1 crossing upward
.ic v(o1p)={0.5*vdd} v(o1n)={0.5*vdd} v(o2p)={0.15*vdd} v(o2n)={0.85*vdd}
"""


@dataclass(frozen=True)
class Run:
    """A free-running run. Its step and length follow the period of reference, the name of a run before it in
    the same deck or a period in seconds, with f0 expected between low and high times the reference's, and f0
    is measured after settle rising edges. load is "" for the ring's own loads, "doubled" for the ring nodes'
    wiring added once more, "margin" for the margin capacitance."""
    name: str
    band: int
    dac: int
    load: str
    reference: object
    low: float
    high: float
    settle: int = SETTLE_EDGES


# netlist

def spice_value(text):
    """A plain SPICE number with an optional scale suffix, as in 8f, 1.5p, 2e-15 or 10meg."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
              "f": 1e-15, "a": 1e-18}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"cannot read the value {text!r}")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def words_of(line):
    return line.split("$")[0].split()


def mosfets(lines):
    """Kit MOSFETs of subcircuit lines, as dicts of name, drain, gate, source, bulk and model."""
    found = []
    for line in lines:
        words = words_of(line)
        if len(words) >= 6 and words[0][0].lower() == "x" and "fet" in words[5].lower():
            found.append(dict(zip(("name", "drain", "gate", "source", "bulk", "model"), words[:6])))
    return found


def current_sources(lines, reference=TAIL_REFERENCE, rail="vss"):
    """Drain of every nmos whose gate is on the tail reference and whose source is on the rail, the
    reference's own diode left out, as {device: drain}. An extracted netlist may name either end first."""
    sources = {}
    for device in mosfets(lines):
        if "nfet" not in device["model"].lower() or device["gate"] != reference:
            continue
        ends = [device["drain"], device["source"]]
        if rail in ends:
            ends.remove(rail)
            if ends[0] not in (reference, rail):
                sources[device["name"]] = ends[0]
    if not sources:
        raise BenchError(f"no nmos in ring_core has its gate on {reference} and its source on {rail}")
    return sources


def upper_sources(lines, reference=UPPER_REFERENCE, rail="vdd"):
    """Drain of every pmos whose gate is on the band reference's pmos diode and whose source is on vdd, the
    diode left out, as {device: drain}; there may be none. Either end may be named first."""
    sources = {}
    for device in mosfets(lines):
        ends = [device["drain"], device["source"]]
        if "pfet" in device["model"].lower() and device["gate"] == reference and rail in ends:
            ends.remove(rail)
            if ends[0] not in (reference, rail):
                sources[device["name"]] = ends[0]
    return sources


def passive_neighbours(lines):
    """Nets joined through a kit capacitor, a resistor or a MOSFET's channel, as {net: {nets}}. Plain
    capacitors are wiring, which couples an extracted net to its neighbours but carries no injection."""
    joined = {}
    for line in lines:
        words = words_of(line)
        if len(words) < 3:
            continue
        kind = words[0][0].lower()
        if kind == "r":
            pair = words[1:3]
        elif kind == "x" and len(words) >= 6 and "fet" in words[5].lower():
            pair = [words[1], words[3]]
        elif kind == "x" and len(words) >= 4 and re.search(r"cap_|res_", words[3].lower()):
            pair = words[1:3]
        elif kind == "x" and len(words) >= 4 and re.search(r"cap_|res_", words[4].lower()):
            pair = words[1:3]
        else:
            continue
        joined.setdefault(pair[0], set()).add(pair[1])
        joined.setdefault(pair[1], set()).add(pair[0])
    return joined


def injection_devices(lines, inputs=INJECTION_INPUTS, rails=RAILS):
    """The devices that inject: MOSFETs whose gate is reached from inj_p or inj_n through capacitors,
    resistors and channels, never through a rail, and whose source is the drain of a current source on its
    own rail (a pmos on one from vdd, an nmos on one to vss), as
    [{name, drain, gate, source, bulk, model, swapped}]. Where the netlist names the current source's end as
    the drain, the ends are exchanged and swapped is set, since the device's own vds then reads reversed."""
    joined = passive_neighbours(lines)
    reached, frontier = set(inputs), list(inputs)
    while frontier:
        for other in joined.get(frontier.pop(), ()):
            if other not in reached and other not in rails:
                reached.add(other)
                frontier.append(other)
    lower, upper = set(current_sources(lines).values()), set(upper_sources(lines).values())
    found = []
    for device in mosfets(lines):
        if device["gate"] not in reached:
            continue
        drains = upper if "pfet" in device["model"].lower() else lower
        if device["source"] in drains:
            found.append(device | {"swapped": False})
        elif device["drain"] in drains:
            found.append(device | {"drain": device["source"], "source": device["drain"], "swapped": True})
    if not found:
        raise BenchError("no gate is driven from inj_p or inj_n onto a current source")
    return found


def injection_gates(lines, inputs=INJECTION_INPUTS, rails=RAILS):
    """Gates of the devices that inject."""
    return sorted({device["gate"] for device in injection_devices(lines, inputs, rails)})


def device_vectors(devices, quantities=("vds", "vdsat")):
    """ngspice vectors of each kit device's own model instance inside xring, as {(device, quantity): vector}."""
    return {(device["name"], quantity): f"@m.xring.{device['name']}.m{device['model']}[{quantity}]".lower()
            for device in devices for quantity in quantities}


def wire_capacitors(lines, nodes=RING_NODES):
    """The plain capacitors on the ring nodes, as [(name, end, end, farads)] with a rail as node 0. Every ring
    node must carry one. The extracted ring couples its nodes to nets inside the block, which the top level
    cannot reach, so such a capacitor is taken to ground."""
    found = []
    for line in lines:
        words = words_of(line)
        if len(words) < 4 or words[0][0].lower() != "c" or not set(words[1:3]) & set(nodes):
            continue
        ends = [end if end in nodes else "0" for end in words[1:3]]
        found.append((words[0], *ends, spice_value(words[3])))
    missing = [node for node in nodes if not any(node in capacitor[1:3] and capacitor[3] > 0 for capacitor in found)]
    if missing:
        raise BenchError(f"no wire load on {', '.join(missing)}")
    return found


def node_loads(capacitors, nodes=RING_NODES):
    """Capacitance on each ring node, as {node: farads}."""
    return {node: sum(value for _, *ends, value in capacitors if node in ends) for node in nodes}


def phase_buffers(ports):
    """A phase buffer on every ring pair from the cell's ports, each trim code at its middle (top bit high)."""
    trims = {}
    for port in ports:
        match = re.fullmatch(r"(tu|td)(\d+)", port)
        if match:
            trims.setdefault(match.group(1), []).append(int(match.group(2)))
    if sorted(trims) != ["td", "tu"] or any(sorted(bits) != list(range(len(bits))) for bits in trims.values()):
        raise BenchError(f"phase_buf has no tu and td codes among its ports {ports}")
    fixed = {"vdd": "vdd", "vss": "0"} | {f"{name}{max(bits)}": "vdd" for name, bits in trims.items()}
    lines = []
    for node, phase in PHASES.items():
        nets = []
        for port in ports:
            if port in ("inp", "inn", "out"):
                nets.append({"inp": node, "inn": COMPLEMENT[node], "out": phase}[port])
            elif port in fixed or re.fullmatch(r"t[ud]\d+", port):
                nets.append(fixed.get(port, "0"))
            else:
                raise BenchError(f"phase_buf has a port {port} that the bench does not drive")
        lines.append(f"xb_{phase} {' '.join(nets)} phase_buf")
    return "\n".join(lines) + "\n"


def check_ring_ports(ports):
    if ports != RING_PORTS:
        raise BenchError("ring_core's ports differ from the bench's: " + " ".join(ports))


def top_wire(analog_text):
    """The top level's wire capacitors on the ring nodes, read from beiquad_analog, as deck lines."""
    _, body = subckt_lines(analog_text, "beiquad_analog")
    return "".join(f"cwtop_{name} {a} {b} {value:.4g}\n" for name, a, b, value in wire_capacitors(body))


# runs

def own_runs():
    """Runs at the corner's own temperature, each following the one it is expected nearest: every band at
    DAC 32 in turn, the first after a probe, bands 0, 8 and 15 also at DAC 0 and 63, and band 15 with its
    wiring doubled and then with the margin load."""
    runs = []
    previous = "probe"
    for band in BANDS:
        name = f"b{band}_d{DAC}"
        runs.append(Run(name, band, DAC, "", previous, *(NEXT_BAND if band else FROM_PROBE)))
        if band in END_BANDS or band == CARRY_BAND:
            runs += [Run(f"b{band}_d{DAC_LOW}", band, DAC_LOW, "", name, *LOW_CODE),
                     Run(f"b{band}_d{DAC_HIGH}", band, DAC_HIGH, "", name, *HIGH_CODE)]
        if band == MARGIN_BAND:
            runs += [Run(f"b{band}_d{DAC}_doubled", band, DAC, "doubled", name, *DOUBLED),
                     Run(f"b{band}_d{DAC}_margin", band, DAC, "margin", name, *MARGIN_RANGE)]
        previous = name
    return runs


def other_runs(periods):
    """Runs at another temperature: the drift bands at DAC 32 and the end bands' other runs, each following
    its own period at the corner's temperature, given as {name: seconds}."""
    return [replace(run, reference=periods[run.name], low=OTHER_TEMPERATURE[0], high=OTHER_TEMPERATURE[1])
            for run in own_runs() if run.band in DRIFT_BANDS and (run.band in END_BANDS or run.dac == DAC)]


def code_lines(band, dac, vdd):
    lines = [f"alter vb{bit} dc={vdd * ((band >> bit) & 1):g}" for bit in range(4)]
    return lines + [f"alter vd{bit} dc={vdd * ((dac >> bit) & 1):g}" for bit in range(6)]


def load_lines(wire, load="", band=MARGIN_BAND):
    """Values of the added ring-node capacitors: none, the wiring once more, or the margin fraction of each
    node's capacitance from the periods of band's runs with and without the wiring doubled."""
    if load == "margin":
        ratio = f"($p_b{band}_d{DAC}_doubled / $p_b{band}_d{DAC} - 1)"
        lines = []
        for name, _, _, value in wire:
            lines += [f"let c_{name} = {value:.4g} * {MARGIN:g} / {ratio}", f"alter cdbl_{name} = $&c_{name}"]
        return lines
    return [f"alter cdbl_{name} {value if load == 'doubled' else 0:.4g}" for name, _, _, value in wire]


def period_lines(name, rise=SETTLE_EDGES, cycles=MEASURED_CYCLES):
    # the period seeds the runs that follow and scales the margin load, and f0 itself comes from the raw file
    return ["let d = v(o1p) - v(o1n)",
            f"meas tran rise_a when d=0 rise={rise}",
            f"meas tran rise_b when d=0 rise={rise + cycles}",
            f"let p = (rise_b - rise_a) / {cycles}",
            f'set p_{name} = "$&p"']


def run_lines(run, wire, vdd, drains=()):
    """Control lines of one free-running run: codes, loads, step and length from the reference's period,
    the raw file (with the current sources' drains for the headroom run) and this run's period for the runs
    after it."""
    period = f"$p_{run.reference}" if isinstance(run.reference, str) else f"{run.reference:.6e}"
    cycles = run.settle + MEASURED_CYCLES + SPARE_CYCLES
    lines = code_lines(run.band, run.dac, vdd) + load_lines(wire, run.load)
    lines += [f"let step = {period} / {STEPS_PER_CYCLE * run.high:.4f}",
              f"let stop = {period} * {cycles / run.low:.4f}",
              'set step = "$&step"', 'set stop = "$&stop"',
              "tran $step $stop 0 $step",
              f"write {run.name}.raw v(o1p) v(o1n){drain_vectors(drains) if run.name == HEADROOM_RUN else ''}"]
    return lines + period_lines(run.name, run.settle)


def drain_vectors(drains):
    return "".join(f" v(xring.{node})" for node in drains)


def clock_points(fin, stop, start=CLOCK_START, edge=CLOCK_EDGE, high=CLOCK_HIGH):
    """Corners of the positive clock source: its middle level until start, then high for half a period and
    low for the other half, with linear edges, until stop."""
    period = 1.0 / fin
    points = [(0.0, high / 2), (start, high / 2)]
    when = start
    while when < stop:
        points += [(when + edge / 2, high), (when + period / 2, high), (when + period / 2 + edge, 0.0),
                   (when + period, 0.0)]
        when += period
    points[-1] = (points[-1][0], 0.0)
    return points


def pwl_vector(points, invert_from=None):
    values = [(when, invert_from - level if invert_from is not None else level) for when, level in points]
    return "[ " + " ".join(f"{when:.6e} {level:g}" for when, level in values) + " ]"


def preamble(header, cells, loads_text, wire):
    doubled = [f"cdbl_{name} {a} {b} {value:.4g}" for name, a, b, value in wire]
    return ["end bands, steps, reach, headroom and injection gates of the ring core", header, cells, TOP,
            loads_text, "* the ring nodes' own wire load once more, switched in by alter", *doubled,
            ".options method=trap"]


def deck(header, cells, loads_text, vdd, runs, wire, drains=()):
    """One temperature's free-running runs, after a probe of band 0 where the first run follows it."""
    lines = preamble(header, cells, loads_text, wire)
    lines += [".control", "set num_threads=1", "set filetype=binary", "option klu reltol=2e-3",
              f"save v(o1p) v(o1n){drain_vectors(drains)}"]
    if any(run.reference == "probe" for run in runs):
        lines += code_lines(0, DAC, vdd) + load_lines(wire, False)
        lines += [f"tran {PROBE_STEP_PS}p {PROBE_NS:g}n 0 {PROBE_STEP_PS}p"] + period_lines("probe", 2, 1)
    for run in runs:
        lines += run_lines(run, wire, vdd, drains)
    return "\n".join(lines + [".endc", ".end", ""])


def injection_deck(header, cells, loads_text, vdd, band, wire, probes):
    """The injection run at one temperature: DAC 63 at band, inj_en high and the forwarded clock from t = 0."""
    points = clock_points(INJECTION_FIN, INJECTION_NS * 1e-9)
    step = step_ps(INJECTION_FIN)
    lines = preamble(header, cells, loads_text, wire)
    lines += ["* the injection coupling starts charged to the clock's middle level",
              ".ic v(inj_p)={0.5*vdd} v(inj_n)={0.5*vdd}",
              ".control", "set num_threads=1", "set filetype=binary", "option klu"]
    lines += code_lines(band, DAC_HIGH, vdd) + load_lines(wire, False)
    lines += [f"alter @vsp[pwl] = {pwl_vector(points)}",
              f"alter @vsn[pwl] = {pwl_vector(points, CLOCK_HIGH)}",
              f"alter @ven[pwl] = [ 0 {vdd:g} 1 {vdd:g} ]",
              f"save {' '.join(probes)}",
              f"tran {step}p {INJECTION_NS:g}n 0 {step}p",
              f"write injection.raw {' '.join(probes)}"]
    if max(len(line) for line in lines[-8:]) > CONTROL_LINE_MAX:
        raise BenchError("the injection run's clock no longer fits one alter line")
    return "\n".join(lines + [".endc", ".end", ""])


def dac_f0(f0, codes, band=CARRY_BAND):
    """f0 at each DAC code of band, from one temperature's {run: f0}, by the parabola through DAC 0, 32 and 63,
    as {code: Hz}."""
    points = [DAC_LOW, DAC, DAC_HIGH]
    names = [f"b{band}_d{code}" for code in points]
    missing = [name for name in names if name not in f0]
    if missing:
        raise MeasureError(f"no free run {', '.join(missing)} to interpolate the DAC from")
    fit = np.polyfit(points, [f0[name] for name in names], 2)
    return {code: float(np.polyval(fit, code)) for code in codes}


def carry_schedule(lower_f0, period, lock=CARRY_LOCK_NS * 1e-9, observe=CARRY_OBSERVE_CYCLES,
                   settle=CARRY_SETTLE_CYCLES):
    """The carry run's timing from {lower code: f0} and the output period: the code schedule [(time, code)],
    the clock's [(time, fin)], the carry steps [(time, lower code)] and the stop time."""
    lowers = sorted(lower_f0)
    if not lowers:
        raise MeasureError("no carry to run")
    codes, clock, steps = [(0.0, lowers[0])], [(0.0, 2 * lower_f0[lowers[0]])], []
    when = lock
    for number, lower in enumerate(lowers):
        steps.append((when, lower))
        codes.append((when, lower + 1))
        when += observe * period
        if number + 1 < len(lowers):
            following = lowers[number + 1]
            codes.append((when, following))
            clock.append((when, 2 * lower_f0[following]))
            when += settle * period
    return codes, clock, steps, when


def input_points(schedule, stop, edge=CARRY_INPUT_EDGE, high=CLOCK_HIGH):
    """Corners of the positive clock source for a frequency schedule: each cycle rises at its start and falls
    at its middle, with linear edges."""
    edges = clock_edges(schedule, stop)
    points = [(0.0, 0.0)]
    for start, end in zip(edges, edges[1:]):
        middle = (start + end) / 2
        points += [(start + edge, high), (middle, high), (middle + edge, 0.0), (end, 0.0)]
    return points


def buffered_codes(top):
    """The deck's top level with the DAC lines driven through kit buffers from the sources cdac5 .. cdac0."""
    lines = []
    for line in top.splitlines():
        match = re.fullmatch(r"vd(\d) dac(\d) 0 0", line.strip())
        if match:
            bit = match.group(1)
            lines.append(f"xbd{bit} cdac{bit} 0 0 vdd vdd dac{bit} sky130_fd_sc_hd__buf_2")
        else:
            lines.append(line)
    if sum("sky130_fd_sc_hd__buf_2" in line for line in lines) != 6:
        raise BenchError("the bench's top level does not drive six DAC lines")
    return "\n".join(lines)


# ngspice drops a control line longer than about 8000 characters without a message
CONTROL_LINE_MAX = 7000


def pwl_source(name, plus, points, invert_from=None):
    """A pwl voltage source from plus to ground over continuation lines. ngspice drops an alter line of
    more than about 8000 characters without a word, so a long schedule is written into the netlist."""
    values = [(when, invert_from - level if invert_from is not None else level) for when, level in points]
    return "\n".join([f"{name} {plus} 0 pwl("] + [f"+ {when:.6e} {level:g}" for when, level in values] + ["+ )"])


def carry_deck(header, cells, loads_text, vdd, lower_f0, period, wire, probes):
    """The carry run at the corner's temperature: band 8, inj_en high, the DAC lines through kit buffers."""
    codes, clock, _, stop = carry_schedule(lower_f0, period)
    points = input_points(clock, stop)
    step = step_ps(max(fin for _, fin in clock))
    lines = preamble(header, cells, loads_text, wire)
    top = [line for line in buffered_codes(lines[3]).splitlines() if not re.match(r"vs[pn] src[pn] 0 ", line)]
    if len(top) != len(lines[3].splitlines()) - 2:
        raise BenchError("the bench's top level has no clock sources vsp and vsn to replace")
    lines[3] = "\n".join(top + [pwl_source("vsp", "srcp", points), pwl_source("vsn", "srcn", points, CLOCK_HIGH)])
    codes_text = stepped_sources([f"cdac{bit}" for bit in range(5, -1, -1)], codes, 6, vdd)
    lines += [kit_cell("sky130_fd_sc_hd__buf_2"),
              re.sub(r"pwl\((.*?)\)", lambda match: "pwl(\n+ " + "\n+ ".join(
                  " ".join(match.group(1).split()[index:index + 2])
                  for index in range(0, len(match.group(1).split()), 2)) + " )", codes_text),
              "* the injection coupling starts charged to the clock's middle level",
              ".ic v(inj_p)={0.5*vdd} v(inj_n)={0.5*vdd}",
              ".control", "set num_threads=1", "set filetype=binary", "option klu"]
    lines += code_lines(CARRY_BAND, 0, vdd)[:4] + load_lines(wire)
    lines += [f"alter @ven[pwl] = [ 0 {vdd:g} 1 {vdd:g} ]",
              f"save {' '.join(probes)}",
              f"tran {step}p {stop * 1e9:.4f}n 0 {step}p",
              f"write carry.raw {' '.join(probes)}"]
    return "\n".join(lines + [".endc", ".end", ""])


def start_deck(header, cells, loads_text, vdd, period, wire):
    """The start-up run: the reset codes from the operating point, with no .ic, and a charge of about a ring
    node's kT/C noise put on o1p."""
    lines = preamble(header, cells, loads_text, wire)
    lines[3] = "\n".join(line for line in lines[3].splitlines() if not line.startswith(".ic"))
    if any(re.search(r"(?im)^\s*\.ic\b", part) for part in lines):
        raise BenchError("the start-up deck still holds an .ic")
    kick = f"ikick 0 o1p pwl(0 0 {period:.4e} 0 {period + START_KICK_S / 2:.4e} {START_KICK_A:g} " \
           f"{period + START_KICK_S:.4e} 0)"
    step = period / STEPS_PER_CYCLE
    lines += [kick, ".control", "set num_threads=1", "set filetype=binary", "option klu reltol=2e-3"]
    lines += code_lines(RESET_BAND, RESET_DAC, vdd) + load_lines(wire, False)
    lines += [f"tran {step:.4e} {START_RUN_NS:g}n 0 {step:.4e}",
              "write start.raw v(o1p) v(o1n) v(o2p) v(o2n)"]
    return "\n".join(lines + [".endc", ".end", ""])


# measurements

def free_f0(t, positive, negative, skip=SETTLE_EDGES, cycles=MEASURED_CYCLES):
    """Frequency from the rising differential crossings after the first skip: whole cycles over their span."""
    edges = differential_edges(t, positive, negative)[skip:]
    if len(edges) < cycles + 1:
        raise MeasureError(f"{len(edges)} rising edges after the first {skip}, {cycles + 1} needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def period_drift_pct(t, positive, negative, skip=SETTLE_EDGES):
    """Change of the period from the first measured cycle to the last, in percent of the first."""
    periods = np.diff(differential_edges(t, positive, negative)[skip:])
    if len(periods) < 2:
        raise MeasureError(f"{len(periods)} measured cycles, two needed for the settling check")
    return float((periods[-1] / periods[0] - 1.0) * 100.0)


def unsettled(drifts, limit=SETTLED_PCT):
    """Names of the runs whose period drift in {run: %} passes limit or could not be judged."""
    return [name for name, drift in drifts.items() if not abs(drift) <= limit]


def longer_runs(runs, found, drifts, limit=SETTLED_PCT, settle=LONGER_SETTLE_EDGES):
    """The runs that have not settled, again with settle settling edges, each following its own period from f0
    in {run: Hz}."""
    names = set(unsettled(drifts, limit))
    return [replace(run, reference=1.0 / found[run.name], low=RETRY[0], high=RETRY[1], settle=settle)
            for run in runs if run.name in names]


def with_longer(found, drifts, longer, longer_found, longer_drifts):
    """f0 and period drift of every run, as {run: Hz} and {run: %}, those of the runs named in longer taken
    from their longer runs."""
    missing = [name for name in longer if name not in longer_found or name not in longer_drifts]
    if missing:
        raise MeasureError(f"no longer run of {', '.join(missing)}")
    return ({name: longer_found.get(name, value) for name, value in found.items()},
            {name: longer_drifts.get(name, value) for name, value in drifts.items()})


def unless_unsettled(value, drifts, limit=SETTLED_PCT):
    """value, or nan where any run's period drift in {run: %} passes limit."""
    return math.nan if any(not abs(drift) <= limit for drift in drifts.values()) else value


def coarsest_step(t, start):
    """The longest time step that ends after start."""
    t = np.asarray(t, dtype=float)
    steps = np.diff(t)[t[1:] > start]
    if len(steps) == 0:
        raise MeasureError(f"no time step after {start * 1e9:.3f} ns")
    return float(np.max(steps))


def free_run(t, positive, negative, least=STEPS_PER_CYCLE, skip=SETTLE_EDGES):
    """f0 of one run after skip rising edges, checked for least steps a cycle over the measured edges."""
    f0 = free_f0(t, positive, negative, skip)
    start = differential_edges(t, positive, negative)[skip]
    step = coarsest_step(t, start)
    if not f0 * step * least <= 1.0 + 1e-9:
        raise MeasureError(f"{1 / (f0 * step):.1f} steps a cycle at {f0 / 1e6:.2f} MHz, {least} needed")
    return f0


def carry_phase_steps(output_edges, input_edges, steps, period, observe=CARRY_OBSERVE_CYCLES):
    """For each step time: the largest change of the output phase from one output edge to the next over
    the edges within observe cycles after it, and the phase's peak-to-peak over the three edges up to it,
    both in output degrees, as [(change, spread)]."""
    times, phase = output_phase(output_edges, input_edges)
    found = []
    for when in steps:
        before = phase[times <= when][-3:]
        after = np.nonzero((times > when) & (times <= when + observe * period))[0]
        if len(before) < 3 or len(after) == 0:
            raise MeasureError(f"too few ring edges about the step at {when * 1e9:.3f} ns")
        change = max(abs(phase[index] - phase[index - 1]) for index in after)
        found.append((float(change), float(np.ptp(before))))
    return found


def largest_carry_step(changes, locked=CARRY_LOCKED_DEG):
    """The largest phase change over the carries {lower code: (change, spread)} and its lower code, nan
    when the ring had not settled in lock before any of them."""
    if not changes:
        raise MeasureError("no carry to judge")
    lower = max(changes, key=lambda code: changes[code][0])
    if any(not spread < locked for _, spread in changes.values()):
        return lower, math.nan
    return lower, changes[lower][0]


def saturation_margin(t, vds, vdsat, start, stop):
    """Least Vds - Vdsat from start to stop, from a device's own vds and vdsat (type-normalised, so a
    device conducting backwards reads a negative vds)."""
    t = np.asarray(t, dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"the run does not cover {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    margin = np.asarray(vds, dtype=float)[inside] - np.asarray(vdsat, dtype=float)[inside]
    if not np.all(np.isfinite(margin)):
        raise MeasureError("vds or vdsat is not a number")
    return float(margin.min())


def start_figures(t, o1p, o1n, o2p, o2n, cycles=START_CYCLES):
    """Over the last cycles of a start-up run: the ring's frequency, its differential swing (half the
    peak-to-peak of o1p - o1n) and the lag of stage 2's rising crossing behind stage 1's in degrees."""
    first = differential_edges(t, o1p, o1n)
    second = differential_edges(t, o2p, o2n)
    if len(first) < cycles + 1:
        return math.nan, math.nan, math.nan
    edges = first[-(cycles + 1):]
    frequency = cycles / (edges[-1] - edges[0])
    t = np.asarray(t, dtype=float)
    window = t >= edges[0]
    swing = float(np.ptp((np.asarray(o1p) - np.asarray(o1n))[window])) / 2
    lags = []
    for start, end in zip(edges, edges[1:]):
        inside = second[(second > start) & (second <= end)]
        if len(inside) != 1:
            return frequency, swing, math.nan
        lags.append((inside[0] - start) * frequency * 360.0)
    return frequency, swing, float(np.mean(lags))


def start_verdict(frequency, swing, lag, f0, free_swing, tolerance=START_F0_PCT, least=START_SWING,
                  quadrature=START_QUADRATURE_DEG):
    """1 when the start-up run's last cycles run within tolerance % of the free run's f0, with at least least
    times its swing and stage 2 within quadrature degrees of a quarter period behind stage 1, else 0."""
    good = (abs(frequency / f0 - 1.0) * 100.0 <= tolerance and swing >= least * free_swing
            and abs(lag - 90.0) <= quadrature)
    return int(bool(good))


def dac_gain_pct(low, centre, high, span=DAC_HIGH - DAC_LOW):
    """Mean f0 change a DAC code from DAC 0 to 63, in percent of f0 at DAC 32."""
    if not (low > 0 and centre > 0 and high > 0):
        raise MeasureError(f"f0 must be positive, not {low!r}, {centre!r} and {high!r}")
    return (high - low) / span / centre * 100.0


def drift_pct(cold, hot):
    """Change of f0 from the cold run to the hot run, in percent of the cold f0 (positive when hot is faster)."""
    if not (cold > 0 and hot > 0):
        raise MeasureError(f"f0 must be positive, not {cold!r} and {hot!r}")
    return (hot / cold - 1.0) * 100.0


def worst_drift(drifts):
    """The band's drift of largest size, sign kept, and its band."""
    if not drifts:
        raise MeasureError("no drift to judge")
    band = max(drifts, key=lambda key: abs(drifts[key]))
    return band, drifts[band]


def band_steps(f0):
    """Step of f0 from each band to the next in percent of the lower band's, as {lower band: step}, from
    {band: f0} holding every band from 0 up."""
    bands = sorted(f0)
    if len(bands) < 2 or bands != list(range(len(bands))):
        raise MeasureError(f"band steps need every band from 0 up, not {bands}")
    if not all(f0[band] > 0 for band in bands):
        raise MeasureError("f0 must be positive at every band")
    return {band: (f0[band + 1] / f0[band] - 1.0) * 100.0 for band in bands[:-1]}


def reach_up_pct(high, centre):
    """Rise of f0 from the centre code to DAC 63, in percent of f0 at the centre."""
    if not (high > 0 and centre > 0):
        raise MeasureError(f"f0 must be positive, not {high!r} and {centre!r}")
    return (high / centre - 1.0) * 100.0


def reach_down_pct(low, centre):
    """Fall of f0 from the centre code to DAC 0, in percent of f0 at the centre (positive when DAC 0 is slower)."""
    if not (low > 0 and centre > 0):
        raise MeasureError(f"f0 must be positive, not {low!r} and {centre!r}")
    return (1.0 - low / centre) * 100.0


def quarters(t, start, stop):
    """Masks of the whole window from start to stop and of its third and last quarters."""
    t = np.asarray(t, dtype=float)
    if not stop > start or t[-1] < stop or np.count_nonzero(t >= start) < 8:
        raise MeasureError(f"the run does not cover {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    quarter = (stop - start) / 4
    window = (t >= start) & (t <= stop)
    third = (t >= start + 2 * quarter) & (t < start + 3 * quarter)
    last = (t >= start + 3 * quarter) & (t <= stop)
    return window, third, last


def settled_lowest(t, v, start, stop, tolerance=SETTLED_V):
    """Lowest value from start to stop, or nan while the last quarter's lowest still falls more than tolerance
    below the third quarter's."""
    v = np.asarray(v, dtype=float)
    window, third, last = quarters(t, start, stop)
    if v[last].min() < v[third].min() - tolerance:
        return math.nan
    return float(v[window].min())


def settled_highest(t, v, start, stop, tolerance=SETTLED_V):
    """Highest value from start to stop, or nan while the last quarter's highest still rises more than
    tolerance above the third quarter's."""
    return -settled_lowest(t, -np.asarray(v, dtype=float), start, stop, tolerance)


def lowest_after(t, v, start):
    """Lowest value from start on."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    inside = v[t >= start]
    if len(inside) < 2:
        raise MeasureError(f"no samples after {start * 1e9:.3f} ns")
    return float(inside.min())


def worst(values, pick):
    """pick (min or max) of values, nan when any value is nan."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick from")
    if any(math.isnan(value) for value in values):
        return math.nan
    return pick(values)


def largest_step(steps):
    """The largest band step and its lower band, from {band: step}."""
    if not steps:
        raise MeasureError("no band step to judge")
    band = max(steps, key=steps.get)
    return band, steps[band]


def end_band_figures(f0):
    """The end-band row figures over the temperatures, from {label: {run: f0}}: the slowest band 15 at DAC 32,
    also with its wiring doubled and with the margin load, and the fastest band 0 at DAC 32."""
    figures = {f"f0_b15_d{DAC}{kind}": min(values[f"b15_d{DAC}{kind}"] for values in f0.values())
               for kind in ("", "_doubled", "_margin")}
    figures[f"f0_b0_d{DAC}"] = max(values[f"b0_d{DAC}"] for values in f0.values())
    return figures


def node_capacitance(wire, f0, doubled):
    """Each ring node's capacitance from its wiring {node: farads} and f0 without and with the wiring doubled,
    f0 taken as inversely proportional to the capacitance, as {node: farads}."""
    if not (f0 > doubled > 0):
        raise MeasureError(f"doubling the wiring must slow the ring, not {f0!r} to {doubled!r}")
    return {node: value / (f0 / doubled - 1.0) for node, value in wire.items()}


def reach_figures(f0):
    """The DAC's reach from code 32 up to 63 and down to 0 at each end band and temperature, from
    {label: {run: f0}}, as {(band, label): (up, down)}."""
    return {(band, label): (reach_up_pct(values[f"b{band}_d{DAC_HIGH}"], values[f"b{band}_d{DAC}"]),
                            reach_down_pct(values[f"b{band}_d{DAC_LOW}"], values[f"b{band}_d{DAC}"]))
            for label, values in f0.items() for band in END_BANDS}


def least_reach(reach):
    """The least reach up and the least reach down over {(band, label): (up, down)}."""
    if not reach:
        raise MeasureError("no DAC reach to judge")
    return min(up for up, _ in reach.values()), min(down for _, down in reach.values())


def predicted_high(f0, band, shape=None):
    """f0 at DAC 63 in band, from one temperature's {run: f0}, as f0 at DAC 32 times the end bands' reach
    interpolated over the band. f0 at DAC 32 between the bands measured follows shape (every band at another
    temperature) scaled by the two temperatures' ratio, or without shape its logarithm is interpolated."""
    measured = [number for number in BANDS if f"b{number}_d{DAC}" in f0]
    if len(measured) < 2 or not measured[0] <= band <= measured[-1]:
        raise MeasureError(f"band {band} lies outside the bands measured, {measured}")
    if shape is not None:
        ratios = [f0[f"b{number}_d{DAC}"] / shape[f"b{number}_d{DAC}"] for number in measured]
        centre = shape[f"b{band}_d{DAC}"] * float(np.interp(band, measured, ratios))
    else:
        centre = math.exp(np.interp(band, measured, [math.log(f0[f"b{number}_d{DAC}"]) for number in measured]))
    ratios = [f0[f"b{number}_d{DAC_HIGH}"] / f0[f"b{number}_d{DAC}"] for number in END_BANDS]
    return centre * float(np.interp(band, END_BANDS, ratios))


def locking_band(f0, target, shape=None):
    """The band whose predicted f0 at DAC 63 lies nearest target."""
    return min(BANDS, key=lambda band: abs(math.log(predicted_high(f0, band, shape) / target)))


def drift_figures(f0):
    """Change of f0 at DAC 32 from -40 to 125 C at each drift band, from {label: {run: f0}}, as {band: %}."""
    return {band: drift_pct(f0["cold"][f"b{band}_d{DAC}"], f0["hot"][f"b{band}_d{DAC}"]) for band in DRIFT_BANDS}


def locked_only(lowest, spread, limit=LOCK_SPREAD_DEG):
    """The injection run's drain voltages where the ring held lock (its phase moved less than limit), else nan."""
    return {node: value if spread < limit else math.nan for node, value in lowest.items()}


def both_states(free, locked):
    """The lower of each drain's lowest voltage free-running and in lock, nan where either is nan."""
    if set(free) != set(locked):
        raise MeasureError(f"the two runs probe different drains: {sorted(free)} and {sorted(locked)}")
    return {node: worst((free[node], locked[node]), min) for node in free}


def injection_summary(lowest, highest):
    """From the injection runs' {label: {node: volts}}: the lowest drain voltage and the highest gate voltage
    at each temperature, the lowest of each drain over the temperatures, and the lowest and highest of all."""
    labels = list(lowest)
    return {"headroom": {label: worst(lowest[label].values(), min) for label in labels},
            "gate": {label: worst(values.values(), max) for label, values in highest.items()},
            "drains": {node: worst((lowest[label][node] for label in labels), min) for node in lowest[labels[0]]},
            "headroom_min": worst((value for label in labels for value in lowest[label].values()), min),
            "gate_max": worst((value for values in highest.values() for value in values.values()), max)}


def across(raw, node, side, vdd):
    """Voltage across a current source from its drain: the drain itself for a source on vss, vdd less the
    drain for one on vdd (side "upper")."""
    voltage = raw.find(f"xring.{node}")
    return vdd - voltage if side == "upper" else voltage


def lock_spread(t, positive, negative, clock_p, clock_n, start):
    """Peak-to-peak of the ring's phase against the forwarded clock from start on, in output degrees."""
    ring = differential_edges(t, positive, negative)
    clock = differential_edges(t, clock_p, clock_n)
    _, phase = output_phase(ring[ring >= start], clock)
    if len(phase) < 3:
        raise MeasureError("fewer than three ring edges in the injection run")
    return float(np.ptp(phase))


# buffered duties

def buffered_duty(t, v, level, start):
    """Duty of a buffered phase in percent, high time over period averaged over the whole cycles from the first
    rising edge after start."""
    rising = crossings(t, v, level, rising=True)
    falling = crossings(t, v, level, rising=False)
    rising = rising[rising >= start]
    if len(rising) < 3:
        raise MeasureError(f"{len(rising)} rising edges after {start * 1e9:.3g} ns, three needed for a duty")
    periods = np.diff(rising)
    if np.any(np.abs(periods / np.median(periods) - 1.0) > 0.1):
        raise MeasureError("the buffered phase's period moves by more than 10 % from cycle to cycle")
    duties = []
    for first, second in zip(rising, rising[1:]):
        inside = falling[(falling > first) & (falling < second)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges in the cycle from {first * 1e9:.3f} ns")
        duties.append((inside[0] - first) / (second - first))
    return 100.0 * float(np.mean(duties))


def duty_deviations(raw, vdd, start, locked):
    """Deviation of each phase's duty from 50 % in lock, {phase: %}, nan for a run that did not lock."""
    found = {}
    for phase in PHASES.values():
        found[phase] = buffered_duty(raw.time, raw.find(phase), vdd / 2, start) - 50.0 if locked else math.nan
    return found


def largest_deviation(deviations):
    """The deviation of largest size over {label: {phase: %}}, sign kept, nan when any is nan."""
    values = [value for phases in deviations.values() for value in phases.values()]
    if not values:
        raise MeasureError("no duty to judge")
    if any(math.isnan(value) for value in values):
        return math.nan
    return max(values, key=abs)


# bench

def simulate(label, temp, header, cells, loads_text, vdd, runs, wire, drains, work):
    """Runs one temperature's free-running deck and returns f0 of every run that passed its checks, the
    reason and raw file of each that did not, and the headroom run's lowest drain voltages."""
    folder = work / label
    folder.mkdir(parents=True, exist_ok=True)
    for run in runs:
        (folder / f"{run.name}.raw").unlink(missing_ok=True)
    ngspice(deck(header_at(header, temp), cells, loads_text, vdd, runs, wire, drains), folder, "deck")
    found, failed, drifts, lowest = {}, {}, {}, {}
    for run in runs:
        raw = read_raw(folder / f"{run.name}.raw")
        positive, negative = raw.find("o1p"), raw.find("o1n")
        try:
            found[run.name] = free_run(raw.time, positive, negative, skip=run.settle)
        except MeasureError as error:
            failed[run.name] = (error, raw)
            continue
        drifts[run.name] = period_drift_pct(raw.time, positive, negative, run.settle)
        if run.name == HEADROOM_RUN:
            start = differential_edges(raw.time, positive, negative)[run.settle]
            lowest = {node: lowest_after(raw.time, across(raw, node, side, vdd), start)
                      for node, side in drains.items()}
    return found, failed, drifts, lowest


def temperature(label, temp, header, cells, loads_text, vdd, runs, wire, drains, work):
    """f0 and the period's drift of every run at one temperature, a run that failed its checks repeated once
    from its own period and one that had not settled run once more with more settling edges, the headroom
    run's lowest drain voltages, and {run: settling edges}."""
    found, failed, drifts, lowest = simulate(label, temp, header, cells, loads_text, vdd, runs, wire, drains, work)
    if failed:
        again = []
        for run in runs:
            if run.name in failed:
                error, raw = failed[run.name]
                edges = differential_edges(raw.time, raw.find("o1p"), raw.find("o1n"))
                if len(edges) < 2:
                    raise BenchError(f"{label} {run.name}: {error}")
                print(f"endbands bench: {label} {run.name} repeated: {error}", file=sys.stderr)
                again.append(replace(run, reference=float(edges[-1] - edges[-2]), low=RETRY[0], high=RETRY[1]))
        repeated, still, again_drifts, again_lowest = simulate(f"{label}_again", temp, header, cells, loads_text,
                                                               vdd, again, wire, drains, work)
        if still:
            name, (error, _) = next(iter(still.items()))
            raise BenchError(f"{label} {name}: {error}")
        found |= repeated
        drifts |= again_drifts
        lowest = lowest or again_lowest

    settle = {run.name: run.settle for run in runs}
    longer = longer_runs(runs, found, drifts)
    if longer:
        before = cpu_seconds()
        print(f"endbands bench: {label}: {', '.join(run.name for run in longer)} not settled after {SETTLE_EDGES} "
              f"edges, run again with {LONGER_SETTLE_EDGES}", file=sys.stderr)
        longer_found, still, longer_drifts, longer_lowest = simulate(f"{label}_longer", temp, header, cells,
                                                                     loads_text, vdd, longer, wire, drains, work)
        if still:
            name, (error, _) = next(iter(still.items()))
            raise BenchError(f"{label} {name} with {LONGER_SETTLE_EDGES} settling edges: {error}")
        found, drifts = with_longer(found, drifts, [run.name for run in longer], longer_found, longer_drifts)
        print(f"endbands bench: {label}: period drift after {LONGER_SETTLE_EDGES} edges "
              + ", ".join(f"{run.name} {drifts[run.name]:+.3f} %" for run in longer), file=sys.stderr)
        lowest = longer_lowest or lowest
        settle |= {run.name: run.settle for run in longer}
        print(f"cpu_{label}_longer_s = {cpu_seconds() - before:.0f}")
    print(f"longer_runs_{label} = {len(longer)}")
    return found, drifts, lowest, settle


def injected(label, temp, header, cells, loads_text, vdd, band, wire, probes, work):
    folder = work / f"{label}_injection"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "injection.raw").unlink(missing_ok=True)
    ngspice(injection_deck(header_at(header, temp), cells, loads_text, vdd, band, wire, probes), folder, "deck")
    return read_raw(folder / "injection.raw")


def injection_figures(raw, drains, gates, vdd):
    """Lowest voltage across each current source and highest on each injection gate, settled, with the
    ring's frequency and its phase's spread against the clock under injection."""
    t = raw.time
    start, stop = START_NS * 1e-9, INJECTION_NS * 1e-9
    positive, negative = raw.find("o1p"), raw.find("o1n")
    edges = differential_edges(t, positive, negative)
    edges = edges[edges >= start]
    if len(edges) < 4:
        raise MeasureError("the ring stops under injection")
    f0 = (len(edges) - 1) / (edges[-1] - edges[0])
    spread = lock_spread(t, positive, negative, raw.find("ckin_p"), raw.find("ckin_n"), (start + stop) / 2)
    lowest = {node: settled_lowest(t, across(raw, node, side, vdd), start, stop) for node, side in drains.items()}
    highest = {node: settled_highest(t, raw.find(f"xring.{node}"), start, stop) for node in gates}
    return lowest, highest, f0, spread


def vector_name(vector):
    """The name ngspice writes for a saved device quantity."""
    return f"v({vector})"


def locked_margin(raw, devices, vectors, spread):
    """Least Vds - Vdsat of the injection devices over the injection run's settled window, nan unless the
    ring held lock there."""
    if not spread < LOCK_SPREAD_DEG:
        return math.nan
    return min(saturation_margin(raw.time, forward_vds(raw, device, vectors),
                                 raw[vector_name(vectors[device["name"], "vdsat"])], START_NS * 1e-9,
                                 INJECTION_NS * 1e-9) for device in devices)


def forward_vds(raw, device, vectors):
    """A device's vds with its current source's end as the source."""
    vds = raw[vector_name(vectors[device["name"], "vds"])]
    return -vds if device["swapped"] else vds


def duty_rows(injection, temps, header, cells, loads_text, vdd, f0, wire, probes, work):
    """Untrimmed duties of the buffered phases at mid codes, locked at 1.4 GHz in the injection runs at -40 and
    125 C and in one more at the corner's own temperature where that is neither."""
    runs = dict(injection)
    if temps["own"] not in (temps[label] for label in INJECTION_LABELS):
        before = cpu_seconds()
        band = locking_band(f0["own"], INJECTION_FIN / 2, f0["own"])
        runs["own"] = (band, injected("own", temps["own"], header, cells, loads_text, vdd, band, wire, probes, work))
        print(f"cpu_duty_own_s = {cpu_seconds() - before:.0f}")
    deviations = {}
    for label, (band, raw) in runs.items():
        positive, negative = raw.find("o1p"), raw.find("o1n")
        start = START_NS * 1e-9
        spread = lock_spread(raw.time, positive, negative, raw.find("ckin_p"), raw.find("ckin_n"),
                             (start + INJECTION_NS * 1e-9) / 2)
        deviations[label] = duty_deviations(raw, vdd, start, spread < LOCK_SPREAD_DEG)
        for phase, value in deviations[label].items():
            print(f"duty_{phase}_{label}_pct = {value + 50.0:.2f}")
        if not spread < LOCK_SPREAD_DEG:
            print(f"endbands bench: {label}: no lock at 1.4 GHz at band {band}, so its duties read nan",
                  file=sys.stderr)
    print(f"duty_untrimmed_max_pct = {abs(largest_deviation(deviations)):.2f}")


def main():
    started = time.process_time()
    header = Path(env("SIGNOFF_HEADER")).read_text()
    cells = Path(env("SIGNOFF_NETLIST")).read_text()
    work = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    own = float(env("SIGNOFF_TEMP"))

    # the ring's wire loads, current sources and injection gates, from its netlist
    ports, body = subckt_lines(cells, "ring_core")
    check_ring_ports(ports)
    kind = netlist_kind(cells, "ring_core")
    wire = wire_capacitors(body)
    drains = {node: "lower" for node in sorted(set(current_sources(body).values()))}
    drains |= {node: "upper" for node in sorted(set(upper_sources(body).values()))}
    devices = injection_devices(body)
    gates = injection_gates(body)
    vectors = device_vectors(devices)
    clock_probes = ["v(o1p)", "v(o1n)", "v(ckin_p)", "v(ckin_n)", *vectors.values()]
    probes = clock_probes + [f"v(xring.{node})" for node in [*drains, *gates]]
    probes += [f"v({phase})" for phase in PHASES.values()]
    loads_text = (phase_buffers(subckt_lines(cells, "phase_buf")[0]) + sampler_clock_load() + phase_loads()
                  + top_wire(analog_top()))
    print(f"endbands bench: {kind} ring_core, wire loads "
          + ", ".join(f"{node} {value * 1e15:.1f} fF" for node, value in node_loads(wire).items())
          + f"; current sources {', '.join(drains)}; injection devices "
          + ", ".join(f"{device['name']} (gate {device['gate']})" for device in devices), file=sys.stderr)

    # free-running runs at each temperature
    temps = {"own": own, "cold": COLD, "hot": HOT}
    found = {}
    for label, temp in temps.items():
        if label != "own" and temp == own:
            found[label] = found["own"]
            continue
        before = cpu_seconds()
        if label == "own":
            runs = own_runs()
        else:
            runs = other_runs({name: 1 / value for name, value in found["own"][0].items()})
        found[label] = temperature(label, temp, header, cells, loads_text, vdd, runs, wire, drains, work)
        print(f"cpu_{label}_s = {cpu_seconds() - before:.0f}")
    settle = {f"{name}_{label}": edges for label, (*_, runs) in found.items()
              if label == "own" or temps[label] != own for name, edges in runs.items()}
    f0 = {label: values for label, (values, *_) in found.items()}

    # injection runs at the rows' temperatures, -40 and 125 C
    before = cpu_seconds()
    injection = {}
    for label in INJECTION_LABELS:
        band = locking_band(f0[label], INJECTION_FIN / 2, f0["own"])
        injection[label] = (band, injected(label, temps[label], header, cells, loads_text, vdd, band, wire, probes,
                                           work))
    print(f"cpu_injection_s = {cpu_seconds() - before:.0f}")
    duty_rows(injection, temps, header, cells, loads_text, vdd, f0, wire, probes, work)

    # DAC carries at band 8, locked at the corner's temperature
    before = cpu_seconds()
    period = 1.0 / f0["own"][f"b{CARRY_BAND}_d{DAC}"]
    lower_f0 = dac_f0(f0["own"], CARRY_CODES)
    folder = work / "carry"
    (folder / "carry.raw").unlink(missing_ok=True)
    ngspice(carry_deck(header, cells, loads_text, vdd, lower_f0, period, wire, clock_probes), folder, "deck")
    carry_raw = read_raw(folder / "carry.raw")
    print(f"cpu_carry_s = {cpu_seconds() - before:.0f}")

    # start-up from the operating point at the reset codes, at every temperature
    before = cpu_seconds()
    starts = {}
    for label, temp in temps.items():
        if label != "own" and temp == own:
            starts[label] = starts["own"]
            continue
        folder = work / f"{label}_start"
        (folder / "start.raw").unlink(missing_ok=True)
        expected = f0[label][f"b{RESET_BAND}_d{RESET_DAC}"]
        free = read_raw(work / label / f"b{RESET_BAND}_d{RESET_DAC}.raw")
        free_swing = float(np.ptp((free.find("o1p") - free.find("o1n"))[free.time >= free.time[-1] / 2])) / 2
        ngspice(start_deck(header_at(header, temp), cells, loads_text, vdd, 1.0 / expected, wire), folder, "deck")
        raw = read_raw(folder / "start.raw")
        figures = start_figures(raw.time, *(raw.find(node) for node in ("o1p", "o1n", "o2p", "o2n")))
        starts[label] = (*figures, start_verdict(*figures, expected, free_swing), expected, free_swing)
    print(f"cpu_start_s = {cpu_seconds() - before:.0f}")

    # settling of every free-running run
    settling = {f"{name}_{label}": drift for label, (_, values, *_) in found.items()
                if label == "own" or temps[label] != own for name, drift in values.items()}
    moving = unsettled(settling)
    for name in moving:
        print(f"endbands bench: {name}: the period still moves {settling[name]:+.2f} % over the measured cycles "
              f"after {settle[name]} settling edges, so the rows on f0 read nan", file=sys.stderr)
    print(f"settle_max_pct = {max(abs(drift) for drift in settling.values()):.3f}")
    print(f"unsettled_runs = {len(moving)}")

    for label in temps:
        for name, value in f0[label].items():
            print(f"f0_{name}_{label}_mhz = {value / 1e6:.2f}")

    # end bands, and band 15 with the margin load
    for name, value in end_band_figures(f0).items():
        print(f"{name}_mhz = {unless_unsettled(value, settling) / 1e6:.2f}")
    for label, values in f0.items():
        capacitance = node_capacitance(node_loads(wire), values[f"b{MARGIN_BAND}_d{DAC}"],
                                       values[f"b{MARGIN_BAND}_d{DAC}_doubled"])
        print(f"node_capacitance_b{MARGIN_BAND}_{label}_ff = {np.mean(list(capacitance.values())) * 1e15:.1f}")

    # drift
    drifts = drift_figures(f0)
    for band, value in drifts.items():
        print(f"drift_b{band}_pct = {value:.2f}")
    band, largest = worst_drift(drifts)
    print(f"drift_band = {band}")
    print(f"drift_max_pct = {unless_unsettled(abs(largest), settling):.2f}")

    # band steps at the corner's temperature
    steps = band_steps({band: f0["own"][f"b{band}_d{DAC}"] for band in BANDS})
    for band, value in steps.items():
        print(f"step_b{band}_pct = {value:.2f}")
    band, largest = largest_step(steps)
    print(f"step_max_band = {band}")
    print(f"step_max_pct = {unless_unsettled(largest, settling):.2f}")
    print(f"step_min_pct = {min(steps.values()):.2f}")

    # DAC reach from code 32
    reach = reach_figures(f0)
    for (band, label), (up, down) in reach.items():
        print(f"reach_up_b{band}_{label}_pct = {up:.2f}")
        print(f"reach_down_b{band}_{label}_pct = {down:.2f}")
    up, down = least_reach(reach)
    print(f"reach_up_min_pct = {unless_unsettled(up, settling):.2f}")
    print(f"reach_down_min_pct = {unless_unsettled(down, settling):.2f}")

    # headroom and injection gates
    lowest, highest = {}, {}
    for label in temps:
        _, moved, free, _ = found[label]
        print(f"headroom_free_{label}_v = {worst(free.values(), min):.3f}")
        lowest[label] = {node: unless_unsettled(value, {HEADROOM_RUN: moved[HEADROOM_RUN]})
                         for node, value in free.items()}
        if not abs(moved[HEADROOM_RUN]) <= SETTLED_PCT:
            print(f"endbands bench: {label}: {HEADROOM_RUN} has not settled (period moves "
                  f"{moved[HEADROOM_RUN]:+.2f} %), so its drains and headroom_min_v read nan", file=sys.stderr)
    margins = {}
    for label, (band, raw) in injection.items():
        injected_lowest, highest[label], f_injected, spread = injection_figures(raw, drains, gates, vdd)
        margins[label] = locked_margin(raw, devices, vectors, spread)
        locked = locked_only(injected_lowest, spread)
        lowest[label] = both_states(lowest[label], locked)
        print(f"injected_band_{label} = {band}")
        print(f"injected_f_{label}_mhz = {f_injected / 1e6:.2f}")
        print(f"injected_locked_{label} = {int(spread < LOCK_SPREAD_DEG)}")
        print(f"injected_phase_pp_{label}_deg = {spread:.2f}")
        if not spread < LOCK_SPREAD_DEG:
            print(f"endbands bench: {label}: the ring does not lock at 1.4 GHz at band {band}, DAC {DAC_HIGH} "
                  f"(its phase moves {spread:.1f} degrees from {(START_NS + INJECTION_NS) / 2:g} to "
                  f"{INJECTION_NS:g} ns, at {f_injected / 1e6:.2f} MHz against {INJECTION_FIN / 2e6:g}), so its "
                  f"drains, headroom_{label}_v, every headroom_<drain>_v and headroom_min_v read nan",
                  file=sys.stderr)
        unsettled_drains = [node for node, value in injected_lowest.items() if math.isnan(value)]
        if unsettled_drains:
            print(f"endbands bench: {label}: the lowest voltage of {', '.join(unsettled_drains)} still falls from "
                  f"{START_NS:g} to {INJECTION_NS:g} ns under injection, so it reads nan", file=sys.stderr)
        print(f"headroom_injected_{label}_v = {worst(injected_lowest.values(), min):.3f}")
        print(f"headroom_locked_{label}_v = {worst(locked.values(), min):.3f}")
    summary = injection_summary(lowest, highest)
    for label, value in summary["headroom"].items():
        print(f"headroom_{label}_v = {value:.3f}")
    for label, value in summary["gate"].items():
        print(f"inj_gate_max_{label}_v = {value:.3f}")
    for node, value in summary["drains"].items():
        print(f"headroom_{node}_v = {value:.3f}")
    print(f"headroom_min_v = {summary['headroom_min']:.3f}")
    print(f"inj_gate_max_v = {summary['gate_max']:.3f}")
    print(f"inj_gate_margin_v = {vdd - summary['gate_max']:.3f}")

    # injection devices in saturation
    start = CARRY_LOCK_NS * 1e-9 - 2 * period
    margins["own"] = min(saturation_margin(carry_raw.time, forward_vds(carry_raw, device, vectors),
                                           carry_raw[vector_name(vectors[device["name"], "vdsat"])], start,
                                           carry_raw.time[-1]) for device in devices)
    for label, value in margins.items():
        print(f"injection_vds_margin_{label}_v = {value:.3f}")
    print(f"injection_vds_margin_min_v = {worst(margins.values(), min):.3f}")

    # DAC carries
    ring = differential_edges(carry_raw.time, carry_raw.find("o1p"), carry_raw.find("o1n"))
    clock = differential_edges(carry_raw.time, carry_raw.find("ckin_p"), carry_raw.find("ckin_n"))
    _, _, steps, _ = carry_schedule(lower_f0, period)
    changes = dict(zip(CARRY_CODES, carry_phase_steps(ring, clock, [when for when, _ in steps], period)))
    for lower, (change, spread) in changes.items():
        print(f"dac_step_{lower}_{lower + 1}_deg = {change:.2f}")
        if not spread < CARRY_LOCKED_DEG:
            print(f"endbands bench: the ring's phase moved {spread:.2f} degrees over the three edges before the "
                  f"step from {lower} to {lower + 1}, so dac_step_phase_max_deg reads nan", file=sys.stderr)
    lower, largest = largest_carry_step(changes)
    print(f"dac_step_spread_max_deg = {max(spread for _, spread in changes.values()):.2f}")
    print(f"dac_step_max_lower = {lower}")
    print(f"dac_step_phase_max_deg = {largest:.2f}")
    print(f"dac_gain_b{CARRY_BAND}_pct = {dac_gain_pct(*(f0['own'][f'b{CARRY_BAND}_d{code}'] for code in (DAC_LOW, DAC, DAC_HIGH))):.3f}")

    # highest f0
    print(f"f0_max_mhz = {unless_unsettled(max(values[f'b15_d{DAC_HIGH}'] for values in f0.values()), settling) / 1e6:.2f}")

    # start-up at the reset codes
    for label, (frequency, swing, lag, verdict, expected, free_swing) in starts.items():
        print(f"start_f_{label}_mhz = {frequency / 1e6:.2f}")
        print(f"start_swing_{label}_v = {swing:.3f}")
        print(f"free_swing_{label}_v = {free_swing:.3f}")
        print(f"start_lag_{label}_deg = {lag:.1f}")
        print(f"start_ok_{label} = {verdict}")
        if not verdict:
            print(f"endbands bench: {label}: from rest at band {RESET_BAND}, DAC {RESET_DAC} the ring ends at "
                  f"{frequency / 1e6:.2f} MHz against {expected / 1e6:.2f}, swing {swing:.3f} V against "
                  f"{free_swing:.3f}, stage lag {lag:.1f} degrees", file=sys.stderr)
    print(f"startup_ok = {min(verdict for _, _, _, verdict, _, _ in starts.values())}")

    print(f"{kind} = 1")
    print(f"cpu_s = {time.process_time() - started + cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    run_bench(main, "endbands bench", (BenchError, MeasureError, OSError, ValueError))
