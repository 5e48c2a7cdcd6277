#!/usr/bin/env python3
import argparse
import math
import re
import sys
from dataclasses import dataclass, field

import numpy as np


class MeasureError(ValueError):
    pass


# raw files

@dataclass
class Raw:
    title: str
    plotname: str
    flags: str
    names: list
    kinds: list
    data: np.ndarray
    matches: dict = field(default_factory=dict)

    def __contains__(self, name):
        return name in self.names

    def __getitem__(self, name):
        if name not in self.names:
            raise MeasureError(f"no vector named {name!r} in {self.plotname!r}")
        return self.data[:, self.names.index(name)]

    @property
    def scale(self):
        return self.data[:, 0]

    @property
    def time(self):
        if self.names[0] != "time":
            raise MeasureError(f"plot {self.plotname!r} has scale {self.names[0]!r}, not time")
        return self.scale

    def find(self, name):
        """Voltage of one node, given as 'ph0' or 'v(ph0)', also found below a subcircuit path."""
        wanted = _node_name(name)
        if wanted is None:
            return self[name]
        exact = []
        below = []
        for index, (vector, kind) in enumerate(zip(self.names, self.kinds)):
            node = _node_name(vector)
            if node is None or kind not in ("voltage", "v"):
                continue
            if node == wanted:
                exact.append(index)
            elif node.endswith("." + wanted):
                below.append(index)
        found = exact or below
        if not found:
            raise MeasureError(f"no voltage for node {name!r} in {self.plotname!r}")
        distinct = {self.names[index] for index in found}
        if len(distinct) > 1:
            raise MeasureError(f"node {name!r} is ambiguous: {sorted(distinct)}")
        columns = [self.data[:, index] for index in found]
        if any(not np.array_equal(columns[0], other) for other in columns[1:]):
            raise MeasureError(f"vector {self.names[found[0]]!r} appears twice with different data")
        self.matches[name] = self.names[found[0]]
        return columns[0]


def _node_name(name):
    text = name.strip().lower().replace(":", ".").replace("/", ".")
    if text.startswith("i(") or "#" in text or "," in text:
        return None
    match = re.fullmatch(r"v\((.+)\)", text)
    if match:
        text = match.group(1).strip()
    if not re.fullmatch(r"[^\s()]+", text):
        return None
    return text


def read_raw(path, plot=None):
    """One plot of an ngspice raw file, binary or ASCII; plot picks one of several by index."""
    plots = read_raw_plots(path)
    if plot is None:
        if len(plots) != 1:
            raise MeasureError(f"{path} holds {len(plots)} plots, pick one")
        return plots[0]
    try:
        return plots[plot]
    except IndexError:
        raise MeasureError(f"{path} holds {len(plots)} plots, not plot {plot}") from None


def read_raw_plots(path):
    try:
        with open(path, "rb") as stream:
            content = stream.read()
    except OSError as error:
        raise MeasureError(f"cannot read raw file {path}: {error.strerror}") from None
    if not content.strip():
        raise MeasureError(f"raw file {path} is empty")

    plots = []
    position = 0
    while position < len(content):
        if not content[position:].strip():
            break
        plot, position = _read_plot(content, position, path)
        plots.append(plot)
    return plots


def _read_plot(content, position, path):
    header = {}
    names = []
    kinds = []
    variables = None
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: header ends before the data")
        line = content[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if not line.strip():
            continue

        # variable table
        if variables is not None and line[0] in " \t":
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
                raise MeasureError(f"{path}: bad variable line {line!r}")
            names.append(fields[1])
            kinds.append(fields[2].lower())
            continue

        key, colon, value = line.partition(":")
        if not colon:
            raise MeasureError(f"{path}: bad header line {line!r}")
        key = key.strip().lower()
        if key == "variables":
            variables = True
            continue
        if key in ("binary", "values"):
            section = key
            break
        header[key] = value.strip()

    for required in ("flags", "no. variables", "no. points"):
        if required not in header:
            raise MeasureError(f"{path}: header lacks {required!r}")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError:
        raise MeasureError(f"{path}: bad counts in header") from None
    if count < 1 or len(names) != count:
        raise MeasureError(f"{path}: header gives {count} variables but lists {len(names)}")
    if points < 1:
        raise MeasureError(f"{path}: no data points")
    flags = header["flags"].lower().split()
    complex_data = "complex" in flags
    if not complex_data and "real" not in flags:
        raise MeasureError(f"{path}: unknown flags {header['flags']!r}")

    if section == "binary":
        width = 16 if complex_data else 8
        size = points * count * width
        if len(content) - position < size:
            raise MeasureError(f"{path}: truncated, {len(content) - position} of {size} data bytes")
        values = np.frombuffer(content, dtype="<f8", count=size // 8, offset=position)
        position += size
        if complex_data:
            values = values[0::2] + 1j * values[1::2]
        data = values.reshape(points, count).copy()
    else:
        data, position = _read_values(content, position, points, count, complex_data, path)

    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data holds non-finite values")
    rest = content[position:].lstrip()
    if rest and not (rest.startswith(b"Title:") or rest.startswith(b"Plotname:")):
        raise MeasureError(f"{path}: unreadable bytes after the data of {header.get('plotname')!r}")
    if names[0] == "time" and np.any(np.diff(data[:, 0].real) < 0):
        raise MeasureError(f"{path}: time runs backwards")

    raw = Raw(title=header.get("title", ""), plotname=header.get("plotname", ""),
              flags=header["flags"], names=names, kinds=kinds,
              data=data if complex_data else data.real)
    return raw, position


def _read_values(content, position, points, count, complex_data, path):
    wanted = points * (count + 1)
    tokens = []
    while len(tokens) < wanted and position < len(content):
        end = content.find(b"\n", position)
        end = len(content) if end < 0 else end
        line = content[position:end]
        if line.startswith(b"Title:") or line.startswith(b"Plotname:"):
            break
        tokens.extend(line.decode("latin-1").split())
        position = end + 1
    if len(tokens) != wanted:
        raise MeasureError(f"{path}: truncated, {len(tokens)} of {wanted} value fields")

    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    try:
        if [int(index) for index in table[:, 0]] != list(range(points)):
            raise ValueError
        if complex_data:
            data = np.array([[complex(*map(float, cell.split(","))) for cell in row]
                             for row in table[:, 1:]])
        else:
            data = np.array(table[:, 1:].tolist(), dtype=float)
    except (ValueError, TypeError):
        raise MeasureError(f"{path}: garbled values") from None
    return data, min(position, len(content))


# edges

def _check_waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and value differ in shape: {t.shape} and {v.shape}")
    if len(t) < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds non-finite values")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def crossings(t, v, level, rising=True):
    """Linearly interpolated times where v crosses level in one direction."""
    t, v = _check_waveform(t, v)
    if rising:
        index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        index = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def differential_edges(t, positive, negative, rising=True):
    return crossings(t, np.asarray(positive, dtype=float) - np.asarray(negative, dtype=float),
                     0.0, rising)


def decode_bus(t, bits, times, vdd):
    """Integer codes of a bus (bit waveforms MSB first) sampled at times, threshold vdd/2."""
    code = np.zeros(len(np.atleast_1d(times)), dtype=int)
    for bit in bits:
        t_checked, v = _check_waveform(t, bit)
        level = np.interp(np.atleast_1d(times), t_checked, v)
        code = 2 * code + (level > vdd / 2)
    return code


# phase of a divide-by-two

def output_phase(output_edges, input_edges):
    """Unwrapped phase in output degrees of each output edge against the input edges.

    Every input cycle is 180 output degrees. A positive phase means the output edge
    follows the input edge. Output edges outside the input edges are dropped.
    """
    output_edges = np.asarray(output_edges, dtype=float)
    input_edges = np.asarray(input_edges, dtype=float)
    if len(input_edges) < 2:
        raise MeasureError("need at least two input edges")
    if np.any(np.diff(input_edges) <= 0) or np.any(np.diff(output_edges) <= 0):
        raise MeasureError("edge times must rise")
    inside = output_edges[(output_edges >= input_edges[0]) & (output_edges <= input_edges[-1])]
    position = np.interp(inside, input_edges, np.arange(len(input_edges)))
    phase = 180.0 * position - 360.0 * np.arange(len(inside))
    if len(phase):
        phase -= 360.0 * math.floor(phase[0] / 360.0)
    return inside, phase


def cycle_slips(phase, cycle=180.0, centre=None):
    """Moves of the unwrapped phase by a whole input cycle or more from its lock state.

    The lock state starts at the first phase, or at the state of centre (a locked
    phase, modulo one cycle) nearest to the first phase, and follows every slip.
    """
    phase = np.asarray(phase, dtype=float)
    if len(phase) == 0:
        return 0
    slips = 0
    reference = phase[0]
    if centre is not None:
        reference = centre + cycle * round((phase[0] - centre) / cycle)
    for value in phase[1:]:
        steps = math.floor(abs(value - reference) / cycle)
        if steps:
            slips += steps
            reference += math.copysign(steps * cycle, value - reference)
    return slips


def peak_to_peak(values):
    values = np.asarray(values, dtype=float)
    if len(values) == 0:
        raise MeasureError("peak-to-peak of an empty window")
    return float(values.max() - values.min())


def wrap(angle, period=180.0):
    """Angle folded into [-period/2, period/2)."""
    return (angle + period / 2) % period - period / 2


def first_high(t, v, vdd):
    t, v = _check_waveform(t, v)
    if v[0] > vdd / 2:
        return float(t[0])
    rises = crossings(t, v, vdd / 2)
    return float(rises[0]) if len(rises) else None


# closed loop

LOOP_WINDOW = 100
LOOP_START_CYCLES = 4
LOOP_PP_LIMIT = 10.0


def loop_figures(raw, fin, vdd, preset_dac, centre_dac=None, direction=None,
                 window=LOOP_WINDOW, start_cycles=LOOP_START_CYCLES):
    if fin <= 0 or vdd <= 0:
        raise MeasureError("fin and vdd must be positive")
    if direction is None:
        if centre_dac is None or centre_dac == preset_dac:
            raise MeasureError("give a centre DAC code away from the preset, or the direction")
        direction = 1 if centre_dac > preset_dac else -1
    elif direction not in (1, -1):
        raise MeasureError("direction is +1 or -1")
    notes = []

    t = raw.time
    inp, inn, ph0, lock = (raw.find(name) for name in ("ckin_p", "ckin_n", "ph0", "lock"))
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

    # phase series
    times, phase = output_phase(crossings(t, ph0, vdd / 2), input_edges)
    final = phase[-(window + 1):]
    enough = len(phase) >= window + 1
    if not enough:
        notes.append(f"only {len(phase)} output edges, {window + 1} needed")
    slips = cycle_slips(final)
    phase_pp = peak_to_peak(final) if len(final) >= 2 else math.nan
    if enough and len(phase) >= window + 1 + start_cycles:
        phase_start = float(wrap(np.mean(phase[:start_cycles]) - np.mean(final)))
    else:
        phase_start = math.nan

    # codes and flag
    start_time = times[0] if len(times) else t[0]
    dac_start = int(decode_bus(t, dac, [start_time], vdd)[0])
    dac_end = int(decode_bus(t, dac, [t[-1]], vdd)[0])
    if dac_start != preset_dac:
        notes.append(f"DAC starts at {dac_start}, preset given as {preset_dac}")
    moved = (dac_end - preset_dac) * direction > 0
    lock_time = first_high(t, lock, vdd)
    if len(final):
        held = (t >= times[-len(final)]) & (t <= times[-1])
        lock_held = bool(np.all(lock[held] > vdd / 2))
    else:
        lock_held = False

    locked = int(enough and slips == 0 and phase_pp < LOOP_PP_LIMIT and lock_held and moved)
    figures = {
        "locked": locked,
        "slips": slips,
        "slips_total": cycle_slips(phase, centre=np.mean(final)) if len(final) else 0,
        "phase_pp_deg": phase_pp,
        "dac_start": dac_start,
        "dac_end": dac_end,
        "lock_time_ns": math.nan if lock_time is None else (lock_time - t[0]) * 1e9,
        "phase_start_deg": phase_start,
    }
    return figures, notes


# sampler phase index

def window_reads(t, sel, q, windows, period, vdd, settle=1.25):
    """Every read of q in each window (start, end), half a period after each rising sel edge.

    Edges less than settle periods after the window's start are skipped. A read is 1 above 0.8 vdd, 0 below
    0.2 vdd and None between.
    """
    t, sel = _check_waveform(t, sel)
    q = _check_waveform(t, q)[1]
    if period <= 0 or vdd <= 0:
        raise MeasureError("period and vdd must be positive")
    edges = crossings(t, sel, vdd / 2)
    reads = []
    for start, end in windows:
        if not start < end:
            raise MeasureError(f"window ({start}, {end}) is empty")
        chosen = edges[(edges >= start + settle * period) & (edges < end)]
        chosen = chosen[chosen + period / 2 <= t[-1]]
        if len(chosen) == 0:
            raise MeasureError(f"no sel edge to read in the window from {start * 1e9:.3f} ns")
        levels = np.interp(chosen + period / 2, t, q)
        reads.append([1 if level > 0.8 * vdd else 0 if level < 0.2 * vdd else None for level in levels])
    return reads


def agreed(reads):
    """1 or 0 when every read of a window agrees, None otherwise."""
    if not reads:
        raise MeasureError("a window holds no read")
    return reads[0] if reads[0] is not None and all(read == reads[0] for read in reads) else None


def window_decisions(t, sel, q, windows, period, vdd, settle=1.25):
    """Decision of each window: 1 or 0 when every read agrees, None otherwise (see window_reads)."""
    return [agreed(reads) for reads in window_reads(t, sel, q, windows, period, vdd, settle)]


def phase_transitions(decisions, count=64):
    """The two transitions of one sweep over every phase index, wrapping at the end.

    Returns (rising, falling): each the indices, in increasing order modulo the count, from the last
    index of the old value to the first of the new, with any unresolved index between.
    """
    if len(decisions) != count:
        raise MeasureError(f"a sweep holds {len(decisions)} decisions, not {count}")
    if any(value not in (0, 1, None) for value in decisions):
        raise MeasureError("a sweep holds a decision other than 0, 1 or unresolved")
    known = [index for index, value in enumerate(decisions) if value is not None]
    if not any(decisions[index] == 0 for index in known) or not any(decisions[index] == 1 for index in known):
        raise MeasureError("the sweep reads one value at every index, so the crossing was not found")

    found = {0: [], 1: []}
    for position, index in enumerate(known):
        following = known[(position + 1) % len(known)]
        if decisions[following] == decisions[index]:
            gap = (following - index) % count
            if gap > 1:
                raise MeasureError(f"unresolved decision between equal decisions after index {index}")
            continue
        span = [(index + step) % count for step in range((following - index) % count + 1)]
        if len(span) > 4:
            raise MeasureError(f"{len(span) - 2} unresolved decisions in a row after index {index}")
        found[decisions[following]].append(span)
    if len(found[0]) != 1 or len(found[1]) != 1:
        raise MeasureError(f"the sweep changes {len(found[0]) + len(found[1])} times, not twice")
    return found[1][0], found[0][0]


def _flip(series):
    """Direction and DAC offset of one index's flip from its reads {offset: decision}."""
    known = sorted((offset, value) for offset, value in series.items() if value is not None)
    if not known:
        raise MeasureError("an index has no resolved read")
    values = [value for _, value in known]
    changes = sum(1 for first, second in zip(values, values[1:]) if first != second)
    if changes > 1:
        raise MeasureError(f"reads {values} change more than once over the DAC offsets")
    if changes == 0:
        return 0, (-math.inf if values[0] == 1 else math.inf)
    step = next(position for position in range(len(values) - 1) if values[position] != values[position + 1])
    middle = (known[step][0] + known[step + 1][0]) / 2
    return (1 if values[0] == 0 else -1), middle


def irregular_indices(reads, transitions):
    """Indices of the transitions whose reads change more than once over the DAC offsets, as {index: reads}.

    A read taken with the ring right at an index's crossing can go either way, so such an index says nothing of
    the direction of its transition.
    """
    offsets = sorted({offset for offset, _ in reads})
    found = {}
    for index in (index for indices in transitions for index in indices):
        values = [reads[(offset, index)] for offset in offsets
                  if (offset, index) in reads and reads[(offset, index)] is not None]
        if sum(1 for first, second in zip(values, values[1:]) if first != second) > 1:
            found[index] = values
    return found


def pick_phase_index(reads, transitions):
    """Phase index whose flip lies nearest the centre DAC code, on the transition where a faster ring reads 1.

    reads maps (dac_offset, index) to 1, 0 or None, with offsets in DAC codes from the centre (a positive
    offset is a faster ring) and offset 0 among them. transitions are index lists as phase_transitions
    gives them. Returns the index, the offset of its flip and which transition (0 or 1) it lies on. Indices
    whose reads change more than once (irregular_indices) are left out.
    """
    offsets = sorted({offset for offset, _ in reads})
    if 0 not in offsets or offsets[0] >= 0 or offsets[-1] <= 0:
        raise MeasureError(f"reads at DAC offsets {offsets} do not bracket the centre")
    irregular = irregular_indices(reads, transitions)
    kinds = []
    flips = []
    for indices in transitions:
        found = {}
        for index in indices:
            series = {offset: reads[(offset, index)] for offset in offsets if (offset, index) in reads}
            if 0 not in series or series[0] is None:
                raise MeasureError(f"index {index} has no resolved read at the centre")
            if index not in irregular:
                found[index] = (series[0],) + _flip(series)
        directions = {direction for _, direction, _ in found.values() if direction}
        if len(directions) > 1:
            raise MeasureError(f"indices {indices} flip both ways as the DAC moves")
        kinds.append(directions.pop() if directions else 0)
        flips.append(found)
    negative = [number for number, kind in enumerate(kinds) if kind == 1]
    if len(negative) != 1 or kinds.count(-1) > 1:
        raise MeasureError(f"transitions flip {kinds} as the ring speeds up, not one from 0 to 1")

    number = negative[0]
    index, (_, _, offset) = min(flips[number].items(), key=lambda item: (abs(item[1][2]), -item[1][0]))
    if math.isinf(offset):
        raise MeasureError("no index of the transition flips within the DAC offsets")
    return index, offset, number


def run_bench(main, name, errors):
    """Runs a bench's main and exits with its status; a listed error is printed under the bench's name and
    exits with 1, so that signoff reads the run as failed."""
    try:
        sys.exit(main())
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return "nan" if math.isnan(value) else f"{value + 0.0:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.py")
    commands = parser.add_subparsers(dest="command", required=True)
    loop = commands.add_parser("loop", help="closed-loop lock verdict from a raw file")
    loop.add_argument("raw")
    loop.add_argument("--fin", type=float, required=True, help="forwarded clock, Hz")
    loop.add_argument("--vdd", type=float, required=True)
    loop.add_argument("--preset-dac", type=int, required=True)
    towards = loop.add_mutually_exclusive_group(required=True)
    towards.add_argument("--centre-dac", type=int, help="DAC code at zero detuning")
    towards.add_argument("--direction", choices=("up", "down"), help="DAC direction towards zero detuning")
    arguments = parser.parse_args(argv)

    try:
        raw = read_raw(arguments.raw)
        direction = None if arguments.direction is None else (1 if arguments.direction == "up" else -1)
        figures, notes = loop_figures(raw, arguments.fin, arguments.vdd, arguments.preset_dac,
                                      centre_dac=arguments.centre_dac, direction=direction)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    for query, name in raw.matches.items():
        if query != name and f"v({query})" != name:
            print(f"measure: {query} read from {name}", file=sys.stderr)
    for note in notes:
        print(f"measure: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
