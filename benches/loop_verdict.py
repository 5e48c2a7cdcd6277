#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.figures import first_rise, level_at  # noqa: E402
from waveform import (MeasureError, check_waveform, crossings, cycle_slips, differential_edges,  # noqa: E402
                      first_high, output_phase, peak_to_peak, read_raw, wrap)


# closed loop

LOOP_WINDOW = 100
LOOP_START_CYCLES = 4
LOOP_PP_LIMIT = 10.0
PRESET_DISTANCE = 8.0
END_TOLERANCE = 1.5
# the DAC bits change a few picoseconds apart, so a code held for less than this is a glitch of the change
DAC_HOLD = 2e-9


def bus_trace(t, bits, vdd, hold=DAC_HOLD, start=None):
    """Times and codes of a bus (bit waveforms MSB first) from start on: the first code and every change to a code
    that is then held for at least hold seconds."""
    if not bits:
        raise MeasureError("a bus needs at least one bit")
    t = check_waveform(t, bits[0])[0]
    code = np.zeros(len(t), dtype=int)
    for bit in bits:
        code = 2 * code + (check_waveform(t, bit)[1] > vdd / 2)
    if start is not None:
        kept = t >= start
        if not np.any(kept):
            raise MeasureError("the bus has no sample after its start")
        t, code = t[kept], code[kept]
    starts = np.concatenate([[0], np.nonzero(np.diff(code))[0] + 1])
    ends = np.append(t[starts[1:]], t[-1])
    times, codes = [], []
    for number, (start, end) in enumerate(zip(starts, ends)):
        value = int(code[start])
        if number and end - t[start] < hold and number != len(starts) - 1:
            continue
        if codes and value == codes[-1]:
            continue
        times.append(float(t[start]))
        codes.append(value)
    return times, codes


def turning_points(codes):
    """Codes at which a trace of DAC codes turns, then the code it ends at.

    The logic flags lock at a reversal and its tracking gear then holds the code within the same LSB, so the
    code a trace ends at is the far side of its last turn.
    """
    values = [code for number, code in enumerate(codes) if number == 0 or code != codes[number - 1]]
    points = [values[n] for n in range(1, len(values) - 1)
              if (values[n] - values[n - 1]) * (values[n + 1] - values[n]) < 0]
    if len(values) > 1:
        points.append(values[-1])
    return points


def end_code(codes):
    """Mean of the last two turning points of a DAC trace, nan with fewer than two."""
    points = turning_points(codes)
    return math.nan if len(points) < 2 else (points[-1] + points[-2]) / 2


def loop_verdict(phase, flag, codes, preset, crossing, direction, window=LOOP_WINDOW, limit=LOOP_PP_LIMIT,
                 distance=PRESET_DISTANCE, tolerance=END_TOLERANCE):
    """loop.locked from the output phase of each output cycle (degrees), whether the lock flag stayed set over each
    of those cycles, and the DAC trace; 1 or 0 with the reasons for a 0.

    direction is +1 where the preset lies below the crossing code, so the DAC must rise, and -1 above it.
    """
    if direction not in (1, -1):
        raise MeasureError("direction is +1 or -1")
    if len(phase) != len(flag):
        raise MeasureError("each output cycle needs its lock flag")
    if not codes:
        raise MeasureError("the DAC trace is empty")
    if not math.isfinite(crossing):
        raise MeasureError("the crossing code is not a number")
    reasons = []
    final = np.asarray(phase[-(window + 1):], dtype=float)
    if len(phase) < window + 1:
        reasons.append(f"only {len(phase)} output edges, {window + 1} needed")
    slips = cycle_slips(final)
    spread = peak_to_peak(final) if len(final) >= 2 else math.nan
    if slips:
        reasons.append(f"{slips} cycle slips in the last {window} output cycles")
    if not spread < limit:
        reasons.append(f"the output phase moves {spread:.2f} deg peak to peak, {limit:g} allowed")
    if not all(flag[-(window + 1):]) or not len(flag):
        reasons.append(f"the lock flag is not set over the last {window} output cycles")
    side = "below" if direction > 0 else "above"
    if (crossing - preset) * direction < distance:
        reasons.append(f"the preset {preset} lies {abs(crossing - preset):.2f} codes "
                       f"{'below' if crossing > preset else 'above'} the crossing code {crossing:.2f}, "
                       f"not at least {distance:g} {side} it")
    if codes[0] != preset:
        reasons.append(f"the DAC starts at {codes[0]}, not at the preset {preset}")
    points = turning_points(codes)
    mean = end_code(codes)
    if len(points) < 2:
        reasons.append(f"the DAC trace has {len(points)} turning points, two needed")
    elif not abs(mean - crossing) <= tolerance:
        reasons.append(f"the last two turning points average {mean:.2f}, {abs(mean - crossing):.2f} codes from "
                       f"the crossing code {crossing:.2f}, {tolerance:g} allowed")
    figures = {"slips": slips, "phase_pp_deg": spread, "dac_end_mean": mean, "turning_points": len(points)}
    return int(not reasons), reasons, figures


def held_over_cycles(t, level, edges, vdd):
    """For each output edge after the first, whether level stayed above vdd/2 since the edge before it."""
    t, level = check_waveform(t, level)
    edges = np.asarray(edges, dtype=float)
    high = level > vdd / 2
    held = []
    for begin, end in zip(edges[:-1], edges[1:]):
        inside = high[(t >= begin) & (t <= end)]
        held.append(bool(np.all(inside)) and bool(np.interp(end, t, level) > vdd / 2))
    return held


def loop_figures(raw, fin, vdd, preset_dac, crossing_code, direction, window=LOOP_WINDOW,
                 start_cycles=LOOP_START_CYCLES):
    """loop.locked and the figures behind it from a closed-loop run, with the reasons for a 0 and the DAC trace
    as (times, codes)."""
    if fin <= 0 or vdd <= 0:
        raise MeasureError("fin and vdd must be positive")
    t = raw.time
    inp, inn, ph0, lock, done = (raw.find(name) for name in ("ckin_p", "ckin_n", "ph0", "lock", "done"))
    dac = [raw.find(f"dac{bit}") for bit in range(5, -1, -1)]
    for name in ("ph0", "lock"):
        if np.max(raw.find(name)) > 1.25 * vdd:
            raise MeasureError(f"{name} swings far above vdd = {vdd}, check --vdd")

    # input clock
    input_edges = differential_edges(t, inp, inn)
    if len(input_edges) < 3:
        raise MeasureError("fewer than three input edges")
    period = float(np.median(np.diff(input_edges)))
    if abs(period * fin - 1) > 0.02:
        raise MeasureError(f"input runs at {1e-6 / period:.1f} MHz, not at --fin")

    # phase of each output cycle and the flag over it
    times, phase = output_phase(crossings(t, ph0, vdd / 2), input_edges)
    flag = held_over_cycles(t, lock, times, vdd) if len(times) >= 2 else []
    trace_times, codes = bus_trace(t, dac, vdd, start=times[0] if len(times) else None)
    locked, reasons, figures = loop_verdict(phase[1:], flag, codes, preset_dac, crossing_code, direction,
                                            window)
    final = phase[-(window + 1):]
    if len(phase) >= window + 1 + start_cycles:
        phase_start = float(wrap(np.mean(phase[:start_cycles]) - np.mean(final)))
    else:
        phase_start = math.nan

    # lock time from the acquisition entry
    entry = first_high(t, done, vdd)
    lock_time = first_high(t, lock, vdd)
    if entry is None:
        reasons.append("the acquisition entry (done) never rose")
        locked = 0
    figures = {
        "locked": locked,
        "slips": figures["slips"],
        "slips_total": cycle_slips(phase, centre=np.mean(final)) if len(final) else 0,
        "phase_pp_deg": figures["phase_pp_deg"],
        "dac_start": codes[0],
        "dac_end": codes[-1],
        "dac_end_mean": figures["dac_end_mean"],
        "turning_points": figures["turning_points"],
        "lock_time_ns": math.nan if lock_time is None or entry is None else (lock_time - entry) * 1e9,
        "phase_start_deg": phase_start,
    }
    return figures, reasons, (trace_times, codes)


def read_trace(path):
    """Output cycles of a closed-loop trace file: lines of "time_ns,phase_deg,dac,lock" ('#' starts a comment)."""
    try:
        with open(path) as stream:
            lines = stream.readlines()
    except OSError as error:
        raise MeasureError(f"cannot read a trace from {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        fields = text.split(",")
        try:
            if len(fields) != 4:
                raise ValueError
            row = (float(fields[0]), float(fields[1]), int(fields[2]), int(fields[3]))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not time_ns,phase_deg,dac,lock: {text!r}") from None
        if not all(math.isfinite(value) for value in row[:2]) or row[3] not in (0, 1) or not 0 <= row[2] <= 63:
            raise MeasureError(f"{path}:{number}: not time_ns,phase_deg,dac,lock: {text!r}")
        if rows and row[0] <= rows[-1][0]:
            raise MeasureError(f"{path}:{number}: time does not rise")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two output cycles")
    times, phase, dac, lock = (list(column) for column in zip(*rows))
    return times, phase, dac, lock


def trace_verdict(path, preset, crossing, direction, window=LOOP_WINDOW):
    """loop_verdict on a trace file, the flag of each cycle taken at its end."""
    _, phase, dac, lock = read_trace(path)
    codes = [code for number, code in enumerate(dac) if number == 0 or code != dac[number - 1]]
    return loop_verdict(phase[1:], [bool(value) for value in lock[1:]], codes, preset, crossing, direction, window)


# the specification's two runs at corners where the closed loop on transistors is too long

REFERENCE_CLOCKS = 10


def cycle_phases(t, theta, start, stop, fin):
    """Times of the output cycles from start to stop and the model ring's output phase in degrees at each, from
    its phase theta in radians; the sign is that of the transistor runs, where a leading ring's phase falls."""
    t, theta = check_waveform(t, theta)
    if not fin > 0:
        raise MeasureError("fin must be positive")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"cycles from {start * 1e9:.1f} to {stop * 1e9:.1f} ns lie outside the run")
    period = 2 / fin
    times = start + period * np.arange(int(math.floor((stop - start) / period + 1e-9)) + 1)
    return times, -np.degrees(np.interp(times, t, theta))


def flag_over_cycles(changes, times):
    """For each cycle between neighbouring times, whether a one-bit event trace stood at 1 all through it."""
    held = []
    for begin, end in zip(times[:-1], times[1:]):
        inside = [value for time, value in changes if begin < time <= end]
        held.append(level_at(changes, begin) == 1 and all(value == 1 for value in inside))
    return held


def codes_between(bus, start, stop):
    """Codes of a bus [(time, code), ...] from start to stop: the code in force at start, then each change."""
    before = [code for time, code in bus if time <= start]
    if not before or before[-1] is None:
        raise MeasureError(f"the bus holds no known code at {start * 1e9:.1f} ns")
    codes = [before[-1]]
    for time, code in bus:
        if start < time <= stop:
            if code is None:
                raise MeasureError(f"the bus is unknown at {time * 1e9:.1f} ns")
            if code != codes[-1]:
                codes.append(code)
    return codes


def settling_figures(t, theta, events, dac_bus, fin, preset, crossing, direction, window=LOOP_WINDOW):
    """loop.locked and its figures from the model's settling run: theta in radians over time, the logic's events
    {name: [(time, level), ...]} with d_done, d_lock and d_finish, and the DAC bus [(time, code), ...]. The run is
    judged up to the finish, as a transistor run that stops there; the reasons for a 0 and the DAC codes come
    with it."""
    for name in ("d_done", "d_lock", "d_finish"):
        if name not in events:
            raise MeasureError(f"the settling run's events lack {name}")
    t = check_waveform(t, theta)[0]
    entry = first_rise(events["d_done"])
    if entry is None:
        raise MeasureError("the acquisition entry (done) never rose in the settling run")
    finish = first_rise(events["d_finish"], entry)
    end = float(t[-1]) if finish is None else finish
    times, phase = cycle_phases(t, theta, entry, end, fin)
    flag = flag_over_cycles(events["d_lock"], times)
    codes = codes_between(dac_bus, entry, end)
    locked, reasons, figures = loop_verdict(list(phase[1:]), flag, codes, preset, crossing, direction, window)
    if finish is None:
        reasons.append(f"the finish never rose before the run's end at {end * 1e9:.1f} ns")
        locked = 0
    lock = first_rise(events["d_lock"], entry)
    figures |= {"locked": locked, "dac_start": codes[0], "dac_end": codes[-1],
                "lock_time_ns": math.nan if lock is None else (lock - entry) * 1e9}
    return figures, reasons, codes


def reference_verdict(phase, codes, crossing, cycles, limit=LOOP_PP_LIMIT, tolerance=END_TOLERANCE):
    """Verdict on the reference cycles on transistors, started in lock: the output phase of each output cycle over
    them (degrees) must not slip and must move less than limit peak to peak, and every DAC code of the trace must
    lie within tolerance of the crossing code. cycles is the number of output cycles the phase must cover."""
    if not codes:
        raise MeasureError("the DAC trace is empty")
    if not math.isfinite(crossing):
        raise MeasureError("the crossing code is not a number")
    reasons = []
    phase = np.asarray(phase, dtype=float)
    if len(phase) < cycles + 1:
        reasons.append(f"only {len(phase)} output edges, {cycles + 1} needed")
    slips = cycle_slips(phase) if len(phase) else 0
    spread = peak_to_peak(phase) if len(phase) >= 2 else math.nan
    if slips:
        reasons.append(f"{slips} cycle slips over the reference cycles")
    if not spread < limit:
        reasons.append(f"the output phase moves {spread:.2f} deg peak to peak, {limit:g} allowed")
    offset = max(abs(code - crossing) for code in codes)
    if not offset <= tolerance:
        reasons.append(f"the DAC reaches {offset:.2f} codes from the crossing code {crossing:.2f}, "
                       f"{tolerance:g} allowed")
    figures = {"slips": slips, "phase_pp_deg": spread, "dac_offset_max": offset}
    return int(not reasons), reasons, figures


def reference_figures(raw, fin, vdd, crossing, clocks=REFERENCE_CLOCKS):
    """The reference verdict from a transistor run entered at acquisition in lock, over clocks logic clocks
    (16 input cycles each) from the entry; its figures, reasons and the DAC codes over those clocks."""
    if fin <= 0 or vdd <= 0:
        raise MeasureError("fin and vdd must be positive")
    t = raw.time
    inp, inn, ph0, done = (raw.find(name) for name in ("ckin_p", "ckin_n", "ph0", "done"))
    dac = [raw.find(f"dac{bit}") for bit in range(5, -1, -1)]
    entry = first_high(t, done, vdd)
    if entry is None:
        raise MeasureError("the acquisition entry (done) never rose in the reference run")
    stop = entry + clocks * 16 / fin
    if t[-1] < stop - 0.5 / fin:
        raise MeasureError(f"the reference run ends at {t[-1] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")
    input_edges = differential_edges(t, inp, inn)
    times, phase = output_phase(crossings(t, ph0, vdd / 2), input_edges)
    inside = (times >= entry) & (times <= stop)
    trace_times, codes = bus_trace(t, dac, vdd, start=entry)
    codes = [code for when, code in zip(trace_times, codes) if when <= stop]
    locked, reasons, figures = reference_verdict(phase[inside], codes, crossing, clocks * 8 - 1)
    figures |= {"locked": locked, "dac_start": codes[0], "dac_end": codes[-1]}
    return figures, reasons, codes


# operating point of the open-loop runs

def beat_frequency(edges, window, beat_with, cycles):
    """Mean frequency in MHz of the rising edges within window (start, end), averaged over the last whole periods
    of its beat with beat_with (Hz), or over the whole window where it holds less than one beat period.

    A ring pulled by a clock it does not lock to has its period modulated at the beat, so a mean over part of a
    beat period is off by a fraction of the pull.
    """
    edges = np.asarray(edges, dtype=float)
    start, end = window
    inside = edges[(edges >= start) & (edges < end)]
    if len(inside) < cycles + 1:
        raise MeasureError(f"{len(inside)} edges in the window from {start * 1e9:.3f} ns, {cycles + 1} needed")
    used = inside
    for _ in range(3):
        frequency = (len(used) - 1) / (used[-1] - used[0])
        beat = abs(frequency - beat_with)
        whole = math.floor((inside[-1] - inside[0]) * beat)
        if whole < 1:
            break
        span = whole / beat
        used = inside[inside >= inside[-1] - span - 0.5 / frequency]
        if len(used) < cycles + 1:
            used = inside[-(cycles + 1):]
            break
    return 1e-6 * (len(used) - 1) / (used[-1] - used[0])


# crossing code and locking range

def transitions_between(decisions):
    """Pairs of neighbouring indices, as (reads 0, reads 1), between which the kept decision changes.

    decisions maps index to 1, 0 or None; only resolved indices count, so a pair may straddle unresolved ones.
    Pairs run in increasing index order, wrapping round; an index gap wider than one stays a gap.
    """
    known = sorted(index for index, value in decisions.items() if value is not None)
    if len(known) < 2:
        raise MeasureError("fewer than two resolved decisions")
    if any(decisions[index] not in (0, 1) for index in known):
        raise MeasureError("a decision other than 0, 1 or unresolved")
    pairs = []
    for position, index in enumerate(known):
        following = known[(position + 1) % len(known)]
        if decisions[following] != decisions[index]:
            pairs.append((index, following) if decisions[index] == 0 else (following, index))
    return pairs


def transition_gap(pairs, count=128):
    """Indices from the last one reading 0 before the 1s to the last one reading 1 before the 0s, from the two
    pairs (reads 0, reads 1) of a sweep."""
    starts = {}
    for zero, one in pairs:
        kind = "rising" if (one - zero) % count <= count // 2 else "falling"
        if kind in starts:
            raise MeasureError(f"pairs {pairs} hold two {kind} transitions")
        starts[kind] = zero if kind == "rising" else one
    if len(starts) != 2:
        raise MeasureError(f"pairs {pairs} are not one rising and one falling transition")
    return (starts["falling"] - starts["rising"]) % count


def indices_between(low, high, count=128):
    """Indices strictly between low and high going up, wrapping at count."""
    return [(low + step) % count for step in range(1, (high - low) % count)]


def flip_code(reads):
    """Code where one index's kept decision flips, from {DAC code: 1, 0 or None}, and whether a faster ring
    (higher code) reads 1; the code is the middle of the two nearest codes that read apart.

    Returns None where every resolved read agrees. More than one change is an error.
    """
    known = sorted((code, value) for code, value in reads.items() if value is not None)
    values = [value for _, value in known]
    changes = [n for n in range(len(values) - 1) if values[n] != values[n + 1]]
    if not changes:
        return None
    if len(changes) > 1:
        raise MeasureError(f"reads {values} at codes {[code for code, _ in known]} change more than once")
    n = changes[0]
    return (known[n][0] + known[n + 1][0]) / 2, values[n + 1] == 1


def crossing_from_phases(code_phases, reads, steps, overlap=0.5):
    """Crossing code of one index and the width of the gap it lies in, from the ring's phase against the sampler's
    clock edge.

    code_phases {code: degrees} and reads {code: 1, 0 or None} are the DAC steps, steps [(degrees, read)] more
    reads at phases reached by other means (the forwarded clock stepped). Every read is placed at the code where
    the DAC steps give its phase, on straight lines between neighbouring codes and past the end codes, and the
    crossing is the middle of the highest code reading 0 and the lowest reading 1, a faster ring reading 1. Where
    they overlap by up to overlap codes, the crossing is the middle of the overlap and its width is returned.
    """
    codes = sorted(code for code in code_phases if math.isfinite(code_phases[code]))
    if len(codes) < 2:
        raise MeasureError("fewer than two DAC steps with a phase")
    phases = np.array([code_phases[code] for code in codes], dtype=float)
    slopes = np.diff(phases)
    if not (np.all(slopes > 0) or np.all(slopes < 0)):
        raise MeasureError(f"the ring's phase {np.round(phases, 2).tolist()} does not move one way over the codes")
    if slopes[0] < 0:
        phases, codes = phases[::-1], codes[::-1]

    def place(phase):
        below = int(np.clip(np.searchsorted(phases, phase) - 1, 0, len(phases) - 2))
        a, b = phases[below], phases[below + 1]
        return codes[below] + (phase - a) / (b - a) * (codes[below + 1] - codes[below])

    placed = [(float(code), value) for code, value in reads.items() if value is not None]
    placed += [(place(phase), value) for phase, value in steps if value is not None and math.isfinite(phase)]
    zeros = [code for code, value in placed if value == 0]
    ones = [code for code, value in placed if value == 1]
    if not zeros or not ones:
        raise MeasureError("the reads do not hold both a 0 and a 1")
    low, high = max(zeros), min(ones)
    # two runs can place the flip a little apart, and the crossing then lies within the band where they overlap
    if low - high > overlap:
        raise MeasureError(f"a read of 0 at {low:.2f} lies {low - high:.2f} codes above a read of 1 at {high:.2f}")
    return (low + high) / 2, abs(high - low)


def nearest_flip(flips, zero):
    """The index whose flip code lies nearest the zero-detuning code, from {index: flip code}; on a tie the
    lower code."""
    if not flips:
        raise MeasureError("no index flips")
    return min(flips, key=lambda index: (abs(flips[index] - zero), flips[index]))


def residual_detuning(crossing, zero, width):
    """Crossing code less zero-detuning code as a fraction of the locking range L, all in DAC codes; positive where
    the loop settles with the ring faster than fin/2."""
    if not width > 0:
        raise MeasureError("the locking range must be positive")
    return (crossing - zero) / width


def adler_phase(codes, theta0, zero, width):
    """Locked output phase in degrees at DAC codes: sin 2(theta0 - theta) = (code - zero) / width.

    A faster ring leads the input, so its phase (output edge after input edge) falls as the code rises.
    """
    ratio = (np.asarray(codes, dtype=float) - zero) / width
    if np.any(np.abs(ratio) >= 1):
        raise MeasureError("a code lies outside the locking range")
    return theta0 - np.degrees(np.arcsin(ratio)) / 2


def locking_range(codes, phases, zero, iterations=200):
    """One-sided locking range L in DAC codes and the phase at zero detuning, fitted to the ring's locked phase
    (degrees) at several codes by least squares: sin 2(theta0 - theta) = (code - zero) / L."""
    codes = np.asarray(codes, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if len(codes) != len(phases) or len(set(codes.tolist())) < 2 or not np.all(np.isfinite(phases)):
        raise MeasureError("the locking range needs finite phases at two codes or more")
    reach = float(np.max(np.abs(codes - zero)))
    if reach == 0:
        raise MeasureError("every code lies at zero detuning")

    def error(inverse):
        shifted = phases + np.degrees(np.arcsin(np.clip((codes - zero) * inverse, -1, 1))) / 2
        return float(np.sum((shifted - shifted.mean()) ** 2)), float(shifted.mean())

    # golden-section search over 1/L
    low, high = 1e-6 / reach, (1 - 1e-9) / reach
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(iterations):
        a, b = high - ratio * (high - low), low + ratio * (high - low)
        if error(a)[0] < error(b)[0]:
            high = b
        else:
            low = a
    inverse = (low + high) / 2
    if inverse <= 1.01e-6 / reach or inverse >= (1 - 1e-3) / reach:
        raise MeasureError("the ring's phase does not fall across the codes as a locked ring's does")
    residual = math.sqrt(error(inverse)[0] / len(codes))
    return 1 / inverse, error(inverse)[1], residual


def preset_code(crossing, direction, distance=PRESET_DISTANCE):
    """DAC preset at least distance codes below (direction +1) or above (-1) the crossing code."""
    if direction not in (1, -1):
        raise MeasureError("direction is +1 or -1")
    code = math.floor(crossing - distance) if direction > 0 else math.ceil(crossing + distance)
    if not 0 <= code <= 63:
        raise MeasureError(f"a preset {distance:g} codes {'below' if direction > 0 else 'above'} the crossing "
                           f"code {crossing:.2f} lies outside the DAC")
    return code


def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return "nan" if math.isnan(value) else f"{value + 0.0:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="loop_verdict.py")
    commands = parser.add_subparsers(dest="command", required=True)
    loop = commands.add_parser("loop", help="closed-loop lock verdict from a raw file")
    loop.add_argument("raw")
    loop.add_argument("--fin", type=float, required=True, help="forwarded clock, Hz")
    loop.add_argument("--vdd", type=float, required=True)
    loop.add_argument("--preset-dac", type=int, required=True)
    loop.add_argument("--crossing-code", type=float, required=True,
                      help="DAC code where the chosen phase index's kept decision flips")
    loop.add_argument("--direction", choices=("up", "down"), required=True,
                      help="up where the preset lies below the crossing code")
    arguments = parser.parse_args(argv)

    try:
        raw = read_raw(arguments.raw)
        direction = 1 if arguments.direction == "up" else -1
        figures, reasons, (times, codes) = loop_figures(raw, arguments.fin, arguments.vdd, arguments.preset_dac,
                                                        arguments.crossing_code, direction)
    except MeasureError as error:
        print(f"loop_verdict: {error}", file=sys.stderr)
        return 1

    for query, name in raw.matches.items():
        if query != name and f"v({query})" != name:
            print(f"loop_verdict: {query} read from {name}", file=sys.stderr)
    for reason in reasons:
        print(f"loop_verdict: not locked: {reason}", file=sys.stderr)
    # signoff judges every name = number line, so the trace goes to stderr
    print("loop_verdict: dac_trace " + ",".join(str(code) for code in codes), file=sys.stderr)
    print("loop_verdict: dac_trace_ns " + ",".join(f"{when * 1e9:.1f}" for when in times), file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
