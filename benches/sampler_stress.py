#!/usr/bin/env python3
import concurrent.futures
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicedeck  # noqa: E402
from phase_index import band_guess, nearest_band, window_frequencies, zero_detuning  # noqa: E402
from waveform import MeasureError, differential_edges  # noqa: E402

COLD, HOT = -40.0, 125.0
PAIRS = (("gate", "drain"), ("gate", "source"), ("drain", "source"))
WORST_SHOWN = 6
NODES_SHOWN = 12

# The free-running counts hold inj_en low with the forwarded clock at HELD_SHARE of fin. The sampler then switches
# as in lock and loads the ring as it does there, which a stopped clock would not, while half the clock lies far
# enough from the ring for its pull through the held injection to stay small.
HELD_SHARE = 0.8
HELD_SETTLE_NS = 12.0
HELD_CYCLES = 6
HELD_TOLERANCE = 4e-3
# band 8 only guides the band and the first codes, so its count is short and loose
GUIDE_SETTLE_NS = 6.0
GUIDE_CYCLES = 4
GUIDE_TOLERANCE = 0.02
DAC_GAIN_GUESS = 0.0067
ZERO_SPAN = 5
BAND_MOVES = 2

# locked runs, read over their last READ_NS
# At ss_hot the locked phase still creeps by 6 deg over 18 to 30 ns after the operating point and by under 4 deg
# over 24 to 36 ns, so the first run settles 24 ns and a run that still moves is repeated with a longer settle.
LOCK_SETTLE_NS = 24.0
RETRY_SETTLE_NS = 36.0
READ_NS = 12.0


# sampler netlist

def sampler_devices(text, name="sampler"):
    """Kit MOSFETs of a subcircuit as (device, drain, gate, source), and its ports."""
    ports, body = spicedeck.subckt_lines(text, name)
    devices = []
    for line in body:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*") or words[0][0].lower() != "x":
            continue
        plain = [word for word in words if "=" not in word]
        if len(plain) < 3:
            raise spicedeck.BenchError(f"cannot read the sampler line {line!r}")
        model = plain[-1].lower()
        if not re.fullmatch(r"sky130_fd_pr__[np]fet\w*", model):
            continue
        if len(plain) != 6:
            raise spicedeck.BenchError(f"the device {words[0]} has {len(plain) - 2} terminals, not four")
        devices.append(tuple(plain[:4]))
    if not devices:
        raise spicedeck.BenchError(f"subcircuit {name} holds no kit MOSFET")
    return ports, devices


def instance_nets(text, cell="sampler", top="beiquad_analog"):
    """Instance name of the one cell in top and its nets, in port order."""
    _, body = spicedeck.subckt_lines(text, top)
    found = [line.split("$")[0].split() for line in body if line.split("$")[0].split()[-1:] == [cell]]
    if len(found) != 1:
        raise spicedeck.BenchError(f"{top} holds {len(found)} instances of {cell}, not one")
    return found[0][0], found[0][1:-1]


def node_vectors(ports, devices, instance, nets, top_ports):
    """Vector of every terminal net of the devices in the open-loop deck, as {net: vector}; '0' for ground.

    A port reaches the instance's net, which is a net of the deck's top where the open-loop top passes it out, and
    otherwise a net inside xana; every other net lies inside the instance.
    """
    if len(ports) != len(nets):
        raise spicedeck.BenchError(f"the sampler instance has {len(nets)} nets for {len(ports)} ports")
    outside = dict(zip(ports, nets))
    found = {}
    for net in sorted({net for _, *terminals in devices for net in terminals}):
        if net in outside:
            net_above = outside[net]
            if net_above in ("vss", "0"):
                found[net] = "0"
            elif net_above in top_ports:
                found[net] = net_above
            else:
                found[net] = f"xana.{net_above}"
        else:
            found[net] = f"xana.{instance}.{net}"
    return found


# terminal voltages

def worst_terminals(devices, voltages, t, start, stop):
    """Largest |Vgd|, |Vgs| and |Vds| of every device over start to stop, as [(volts, device, pair)], largest
    first; voltages maps every terminal net to its waveform on t."""
    t = np.asarray(t, dtype=float)
    inside = (t >= start) & (t <= stop)
    if not inside.any():
        raise MeasureError(f"no sample between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    window = {}
    found = []
    for device, drain, gate, source in devices:
        terminals = {"drain": drain, "gate": gate, "source": source}
        for net in terminals.values():
            if net not in window:
                if net not in voltages:
                    raise MeasureError(f"no waveform for net {net} of {device}")
                values = np.asarray(voltages[net], dtype=float)
                if values.shape != t.shape:
                    raise MeasureError(f"the waveform of {net} differs in length from time")
                window[net] = values[inside]
        for first, second in PAIRS:
            volts = float(np.max(np.abs(window[terminals[first]] - window[terminals[second]])))
            found.append((volts, device, f"v{first[0]}{second[0]}"))
    return sorted(found, key=lambda item: (-item[0], item[1], item[2]))


def node_extremes(voltages, t, start, stop, vdd):
    """Highest and lowest level of every net over start to stop, as [(net, low, high)], those furthest outside
    the rails first."""
    t = np.asarray(t, dtype=float)
    inside = (t >= start) & (t <= stop)
    if not inside.any():
        raise MeasureError(f"no sample between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    found = [(net, float(np.min(np.asarray(values)[inside])), float(np.max(np.asarray(values)[inside])))
             for net, values in voltages.items()]
    return sorted(found, key=lambda item: (-max(item[2] - vdd, -item[1]), item[0]))


# band and zero detuning

def held_run(fin, vdd, temp, band, dac, expected_mhz, folder, settle_ns=HELD_SETTLE_NS, cycles=HELD_CYCLES,
             tolerance=HELD_TOLERANCE):
    """f0 in MHz of the ring at band and dac, inj_en low, from the operating point at temp, over its last cycles
    periods after settle_ns."""
    stop = settle_ns * 1e-9 + (cycles + 1.5) / (0.9 * expected_mhz * 1e6)
    deck = spicedeck.reduced_deck(f"beiquad sampler stress held count, band {band} dac {dac}", fin, vdd,
                                  [(0.0, band)], [(0.0, dac)], [(0.0, 0)], clocks=[(0.0, HELD_SHARE * fin)],
                                  stop=stop + 2 / fin)
    deck = spicedeck.replace_sources(deck, ["inj_en"], "vc_inj_en inj_en 0 0\n")
    deck = spicedeck.header_at(deck, temp) + spicedeck.control(stop * 1e9, ["v(xana.o1p)", "v(xana.o1n)"], fin)
    raw = spicedeck.run(deck, folder, "held")
    edges = differential_edges(raw.time, raw.find("xana.o1p"), raw.find("xana.o1n"))
    return window_frequencies(edges, [(settle_ns * 1e-9, stop)], cycles, tolerance)[0]


def band_and_zero(fin, vdd, temp, work, label, start=None, together=True):
    """Band whose f0 at DAC 32 lies nearest fin/2, the DAC code of zero detuning there and the DAC's gain in MHz a
    code, from held counts at two codes ZERO_SPAN either side of the predicted zero, side by side when together.

    Without start the prediction comes from a count at band 8; start (band, zero) is that of another
    temperature, which the ring's drift moves by a few codes only.
    """
    target = fin / 2e6
    if start:
        band, predicted = start
    else:
        f8 = held_run(fin, vdd, temp, 8, 32, 0.65 * target, work / "held_b8", GUIDE_SETTLE_NS, GUIDE_CYCLES,
                      GUIDE_TOLERANCE)
        print(f"sampler stress bench: {label} {temp:g} C, band 8 dac 32 {f8:.2f} MHz", file=sys.stderr)
        band = band_guess(f8, 8, target, spicedeck.BAND_STEP)
        predicted = 32 + (target / (f8 * (1 + spicedeck.BAND_STEP) ** (band - 8)) - 1) / DAC_GAIN_GUESS
    found = {}
    for _ in range(BAND_MOVES + 1):
        middle = min(max(int(round(predicted)), ZERO_SPAN), 63 - ZERO_SPAN)
        codes = (middle - ZERO_SPAN, middle + ZERO_SPAN)
        runs = [(held_run, fin, vdd, temp, band, code, target, work / f"held_b{band}_d{code}") for code in codes]
        frequencies = spicedeck.parallel(runs) if together else [run[0](*run[1:]) for run in runs]
        zero, gain = zero_detuning(codes, frequencies, target)
        print(f"sampler stress bench: {label} {temp:g} C, band {band} {frequencies[0]:.2f} and {frequencies[1]:.2f} "
              f"MHz at DAC {codes[0]} and {codes[1]}, zero detuning at {zero:.2f}", file=sys.stderr)
        at_32 = target + gain * (32 - zero)
        found[band] = zero, gain, at_32
        step = spicedeck.BAND_STEP
        move = nearest_band({-1: at_32 / (1 + step), 0: at_32, 1: at_32 * (1 + step)}, target)
        if not move or not 0 <= band + move <= 15 or band + move in found:
            break
        band += move
        predicted = 32 + (target / (at_32 * (1 + step) ** move) - 1) / (gain / at_32)
    band = nearest_band({searched: at_32 for searched, (_, _, at_32) in found.items()}, target)
    zero, gain, _ = found[band]
    if not 0 <= zero <= 63:
        raise MeasureError(f"zero detuning at DAC {zero:.2f} lies outside the DAC at band {band}")
    return band, zero, gain


# locked runs

def locked_run(fin, vdd, temp, band, dac, vectors, folder, settle_ns=LOCK_SETTLE_NS):
    """Raw file of a run locked at fin from the operating point at temp, and its read window."""
    stop = (settle_ns + READ_NS) * 1e-9
    deck = spicedeck.reduced_deck(f"beiquad sampler stress locked, band {band} dac {dac}", fin, vdd, [(0.0, band)],
                                  [(0.0, dac)], [(0.0, 0)], clocks=[(0.0, fin)], stop=stop + 2 / fin)
    probes = ["v(xana.o1p)", "v(xana.o1n)", "v(ckin_p)", "v(ckin_n)", *vectors]
    deck = spicedeck.header_at(deck, temp) + spicedeck.control(stop * 1e9, probes, fin)
    return spicedeck.run(deck, folder, "locked"), (stop - READ_NS * 1e-9, stop)


def lock_state(raw, window):
    """The ring's phase against the input over window (nan where it moves more than LOCK_SPREAD_DEG) and its
    mean frequency there in MHz."""
    t = raw.time
    ring = differential_edges(t, raw.find("xana.o1p"), raw.find("xana.o1n"))
    clock = differential_edges(t, raw.find("ckin_p"), raw.find("ckin_n"))
    phase = spicedeck.window_phases(ring, clock, [window])[0]
    inside = ring[(ring >= window[0]) & (ring <= window[1])]
    if len(inside) < 2:
        raise MeasureError("fewer than two ring edges in the read window")
    return phase, 1e-6 * (len(inside) - 1) / (inside[-1] - inside[0])


def corrected_code(dac, ring_mhz, target_mhz, gain):
    """DAC code that brings an unlocked ring running at ring_mhz to target_mhz, to the nearest code.

    A ring within half a code of the target was still settling into lock rather than slipping, and keeps its code.
    """
    if not gain > 0:
        raise MeasureError(f"a DAC gain of {gain:.3f} MHz a code is not positive")
    shift = (target_mhz - ring_mhz) / gain
    return min(max(dac + int(math.copysign(math.floor(abs(shift) + 0.5), shift)), 0), 63)


def temperature(label, temp, fin, vdd, devices, nets, work, start, measured):
    """Worst terminal voltages of the sampler's devices locked at fin at temp, the code used and its lock; start is
    the band, zero detuning and gain of the corner's own temperature, measured there when measured is set."""
    folder = work / label
    if measured:
        band, zero, gain = start
    else:
        band, zero, gain = band_and_zero(fin, vdd, temp, folder, label, start[:2], together=False)
    dac = min(max(int(round(zero)), 0), 63)
    vectors = [f"v({vector})" for vector in sorted(set(nets.values()) - {"0"})]
    tries = []
    for attempt in range(2):
        settle = RETRY_SETTLE_NS if attempt else LOCK_SETTLE_NS
        raw, window = locked_run(fin, vdd, temp, band, dac, vectors, folder / f"locked_{attempt}", settle)
        phase, ring_mhz = lock_state(raw, window)
        tries.append((dac, phase, ring_mhz))
        print(f"sampler stress bench: {label} {temp:g} C, band {band} dac {dac}: ring at {ring_mhz:.2f} MHz, "
              + (f"locked at {phase:.1f} deg" if math.isfinite(phase) else "no lock"), file=sys.stderr)
        if math.isfinite(phase):
            break
        dac = corrected_code(dac, ring_mhz, fin / 2e6, gain)
    result = {"label": label, "temp": temp, "band": band, "zero": zero, "gain": gain, "tries": tries}
    if not math.isfinite(tries[-1][1]):
        return result | {"worst": None}
    voltages = {net: (np.zeros_like(raw.time) if vector == "0" else raw.find(vector)) for net, vector in nets.items()}
    worst = worst_terminals(devices, voltages, raw.time, *window)
    extremes = node_extremes(voltages, raw.time, *window, vdd)
    return result | {"worst": worst, "extremes": extremes}


def report(result, vdd):
    label, temp = result["label"], result["temp"]
    if result["worst"] is None:
        codes = " or ".join(dict.fromkeys(str(dac) for dac, *_ in result["tries"]))
        print(f"sampler stress bench: {label} {temp:g} C holds no lock at DAC {codes} of band {result['band']}, so "
              "it has no figure", file=sys.stderr)
        return
    for volts, device, pair in result["worst"][:WORST_SHOWN]:
        print(f"sampler stress bench: {label} {temp:g} C, {device} {pair} {volts:.3f} V", file=sys.stderr)
    shown = [f"{net} {low:.3f} to {high:.3f} V" for net, low, high in result["extremes"][:NODES_SHOWN]
             if high > vdd or low < 0]
    if shown:
        print(f"sampler stress bench: {label} {temp:g} C, nets outside the rails: " + ", ".join(shown),
              file=sys.stderr)


def main():
    begin = time.process_time()
    fin = float(os.environ.get("SIGNOFF_FIN", "1.4e9"))
    vdd = float(spicedeck.env("SIGNOFF_VDD"))
    work = Path(spicedeck.env("SIGNOFF_DIR"))
    own = float(spicedeck.env("SIGNOFF_TEMP"))
    cells = Path(spicedeck.env("SIGNOFF_NETLIST")).read_text()
    analog = spicedeck.analog_top()

    # the sampler's devices and the deck's vectors of their nets
    ports, devices = sampler_devices(cells)
    instance, nets_above = instance_nets(analog)
    _, top_ports = spicedeck.open_loop_top(analog)
    nets = node_vectors(ports, devices, instance, nets_above, top_ports)
    kind = spicedeck.netlist_kind(cells, "ring_core")
    print(f"sampler stress bench: corner {spicedeck.env('SIGNOFF_CORNER')}, {kind} ring core, {len(devices)} "
          f"devices of the sampler on {len(nets)} nets, locked at {fin / 1e9:g} GHz", file=sys.stderr)

    # zero detuning at the corner's temperature, then every temperature in its own thread
    start = band_and_zero(fin, vdd, own, work / "own", "own")
    temps = {"own": own} | {label: temp for label, temp in (("cold", COLD), ("hot", HOT)) if temp != own}
    workers = min(len(temps), int(os.environ.get("BEIQUAD_LOOP_JOBS", "3")), 3)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {label: pool.submit(temperature, label, temp, fin, vdd, devices, nets, work, start, label == "own")
                   for label, temp in temps.items()}
        results = {label: future.result() for label, future in futures.items()}

    figures = {}
    for label in ("own", "cold", "hot"):
        result = results.get(label) or next(result for result in results.values()
                                            if result["temp"] == {"cold": COLD, "hot": HOT}[label])
        if label in results:
            report(result, vdd)
            print(f"band_{label} = {result['band']}")
            print(f"dac_{label} = {result['tries'][-1][0]}")
            print(f"zero_detuning_code_{label} = {result['zero']:.2f}")
            print(f"lock_tries_{label} = {len(result['tries'])}")
        figures[label] = result["worst"][0][0] if result["worst"] else math.nan
        print(f"device_max_{label}_v = {figures[label]:.4f}")
    worst = max(figures.values()) if all(math.isfinite(value) for value in figures.values()) else math.nan
    print(f"device_max_v = {worst:.4f}")
    print(f"cpu_s = {time.process_time() - begin + spicedeck.cpu_seconds():.0f}")
    # a temperature without lock has no figure, and the row must read as failed
    return 0 if math.isfinite(worst) else 1


if __name__ == "__main__":
    spicedeck.run_bench(main, "sampler stress bench", (spicedeck.BenchError, MeasureError, OSError, ValueError))
