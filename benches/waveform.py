import math
import re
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

def check_waveform(t, v):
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
    t, v = check_waveform(t, v)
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
        t_checked, v = check_waveform(t, bit)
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
    t, v = check_waveform(t, v)
    if v[0] > vdd / 2:
        return float(t[0])
    rises = crossings(t, v, vdd / 2)
    return float(rises[0]) if len(rises) else None
