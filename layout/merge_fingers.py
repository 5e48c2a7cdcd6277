import re
import sys
from collections import OrderedDict

# Magic extracts every finger of a MOSFET as a device of its own, which triples the ring's transistor count
# against the schematic's nf devices and with it every bench's CPU. Fingers that share all four nets, model,
# length and finger width are written back as one device with nf fingers and their summed junctions; ngspice
# under the kit's settings bins such a device per finger, so it simulates as the fingers did.

SIZES = ("w", "l", "ad", "as", "pd", "ps")


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, {size: value}) of a MOSFET line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "Xx" or "fet" not in words[5]:
        return None
    params = {}
    for word in words[6:]:
        key, _, text = word.partition("=")
        if not text:
            raise ValueError("unreadable parameter %r in %s" % (word, words[0]))
        params[key.lower()] = float(text)
    missing = [key for key in SIZES if key not in params]
    extra = sorted(set(params) - set(SIZES))
    if missing or extra:
        raise ValueError("%s: sizes %s missing, %s unexpected" % (words[0], missing, extra))
    return words[0], words[1], words[2], words[3], words[4], words[5], params


def merge(text):
    """The netlist text with the parallel fingers of every MOSFET merged, as described above."""
    groups = OrderedDict()
    lines = []
    for line in text.splitlines():
        mos = parse_mos(line)
        if mos is None:
            lines.append(line)
            continue
        name, drain, gate, source, bulk, model, params = mos
        ends = tuple(sorted((drain, source)))
        key = (ends, gate, bulk, model, params["l"], params["w"])
        if key not in groups:
            groups[key] = {"name": name, "count": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            lines.append(key)
        group = groups[key]
        group["count"] += 1
        flipped = drain != ends[0]
        group["ad"] += params["as" if flipped else "ad"]
        group["as"] += params["ad" if flipped else "as"]
        group["pd"] += params["ps" if flipped else "pd"]
        group["ps"] += params["pd" if flipped else "ps"]

    written = []
    for line in lines:
        if not isinstance(line, tuple):
            written.append(line)
            continue
        (first, second), gate, bulk, model, length, width = line
        group = groups[line]
        count = group["count"]
        written.append("%s %s %s %s %s %s w=%.6g l=%.6g nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g"
                       % (group["name"], first, gate, second, bulk, model, width * count, length, count,
                          group["ad"], group["as"], group["pd"], group["ps"]))
    return "\n".join(written) + "\n"


def main(source, target):
    with open(source) as handle:
        text = handle.read()
    if not re.search(r"(?im)^\.subckt\s", text):
        raise SystemExit("merge_fingers: no subcircuit in %s" % source)
    merged = merge(text)
    with open(target, "w") as handle:
        handle.write(merged)
    before = sum(parse_mos(line) is not None for line in text.splitlines())
    after = sum(" nf=" in line for line in merged.splitlines())
    print("merge_fingers: %d MOSFET fingers written as %d devices" % (before, after))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED MERGED")
    main(sys.argv[1], sys.argv[2])
