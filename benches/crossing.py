import math

import numpy as np

from waveform import MeasureError


def flip(phases, values):
    """Phase where a kept decision flips from 0 to 1 as the sampling phase rises, and the gap it lies in.

    phases are output degrees on a circle, values 0 or 1. Read round the circle in phase order, the values
    must change from 0 to 1 exactly once (and back once). The flip is the middle of the closest 0 below a 1,
    and the gap is their distance.
    """
    phases = np.asarray(phases, dtype=float)
    if len(phases) != len(values) or len(phases) < 2:
        raise MeasureError("a flip needs at least two decisions, each with its phase")
    if not np.all(np.isfinite(phases)) or any(value not in (0, 1) for value in values):
        raise MeasureError("a flip needs finite phases and decisions of 0 or 1")
    order = np.argsort(phases % 360.0)
    ordered = [values[index] for index in order]
    wrapped = phases[order] % 360.0
    if len(set(ordered)) < 2:
        raise MeasureError(f"every decision reads {ordered[0]}, so the flip was not found")
    rises = [position for position in range(len(ordered))
             if ordered[position - 1] == 0 and ordered[position] == 1]
    if len(rises) != 1:
        raise MeasureError(f"the decisions flip from 0 to 1 {len(rises)} times round the cycle")
    position = rises[0]
    below, above = wrapped[position - 1], wrapped[position]
    gap = (above - below) % 360.0
    return (below + gap / 2) % 360.0, gap


def wrong_decisions(phases, values, crossing_deg):
    """Kept decisions that are not 1 above the crossing and 0 below it, within half a turn; None counts."""
    if len(phases) != len(values):
        raise MeasureError("each decision needs its phase")
    wrong = 0
    for phase, value in zip(phases, values):
        if not math.isfinite(phase):
            raise MeasureError("a judged decision has no phase")
        offset = (phase - crossing_deg + 180.0) % 360.0 - 180.0
        wrong += value != (1 if offset > 0 else 0)
    return wrong


def drift_ps(cold_deg, hot_deg, output_period):
    """Largest move of a crossing between two temperatures, in time at the output period."""
    if set(cold_deg) != set(hot_deg) or not cold_deg:
        raise MeasureError("drift needs the same indices at both temperatures")
    if not output_period > 0:
        raise MeasureError("the output period must be positive")
    moves = [((hot_deg[index] - cold_deg[index] + 180.0) % 360.0 - 180.0) for index in cold_deg]
    return max(abs(move) for move in moves) / 360.0 * output_period * 1e12


def read_decisions(path):
    """Kept decisions from a file of lines "index,phase_deg,kept" ('#' starts a comment), by index."""
    try:
        with open(path) as stream:
            lines = stream.readlines()
    except OSError as error:
        raise MeasureError(f"cannot read decisions from {path}: {error.strerror}") from None
    found = {}
    for number, line in enumerate(lines, 1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        fields = [field.strip() for field in text.split(",")]
        try:
            index, phase, value = int(fields[0]), float(fields[1]), int(fields[2])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: not index,phase_deg,kept: {text!r}") from None
        if len(fields) != 3 or value not in (0, 1) or not math.isfinite(phase) or not 0 <= index < 64:
            raise MeasureError(f"{path}:{number}: not index,phase_deg,kept: {text!r}")
        phases, values = found.setdefault(index, ([], []))
        phases.append(phase)
        values.append(value)
    if not found:
        raise MeasureError(f"{path} holds no decision")
    return found
