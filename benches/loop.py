#!/usr/bin/env python3
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, differential_edges, output_phase, read_raw, wrap  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COSIM = ROOT / "build/cosim/beiquad_cosim.so"

RUN_NS = 2200.0
STEP_PS = 14.0
PRESET_OFFSET = 4
PHASE_ERROR_DEG = 30.0
SEARCH_NS = 45.0
PHASE_RUN_NS = 200.0
BAND_STEP = 0.066

PHASES = ("ph0", "ph90", "ph180", "ph270")
TRIM_BITS = [f"{name}{phase}_{bit}" for phase in range(4) for name in ("tu", "td") for bit in range(3, -1, -1)]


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

def preamble(title):
    header = Path(env("SIGNOFF_HEADER")).read_text()
    cells = Path(env("SIGNOFF_NETLIST")).read_text()
    top = (ROOT / "spice/beiquad_analog.sp").read_text()
    return "\n".join([title, header, cells, top, ".param vdd_run={vdd}", ""])


def forwarded_clock(fin, delay, running=True):
    period = 1.0 / fin
    if not running:
        return ("vsp srcp 0 0\nvsn srcn 0 0\n"
                "rsp srcp ckin_p 50\nrsn srcn ckin_n 50\n")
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


def analog_instance():
    ports = (["ckin_p", "ckin_n"] + [f"band{b}" for b in range(3, -1, -1)] + [f"dac{b}" for b in range(5, -1, -1)]
             + TRIM_BITS + [f"off{b}" for b in range(3, -1, -1)] + [f"det_sel{b}" for b in range(2, -1, -1)]
             + ["det_swap"] + list(PHASES) + ["clk", "ck_ref8", "samp_q", "det_q", "vdd", "0"])
    return "xana " + " ".join(ports) + " beiquad_analog\n"


def static_codes(band, dac):
    # bench levels for the code inputs of an open-loop run
    levels = {f"band{b}": v for b, v in zip(range(3, -1, -1), bits(band, 4))}
    levels |= {f"dac{b}": v for b, v in zip(range(5, -1, -1), bits(dac, 6))}
    levels |= {name: v for name, v in zip(TRIM_BITS, bits(8, 4) * 8)}
    levels |= {f"off{b}": v for b, v in zip(range(3, -1, -1), bits(8, 4))}
    levels |= {f"det_sel{b}": 0 for b in range(3)} | {"det_swap": 0}
    return "".join(f"vc_{name} {name} 0 {'{vdd}' if level else '0'}\n" for name, level in levels.items())


def ring_ic(vdd):
    # ring at output phase zero: o1 crossing upward, o2p at its low, o2n at its high
    low, high, mid = 0.15 * vdd, 0.85 * vdd, 0.5 * vdd
    return f".ic v(xana.o1p)={mid:.3f} v(xana.o1n)={mid:.3f} v(xana.o2p)={low:.3f} v(xana.o2n)={high:.3f}\n"


def control(tstop_ns, vectors, raw="run.raw"):
    # KLU and a looser reltol cut the run time by a quarter, and the 14 ps step limit keeps 50 steps a
    # cycle of the forwarded clock. Device bypass would save more, but it settled the bias at another
    # operating point at ss_hot, ff_cold and with some loads at tt. The bias from a plain operating point is
    # printed first, and run() checks that the transient starts from it.
    vectors = [*vectors, "v(xana.vbn)"]
    return (".control\nset filetype=binary\n"
            "option klu reltol=2e-3 vntol=1e-4 abstol=1e-10\n"
            "op\nprint v(xana.vbn)\n"
            f"save {' '.join(vectors)}\n"
            f"tran {STEP_PS}p {tstop_ns}n 0 {STEP_PS}p\n"
            f"write {raw} {' '.join(vectors)}\n"
            ".endc\n.end\n")


def run(deck_text, folder, name):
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
    raw = read_raw(folder / "run.raw")
    plain = re.search(r"(?m)^v\(xana\.vbn\) = (\S+)", text)
    if not plain:
        raise BenchError(f"no operating point of vbn in {log}")
    start = float(raw.find("xana.vbn")[0])
    if abs(start - float(plain.group(1))) > 2e-3:
        raise BenchError(f"{deck}: vbn starts at {start:.4f} V against {float(plain.group(1)):.4f} V")
    return raw


# open-loop runs at this corner

def free_running_mhz(band, dac, vdd, folder):
    deck = (preamble(f"beiquad free-running ring, band {band} dac {dac}") + sampler_clock_load()
            + "vdd vdd 0 {vdd}\n" + analog_instance() + phase_loads() + static_codes(band, dac)
            + forwarded_clock(1e9, 0, running=False) + ring_ic(vdd) + control(SEARCH_NS, ["v(ph0)"]))
    raw = run(deck, folder, "free")
    t, ph0 = raw.time, raw.find("ph0")
    edges = crossings(t, ph0, vdd / 2)
    edges = edges[edges > SEARCH_NS * 1e-9 / 3]
    if len(edges) < 6:
        raise BenchError(f"band {band} dac {dac}: the ring does not oscillate ({len(edges)} late edges)")
    return 1e-6 / float(np.median(np.diff(edges)))


def parallel(jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        return list(pool.map(lambda job: job[0](*job[1:]), jobs))


def centre_codes(fin, vdd, work):
    target = fin / 2 / 1e6
    f8 = free_running_mhz(8, 32, vdd, work / "search_b8")
    guess = min(max(int(round(8 + math.log(target / f8) / math.log(1 + BAND_STEP))), 1), 14)
    bands = [guess - 1, guess, guess + 1]
    found = dict(zip(bands, parallel([(free_running_mhz, b, 32, vdd, work / f"search_b{b}") for b in bands])))
    band = min(found, key=lambda b: abs(math.log(found[b] / target)))
    low, high = parallel([(free_running_mhz, band, d, vdd, work / f"search_d{d}") for d in (16, 48)])
    gain = (high - low) / 32
    if gain <= 0:
        raise BenchError(f"the DAC does not raise f0 at band {band}: {low:.1f} to {high:.1f} MHz")
    dac = int(round(32 + (target - found[band]) / gain))
    if not PRESET_OFFSET <= dac <= 63 - PRESET_OFFSET:
        raise BenchError(f"{target:.1f} MHz needs DAC {dac} at band {band}, beyond the preset offset")
    return band, dac, found[band], gain


def locked_phase(fin, vdd, band, dac, delay, work):
    deck = (preamble(f"beiquad open-loop lock, band {band} dac {dac}") + sampler_clock_load()
            + "vdd vdd 0 {vdd}\n" + analog_instance() + phase_loads() + static_codes(band, dac)
            + forwarded_clock(fin, delay) + ring_ic(vdd) + control(PHASE_RUN_NS, ["v(ph0)", "v(ckin_p)", "v(ckin_n)"]))
    raw = run(deck, work / "phase", "phase")
    t = raw.time
    inputs = differential_edges(t, raw.find("ckin_p"), raw.find("ckin_n"))
    times, phase = output_phase(crossings(t, raw.find("ph0"), vdd / 2), inputs)
    if len(phase) < 30:
        raise BenchError(f"open-loop run gave {len(phase)} output edges")
    settled = phase[-20:]
    if np.ptp(settled) > 5:
        raise BenchError(f"the ring does not lock open loop at band {band} dac {dac}: {np.ptp(settled):.1f} deg pp")
    return float(phase[0]), float(np.mean(settled))


def input_delay(start_deg, settled_deg, fin, error_deg=PHASE_ERROR_DEG):
    """Delay of the forwarded clock that puts the ring's first edges error_deg after its locked phase.

    Phases are output degrees of the output edge after the input edge, from a run whose input starts at 0.
    Delaying the input by one input period moves the output phase by -180 degrees, an equivalent lock state.
    """
    error = wrap(start_deg - settled_deg)
    return ((error - error_deg) / 180.0 / fin) % (1.0 / fin)


# closed loop

def cosim_lines(band, dac):
    # d_cosim takes the first node of a bracketed list as the vector's MSB
    codes = ([f"band{b}" for b in range(3, -1, -1)] + [f"dac{b}" for b in range(5, -1, -1)]
             + [f"off{b}" for b in range(3, -1, -1)] + [f"det_sel{b}" for b in range(2, -1, -1)] + ["det_swap"])
    trims = ([f"tu{p}_{b}" for p in range(3, -1, -1) for b in range(3, -1, -1)]
             + [f"td{p}_{b}" for p in range(3, -1, -1) for b in range(3, -1, -1)])
    port_out = ["d_reg_ack"] + [f"d_reg_rdata{b}" for b in range(7, -1, -1)]
    code_out = (["d_done", "d_lock", "d_ready", "d_cal_fail", "d_rail"] + [f"d_{name}" for name in codes]
                + [f"d_samp_sel{b}" for b in range(2, -1, -1)])
    trim_out = [f"d_{name}" for name in trims]
    preset = dict(zip([f"band{b}" for b in range(3, -1, -1)], bits(band, 4)))
    preset |= dict(zip([f"dac{b}" for b in range(5, -1, -1)], bits(dac, 6)))
    analog_in = ["d_clk", "d_ck_ref8", "d_samp_q", "d_det_q", "d_rst_n"] + [f"p_{name}" for name in preset]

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
    start = dict(preset) | {name: int(name == "off3") for name in codes[10:]} | {name: int(name.endswith("_3")) for name in trims}
    for name in codes + trims:
        if name in preset:
            lines.append(f"ahp_{name} [p_{name} d_not_done] h1_{name} gate_and")
            lines.append(f"ahc_{name} [d_{name} d_done] h2_{name} gate_and")
            lines.append(f"aho_{name} [h1_{name} h2_{name}] h_{name} gate_or")
        elif start[name]:
            lines.append(f"aho_{name} [d_{name} d_not_done] h_{name} gate_or")
        else:
            lines.append(f"aho_{name} [d_{name} d_done] h_{name} gate_and")
        lines.append(f"abr_{name} [h_{name}] [l_{name}] to_analog")
        lines.append(f"xbf_{name} l_{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")

    # monitors, bench only
    lines.append("abr_lock [d_lock] [lock] to_analog")
    lines.append("abr_done [d_done] [done] to_analog")

    for name in ("clk", "ck_ref8", "samp_q", "det_q"):
        lines.append(f"xbi_{name} {name} 0 0 vdd vdd b_{name} sky130_fd_sc_hd__buf_2")
        lines.append(f"abi_{name} [b_{name}] [d_{name}] to_logic")
    lines.append("vrst lvl_rst_n 0 {vdd}")
    lines.append("abi_rst [lvl_rst_n] [d_rst_n] to_logic")
    for name, level in preset.items():
        lines.append(f"vpre_{name} lvl_{name} 0 {'{vdd}' if level else '0'}")
        lines.append(f"abi_p_{name} [lvl_{name}] [p_{name}] to_logic")
    return "\n".join(lines) + "\n"


def closed_loop(fin, vdd, band, preset, delay, work):
    if not COSIM.exists():
        raise BenchError(f"{COSIM} is missing: run make cosim first")
    folder = work / "loop"
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "beiquad_cosim.so"
    link.unlink(missing_ok=True)
    link.symlink_to(COSIM)
    vectors = ["v(ckin_p)", "v(ckin_n)", "v(ph0)", "v(xana.xsamp.ckg)", "v(lock)", "v(done)"] + \
              [f"v(dac{b})" for b in range(6)] + [f"v(band{b})" for b in range(4)]
    deck = (preamble(f"beiquad closed loop, band {band} preset dac {preset}") + sampler_clock_load()
            + kit_cell("sky130_fd_sc_hd__buf_2")
            + "vdd vdd 0 {vdd}\n" + analog_instance() + phase_loads() + cosim_lines(band, preset)
            + forwarded_clock(fin, delay) + ring_ic(vdd) + control(RUN_NS, vectors))
    run(deck, folder, "loop")
    return folder / "run.raw"


def main():
    fin = float(os.environ.get("SIGNOFF_FIN", "1.4e9"))
    vdd = float(env("SIGNOFF_VDD"))
    work = Path(env("SIGNOFF_DIR"))

    band, centre, f_band, gain = centre_codes(fin, vdd, work)
    preset = centre - PRESET_OFFSET
    print(f"search_band = {band}")
    print(f"search_centre_dac = {centre}")
    print(f"search_f0_mhz = {f_band:.2f}")
    print(f"search_dac_gain_mhz = {gain:.3f}")

    start, settled = locked_phase(fin, vdd, band, centre, 0.0, work)
    delay = input_delay(start, settled, fin)
    print(f"input_delay_ps = {delay * 1e12:.1f}")

    raw = closed_loop(fin, vdd, band, preset, delay, work)
    done = subprocess.run([sys.executable, str(ROOT / "benches/measure.py"), "loop", str(raw), "--fin", str(fin),
                           "--vdd", str(vdd), "--preset-dac", str(preset), "--centre-dac", str(centre)],
                          capture_output=True, text=True)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        raise BenchError("measure.py could not read the closed-loop run")
    sys.stdout.write(done.stdout)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
