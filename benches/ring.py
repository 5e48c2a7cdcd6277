#!/usr/bin/env python3
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossings, differential_edges, output_phase, read_raw, run_bench  # noqa: E402

BANDS = (0, 8, 15)
DACS = (0, 32, 63)
GAIN_CODES = (28, 36)
FREE_RUN_NS = 60.0
SETTLE_NS = 20.0
LOCK_CYCLES = 120
WINDOW = 30
STEADY_DEG = 10.0
BRACKET = 0.25
BISECTIONS = 6
POWER_FIN = 1.4e9
NODES = ("o1p", "o2p", "o1n", "o2n")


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
    jobs = int(os.environ.get("RING_JOBS", "4"))
    return header, netlist, workdir, vdd, max(1, min(jobs, 4))


def header_vdd(header):
    with open(header) as stream:
        for line in stream:
            words = line.lower().replace("=", " = ").split()
            if words[:1] == [".param"] and "vdd" in words:
                return float(words[words.index("vdd") + 2])
    raise BenchError(f"no vdd in {header}")


def bits(code, width):
    return [(code >> bit) & 1 for bit in reversed(range(width))]


def deck(header, netlist, band, dac, fin, tstop, tmax):
    band_bits = bits(band, 4)
    dac_bits = bits(dac, 6)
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
        "xring inj_p inj_n vring band3 band2 band1 band0 dac5 dac4 dac3 dac2 dac1 dac0 vbn "
        "o1p o1n o2p o2n vring 0 ring_core",
        "",
        "* phase buffer input and wire on every output; sclk's wire is in rx",
        ".subckt ring_load in vdd vss",
        "xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "cw in vss 10f",
        ".ends ring_load",
        "xl1p o1p vdd 0 ring_load",
        "xl1n o1n vdd 0 ring_load",
        "xl2p o2p vdd 0 ring_load",
        "xl2n o2n vdd 0 ring_load",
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
        "write ring.raw v(o1p) v(o1n) v(o2p) v(o2n) v(ckin_p) v(ckin_n) i(vring)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate(setup, name, band, dac, fin, tstop, tmax):
    header, netlist, workdir, _, _ = setup
    folder = os.path.join(workdir, f"ring_{name}")
    os.makedirs(folder, exist_ok=True)
    raw = os.path.join(folder, "ring.raw")
    if os.path.exists(raw):
        os.remove(raw)
    with open(os.path.join(folder, "deck.sp"), "w") as stream:
        stream.write(deck(header, netlist, band, dac, fin, tstop, tmax))
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0 or not os.path.exists(raw):
        raise BenchError(f"ngspice failed in {folder}")
    return read_raw(raw)


def nearest_band(target, f_band0, f_band15):
    """Band whose f0 lies nearest target, from bands 0 and 15 at one DAC code.

    The band code switches equal steps of capacitance at one tail current, so the period, 1/f0, is close to
    linear in the band.
    """
    if not 0 < f_band0 < f_band15:
        raise BenchError(f"band 15 at {f_band15 / 1e6:.1f} MHz is not above band 0 at {f_band0 / 1e6:.1f} MHz")
    share = (1.0 / target - 1.0 / f_band15) / (1.0 / f_band0 - 1.0 / f_band15)
    return min(15, max(0, round(15.0 * (1.0 - share))))


def time_average(t, v, start, stop):
    """Mean of v over start to stop, weighted by time, since the simulator's steps are not even."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2 or stop <= start:
        raise BenchError(f"no samples from {start:.4g} to {stop:.4g} s")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def output_edges(raw):
    return differential_edges(raw.time, raw.find("o1p"), raw.find("o1n"))


def free_running(raw, vdd):
    t = raw.time
    edges = output_edges(raw)
    edges = edges[edges > SETTLE_NS * 1e-9]
    if len(edges) < 8:
        raise BenchError(f"ring does not oscillate ({len(edges)} edges after {SETTLE_NS:.0f} ns)")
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


def node_spacing(raw):
    """Mean delay in degrees from each ring node's rising crossing of its own mean to the next node's.

    The mean is taken over whole cycles of the o1p, o1n pair after the settling time.
    """
    t = raw.time
    cycles = output_edges(raw)
    cycles = cycles[cycles > SETTLE_NS * 1e-9]
    if len(cycles) < 8:
        raise BenchError(f"ring does not oscillate ({len(cycles)} edges after {SETTLE_NS:.0f} ns)")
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
    return steady < STEADY_DEG, float(np.mean(last) % 180.0), power


def lock_run(setup, name, band, dac, fin):
    tstop = 5e-9 + LOCK_CYCLES * 2.0 / fin
    raw = simulate(setup, name, band, dac, fin, tstop, 1.0 / (50.0 * fin))
    return lock_state(raw, setup[3])


def main():
    setup = environment()
    vdd = setup[3]
    jobs = setup[4]
    os.makedirs(setup[2], exist_ok=True)

    # free-running table, no forwarded clock
    cases = [(band, dac) for band in BANDS for dac in DACS] + [(8, code) for code in GAIN_CODES]

    def free(case):
        band, dac = case
        raw = simulate(setup, f"b{band}_d{dac}", band, dac, 0.0, FREE_RUN_NS * 1e-9, 10e-12)
        figures = free_running(raw, vdd)
        if case == (8, 32):
            figures["spacing"] = node_spacing(raw)
        return case, figures

    with ThreadPoolExecutor(jobs) as pool:
        table = dict(pool.map(free, cases))
    for band in BANDS:
        for dac in DACS:
            print(f"f0_b{band}_d{dac}_mhz = {table[(band, dac)]['f0'] / 1e6:.2f}")
    centre = table[(8, 32)]
    low_code, high_code = GAIN_CODES
    gain = ((table[(8, high_code)]["f0"] - table[(8, low_code)]["f0"])
            / (high_code - low_code) / centre["f0"] * 100.0)
    print(f"dac_gain_b8_pct = {gain:.4f}")
    print(f"band_ratio_d32 = {table[(15, 32)]['f0'] / table[(0, 32)]['f0']:.4f}")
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

    power_band = nearest_band(POWER_FIN / 2.0, table[(0, 32)]["f0"], table[(15, 32)]["f0"])

    # locking range at band 8, dac 32, by bisection on each edge
    fin_centre = 2.0 * centre["f0"]
    first = [("centre", fin_centre), ("below", fin_centre * (1 - BRACKET)),
             ("above", fin_centre * (1 + BRACKET)), ("power", POWER_FIN)]

    def start(item):
        name, fin = item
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

    locked, _, power = states["power"]
    print(f"ring_power_band = {power_band}")
    print(f"ring_power_locked = {int(locked)}")
    print(f"ring_power_mw = {power * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    run_bench(main, "ring bench", (BenchError, MeasureError, OSError, ValueError))
