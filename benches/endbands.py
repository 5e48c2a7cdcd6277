#!/usr/bin/env python3
"""End bands and f0 drift: the ring free-running at bands 0, 8 and 15, DAC 32, with its top-level loads and no
forwarded clock, at the corner's own temperature and at -40 and 125 C, at the corner's process and supply.

It prints f0 at every band and temperature, the slowest band 15 and fastest band 0 of the three temperatures
(rows endband_high and endband_low, design review case 22), and the change of f0 from -40 to 125 C at each
band with the largest of them (row ring_drift, case 21).
"""
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loop import BenchError, cpu_seconds, env, header_at, ngspice  # noqa: E402
from measure import MeasureError, differential_edges, read_raw, run_bench  # noqa: E402

BANDS = (0, 8, 15)
DAC = 32
COLD, HOT = -40.0, 125.0
# run lengths that leave at least six whole cycles after the settling time at the slowest corner and
# temperature (band 0 about 260 MHz, band 8 about 400 MHz, band 15 about 700 MHz at ss)
STOP_NS = {0: 40.0, 8: 32.0, 15: 26.0}
SETTLE_NS = 12.0
MIN_EDGES = 6

TOP = """
vsup vdd 0 {vdd}
xbias vdd 0 vbn vbp vdd bias

* receiver with its pads at rest behind 50 ohm
rsp ckin_p 0 50
rsn ckin_n 0 50
xrx ckin_p ckin_n inj_p inj_n sclk vbn vdd 0 rx

* codes: the band is set by alter, DAC 32
vb3 band3 0 0
vb2 band2 0 0
vb1 band1 0 0
vb0 band0 0 0
vd5 dac5 0 {vdd}
vd4 dac4 0 0
vd3 dac3 0 0
vd2 dac2 0 0
vd1 dac1 0 0
vd0 dac0 0 0
xring inj_p inj_n vdd band3 band2 band1 band0 dac5 dac4 dac3 dac2 dac1 dac0 vbn o1p o1n o2p o2n vdd 0 ring_core

* the ring's loads at the top level: four phase buffers, a track-and-hold input and 6 fF of wire on
* every node. The sampler's track-and-hold is stood in for by a cmos switch held on into 4.5 fF,
* its heavier state.
.subckt hold in vdd vss
xn in vdd h vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xp in vss h vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xc h vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
.ends hold
xb0 o1p ph0 vdd 0 0 0 vdd 0 0 0 vdd 0 phase_buf
xb1 o2p ph90 vdd 0 0 0 vdd 0 0 0 vdd 0 phase_buf
xb2 o1n ph180 vdd 0 0 0 vdd 0 0 0 vdd 0 phase_buf
xb3 o2n ph270 vdd 0 0 0 vdd 0 0 0 vdd 0 phase_buf
xh1p o1p vdd 0 hold
xh1n o1n vdd 0 hold
xh2p o2p vdd 0 hold
xh2n o2n vdd 0 hold
cw1p o1p 0 6f
cw1n o1n 0 6f
cw2p o2p 0 6f
cw2n o2n 0 6f

* each phase drives a strongarm clock and 20 fF of wire
xs0 ph0 vdd 0 vdd 0 0 0 q0 qb0 vdd 0 strongarm
xs1 ph90 vdd 0 vdd 0 0 0 q1 qb1 vdd 0 strongarm
xs2 ph180 vdd 0 vdd 0 0 0 q2 qb2 vdd 0 strongarm
xs3 ph270 vdd 0 vdd 0 0 0 q3 qb3 vdd 0 strongarm
cwph0 ph0 0 20f
cwph90 ph90 0 20f
cwph180 ph180 0 20f
cwph270 ph270 0 20f

* the netlist is symmetric, so a small differential kick on stage 1 starts the ring
.ic v(o1p)={0.55*vdd} v(o1n)={0.45*vdd} v(o2p)={0.5*vdd} v(o2n)={0.5*vdd}
"""


def deck(header, cells, vdd):
    lines = ["end bands and f0 drift, free-running ring", header, cells, TOP, ".options method=trap",
             ".control", "set num_threads=1", "set filetype=binary"]
    for band in BANDS:
        for bit in range(4):
            lines.append(f"alter vb{bit} dc={vdd * ((band >> bit) & 1):g}")
        lines += [f"tran 14p {STOP_NS[band]:g}n 0 14p", f"write band{band}.raw v(o1p) v(o1n)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def free_f0(t, positive, negative, settle=SETTLE_NS * 1e-9, least=MIN_EDGES):
    """Frequency from the rising differential crossings after settle: whole cycles over their span."""
    edges = differential_edges(t, positive, negative)
    edges = edges[edges > settle]
    if len(edges) < least:
        raise MeasureError(f"{len(edges)} rising edges after {settle * 1e9:.1f} ns, {least} needed")
    return (len(edges) - 1) / (edges[-1] - edges[0])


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


def run_temperature(label, temp, header_text, cells, vdd, work):
    folder = work / label
    folder.mkdir(parents=True, exist_ok=True)
    for band in BANDS:
        stale = folder / f"band{band}.raw"
        if stale.exists():
            stale.unlink()
    ngspice(deck(header_at(header_text, temp), cells, vdd), folder, "deck")
    f0 = {}
    for band in BANDS:
        raw = read_raw(folder / f"band{band}.raw")
        f0[band] = free_f0(raw.time, raw.find("o1p"), raw.find("o1n"))
    return label, f0


def main():
    started = time.process_time()
    header_text = Path(env("SIGNOFF_HEADER")).read_text()
    cells = Path(env("SIGNOFF_NETLIST")).read_text()
    work = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    own = float(env("SIGNOFF_TEMP"))
    temps = {"own": own, "cold": COLD, "hot": HOT}
    # a corner already at -40 or 125 C runs that temperature once
    runs = {label: temp for label, temp in temps.items() if label == "own" or temp != own}
    with ThreadPoolExecutor(len(runs)) as pool:
        found = dict(pool.map(lambda item: run_temperature(item[0], item[1], header_text, cells, vdd, work),
                              runs.items()))
    for label in temps:
        if label not in found:
            found[label] = found["own"]
    for label, temp in temps.items():
        for band in BANDS:
            print(f"f0_b{band}_d{DAC}_{label}_mhz = {found[label][band] / 1e6:.2f}")
    # the end-band rows hold at all three temperatures
    print(f"f0_b15_d{DAC}_mhz = {min(found[label][15] for label in temps) / 1e6:.2f}")
    print(f"f0_b0_d{DAC}_mhz = {max(found[label][0] for label in temps) / 1e6:.2f}")
    drifts = {band: drift_pct(found["cold"][band], found["hot"][band]) for band in BANDS}
    for band in BANDS:
        print(f"drift_b{band}_pct = {drifts[band]:.2f}")
    band, worst = worst_drift(drifts)
    print(f"drift_band = {band}")
    print(f"drift_max_pct = {abs(worst):.2f}")
    print(f"cpu_s = {time.process_time() - started + cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    run_bench(main, "endbands bench", (BenchError, MeasureError, OSError, ValueError))
