#!/usr/bin/env python3
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import spicedeck  # noqa: E402
from spicedeck import run_bench  # noqa: E402
from waveform import MeasureError, read_raw, wrap  # noqa: E402
from model import blocks, deck, figures, fit  # noqa: E402

COLD, HOT = -40.0, 125.0
COLD_OFFSETS = (-3, -1, 1, 3)
HOT_OFFSETS = (0,)
LAW_CODES = {0: (0, 63), 8: (0, 63), 15: (0, 63)}
DRIFT_RUNS = ((0, 32), (8, 32), (15, 32), (8, 0), (8, 63))
# A free run lasts long enough for the slowest the ring is expected to run: from the band-8 ring with 6.6 % a
# band and DAC 0 at 0.8 of DAC 32, less 8 %, and at the temperature ends the drift budget's 6 % and 1 % more.
# A run that proves too short is run again at twice the length.
FREE_GUESS_MARGIN = 0.92
FREE_BAND_STEP = 1.066
FREE_LOW_CODE = 0.8
FREE_TEMPERATURE_MARGIN = 0.93
OUTPUT_HZ = 700e6

CLOCKS = (1.0e9, 1.2e9, 1.4e9)
START_STOP = 60e-6
STEP_AT = 60e-6
STEP_STOP = 130e-6
STEP_CODES = 4
RAMP_START = 60e-6
RAMP_RATE = 10e3
MIDWAY_STEPS = 34
LSB_DEG = 1.2
# a read past the fitted lock edges is judged at this share of L from the centre
EDGE_RATIO = 1 - 1e-9


class BenchError(RuntimeError):
    pass


def cpu_now():
    """CPU of this process and of its finished children; read between runs, once each group has ended."""
    return time.process_time() + spicedeck.cpu_seconds()


def spend(spent, part, start):
    """Keeps and prints the CPU of one part of the bench since start, so that a bench that stops later still
    shows it."""
    spent[part] = cpu_now() - start
    print(f"cpu_{part}_s = {spent[part]:.0f}", flush=True)


def jobs():
    count = int(os.environ.get("MODEL_JOBS", "2"))
    if not 1 <= count <= 8:
        raise BenchError(f"MODEL_JOBS is {count}, not 1 to 8")
    return count


def parallel(tasks):
    with ThreadPoolExecutor(jobs()) as pool:
        return list(pool.map(lambda task: task[0](*task[1:]), tasks))


# block runs

def free_f0(work, header, cells, temp, band, dac, slowest, fastest):
    """f0 of one free-running ring at temp, from a run long enough for a ring at slowest with the step for a
    ring at fastest. A run that proves too short for the ring, or for it to settle, is run again at twice the
    length, and one whose ring runs faster than fastest again with the step for 1.5 times its frequency."""
    text = spicedeck.header_at(header, temp)
    label = f"b{band}d{dac}"
    stop = blocks.free_stop_ns(slowest)
    folder = work / f"free_{temp:g}_{label}"
    for attempt in range(3):
        for stale in folder.glob("*.raw"):
            stale.unlink()
        spicedeck.ngspice(blocks.free_deck(f"beiquad model free-running ring, band {band} dac {dac}", text, cells,
                                           [(label, band, dac)], stop, fastest), folder, "free")
        raw = read_raw(folder / "free.raw")
        try:
            f0 = blocks.free_frequency(raw.time, raw.find(f"o1p_{label}"), raw.find(f"o1n_{label}"))
        except MeasureError:
            if attempt == 2:
                raise
            stop *= 2
            continue
        if f0 <= fastest:
            return f0, raw
        if attempt == 2:
            raise BenchError(f"{folder.name}: the ring runs at {f0 / 1e6:.1f} MHz, faster than its step allows")
        fastest = 1.5 * f0
    raise BenchError("unreachable")


def free_batch(work, header, cells, temp, vdd, rings, name):
    """f0 of free-running rings (band, dac, slowest, fastest) at temp, run one after the other in one session; a
    ring whose run proves too short, or faster than its step was sized for, is run again alone (free_f0)."""
    folder = work / f"free_{temp:g}_{name}"
    runs = [(band, dac, blocks.free_stop_ns(slowest), blocks.free_step_ps(fastest))
            for band, dac, slowest, fastest in rings]
    for stale in folder.glob("*.raw"):
        stale.unlink()
    spicedeck.ngspice(blocks.free_batch_deck(f"beiquad model free-running ring at {len(runs)} codes",
                                             spicedeck.header_at(header, temp), cells, runs, vdd), folder, "free")
    found = {}
    for band, dac, slowest, fastest in rings:
        raw = read_raw(folder / f"free_b{band}d{dac}.raw")
        try:
            f0 = blocks.free_frequency(raw.time, raw.find("o1p_r"), raw.find("o1n_r"))
        except MeasureError:
            # twice the cycles
            f0, _ = free_f0(work, header, cells, temp, band, dac, slowest / 2, fastest)
        if f0 > fastest:
            f0, _ = free_f0(work, header, cells, temp, band, dac, slowest, 1.5 * f0)
        found[(band, dac)] = f0
    return found


def batches(rings):
    """The rings dealt into one batch a job."""
    count = min(jobs(), len(rings))
    return [rings[start::count] for start in range(count)]


def untrimmed_errors(raw, label, vdd):
    """Untrimmed edge errors of the four buffered phases at the middle code, in output degrees."""
    nodes = ("o1p", "o2p", "o1n", "o2n")
    # the second half of the run, where the ring has settled
    middle, _ = blocks.phase_edges(raw.time, {p: raw.find(f"ph_{nodes[p]}_{label}") for p in range(4)}, vdd,
                                   settle=raw.time[-1] / 2)
    trim = {}
    for p in range(4):
        trim[f"rise_error{p}"] = middle[("rise", p)] - 90 * p
        trim[f"fall_error{p}"] = middle[("fall", p)] - 90 * p - 180
    return trim


def block_runs(work, vdd, own, spent):
    header = Path(spicedeck.env("SIGNOFF_HEADER")).read_text()
    cells = Path(spicedeck.env("SIGNOFF_NETLIST")).read_text()
    found = {}

    # f0 at the corner's temperature: band 8 first, which sizes the other runs
    cpu = cpu_now()
    f8, raw8 = free_f0(work, header, cells, own, 8, 32, 400e6, blocks.FASTEST_HZ)
    plan = [(band, 32) for band in range(16) if band != 8]
    plan += [(band, code) for band, codes in LAW_CODES.items() for code in codes]
    rings = []
    for band, dac in plan:
        slowest = (FREE_GUESS_MARGIN * f8 * FREE_BAND_STEP ** (band - 8)
                   * (FREE_LOW_CODE if dac < 32 else 1.0))
        rings.append((band, dac, slowest, 2 * slowest))
    found[own] = {(8, 32): f8}
    for part in parallel([(free_batch, work, header, cells, own, vdd, batch, f"batch{number}")
                          for number, batch in enumerate(batches(rings))]):
        found[own] |= part
    trim = untrimmed_errors(raw8, "b8d32", vdd)
    spend(spent, "free_own", cpu)

    # the detector's error at each selection, on phases at 700 MHz
    cpu = cpu_now()
    folder = work / "detector"
    spicedeck.ngspice(blocks.detector_deck("beiquad model detector residual, 700 MHz", spicedeck.header_at(header, own), cells,
                                      OUTPUT_HZ), folder, "detector")
    raw = read_raw(folder / "detector.raw")
    residuals = blocks.detector_residuals(raw, vdd, OUTPUT_HZ)
    trim["rise_step"], trim["fall_step"] = blocks.trim_steps(raw, vdd, OUTPUT_HZ, cells)
    trim |= {f"residual{k}": value for k, value in enumerate(residuals)}
    trim["filter_tau"] = blocks.filter_tau(raw, OUTPUT_HZ)

    # the comparator's own offset: a decision of 1 needs inp above inn by the threshold, which reads as a level
    # that much lower, in degrees of duty at the filters' full swing of vdd for 180 deg
    text, levels, period = blocks.comparator_deck("beiquad model detector comparator offset",
                                                  spicedeck.header_at(header, own), cells, vdd)
    spicedeck.ngspice(text, work / "comparator", "comparator")
    threshold = blocks.comparator_threshold(read_raw(work / "comparator" / "comparator.raw"), levels, period, vdd)
    trim["comparator_offset"] = -threshold / vdd * 180
    trim["comparator_threshold"] = threshold
    spend(spent, "detector", cpu)

    # the temperature ends, each run unless the corner already sits there
    cpu = cpu_now()
    ends = [temp for temp in (COLD, HOT) if temp != own]
    rings = [(*key, FREE_TEMPERATURE_MARGIN * found[own][key], 1.5 * found[own][key]) for key in DRIFT_RUNS]
    tasks = [(free_batch, work, header, cells, temp, vdd, rings, "ends") for temp in ends]
    found |= dict(zip(ends, parallel(tasks)))
    spend(spent, "free_ends", cpu)
    return found, trim, header


def band_of(f0, own):
    return [f0[own][(band, 32)] for band in range(16)]


def sampler_runs(work, vdd, own, f0, spent):
    """The band nearest 700 MHz at DAC 32, the coarse phase indices there, and locked sweeps at -40 and 125 C: of
    four indices two apart about the coarse change at -40 C, then at 125 C of the index that crosses nearest
    zero detuning at -40 C, whose crossing lies within the sweeps although it can drift by several indices.

    The coarse run also gives the ring's frequency with injection held and the clock running, which the runs
    with the ring's own loads alone do not, and a first locking range from two detuning steps, which sizes the
    sweeps. Returns the band, the clocked over loaded ratio, that range, the fits of the two sweeps and their
    indices.
    """
    table = band_of(f0, own)
    band = fit.nearest_band(table, OUTPUT_HZ)
    cpu = cpu_now()
    spicedeck.HEADER_TEMP = own
    try:
        f_held, steps, decisions = blocks.coarse_run(work / "coarse", vdd, band, 32, 2 * table[band])
    finally:
        spicedeck.HEADER_TEMP = None
    spend(spent, "coarse", cpu)
    print("coarse decisions: " + "".join("x" if d is None else str(d) for d in decisions), file=sys.stderr)
    rough = blocks.two_point_range(*steps)
    detuning = 1 - table[band] / f_held
    index = fit.zero_index(blocks.coarse_pick(blocks.COARSE_INDICES, decisions), detuning, rough)
    loaded = f_held / table[band]
    kt = band_share({f"kt_{name}": fit.slope(f0[COLD][(b, 32)], f0[HOT][(b, 32)], f0[own][(b, 32)])
                     for name, b in (("low", 0), ("mid", 8), ("high", 15))}, "kt", band)

    def sweep(temp, indices):
        guess = f_held * (1 + kt * (temp - own))
        spicedeck.HEADER_TEMP = temp
        cpu = cpu_now()
        try:
            result = blocks.sweep_run(work / f"sweep_{temp:g}", vdd, band, 32, 2 * guess, guess, rough, indices)
        except MeasureError as error:
            raise BenchError(f"the locked sweep at {temp:g} C: {error}") from error
        finally:
            spicedeck.HEADER_TEMP = None
        spend(spent, f"sweep_{'cold' if temp == COLD else 'hot'}", cpu)
        print(flip_text(temp, indices, result), file=sys.stderr)
        try:
            return adler(result)
        except fit.FitError as error:
            raise BenchError(f"the locked sweep at {temp:g} C: {error}") from error

    # The coarse change lies anywhere in 8 indices, and at tt, -40 C the sweeps reach only about four indices
    # either side of the crossing at zero detuning, so the cold sweeps take four indices across the 8. The sweeps
    # set the header's temperature one at a time, so they run in turn.
    cold_indices = tuple((index + offset) % 128 for offset in COLD_OFFSETS)
    cold = sweep(COLD, cold_indices)
    step = crossing_step([(cold_indices, cold["angles"])])
    share = fit.bend(cold["middle"], cold["lock"])
    zero = fit.locked_theta(-cold["centre"] / cold["lock"], share)
    nearest, _ = crossing_at(cold_indices, cold["angles"], step, index)
    middle = (index + round((zero - nearest) / step)) % 128
    hot_indices = tuple((middle + offset) % 128 for offset in HOT_OFFSETS)
    hot = sweep(HOT, hot_indices)
    return band, loaded, rough, (cold_indices, cold), (hot_indices, hot)


def flip_text(temp, pair, result):
    """One line a phase index of a locked sweep: the detuning at its flip going up and going down (or -- where it
    did not flip), whether the decision followed the ring and the misreads, with the held frequency."""
    f_held, _, detuning, _, flips, _ = result
    lines = [f"sweep at {temp:g} C: held {f_held / 1e6:.2f} MHz, locked detuning {detuning.min():+.4f} to "
             f"{detuning.max():+.4f}"]
    for index, found in zip(pair, flips):
        parts = []
        for direction in ("rising", "falling"):
            flip, misread, follows = found[direction]
            at = "--" if flip is None else f"{flip:+.4f}"
            parts.append(f"{direction} {at} (follows {int(follows)}, misreads {misread})")
        lines.append(f"  index {index}: " + ", ".join(parts))
    return "\n".join(lines)


def sweep_lag(flips):
    """Half the gap between the rising and the falling sweep's flip, in detuning, over the indices that flip in
    both; the sweep's lag, the same for every index of a run."""
    gaps = [(found["rising"][0] - found["falling"][0]) / 2 for found in flips
            if found["rising"][0] is not None and found["falling"][0] is not None]
    if not gaps:
        raise BenchError("no index flips in both sweeps of a run, so the sweep's lag is not known")
    return sum(gaps) / len(gaps)


def index_flip(found, lag):
    """Detuning of one index's crossing: the mean of its two flips, or one flip less the run's lag."""
    rising, falling = found["rising"][0], found["falling"][0]
    if rising is not None and falling is not None:
        return (rising + falling) / 2
    if rising is not None:
        return rising - lag
    if falling is not None:
        return falling + lag
    raise BenchError("an index flips in neither sweep")


def adler(result):
    """The locking curve of one temperature's sweeps: the slope of the locked phase in the middle (an Adler fit
    over the middle's sweeps), the lock edges whose model ring slips past them as the ring did, and each index's
    crossing on that curve."""
    f_held, lead, detuning, rising, flips, rest = result
    points, static = blocks.static_phase(detuning, lead, rising)
    # the middle of the sweeps' span, MIDDLE_REACH of SWEEP_REACH
    span, centre = (points[-1] - points[0]) / 2, (points[-1] + points[0]) / 2
    inside = np.abs(points - centre) <= span * blocks.MIDDLE_REACH / blocks.SWEEP_REACH
    middle, middle_centre, theta0, residual = blocks.fit_adler(points[inside], static[inside])
    low, high = rest["edge_span"]
    lower, upper, slip_error = fit.lock_edges(rest["edge_times"], rest["edge_lead"] - theta0, rest["detuning"],
                                              f_held, middle, (low, float(detuning.min())),
                                              (float(detuning.max()), high))
    slips = len(fit.slip_passes(rest["edge_times"], rest["edge_lead"] - theta0))
    lock, centre = (upper - lower) / 2, (upper + lower) / 2
    share = fit.bend(middle, lock)
    lag = sweep_lag(flips)
    angles = []
    for found in flips:
        follows = {key: value[2] for key, value in found.items() if value[0] is not None}
        if not follows:
            # the index crosses outside the part of the sweep that holds lock
            angles.append(None)
            continue
        if len(set(follows.values())) != 1:
            raise BenchError(f"an index flips one way going up and the other going down: {found}")
        flip = index_flip(found, lag)
        two = len(follows) == 2
        if not abs(flip - centre) < lock:
            raise BenchError(f"the flip at detuning {flip:.4f} lies outside the lock edges")
        angles.append((fit.locked_theta((flip - centre) / lock, share), follows.popitem()[1], flip, two))
    return {"f_held": f_held, "lock": lock, "centre": centre, "lower": lower, "upper": upper, "middle": middle,
            "middle_centre": middle_centre, "theta0": theta0, "residual": residual, "slips": slips,
            "slip_error": slip_error, "angles": angles, "lag": lag, "flips": flips, "rest": rest}


def index_gap(first, second):
    """Signed distance from one phase index to another, the shorter way round."""
    return (second - first + 64) % 128 - 64


def usable(indices, angles):
    """The indices of a run that crossed, as [(index, angle, follows)]: those that flipped in both sweeps where two
    or more did, since a flip seen in one sweep alone is moved by the other indices' lag, which holds only while
    the decision follows the ring alike at every index (at ss_hot and -40 C the lower index of a pair read 1
    through the whole rising sweep and flipped in the falling sweep where the higher one did)."""
    crossed = [(index, angle) for index, angle in zip(indices, angles) if angle is not None]
    both = [(index, angle) for index, angle in crossed if angle[3]]
    chosen = both if len(both) >= 2 else crossed
    return [(index, angle[0], angle[1]) for index, angle in chosen]


def crossing_step(runs):
    """Signed crossing step a phase index in radians of theta, the mean over runs [(indices, angles)] of the
    least-squares slope of crossing against index over the indices that crossed (usable)."""
    steps = []
    for indices, angles in runs:
        found = usable(indices, angles)
        if len(found) < 2:
            continue
        if len({follows for *_, follows in found}) != 1:
            raise BenchError("the indices of a sweep cross on different sides")
        gaps = [index_gap(found[0][0], index) for index, *_ in found]
        steps.append(float(np.polyfit(gaps, [angle for _, angle, _ in found], 1)[0]))
    if not steps:
        raise BenchError("no sweep crossed two indices, so the step of an index is not known")
    if any(value == 0 for value in steps) or len({value > 0 for value in steps}) != 1:
        raise BenchError(f"the crossing steps {steps} do not share a sign")
    return sum(steps) / len(steps)


def crossing_at(indices, angles, step, reference):
    """The crossing of phase index reference and its side, from the usable index of a run nearest it moved by the
    step."""
    found = usable(indices, angles)
    if not found:
        raise BenchError("no index of a run crossed within its sweeps")
    index, angle, follows = min(found, key=lambda item: abs(index_gap(item[0], reference)))
    return angle + index_gap(index, reference) * step, follows


def dac_gain(table):
    """Mean relative DAC gain a code at band 8 from {(band, dac): f0}, codes 0 to 63 against code 32."""
    return (table[(8, 63)] - table[(8, 0)]) / (63 * table[(8, 32)])


def ring_parameters(f0, own, loaded, cold, hot):
    """Parameters of the Verilog-A ring. The free-running table takes the ratio of the ring's frequency with the
    clock running and injection held to that of its own loads alone, as measured at the sampler runs' band. The
    crossing is that of the first index of the hot sweeps."""
    (cold_indices, cold), (hot_indices, hot) = cold, hot
    ring = {f"f0_b{b}": value * loaded for b, value in enumerate(band_of(f0, own))}
    for name, b in (("low", 0), ("mid", 8), ("high", 15)):
        law = {32: f0[own][(b, 32)]} | {code: f0[own][(b, code)] for code in LAW_CODES[b]}
        ring[f"g1_{name}"], ring[f"g2_{name}"] = fit.dac_law(law)
        ring[f"kt_{name}"] = fit.slope(f0[COLD][(b, 32)], f0[HOT][(b, 32)], f0[own][(b, 32)])
    gains = {temp: dac_gain(f0[temp]) for temp in (COLD, HOT, own)}
    ring["gain_slope"] = fit.slope(gains[COLD], gains[HOT], gains[own])
    ring["tref"] = own

    for name in ("lock", "middle"):
        ring[name] = fit.at_temperature(cold[name], hot[name], own)
        ring[f"{name}_slope"] = fit.slope(cold[name], hot[name], ring[name])
    ring["centre"] = fit.at_temperature(cold["centre"], hot["centre"], own)
    ring["centre_slope"] = (hot["centre"] - cold["centre"]) / (HOT - COLD)

    step = crossing_step([(cold_indices, cold["angles"]), (hot_indices, hot["angles"])])
    reference = hot_indices[0]
    angle_cold, follows_cold = crossing_at(cold_indices, cold["angles"], step, reference)
    angle_hot, _ = crossing_at(hot_indices, hot["angles"], step, reference)
    ring["cross_index"] = fit.good_index(reference, follows_cold)
    ring["cross_sign"] = 1 if step > 0 else -1
    ring["phase_step"] = abs(step)
    ring["crossing"] = fit.at_temperature(angle_cold, angle_hot, own)
    frequency = (cold["f_held"] + hot["f_held"]) / 2
    ring["cross_drift"] = fit.crossing_drift(angle_cold, angle_hot, frequency)
    return ring


def sampler_figures(cold, hot, frequency):
    """The sampler's rows from the sweeps: the step of a phase index, the kept decisions wrong or unresolved one
    LSB or more from their sweep's flip, and the crossing that the model takes (the first index of the hot
    sweeps) against zero detuning and against the sclk edge that opens the track-and-hold at -40 and 125 C, with
    their moves between the two in ps."""
    step = crossing_step([(cold[0], cold[1]["angles"]), (hot[0], hot[1]["angles"])])
    reference = hot[0][0]
    figures = {"sampler_step_deg": math.degrees(abs(step)), "sampler_wrong_decisions": 0}
    placed = {}
    for label, (indices, found) in (("cold", cold), ("hot", hot)):
        share = fit.bend(found["middle"], found["lock"])

        def theta(detuning):
            return fit.locked_theta((np.asarray(detuning) - found["centre"]) / found["lock"], share)

        def theta_read(detuning):
            # A sweep's reads reach to its slips, which can lie past the lock edges fitted from them; such a read
            # is judged as if it sat on the nearer edge, which lies farther from every flip than any read inside.
            edge = found["lock"] * EDGE_RATIO
            return theta(np.clip(detuning, found["centre"] - edge, found["centre"] + edge))

        for flips, reads in zip(found["flips"], found["rest"]["reads"]):
            for direction, (flip, _, follows) in flips.items():
                if flip is None:
                    continue
                detunings, values = reads[direction]
                far = np.abs(theta_read(detunings) - theta(flip)) >= math.radians(LSB_DEG)
                expected = (detunings > flip) == follows
                figures["sampler_wrong_decisions"] += sum(1 for judged, value, want in zip(far, values, expected)
                                                          if judged and value != int(want))
        angle, _ = crossing_at(indices, found["angles"], step, reference)
        against_zero = math.degrees(angle - theta(0.0))
        flip = found["centre"] + found["lock"] * fit.pull(angle, share)
        points, after_sclk = found["rest"]["sclk"]
        if not points[0] <= flip <= points[-1]:
            raise BenchError(f"the crossing at detuning {flip:.4f} lies outside the sweeps' locked middle")
        placed[label] = (against_zero, float(np.interp(flip, points, after_sclk)))
        figures[f"sampler_crossing_{label}_deg"] = against_zero
        # an sclk cycle is half a turn of the output
        figures[f"sampler_after_sclk_{label}_deg"] = wrap(placed[label][1], 180.0)
    to_ps = 1e12 / (360 * frequency)
    figures["sampler_drift_ps"] = abs(placed["hot"][0] - placed["cold"][0]) * to_ps
    # a half turn of the input, 180 output degrees, from one sclk edge to the next
    figures["sampler_edge_drift_ps"] = abs(wrap(placed["hot"][1] - placed["cold"][1], 180.0)) * to_ps
    return figures


def model_f0(ring, band, code, temp):
    """f0 of the Verilog-A ring at a band, a DAC code (not rounded) and a die temperature."""
    t = temp - ring["tref"]
    x = code - 32
    return (ring[f"f0_b{band}"] * (1 + band_share(ring, "kt", band) * t)
            * (1 + band_share(ring, "g1", band) * (1 + ring["gain_slope"] * t) * x
               + band_share(ring, "g2", band) * x * x))


def fitted_ratio(ring, fin, band, start, steps=MIDWAY_STEPS):
    """Largest residual detuning over L that the fitted model gives through a ramp from start, with the ring held
    at the crossing of the index nearest zero detuning at start and the DAC half an LSB off; infinite where the
    DAC would leave its span."""
    def at(temp):
        t = temp - ring["tref"]
        lock = ring["lock"] * (1 + ring["lock_slope"] * t)
        centre = ring["centre"] + ring["centre_slope"] * t
        share = fit.bend(ring["middle"] * (1 + ring["middle_slope"] * t), lock)
        drift = math.pi * fin * ring["cross_drift"] * t
        return lock, centre, share, drift

    lock, centre, share, drift = at(start)
    if not abs(centre) < lock:
        return math.inf
    step = ring["cross_sign"] * ring["phase_step"]
    index = round((fit.locked_theta(-centre / lock, share) - ring["crossing"] - drift) / step)
    worst = 0.0
    for temp in np.linspace(COLD, HOT, steps):
        lock, centre, share, drift = at(temp)
        detuning = centre + lock * fit.pull(ring["crossing"] + step * index + drift, share)
        # the code that holds the ring there, and the relative step of one code about it
        low, high = 0.0, 63.0
        wanted = fin / (2 * (1 - detuning))
        if not model_f0(ring, band, low, temp) <= wanted <= model_f0(ring, band, high, temp):
            return math.inf
        for _ in range(40):
            code = (low + high) / 2
            low, high = (code, high) if model_f0(ring, band, code, temp) < wanted else (low, code)
        lsb = model_f0(ring, band, code + 0.5, temp) / model_f0(ring, band, code - 0.5, temp) - 1
        worst = max(worst, (abs(detuning) + lsb / 2) / lock)
    return worst


def worst_midway(ring, own):
    """The forwarded clock midway between two neighbouring band centres at -40 C, within 1.0 to 1.4 GHz, where the
    fitted residual through a ramp is worst, either band taken, up or down: (clock, fitted ratio)."""
    cold = [model_f0(ring, band, 32, COLD) for band in range(16)]
    found = []
    for band in range(15):
        fin = cold[band] + cold[band + 1]
        if CLOCKS[0] <= fin <= CLOCKS[-1]:
            ratio = max(fitted_ratio(ring, fin, choice, start) for choice in (band, band + 1)
                        for start in (COLD, HOT))
            found.append((ratio, fin))
    if not found:
        raise BenchError("no two band centres lie midway within 1.0 to 1.4 GHz")
    ratio, fin = max(found)
    return fin, ratio


# model runs

def model_folder(work, name):
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / "beiquad_cosim.so"
    library.unlink(missing_ok=True)
    shutil.copy(WRAPPER_COPY, library)
    return folder


def model_run(work, name, ring, trim, fin_points, temp_points, stop, measures=(), saves=("v(theta)", "v(ratio)"),
              raw="model.raw"):
    folder = model_folder(work, name)
    text = deck.deck(f"beiquad model, {name}", ring, trim, fin_points, temp_points, entry=0, stop=stop,
                     measures=measures, saves=saves, raw=raw)
    log = spicedeck.ngspice(text, folder, "model")
    events = figures.read_vcd((folder / "events.vcd").read_text())
    values = {}
    for line in measures:
        wanted = line.split()[2]
        match = re.search(rf"(?m)^{wanted}\s*=\s*(\S+)", log)
        if not match:
            raise BenchError(f"{name}: measure {wanted} did not run")
        values[wanted] = float(match.group(1))
    return events, values


def start_run(work, ring, trim, fin, temp, name, stop=START_STOP, step=None):
    points = [(0.0, fin / 1e9)]
    if step is not None:
        points += [(STEP_AT, fin / 1e9), (STEP_AT + 1e-9, step / 1e9)]
    points.append((stop, points[-1][1]))
    # the tracking step does not look at the trim codes
    events, _ = model_run(work, name, ring, trim if step is None else None, points, [(0.0, temp), (stop, temp)],
                          stop)
    return events


def start_figures(events):
    lock = figures.first_rise(events["d_lock"])
    ready = figures.first_rise(events["d_ready"])
    band = figures.bus_changes(events, deck.BAND_BITS)
    dac = figures.bus_changes(events, deck.DAC_BITS)
    return lock, ready, band, dac


def ramp_run(work, ring, fin, start, end, name):
    stop = RAMP_START + abs(end - start) / RAMP_RATE
    measures = [f"meas tran ratio_high max v(ratio) from={RAMP_START:.6e} to={stop:.6e}",
                f"meas tran ratio_low min v(ratio) from={RAMP_START:.6e} to={stop:.6e}"]
    events, values = model_run(work, name, ring, None, [(0.0, fin / 1e9), (stop, fin / 1e9)],
                               [(0.0, start), (RAMP_START, start), (stop, end)], stop, measures,
                               saves=("v(ratio)",), raw=None)
    lock, ready, band, _ = start_figures(events)
    if ready is None or ready > RAMP_START:
        raise BenchError(f"{name}: ready did not rise before the ramp")
    lost = figures.drift_lost(events["d_lock"], band, ready, stop)
    ratio = figures.detune_ratio(values["ratio_high"], values["ratio_low"])
    return lost, ratio, figures.code_at(band, ready)


def band_share(ring, prefix, band):
    """A parameter given at bands 0, 8 and 15, taken linearly at band as the Verilog-A ring does."""
    if band <= 8:
        return ring[f"{prefix}_low"] + band / 8 * (ring[f"{prefix}_mid"] - ring[f"{prefix}_low"])
    return ring[f"{prefix}_mid"] + (band - 8) / 7 * (ring[f"{prefix}_high"] - ring[f"{prefix}_mid"])


def band_slope(ring, band):
    return band_share(ring, "kt", band)


def step_size(ring, band, dac, codes=STEP_CODES):
    """Relative change of f0 that codes DAC steps give at band and code, from the fitted law."""
    g1, g2 = band_share(ring, "g1", band), band_share(ring, "g2", band)

    def law(code):
        x = code - 32
        return 1 + g1 * x + g2 * x * x

    return law(dac + codes) / law(dac) - 1


def main():
    begin = cpu_now()
    try:
        return measure(begin)
    finally:
        # also when the bench stops
        print(f"cpu_s = {cpu_now() - begin:.0f}")


def measure(begin):
    vdd = float(spicedeck.env("SIGNOFF_VDD"))
    own = float(spicedeck.env("SIGNOFF_TEMP"))
    work = Path(spicedeck.env("SIGNOFF_DIR"))
    for needed in (deck.OSDI, deck.TRIM_OSDI, deck.COSIM, deck.COSIM_HEADER):
        if not needed.exists():
            raise BenchError(f"{needed} is missing: run make model cosim first")

    # the library is copied before the block runs, so that a rebuild meanwhile cannot change it under the runs
    global WRAPPER_COPY
    deck.check_wrapper(deck.COSIM_HEADER.read_text())
    WRAPPER_COPY = work / "beiquad_cosim.so"
    shutil.copy(deck.COSIM, WRAPPER_COPY)

    # block runs on transistors at this corner
    print("schematic block runs at this corner, fitted into the model:", flush=True)
    spent = {}
    f0, trim, _ = block_runs(work, vdd, own, spent)
    band, loaded, rough, cold_sweeps, hot_sweeps = sampler_runs(work, vdd, own, f0, spent)
    ring = ring_parameters(f0, own, loaded, cold_sweeps, hot_sweeps)
    cold, hot = cold_sweeps[1], hot_sweeps[1]
    sampler = sampler_figures(cold_sweeps, hot_sweeps, (cold["f_held"] + hot["f_held"]) / 2)
    cpu_blocks = cpu_now() - begin

    for (b, d), value in sorted(f0[own].items()):
        print(f"f0_b{b}_d{d}_mhz = {value / 1e6:.2f}")
    for temp in (COLD, HOT):
        for (b, d), value in sorted(f0[temp].items()):
            if (b, d) in DRIFT_RUNS:
                label = "cold" if temp == COLD else "hot"
                print(f"f0_b{b}_d{d}_{label}_mhz = {value / 1e6:.2f}")
    print(f"fit_clocked_over_loaded = {loaded:.4f}")
    print(f"fit_rough_lock_range_pct = {rough * 100:.3f}")
    print(f"fit_dac_gain_b8_pct = {ring['g1_mid'] * 100:.4f}")
    for name in ("kt_low", "kt_mid", "kt_high"):
        print(f"fit_{name}_ppm = {ring[name] * 1e6:.1f}")
    print(f"fit_band = {band}")
    print(f"fit_lock_range_pct = {min(cold['lock'], hot['lock']) * 100:.3f}")
    for label, found in (("cold", cold), ("hot", hot)):
        print(f"fit_lock_range_{label}_pct = {found['lock'] * 100:.3f}")
        print(f"fit_lock_edge_low_{label}_pct = {found['lower'] * 100:.3f}")
        print(f"fit_lock_edge_high_{label}_pct = {found['upper'] * 100:.3f}")
        print(f"fit_middle_range_{label}_pct = {found['middle'] * 100:.3f}")
        print(f"fit_slips_{label} = {found['slips']}")
        print(f"fit_slip_error_{label}_cycles = {found['slip_error']:.2f}")
    print(f"fit_lock_centre_pct = {ring['centre'] * 100:.3f}")
    print(f"fit_middle_range_pct = {ring['middle'] * 100:.3f}")
    print(f"fit_adler_residual_deg = {max(cold['residual'], hot['residual']):.2f}")
    print(f"fit_cross_index = {ring['cross_index']}")
    print(f"fit_crossing_deg = {math.degrees(ring['crossing']):.2f}")
    print(f"fit_phase_step_deg = {math.degrees(ring['phase_step']) * ring['cross_sign']:.2f}")
    # the model's crossing from the centre of the lock edges; the sampler's drift is taken from zero detuning
    print(f"fit_crossing_from_centre_drift_ps = {ring['cross_drift'] * (HOT - COLD) * 1e12:.2f}")
    for name, value in sampler.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.2f}")
    print(f"fit_filter_tau_ns = {trim['filter_tau'] * 1e9:.2f}")
    print(f"fit_comparator_threshold_mv = {trim['comparator_threshold'] * 1e3:.3f}")
    print(f"fit_comparator_offset_deg = {trim['comparator_offset']:.3f}")
    print(f"fit_trim_rise_step_deg = {trim['rise_step']:.3f}")
    print(f"fit_trim_fall_step_deg = {trim['fall_step']:.3f}")
    for k in range(8):
        print(f"fit_detector_residual{k}_deg = {trim[f'residual{k}']:.3f}")
    print(f"fit_untrimmed_duty_deg = {max(abs(trim[f'fall_error{p}'] - trim[f'rise_error{p}']) for p in range(4)):.2f}")
    print(f"cpu_blocks_s = {cpu_blocks:.0f}")
    sys.stdout.flush()

    # model runs: start-up at three clocks, the tracking step, then the ramps
    print("behavioural model runs (model figures):")
    model_begin = cpu_now()
    starts = parallel([(start_run, work, ring, trim, fin, own, f"start_{fin / 1e9:g}") for fin in CLOCKS])
    lock_times, trim_times = [], []
    for fin, events in zip(CLOCKS, starts):
        lock, ready, band_bus, dac_bus = start_figures(events)
        label = f"{fin / 1e9:g}".replace(".", "p")
        if lock is None or ready is None:
            print(f"model bench: at {fin / 1e9:g} GHz lock rose at {lock} and ready at {ready}", file=sys.stderr)
        if lock is not None:
            lock_times.append(lock)
            print(f"lock_time_{label}_us = {lock * 1e6:.2f}")
        if ready is not None:
            trim_times.append(ready)
            print(f"trim_time_{label}_us = {ready * 1e6:.2f}")
    if len(lock_times) == len(CLOCKS):
        print(f"lock_time_us = {max(lock_times) * 1e6:.2f}")
    if len(trim_times) == len(CLOCKS):
        print(f"trim_time_us = {max(trim_times) * 1e6:.2f}")

    # tracking bandwidth at 1.2 GHz: the same start, then the forwarded clock steps up by 4 DAC codes' worth
    _, ready, band_bus, dac_bus = start_figures(starts[1])
    if ready is None or ready > STEP_AT:
        raise BenchError("ready did not rise before the tracking step at 1.2 GHz")
    step_band, step_dac = figures.code_at(band_bus, STEP_AT), figures.code_at(dac_bus, STEP_AT)
    fin_step = CLOCKS[1] * (1 + step_size(ring, step_band, step_dac))
    spend(spent, "starts", model_begin)
    cpu = cpu_now()
    events = start_run(work, ring, trim, CLOCKS[1], own, "step_1p2", STEP_STOP, fin_step)
    spend(spent, "step", cpu)
    time63 = figures.t63(figures.bus_changes(events, deck.DAC_BITS), STEP_AT, STEP_STOP)
    print(f"track_t63_us = {time63 * 1e6:.2f}")
    print(f"track_bw_khz = {figures.bandwidth(time63) / 1e3:.2f}")
    sys.stdout.flush()

    # ramps from -40 to 125 C at 10 C/ms at 1.0 and 1.4 GHz and at the worst clock midway between band centres,
    # and back down at that clock
    midway, midway_ratio = worst_midway(ring, own)
    ramps = [(fin, COLD, HOT) for fin in (CLOCKS[0], midway, CLOCKS[2])] + [(midway, HOT, COLD)]
    cpu = cpu_now()
    found = parallel([(ramp_run, work, ring, fin, start, end,
                       f"ramp_{fin / 1e6:.0f}_{'up' if end > start else 'down'}") for fin, start, end in ramps])
    for (fin, start, end), (lost, ratio, band_start) in zip(ramps, found):
        label = f"{fin / 1e6:.0f}mhz_{'up' if end > start else 'down'}"
        print(f"drift_lost_{label} = {lost}")
        print(f"drift_detune_ratio_{label} = {ratio:.3f}")
        print(f"drift_band_{label} = {band_start}")
    spend(spent, "ramps", cpu)
    print(f"midway_clock_mhz = {midway / 1e6:.2f}")
    print(f"midway_fitted_ratio = {midway_ratio:.3f}")
    print(f"drift_lost = {sum(lost for lost, _, _ in found)}")
    print(f"drift_detune_ratio = {max(ratio for _, ratio, _ in found):.3f}")
    spend(spent, "model", model_begin)
    return 0


WRAPPER_COPY = None

if __name__ == "__main__":
    run_bench(main, "model bench", (BenchError, MeasureError, spicedeck.BenchError, deck.DeckError, fit.FitError,
                                    figures.FigureError, OSError, ValueError))
