#!/usr/bin/env python3
"""Writes the datasheet plots from the tt runs of `make ring` (or the model or end-band bench) and `make loop` (or `make
signoff`) in build/signoff, or from the closed-loop raw file given as the first argument, with the run's name as
the second. Each title names the run it comes from."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from waveform import crossings, decode_bus, differential_edges, first_high, output_phase, read_raw  # noqa: E402

OUT = Path(__file__).resolve().parent
BUILD = ROOT / "build/signoff"
RING_LOGS = "*.sim.ring/spec/ring/tt/command.log"
MODEL_LOGS = "*/spec/model/tt/command.log"
ENDBAND_LOGS = "*/spec/endbands/tt/command.log"
LOOP_RUNS = ("*.sim.loop/spec/loop/tt*/loop/run.raw", "*/spec/loop/tt*/loop/run.raw")
STAMP = {"Software": "doc/plots/make_plots.py", "Description": "generated from the tt runs of the ring and loop benches"}


def figures(path):
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", path.read_text()))
    if not values:
        raise SystemExit(f"no figures in {path}")
    return values


def tuning():
    # make ring writes under build/signoff; a run given its own --out folder writes under build. The end-band
    # bench gives bands 0 and 15 alone at every code, the ring and model benches band 8 too.
    found = list(BUILD.glob(RING_LOGS)) + list((ROOT / "build").glob("*/spec/ring/tt/command.log"))
    found += list(BUILD.glob(MODEL_LOGS)) + list(BUILD.glob(ENDBAND_LOGS))
    logs = sorted(found, key=lambda path: path.stat().st_mtime, reverse=True)
    codes = [0, 32, 63]
    for log in logs:
        values = figures(log)
        suffix = "_own" if "/endbands/" in str(log) else ""
        bands = [band for band in (0, 8, 15)
                 if all(f"f0_b{band}_d{code}{suffix}_mhz" in values for code in codes)]
        if 0 in bands and 15 in bands:
            break
    else:
        raise SystemExit(f"no ring, model or end-band run at tt under {BUILD} gives f0 at bands 0 and 15")
    source = {"model": "model bench block runs", "endbands": "end-band bench"}.get(log.parts[-3], "make ring")
    fig, axes = plt.subplots(figsize=(4.5, 3.2), dpi=110)
    for band in bands:
        axes.plot(codes, [float(values[f"f0_b{band}_d{code}{suffix}_mhz"]) for code in codes], "o-",
                  label=f"band {band}")
    axes.axhspan(500, 700, color="0.9", label="output range")
    axes.set_xlabel("DAC code")
    axes.set_ylabel("f0 (MHz)")
    axes.set_title(f"ring f0, schematic, tt, {source}", fontsize=9)
    axes.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / "tuning_tt.png", metadata=STAMP)


def lock_transient(path=None, label=None):
    runs = [Path(path)] if path else [run for pattern in LOOP_RUNS for run in sorted(BUILD.glob(pattern))]
    if not runs:
        raise SystemExit(f"no loop run at tt under {BUILD}")
    run_name = label or (runs[0].name if path else "make loop")
    raw = read_raw(runs[0])
    t, vdd = raw.time, float(np.max(raw.find("ph0")))
    inputs = differential_edges(t, raw.find("ckin_p"), raw.find("ckin_n"))
    times, phase = output_phase(crossings(t, raw.find("ph0"), vdd / 2), inputs)
    dac = decode_bus(t, [raw.find(f"dac{bit}") for bit in range(5, -1, -1)], times, vdd)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4), dpi=110, sharex=True)
    top.plot(times * 1e6, phase, lw=0.8)
    top.set_ylabel("ph0 after input (deg)")
    top.set_title(f"closed loop, schematic, tt, 1.4 GHz, {t[-1] * 1e6:.2f} us, {run_name}", fontsize=9)
    bottom.step(times * 1e6, dac, where="post", label="DAC code")
    lock = np.interp(times, t, raw.find("lock")) > vdd / 2
    bottom.fill_between(times * 1e6, dac.min() - 1, dac.max() + 1, where=lock, color="0.85", label="lock flag")
    entry = first_high(t, raw.find("done"), vdd)
    if entry is not None:
        for axes in (top, bottom):
            axes.axvline(entry * 1e6, color="0.5", lw=0.6, ls="--")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("DAC code")
    bottom.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(OUT / "lock_tt.png", metadata=STAMP)


if __name__ == "__main__":
    tuning()
    # a raw file of a loop run may be given, with a name for the run in the title
    lock_transient(sys.argv[1] if len(sys.argv) > 1 else None, sys.argv[2] if len(sys.argv) > 2 else None)
