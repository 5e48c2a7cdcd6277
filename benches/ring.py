#!/usr/bin/env python3
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spicedeck import run_bench  # noqa: E402
from waveform import MeasureError, crossings, differential_edges, output_phase, read_raw  # noqa: E402

BANDS = tuple(range(16))
REPORT_BANDS = (0, 8, 15)
DACS = (0, 32, 63)
GAIN_CODES = (28, 36)
# the ring settles over 10 to 15 cycles after the kick, so f0 is taken after 30 ns, and 75 ns leave band 0
# at DAC 0 (about 240 MHz at ss_hot) ten cycles
FREE_RUN_NS = 75.0
SETTLE_NS = 30.0
LOCK_CYCLES = 120
WINDOW = 30
STEADY_DEG = 10.0
BRACKET = 0.25
BISECTIONS = 6
POWER_FIN = 1.4e9
HELD_FIN = 1.4e9
HELD_NS = 160.0
HELD_FROM_NS = 60.0
NODES = ("o1p", "o2p", "o1n", "o2n")
# current-source drains: both tails, the shared injection source and every DAC segment of both stages
TAILS = ("t1", "t2")
INJECTION_SOURCE = "si"
DAC_DRAINS = tuple(f"nd{stage}{bit}" for stage in (1, 2) for bit in range(6))
GATES = ("gi1", "gi2")
HEADROOM_CODES = ((15, 63), (15, 32), (8, 32))


class BenchError(RuntimeError):
    pass


def environment():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set") from None
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        vdd = header_vdd(header)
    jobs = int(os.environ.get("RING_JOBS", "3"))
    temp = os.environ.get("RING_TEMP")
    if temp:
        header = header_at(header, float(temp), workdir)
    return header, netlist, workdir, vdd, max(1, min(jobs, 4))


def header_vdd(header):
    with open(header) as stream:
        for line in stream:
            words = line.lower().replace("=", " = ").split()
            if words[:1] == [".param"] and "vdd" in words:
                return float(words[words.index("vdd") + 2])
    raise BenchError(f"no vdd in {header}")


def header_at(header, temp, workdir):
    """A copy of the corner's header with its one .temp line set to temp, for runs at the temperature extremes."""
    with open(header) as stream:
        text = stream.read()
    changed, count = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temp:g}", text)
    if count != 1:
        raise BenchError(f"{header} holds {count} .temp lines, not one")
    os.makedirs(workdir, exist_ok=True)
    path = os.path.join(workdir, f"header_{temp:g}.spice")
    with open(path, "w") as stream:
        stream.write(changed)
    return path


def bits(code, width):
    return [(code >> bit) & 1 for bit in reversed(range(width))]


def deck(header, netlist, band, dac, fin, tstop, tmax, enable=True, sampled=True):
    band_bits = bits(band, 4)
    dac_bits = bits(dac, 6)
    probes = " ".join(f"v(xring.{node})" for node in (*TAILS, INJECTION_SOURCE, *DAC_DRAINS, *GATES))
    lines = [
        f"ring_core at band {band} dac {dac}",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies, the ring on its own",
        "vdd vdd 0 {vdd}",
        "vring vring 0 {vdd}",
        "xbias vdd 0 vbn vbp vdd bias",
        "",
        "* codes",
        f"ven inj_en 0 {{vdd*{int(enable)}}}",
    ]
    for index, value in enumerate(band_bits):
        lines.append(f"vband{3 - index} band{3 - index} 0 {{vdd*{value}}}")
    for index, value in enumerate(dac_bits):
        lines.append(f"vdac{5 - index} dac{5 - index} 0 {{vdd*{value}}}")
    lines += ["", "* forwarded clock, 50 ohm per side, both sides start low"]
    if fin:
        period = 1.0 / fin
        edge = 60e-12
        lines += [
            f"vckp srcp 0 pulse(0 0.6 0 {edge:.4g} {edge:.4g} {period / 2 - edge:.6g} {period:.6g})",
            f"vckn srcn 0 pulse(0 0.6 {period / 2:.6g} {edge:.4g} {edge:.4g} {period / 2 - edge:.6g} {period:.6g})",
        ]
    else:
        lines += ["vckp srcp 0 0", "vckn srcn 0 0"]
    lines += [
        "rsp srcp ckin_p 50",
        "rsn srcn ckin_n 50",
        "xrx ckin_p ckin_n inj_p inj_n sclk vbn vdd 0 rx",
        "",
        "xring inj_p inj_n inj_en band3 band2 band1 band0 dac5 dac4 dac3 dac2 dac1 dac0 vbn "
        "o1p o1n o2p o2n vring 0 ring_core",
        "",
        "* every output: a phase buffer input, wire, and a track-and-hold input into 4.5 fF, opened by sclk or",
        "* held on",
        ".subckt ring_load in sclk sclkb vdd vss",
        "xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        f"xtn in {'sclk' if sampled else 'vdd'} hold vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 "
        "pd=1.78 ps=1.78",
        f"xtp in {'sclkb' if sampled else 'vss'} hold vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 "
        "pd=2.98 ps=2.98",
        "xch hold vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5",
        "cw in vss 10f",
        ".ends ring_load",
        "xl1p o1p sclk sclkb vdd 0 ring_load",
        "xl1n o1n sclk sclkb vdd 0 ring_load",
        "xl2p o2p sclk sclkb vdd 0 ring_load",
        "xl2n o2n sclk sclkb vdd 0 ring_load",
        "xlsp sclkb sclk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xlsn sclkb sclk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "",
        "* the netlist is symmetric, so a small differential kick on stage 1 starts the ring",
        ".ic v(o1p)={0.55*vdd} v(o1n)={0.45*vdd} v(o2p)={0.5*vdd} v(o2n)={0.5*vdd}",
        "",
        ".options method=trap",
        f".tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "run",
        f"write ring.raw v(o1p) v(o1n) v(o2p) v(o2n) v(ckin_p) v(ckin_n) i(vring) {probes}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(setup, name, band, dac, fin, tstop, tmax, enable=True, sampled=True):
    header, netlist, workdir, _, _ = setup
    folder = os.path.join(workdir, f"ring_{name}")
    os.makedirs(folder, exist_ok=True)
    raw = os.path.join(folder, "ring.raw")
    if os.path.exists(raw):
        os.remove(raw)
    with open(os.path.join(folder, "deck.sp"), "w") as stream:
        stream.write(deck(header, netlist, band, dac, fin, tstop, tmax, enable, sampled))
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "ngspice.log")) as log:
        text = log.read()
    bad = re.search(r"(?im)^\s*(error|fatal)\b.*$|^.*(timestep too small|simulation\(s\) aborted|singular matrix).*$",
                    text)
    if result.returncode != 0 or bad or not os.path.exists(raw):
        reason = bad.group(0).strip() if bad else f"exit {result.returncode}"
        raise BenchError(f"ngspice failed in {folder}: {reason}")
    return read_raw(raw)


def nearest_band(target, table):
    """Band whose f0 in table (band to f0, every band measured) lies nearest target."""
    if sorted(table) != list(BANDS):
        raise BenchError(f"the band table holds bands {sorted(table)}, not 0 to 15")
    if any(not table[band] > 0 for band in BANDS):
        raise BenchError("a band's f0 is not positive")
    return min(BANDS, key=lambda band: abs(table[band] - target))


def band_steps(table):
    """Step from each band to the next in % of the lower band's f0, and band 15 over band 0."""
    if sorted(table) != list(BANDS):
        raise BenchError(f"the band table holds bands {sorted(table)}, not 0 to 15")
    if any(not table[band] > 0 for band in BANDS):
        raise BenchError("a band's f0 is not positive")
    steps = [(table[band + 1] / table[band] - 1.0) * 100.0 for band in BANDS[:-1]]
    return steps, table[BANDS[-1]] / table[BANDS[0]]


def dac_reach(low, middle, high):
    """Reach of the DAC from code 32 down to code 0 and up to code 63 in % of f0 at code 32, and the mean step
    of each half in % a code (32 codes below the middle, 31 above)."""
    if not (low > 0 and middle > 0 and high > 0):
        raise BenchError(f"f0 must be positive, not {low!r}, {middle!r} and {high!r}")
    down = (low / middle - 1.0) * 100.0
    up = (high / middle - 1.0) * 100.0
    return {"down": down, "up": up, "lsb_down": -down / 32.0, "lsb_up": up / 31.0}


def time_average(t, v, start, stop):
    """Mean of v over start to stop, weighted by time, since the simulator's steps are not even."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2 or stop <= start:
        raise BenchError(f"no samples from {start:.4g} to {stop:.4g} s")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def output_edges(raw):
    return differential_edges(raw.time, raw.find("o1p"), raw.find("o1n"))


def settled_edges(raw, settle=SETTLE_NS * 1e-9, least=8):
    edges = output_edges(raw)
    edges = edges[edges > settle]
    if len(edges) < least:
        raise BenchError(f"ring does not oscillate ({len(edges)} edges after {settle * 1e9:.0f} ns)")
    return edges


def free_running(raw, vdd):
    t = raw.time
    edges = settled_edges(raw)
    f0 = (len(edges) - 1) / (edges[-1] - edges[0])
    window = (t >= edges[0]) & (t <= edges[-1])
    o1p = raw.find("o1p")
    quadrature = differential_edges(t, raw.find("o2p"), raw.find("o2n"))
    later = np.searchsorted(quadrature, edges[:-1])
    inside = later < len(quadrature)
    delay = quadrature[later[inside]] - edges[:-1][inside]
    figures = {
        "f0": f0,
        "high": float(o1p[window].max()),
        "low": float(o1p[window].min()),
        "mean": time_average(t, o1p, edges[0], edges[-1]),
        "quad": float(np.mean(delay) * f0 * 360.0),
        "power": time_average(t, -raw["i(vring)"], edges[0], edges[-1]) * vdd,
    }
    return figures


def source_headroom(raw, dac, start):
    """Lowest voltage after start on each current source's drain: both tails, the injection source and the DAC
    segments switched on by dac. A segment that is off has no current to keep and is left out."""
    t = raw.time
    after = t >= start
    if np.count_nonzero(after) < 2:
        raise BenchError(f"no samples after {start * 1e9:.1f} ns")
    nodes = list(TAILS) + [INJECTION_SOURCE]
    nodes += [f"nd{stage}{bit}" for stage in (1, 2) for bit in range(6) if (dac >> bit) & 1]
    return {node: float(raw.find(node)[after].min()) for node in nodes}


def lowest(levels):
    """Name and value of the lowest entry."""
    if not levels:
        raise BenchError("no current source to judge")
    node = min(levels, key=levels.get)
    return node, levels[node]


def node_spacing(raw):
    """Mean delay in degrees from each ring node's rising crossing of its own mean to the next node's.

    The mean is taken over whole cycles of the o1p, o1n pair after the settling time.
    """
    t = raw.time
    cycles = settled_edges(raw)
    settled = t >= cycles[0]
    edges = {}
    for node in NODES:
        v = raw.find(node)
        level = time_average(t, v, cycles[0], cycles[-1])
        edges[node] = crossings(t[settled], v[settled], level)
        if len(edges[node]) < 8:
            raise BenchError(f"{node} has {len(edges[node])} rising edges after {SETTLE_NS:.0f} ns")
    reference = edges[NODES[0]]
    period = (reference[-1] - reference[0]) / (len(reference) - 1)
    spacing = {}
    for index, node in enumerate(NODES):
        following = NODES[(index + 1) % len(NODES)]
        later = np.searchsorted(edges[following], edges[node][:-1])
        inside = later < len(edges[following])
        delay = edges[following][later[inside]] - edges[node][:-1][inside]
        spacing[(node, following)] = float(np.mean(delay) / period * 360.0)
    return spacing


def cycle_frequencies(edges, start):
    """Frequency of each output cycle that starts after start, and the cycle's middle time."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= start]
    if len(edges) < 8:
        raise BenchError(f"only {len(edges)} output edges after {start * 1e9:.1f} ns")
    return 1.0 / np.diff(edges), (edges[1:] + edges[:-1]) / 2.0


def beat_pp(frequency, middle):
    """Peak-to-peak spread of the cycle frequencies about a quadratic trend, in % of their mean. The trend
    holds the ring's own slow settling, so what is left is the cycle-to-cycle pull."""
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < 8:
        raise BenchError(f"only {len(frequency)} cycles to judge")
    scale = (middle - middle[0]) / (middle[-1] - middle[0])
    trend = np.polyval(np.polyfit(scale, frequency, 2), scale)
    return float(np.ptp(frequency - trend) / np.mean(frequency) * 100.0)


def held_figures(stopped, running, start):
    """The held ring with the clock stopped and with it running: the mean shift in % and each run's beat."""
    still, still_middle = cycle_frequencies(stopped, start)
    pulled, pulled_middle = cycle_frequencies(running, start)
    return {
        "f0_stopped": float(np.mean(still)),
        "f0_running": float(np.mean(pulled)),
        "shift": float((np.mean(pulled) / np.mean(still) - 1.0) * 100.0),
        "beat_stopped": beat_pp(still, still_middle),
        "beat_running": beat_pp(pulled, pulled_middle),
    }


def gate_levels(raw, start):
    """Highest and lowest injection gate voltage and the largest gate difference after start."""
    t = raw.time
    after = t >= start
    if np.count_nonzero(after) < 2:
        raise BenchError(f"no samples after {start * 1e9:.1f} ns")
    first, second = (raw.find(gate)[after] for gate in GATES)
    return {"high": float(max(first.max(), second.max())), "low": float(min(first.min(), second.min())),
            "difference_pp": float(np.ptp(first - second))}


def lock_state(raw, vdd):
    """Locked when the output phase moves less than STEADY_DEG over the last WINDOW output cycles."""
    t = raw.time
    inputs = differential_edges(t, raw.find("ckin_p"), raw.find("ckin_n"))
    outputs, phase = output_phase(output_edges(raw), inputs)
    if len(phase) < WINDOW + 1:
        raise BenchError(f"only {len(phase)} output edges in a lock run")
    last = phase[-(WINDOW + 1):]
    steady = float(last.max() - last.min())
    power = time_average(t, -raw["i(vring)"], outputs[-(WINDOW + 1)], outputs[-1]) * vdd
    return steady < STEADY_DEG, float(np.mean(last) % 180.0), power, outputs[-(WINDOW + 1)]


def lock_run(setup, name, band, dac, fin):
    tstop = 5e-9 + LOCK_CYCLES * 2.0 / fin
    raw = simulate(setup, name, band, dac, fin, tstop, 1.0 / (50.0 * fin))
    locked, phase, power, start = lock_state(raw, setup[3])
    return locked, phase, power, gate_levels(raw, start)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    setup = environment()
    vdd = setup[3]
    jobs = setup[4]
    os.makedirs(setup[2], exist_ok=True)
    print("schematic = 1")

    # free-running table, no forwarded clock: every band at DAC 32, DAC 0 and 63 at three bands, the gain codes
    cases = [(band, 32) for band in BANDS] + [(band, dac) for band in REPORT_BANDS for dac in DACS if dac != 32]
    cases += [(8, code) for code in GAIN_CODES]

    def free(case):
        band, dac = case
        raw = simulate(setup, f"b{band}_d{dac}", band, dac, 0.0, FREE_RUN_NS * 1e-9, 10e-12)
        figures = free_running(raw, vdd)
        if case == (8, 32):
            figures["spacing"] = node_spacing(raw)
        if case in HEADROOM_CODES:
            figures["headroom"] = source_headroom(raw, dac, SETTLE_NS * 1e-9)
        return case, figures

    with ThreadPoolExecutor(jobs) as pool:
        table = dict(pool.map(free, cases))
    bands = {band: table[(band, 32)]["f0"] for band in BANDS}
    for band in BANDS:
        for dac in DACS:
            if (band, dac) in table:
                print(f"f0_b{band}_d{dac}_mhz = {table[(band, dac)]['f0'] / 1e6:.2f}")
    steps, ratio = band_steps(bands)
    for band, step in zip(BANDS, steps):
        print(f"step_b{band}_pct = {step:.3f}")
    print(f"step_max_pct = {max(steps):.3f}")
    print(f"step_min_pct = {min(steps):.3f}")
    print(f"band_ratio_d32 = {ratio:.4f}")
    for band in REPORT_BANDS:
        reach = dac_reach(*(table[(band, dac)]["f0"] for dac in DACS))
        print(f"reach_down_b{band}_pct = {reach['down']:.3f}")
        print(f"reach_up_b{band}_pct = {reach['up']:.3f}")
        print(f"lsb_down_b{band}_pct = {reach['lsb_down']:.4f}")
        print(f"lsb_up_b{band}_pct = {reach['lsb_up']:.4f}")
    centre = table[(8, 32)]
    low_code, high_code = GAIN_CODES
    gain = ((table[(8, high_code)]["f0"] - table[(8, low_code)]["f0"])
            / (high_code - low_code) / centre["f0"] * 100.0)
    print(f"dac_gain_b8_pct = {gain:.4f}")
    for case in HEADROOM_CODES:
        node, level = lowest(table[case]["headroom"])
        print(f"headroom_b{case[0]}_d{case[1]}_v = {level:.3f}")
        print(f"headroom_b{case[0]}_d{case[1]}_node = {node}")
        for name in (*TAILS, INJECTION_SOURCE):
            print(f"headroom_b{case[0]}_d{case[1]}_{name}_v = {table[case]['headroom'][name]:.3f}")
    print(f"swing_b8_d32_v = {centre['high'] - centre['low']:.3f}")
    print(f"high_b8_d32_v = {centre['high']:.3f}")
    print(f"low_b8_d32_v = {centre['low']:.3f}")
    print(f"mean_b8_d32_v = {centre['mean']:.3f}")
    print(f"quad_b8_d32_deg = {centre['quad']:.2f}")
    print(f"free_power_b8_d32_mw = {centre['power'] * 1e3:.3f}")
    for (node, following), degrees in centre["spacing"].items():
        print(f"spacing_{node}_{following}_deg = {degrees:.2f}")
    worst = max(abs(degrees - 90.0) for degrees in centre["spacing"].values())
    print(f"spacing_error_deg = {worst:.2f}")

    power_band = nearest_band(POWER_FIN / 2.0, bands)

    # locking range at band 8, dac 32, by bisection on each edge; the power run locks at 1.4 GHz; the held
    # ring runs with the clock stopped and with it running, inj_en low
    fin_centre = 2.0 * centre["f0"]
    first = [("centre", fin_centre), ("below", fin_centre * (1 - BRACKET)),
             ("above", fin_centre * (1 + BRACKET)), ("power", POWER_FIN), ("held_stopped", 0.0),
             ("held_running", HELD_FIN), ("held_sampled", HELD_FIN)]

    def start(item):
        name, fin = item
        if name.startswith("held"):
            # the track-and-hold stays on unless named, so the ring's own held injection is judged alone
            raw = simulate(setup, f"lock_{name}", power_band, 32, fin, HELD_NS * 1e-9, 1.0 / (50.0 * HELD_FIN),
                           enable=False, sampled=name == "held_sampled")
            return name, (output_edges(raw), gate_levels(raw, HELD_FROM_NS * 1e-9))
        band = power_band if name == "power" else 8
        return name, lock_run(setup, f"lock_{name}", band, 32, fin)

    with ThreadPoolExecutor(jobs) as pool:
        states = dict(pool.map(start, first))
    if not states["centre"][0]:
        raise BenchError(f"no lock at twice f0 ({fin_centre / 1e6:.1f} MHz)")
    for side in ("below", "above"):
        if states[side][0]:
            print(f"warning: still locked {BRACKET * 100:.0f} % {side} the centre", file=sys.stderr)
    brackets = {"below": [fin_centre * (1 - BRACKET), fin_centre],
                "above": [fin_centre, fin_centre * (1 + BRACKET)]}
    for step_index in range(BISECTIONS):
        trials = [(side, sum(brackets[side]) / 2.0) for side in ("below", "above")]

        def probe(item):
            side, fin = item
            return side, fin, lock_run(setup, f"edge_{side}_{step_index}", 8, 32, fin)[0]

        with ThreadPoolExecutor(min(jobs, 2)) as pool:
            for side, fin, locked in pool.map(probe, trials):
                inner = 1 if side == "below" else 0
                if locked:
                    brackets[side][inner] = fin
                else:
                    brackets[side][1 - inner] = fin
    fin_low = brackets["below"][1]
    fin_high = brackets["above"][0]
    lock_range_mhz = (fin_high - fin_low) / 2.0 / 1e6
    print(f"lock_fin_low_mhz = {fin_low / 1e6:.2f}")
    print(f"lock_fin_high_mhz = {fin_high / 1e6:.2f}")
    print(f"lock_range_b8_d32_mhz = {lock_range_mhz:.2f}")
    print(f"lock_range_b8_d32_pct = {(fin_high - fin_low) / 4.0 / centre['f0'] * 100.0:.3f}")
    print(f"lock_centre_offset_pct = {((fin_high + fin_low) / 4.0 / centre['f0'] - 1) * 100.0:.3f}")
    print(f"lock_phase_b8_d32_deg = {states['centre'][1]:.2f}")

    locked, _, power, gates = states["power"]
    print(f"ring_power_band = {power_band}")
    print(f"ring_power_locked = {int(locked)}")
    print(f"ring_power_mw = {power * 1e3:.3f}")
    print(f"inj_gate_max_v = {gates['high']:.3f}")
    print(f"inj_gate_min_v = {gates['low']:.3f}")
    print(f"inj_gate_diff_pp_v = {gates['difference_pp']:.3f}")

    stopped, _ = states["held_stopped"]
    running, held_gates = states["held_running"]
    held = held_figures(stopped, running, HELD_FROM_NS * 1e-9)
    print(f"held_band = {power_band}")
    print(f"held_f0_stopped_mhz = {held['f0_stopped'] / 1e6:.3f}")
    print(f"held_f0_running_mhz = {held['f0_running'] / 1e6:.3f}")
    print(f"held_shift_pct = {held['shift']:.4f}")
    print(f"held_beat_stopped_pct = {held['beat_stopped']:.4f}")
    print(f"held_beat_running_pct = {held['beat_running']:.4f}")
    print(f"held_gate_diff_pp_mv = {held_gates['difference_pp'] * 1e3:.2f}")
    print(f"held_gate_max_v = {held_gates['high']:.3f}")
    sampled = held_figures(stopped, states["held_sampled"][0], HELD_FROM_NS * 1e-9)
    print(f"held_sampled_shift_pct = {sampled['shift']:.4f}")
    print(f"held_sampled_beat_pct = {sampled['beat_running']:.4f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    run_bench(main, "ring bench", (BenchError, MeasureError, OSError, ValueError))
