#!/usr/bin/env python3
"""Start-up of the ring core from rest at every band and at DAC 0, 32 and 63, at the corner's temperature and at
-40 and 125 C (make ring-startup)."""
import math
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import endbands  # noqa: E402
from spicedeck import (BenchError, analog_top, cpu_seconds, env, header_at, netlist_kind, ngspice,  # noqa: E402
                       phase_loads, run_bench, sampler_clock_load, subckt_lines)
from waveform import MeasureError, differential_edges, read_raw  # noqa: E402

DACS = (0, 32, 63)
TEMPS = {"cold": -40.0, "hot": 125.0}
RUN_NS = 25.0
KICK_AT = 1e-9
# the step is set for a ring 1.2 times faster than 900 MHz at band 8 and 5.5 % a band, above the extracted
# ring at ff_cold, -40 C and DAC 63 (about 560 MHz at band 0 and 1260 MHz at band 15); each run is checked
# afterwards for 50 steps a cycle
GUESS_F0 = 900e6
GUESS_STEP = 1.055
GUESS_MARGIN = 1.2
# over the last cycles the period must hold within this of its mean, and the differential swing reach this
# fraction of vdd (the free runs swing 0.59 to 0.7 of vdd)
STEADY_PCT = 0.5
SWING = 0.4


def step_for(band):
    return 1.0 / (endbands.STEPS_PER_CYCLE * GUESS_MARGIN * GUESS_F0 * GUESS_STEP ** (band - 8))


def deck(header, cells, loads_text, vdd, wire):
    """Every band at DAC 0, 32 and 63 in turn, each tran from the operating point with no .ic and the same
    kick on o1p as the end-band bench's start-up run."""
    lines = endbands.preamble(header, cells, loads_text, wire)
    lines[3] = "\n".join(line for line in lines[3].splitlines() if not line.startswith(".ic"))
    kick_end = KICK_AT + endbands.START_KICK_S
    lines += [f"ikick 0 o1p pwl(0 0 {KICK_AT:.4e} 0 {KICK_AT + endbands.START_KICK_S / 2:.4e} "
              f"{endbands.START_KICK_A:g} {kick_end:.4e} 0)",
              ".control", "set num_threads=1", "set filetype=binary", "option klu reltol=2e-3"]
    lines += endbands.load_lines(wire, False)
    for band in endbands.BANDS:
        for dac in DACS:
            step = step_for(band)
            lines += endbands.code_lines(band, dac, vdd)
            lines += [f"tran {step:.4e} {RUN_NS:g}n 0 {step:.4e}",
                      f"write b{band}_d{dac}.raw v(o1p) v(o1n) v(o2p) v(o2n)"]
    return "\n".join(lines + [".endc", ".end", ""])


def steady(t, positive, negative, cycles=endbands.START_CYCLES):
    """Largest departure of the last cycles' periods from their mean, in percent."""
    edges = differential_edges(t, positive, negative)
    if len(edges) < cycles + 1:
        return math.nan
    periods = np.diff(edges[-(cycles + 1):])
    return float(np.max(np.abs(periods / periods.mean() - 1.0)) * 100.0)


def verdict(frequency, swing, lag, spread, vdd, limit=STEADY_PCT, least=SWING):
    """1 when the ring runs steadily, swings at least least times vdd and has stage 2 a quarter period behind
    stage 1."""
    return endbands.start_verdict(frequency, swing, lag, frequency, least * vdd / endbands.START_SWING) \
        if spread <= limit else 0


def main():
    started = time.process_time()
    header = Path(env("SIGNOFF_HEADER")).read_text()
    cells = Path(env("SIGNOFF_NETLIST")).read_text()
    work = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    own = float(env("SIGNOFF_TEMP"))

    ports, body = subckt_lines(cells, "ring_core")
    endbands.check_ring_ports(ports)
    wire = endbands.wire_capacitors(body)
    loads_text = (endbands.phase_buffers(subckt_lines(cells, "phase_buf")[0]) + sampler_clock_load()
                  + phase_loads() + endbands.top_wire(analog_top()))

    temps = {"own": own} | {label: temp for label, temp in TEMPS.items() if temp != own}
    failed = 0
    for label, temp in temps.items():
        folder = work / label
        before = cpu_seconds()
        ngspice(deck(header_at(header, temp), cells, loads_text, vdd, wire), folder, "deck")
        good = 0
        for band in endbands.BANDS:
            for dac in DACS:
                raw = read_raw(folder / f"b{band}_d{dac}.raw")
                nodes = [raw.find(node) for node in ("o1p", "o1n", "o2p", "o2n")]
                frequency, swing, lag = endbands.start_figures(raw.time, *nodes)
                spread = steady(raw.time, nodes[0], nodes[1])
                step = endbands.coarsest_step(raw.time, raw.time[-1] / 2)
                if frequency * step * endbands.STEPS_PER_CYCLE > 1.0 + 1e-9:
                    raise BenchError(f"{label} b{band}_d{dac}: {1 / (frequency * step):.1f} steps a cycle")
                ok = verdict(frequency, swing, lag, spread, vdd)
                good += ok
                print(f"start_b{band}_d{dac}_{label}: f {frequency / 1e6:.2f} MHz, swing {swing:.3f} V, lag "
                      f"{lag:.1f} deg, period spread {spread:.3f} %, ok {ok}", file=sys.stderr)
                print(f"start_f_b{band}_d{dac}_{label}_mhz = {frequency / 1e6:.2f}")
        failed += len(endbands.BANDS) * len(DACS) - good
        print(f"start_ok_runs_{label} = {good}")
        print(f"start_temp_{label}_c = {temp:g}")
        print(f"cpu_{label}_s = {cpu_seconds() - before:.0f}")
    print(f"start_failed_runs = {failed}")
    print(f"{netlist_kind(cells, 'ring_core')} = 1")
    print(f"cpu_s = {time.process_time() - started + cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    run_bench(main, "ring start-up bench", (BenchError, MeasureError, OSError, ValueError))
