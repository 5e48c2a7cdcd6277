import bisect
import math


class FigureError(ValueError):
    pass


def read_vcd(text):
    """Value changes of one-bit signals in an ngspice event dump: {name: [(time s, 0 or 1 or None), ...]}."""
    names, scale, changes = {}, None, {}
    lines = iter(text.splitlines())
    for line in lines:
        words = line.split()
        if words[:1] == ["$timescale"]:
            unit = " ".join(words[1:]).replace("$end", "").strip()
            if unit not in ("1 ps", "1ps", "1 fs", "1fs", "1 ns", "1ns"):
                raise FigureError(f"unknown time scale {unit!r}")
            scale = {"ps": 1e-12, "fs": 1e-15, "ns": 1e-9}[unit.replace("1", "").strip()]
        elif words[:1] == ["$var"]:
            if len(words) < 6 or words[2] != "1":
                raise FigureError(f"bad variable line {line!r}")
            names[words[3]] = words[4]
            changes[words[4]] = []
        elif words[:1] == ["$enddefinitions"]:
            break
    if scale is None or not names:
        raise FigureError("the dump has no time scale or no signal")
    time = 0.0
    for line in lines:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line.startswith("#"):
            try:
                time = int(line[1:]) * scale
            except ValueError:
                raise FigureError(f"bad time line {line!r}") from None
            continue
        value, code = line[0], line[1:]
        if code not in names or value not in "01xzXZ":
            raise FigureError(f"bad change line {line!r}")
        changes[names[code]].append((time, int(value) if value in "01" else None))
    return changes


def level_at(trace, when):
    """Value of a trace at a time (the last change at or before it); None before its first change."""
    position = bisect.bisect_right(trace, when, key=lambda change: change[0])
    return trace[position - 1][1] if position else None


def first_rise(trace, after=0.0):
    """Time the trace first goes to 1 at or after after; None if it never does."""
    previous = level_at(trace, after)
    if previous == 1:
        return after
    for time, level in trace:
        if time >= after and level == 1:
            return time
    return None


def falls(trace, start, end):
    """Changes from 1 to 0 between start and end."""
    count, previous = 0, level_at(trace, start)
    for time, level in trace:
        if start < time <= end:
            if previous == 1 and level == 0:
                count += 1
            previous = level
    return count


def bus_changes(changes, names):
    """Every change of a bus (bit names MSB first) as [(time, code), ...], bits that change at one time merged;
    the first entry is the code at the dump's start. A bit that is unknown gives None."""
    missing = [name for name in names if name not in changes]
    if missing:
        raise FigureError(f"the dump lacks {missing}")
    events = sorted((time, position, level) for position, name in enumerate(names)
                    for time, level in changes[name])
    state = [None] * len(names)
    found = []
    for number, (time, position, level) in enumerate(events):
        state[position] = level
        if number + 1 < len(events) and events[number + 1][0] == time:
            continue
        code = None
        if None not in state:
            code = 0
            for bit in state:
                code = 2 * code + bit
        if not found or found[-1][1] != code:
            found.append((time, code))
    return found


def code_at(bus, when):
    return level_at(bus, when)


def code_changes(bus, start, end):
    """Changes of a bus code between start and end."""
    return sum(1 for time, _ in bus[1:] if start < time <= end)


def drift_lost(lock, band, ready, end):
    """Lock-flag drops plus band changes after ready until end."""
    if ready is None:
        raise FigureError("ready never rose, so the ramp has no start")
    if not end > ready:
        raise FigureError("the ramp ends before ready")
    return falls(lock, ready, end) + code_changes(band, ready, end)


def t63(bus, step_time, end, settled_share=0.25):
    """Time from a step to 63 % of the DAC's final move, on the staircase of its codes, less the step's time.

    The move is the mean code over the last settled_share of the time after the step, less the code at the step.
    The staircase is read as passing j - 1/2 codes of the move when the code first reaches the old code plus j,
    and the time of 63 % is interpolated between those points, from zero at the step.
    """
    if not end > step_time:
        raise FigureError("the run ends before the step")
    start = code_at(bus, step_time)
    if start is None:
        raise FigureError("the DAC is unknown at the step")
    settle = end - settled_share * (end - step_time)
    points = [(time, code) for time, code in bus if time <= end]
    total, previous_time, previous_code = 0.0, settle, code_at(bus, settle)
    for time, code in points:
        if time > settle:
            total += previous_code * (time - previous_time)
            previous_time, previous_code = time, code
    total += previous_code * (end - previous_time)
    move = total / (end - settle) - start
    if abs(move) < 1:
        raise FigureError(f"the DAC moves {move:.2f} codes after the step, less than one")
    sign = 1 if move > 0 else -1
    target = 0.63 * abs(move)
    curve = [(step_time, 0.0)]
    reached = 0
    for time, code in points:
        if time <= step_time:
            continue
        while (code - start) * sign >= reached + 1:
            reached += 1
            curve.append((time, reached - 0.5))
    for (t0, y0), (t1, y1) in zip(curve, curve[1:]):
        if y0 <= target <= y1:
            return t0 + (t1 - t0) * (target - y0) / (y1 - y0) - step_time
    raise FigureError(f"the DAC never reaches 63 % of its move of {move:.2f} codes")


def bandwidth(time63):
    if not time63 > 0:
        raise FigureError("t63 must be positive")
    return 1 / (2 * math.pi * time63)


def detune_ratio(highest, lowest):
    """Largest residual detuning over L from the highest and lowest ratio over a run."""
    if not (math.isfinite(highest) and math.isfinite(lowest)) or highest < lowest:
        raise FigureError(f"bad ratio extremes {highest!r} and {lowest!r}")
    return max(abs(highest), abs(lowest))
