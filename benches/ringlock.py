#!/usr/bin/env python3
"""Highest forwarded clock held in lock by the extracted ring core at band 15, DAC 63, at one corner."""
import os
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicedeck import BenchError, analog_top, cpu_seconds, env, ngspice  # noqa: E402
from endbands import RING_PORTS, check_ring_ports, top_wire  # noqa: E402
from spicedeck import netlist_kind, run_bench, subckt_lines  # noqa: E402
from waveform import MeasureError, crossings, cycle_slips, differential_edges, output_phase, read_raw  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
# codes of the row; SIGNOFF_BAND and SIGNOFF_DAC (signoff sim --at band=0) move them for a case that must fail
BAND = 15
DAC = 63
STEPS_PER_CYCLE = 50
CLOCK_EDGE = 60e-12
# the receiver's output buffer ends in an inverter of nfet 1.8 um and pfet 4 um, about this on resistance
SOURCE_OHMS = 1200
# the free-running run settles the bias. The first locked run starts from its last point near zero detuning,
# where the ring pulls in fastest (at tt the pmos injection pair's ring took 60 ns from 56 degrees), and goes on
# from its own end once if it has not settled; every later run starts from the last point of the highest locked
# run so far, which ends on a rising edge of its clock, so the ring holds its lock through a static step of the
# clock and needs only a few output cycles to settle at the new clock.
FREE_NS = 30.0
# f0 is read after the first 12 ns, so band 0 at ss_hot (about 300 MHz) still gives five edges
FREE_SETTLE_NS = 12.0
FREE_STEP_PS = 15.0
FIRST_NS = 50.0
SETTLE_CYCLES = 6
# lock is judged on the last output cycles of a run: no slip, and the phase against the input moves less
# than the limit peak to peak. Just above the edge the phase drifts about 1 deg/ns in the bottleneck for
# 3 MHz of output detuning, so 12 cycles see an overshoot of one resolution step.
JUDGED_CYCLES = 12
SPREAD_DEG = 4.0
# the upper lock edge lay 1.9 to 3.1 % above twice f0 with the first ring's nmos injection pair; with the pmos
# pair it lay 0.3 % above twice f0 at tt and the lower edge 0.85 % below, so the bracket starts at twice f0
# and 3 % above it. A low end that does not lock steps down by 0.4 %, a high end that locks moves up by 3 %,
# and bisection closes the bracket to 0.4 % of the clock.
LOW_DETUNING = 0.0
HIGH_DETUNING = 0.03
STEP_DOWN = 1.004
STEP_UP = 1.03
STEPS_MAX = 3
RESOLUTION = 0.004
RESOLUTION_HZ = 4e6

TOP = """
vsup vdd 0 {vdd}
xbias vdd 0 vbn vbp vdd bias
xring inj_p inj_n inj_en band3 band2 band1 band0 dac5 dac4 dac3 dac2 dac1 dac0 vbn o1p o1n o2p o2n vdd 0 ring_core

* next stages of every ring node: the sampler's track-and-hold input, stood in for by a cmos switch held on
* into 4.5 fF, and two phase buffer inputs as one kit capacitor of their charge over the ring's swing
* (4.2 fF each, measured on the phase buffer's schematic at tt)
.subckt hold in vdd vss
xn in vdd h vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xp in vss h vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xc h vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
.ends hold
.subckt buffers in vss
xc in vss sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
.ends buffers
xh1p o1p vdd 0 hold
xh1n o1n vdd 0 hold
xh2p o2p vdd 0 hold
xh2n o2n vdd 0 hold
xb1p o1p 0 buffers
xb1n o1n 0 buffers
xb2p o2p 0 buffers
xb2n o2n 0 buffers
"""


def code_lines(band, dac, vdd):
    """Band and DAC code lines held from ideal sources, as the logic's bridge holds lines that do not move."""
    if not (0 <= band < 16 and 0 <= dac < 64):
        raise BenchError(f"band {band} or DAC {dac} outside the codes")
    lines = [f"vb{bit} band{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in range(3, -1, -1)]
    lines += [f"vd{bit} dac{bit} 0 {vdd if dac >> bit & 1 else 0}" for bit in range(5, -1, -1)]
    return "\n".join(lines) + "\n"


def clock_lines(fin, vdd, running):
    """The forwarded clock as the receiver's buffers give it, rail to rail, behind their on resistance."""
    if not running:
        return f"ven inj_en 0 0\nvcp cp 0 0\nvcn cn 0 {vdd}\nrcp cp inj_p {SOURCE_OHMS}\nrcn cn inj_n {SOURCE_OHMS}\n"
    period = 1.0 / fin
    width = period / 2 - CLOCK_EDGE
    return (f"ven inj_en 0 {vdd}\n"
            f"vcp cp 0 pulse(0 {vdd} 0 {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {width:.5e} {period:.5e})\n"
            f"vcn cn 0 pulse({vdd} 0 0 {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {width:.5e} {period:.5e})\n"
            f"rcp cp inj_p {SOURCE_OHMS}\nrcn cn inj_n {SOURCE_OHMS}\n")


def deck(header, cells, bias, wire, vdd, fin, running, stop_ns, step_ps, start=None, band=BAND, dac=DAC):
    saved = "all"
    if start:
        items = [f"v({node})={volts:.5f}" for node, volts in sorted(start.items())]
        ic = "".join(".ic " + " ".join(items[n:n + 6]) + "\n" for n in range(0, len(items), 6))
    else:
        low, high, mid = 0.15 * vdd, 0.85 * vdd, 0.5 * vdd
        ic = f".ic v(o1p)={mid:.3f} v(o1n)={mid:.3f} v(o2p)={low:.3f} v(o2n)={high:.3f}\n"
    return "\n".join([
        "ringlock", header, cells, bias, TOP, code_lines(band, dac, vdd), wire,
        clock_lines(fin, vdd, running), ic,
        ".control", "set num_threads=1", "set filetype=binary",
        "option method=trap klu reltol=2e-3 vntol=1e-4 abstol=1e-10",
        f"save {saved}",
        f"tran {step_ps:.1f}p {stop_ns:.1f}n 0 {step_ps:.1f}p",
        f"write run.raw {saved}", ".endc", ".end", ""])


def last_point(raw):
    """The last value of every node voltage of a run inside the ring, the bias and the loads, and on the ring's
    nodes and injection inputs; nodes inside a device and nodes held by a source are left out."""
    found = {}
    kept = ("o1p", "o1n", "o2p", "o2n", "inj_p", "inj_n", "vbn", "vbp")
    for name, kind in zip(raw.names, raw.kinds):
        node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        if kind in ("voltage", "v") and "#" not in node and ("." in node or node in kept):
            found[node] = float(raw.data[-1, raw.names.index(name)])
    if "xring.vtail" not in found and "o1p" not in found:
        raise BenchError("the free-running run saved no node of the ring")
    return found


def locked(output_edges, input_edges, cycles=JUDGED_CYCLES, spread=SPREAD_DEG):
    """True when the last cycles output edges keep their phase against the input within spread degrees, with
    no slip."""
    if len(output_edges) < cycles + 2:
        raise MeasureError(f"only {len(output_edges)} output edges, {cycles + 2} needed")
    _, phase = output_phase(output_edges, input_edges)
    last = phase[-cycles:]
    if len(last) < cycles:
        raise MeasureError("fewer judged output edges than cycles")
    return cycle_slips(last) == 0 and float(np.ptp(last)) < spread


def bracket(is_locked, low, high, resolution=RESOLUTION_HZ, down=STEP_DOWN, up=STEP_UP, tries=STEPS_MAX):
    """Highest locked clock above low, by bisection, as (highest locked, lowest unlocked). A low end that does
    not lock moves down by the factor down, a high end that locks up by the factor up, at most tries times."""
    for _ in range(tries):
        if is_locked(low):
            break
        low, high = low / down, low
    else:
        raise BenchError(f"the ring does not lock down to {low * down / 1e6:.1f} MHz")
    for _ in range(tries):
        if not is_locked(high):
            break
        low, high = high, high * up
    else:
        raise BenchError(f"the ring still locks at {high / up / 1e6:.1f} MHz")
    while high - low > resolution:
        middle = (low + high) / 2
        if is_locked(middle):
            low = middle
        else:
            high = middle
    return low, high


def code_value(text):
    """A code given as an at value, which signoff passes as a float."""
    value = float(text)
    if value != int(value):
        raise BenchError(f"code {text} is not a whole number")
    return int(value)


def run_stop_ns(fin, first):
    """Length of a locked run: the first pulls in from the free-running ring, later ones settle from lock
    for a few output cycles before the judged ones; whole clock cycles, so every run ends on a rising edge."""
    if first:
        return round(FIRST_NS * 1e-9 * fin) / fin * 1e9
    return 2 * (SETTLE_CYCLES + JUDGED_CYCLES + 2) / fin * 1e9


def main():
    started = time.process_time()
    band = code_value(os.environ.get("SIGNOFF_BAND", BAND))
    dac = code_value(os.environ.get("SIGNOFF_DAC", DAC))
    header = Path(env("SIGNOFF_HEADER")).read_text()
    cells = Path(env("SIGNOFF_NETLIST")).read_text()
    work = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    ports, _ = subckt_lines(cells, "ring_core")
    check_ring_ports(ports)
    bias = (ROOT / "spice" / "bias.sp").read_text()
    wire = top_wire(analog_top())
    kind = netlist_kind(cells, "ring_core")
    print(f"ringlock bench: {kind} ring_core with the schematic bias, band {band}, DAC {dac}", file=sys.stderr)

    # free-running f0
    folder = work / "free"
    ngspice(deck(header, cells, bias, wire, vdd, 1e9, False, FREE_NS, FREE_STEP_PS, None, band, dac), folder, "deck")
    raw = read_raw(folder / "run.raw")
    start = last_point(raw)
    edges = differential_edges(raw.time, raw.find("o1p"), raw.find("o1n"))
    edges = edges[edges > FREE_SETTLE_NS * 1e-9]
    if len(edges) < 4:
        raise BenchError(f"the free-running ring gave {len(edges)} rising edges after {FREE_SETTLE_NS} ns")
    f0 = (len(edges) - 1) / (edges[-1] - edges[0])
    print(f"f0_mhz = {f0 / 1e6:.1f}")

    runs = {}
    held = {}
    simulated = []

    def simulate(fin, origin, first, name):
        simulated.append(name)
        step = math.floor(1e13 / (STEPS_PER_CYCLE * fin)) / 10
        folder = work / name
        ngspice(deck(header, cells, bias, wire, vdd, fin, True, run_stop_ns(fin, first), step, origin, band, dac),
                folder, "deck")
        raw = read_raw(folder / "run.raw")
        out = differential_edges(raw.time, raw.find("o1p"), raw.find("o1n"))
        clock = crossings(raw.time, raw.find("cp"), vdd / 2)
        result = locked(out, clock), last_point(raw)
        (folder / "run.raw").unlink()
        return result

    def is_locked(fin):
        name = f"fin_{fin / 1e6:.1f}"
        if held:
            runs[fin], end = simulate(fin, held[max(held)], False, name)
            origin = "lock"
        else:
            runs[fin], end = simulate(fin, start, True, name)
            origin = "the free-running ring"
            if not runs[fin]:
                runs[fin], end = simulate(fin, end, True, name + "_on")
                origin += ", pulled in over two runs"
        if runs[fin]:
            held[fin] = end
        print(f"ringlock bench: {fin / 1e6:.1f} MHz {'locked' if runs[fin] else 'not locked'} from {origin}",
              file=sys.stderr)
        return runs[fin]

    low, high = bracket(is_locked, 2 * f0 * (1 + LOW_DETUNING), 2 * f0 * (1 + HIGH_DETUNING),
                        resolution=RESOLUTION * 2 * f0)
    print(f"fin_high_mhz = {low / 1e6:.1f}")
    print(f"fin_unlocked_mhz = {high / 1e6:.1f}")
    print(f"locked_runs = {len(simulated)}")
    print(f"{kind} = 1")
    print(f"cpu_s = {time.process_time() - started + cpu_seconds():.0f}")


if __name__ == "__main__":
    run_bench(main, "ringlock bench", (BenchError, MeasureError, OSError, ValueError))
