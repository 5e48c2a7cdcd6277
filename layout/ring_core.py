import math
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "spice", "ring_core.sp")
OUTPUT = os.path.join(ROOT, "build", "layout", "ring_core.gds")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44), "m3label": (70, 5), "m3pin": (70, 16), "boundary": (235, 4),
}

# wiring pitches and widths
TRACK_PITCH = 0.56
TRACK_WIDTH = 0.30
STUB = 0.26
TRUNK = 0.40
TRUNK_PITCH = 0.90
RING_TRUNK_PITCH = 1.6
# nets that the code lines must not couple into
QUIET = {"t1", "t2", "gi1", "gi2", "ci1", "ci2", "si", "vbpr", "vtail", "vinj", "vci", "vbn"}
ROW_GAP = 0.6
DEVICE_GAP = 0.8


def snap(value):
    return round(value * 200) / 200


# netlist

class Device:
    def __init__(self, name, pins, model, params):
        self.name = name
        self.pins = pins
        self.model = model
        self.params = params

    @property
    def kind(self):
        if "fet" in self.model:
            return "mos"
        if "cap_mim" in self.model:
            return "mim"
        if "res_high_po" in self.model:
            return "res"
        raise ValueError("%s: no drawing for model %s" % (self.name, self.model))


def read_netlist(path):
    devices = {}
    ports = None
    text = open(path).read()
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "ring_core":
            ports = words[2:]
        elif words[0].lower() == ".ends":
            break
        elif ports is not None and words[0][0].lower() == "x":
            pins = [w for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            model = pins.pop()
            devices[words[0].lower()] = Device(words[0].lower(), pins, model, params)
        elif ports is not None and words[0][0].lower() not in "c":
            raise ValueError("ring_core: no drawing for element %s" % words[0])
    if ports is None:
        raise ValueError("ring_core: subcircuit not found in %s" % path)
    return ports, devices


def value(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


# drawing

class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ring_core")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.regions = {name: db.Region() for name in ("nwell", "nsdm", "psdm", "lvtn", "npc", "rpm")}
        self.wires = []

    def box(self, layer, x1, y1, x2, y2, net=None):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        rect = db.Box(int(round(left * 1000)), int(round(bottom * 1000)),
                      int(round(right * 1000)), int(round(top * 1000)))
        if layer in self.regions:
            self.regions[layer].insert(rect)
        else:
            self.top.shapes(self.index[layer]).insert(rect)
        if net is not None:
            self.wires.append((layer, left, bottom, right, top, net))

    def cut_array(self, layer, size, space, x1, y1, x2, y2, margin_x, margin_y):
        pitch = size + space
        nx = max(1, int((x2 - x1 - 2 * margin_x - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - 2 * margin_y - size) / pitch + 1e-6) + 1)
        x0 = snap((x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2)
        y0 = snap((y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)

    def label(self, text, x, y):
        self.box("m3pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.top.shapes(self.index["m3label"]).insert(db.Text(text, int(round(x * 1000)), int(round(y * 1000))))

    def finish(self):
        # implants and wells merged across small gaps, so no sliver is left between neighbours
        for name, region in self.regions.items():
            grow = 200 if name in ("nsdm", "psdm") else 300
            merged = region.merged().sized(grow).sized(-grow)
            self.top.shapes(self.index[name]).insert(merged)

    def check_wires(self):
        spacing = {"m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3, "li": 0.17}
        problems = []
        by_layer = {}
        for wire in self.wires:
            by_layer.setdefault(wire[0], []).append(wire)
        for layer, wires in by_layer.items():
            gap = spacing.get(layer, 0.2)
            wires.sort(key=lambda w: w[1])
            for i, a in enumerate(wires):
                for b in wires[i + 1:]:
                    if b[1] > a[3] + gap:
                        break
                    if a[5] == b[5]:
                        continue
                    if b[2] < a[4] + gap - 1e-6 and a[2] < b[4] + gap - 1e-6 and b[1] < a[3] + gap - 1e-6:
                        problems.append("%s: %s at (%.3f, %.3f) against %s at (%.3f, %.3f)"
                                        % (layer, a[5], a[1], a[2], b[5], b[1], b[2]))
        return problems


class Mirror:
    """a drawing that flips every shape left to right about a vertical line"""

    def __init__(self, drawing, centre):
        self.drawing = drawing
        self.centre = centre

    def box(self, layer, x1, y1, x2, y2, net=None):
        self.drawing.box(layer, 2 * self.centre - x2, y1, 2 * self.centre - x1, y2, net)

    def cut_array(self, layer, size, space, x1, y1, x2, y2, margin_x, margin_y):
        self.drawing.cut_array(layer, size, space, 2 * self.centre - x2, y1, 2 * self.centre - x1, y2,
                               margin_x, margin_y)


class Terminal:
    """a wire end that rises (or falls) from a device to its net's track in a channel"""

    def __init__(self, net, x, y, layer="m1"):
        self.net = net
        self.x = x
        self.y = y
        self.layer = layer


# devices: each returns its size and, once placed, draws itself and lists its terminals

class Mos:
    COLUMN = 0.29

    def __init__(self, device, finger_max):
        self.device = device
        self.w = value(device.params["w"])
        self.l = value(device.params["l"])
        nf = int(device.params.get("nf", "1"))
        fingers = nf
        while self.w / fingers > finger_max + 1e-9 or abs(self.w * 200 / fingers - round(self.w * 200 / fingers)) > 1e-6:
            fingers += nf
        self.fingers = fingers
        self.finger_w = self.w / fingers
        self.pmos = "pfet" in device.model
        self.lvt = "lvt" in device.model
        self.pitch = self.l + self.COLUMN
        self.width = 0.45 + 0.3 + fingers * self.pitch + self.COLUMN
        self.gate_bar = 0.25
        self.height = self.finger_w + self.gate_bar + 0.33

    def draw(self, drawing, x, y):
        d, g, s, b = self.device.pins
        x0 = x + 0.45 + 0.3 + self.COLUMN / 2
        top = y + self.finger_w
        right = x0 + self.fingers * self.pitch
        implant = "psdm" if self.pmos else "nsdm"
        drawing.box("diff", x0 - self.COLUMN / 2, y, right + self.COLUMN / 2, top)
        drawing.box(implant, x0 - self.COLUMN / 2 - 0.125, y - 0.125, right + self.COLUMN / 2 + 0.125, top + 0.125)
        if self.lvt:
            drawing.box("lvtn", x0 - self.COLUMN / 2 - 0.18, y - 0.18, right + self.COLUMN / 2 + 0.18, top + 0.18)
        if self.pmos:
            drawing.box("nwell", x0 - self.COLUMN / 2 - 0.18, y - 0.18, right + self.COLUMN / 2 + 0.18, top + 0.18)

        # fingers and the gate bar above the diffusion
        bar = top + self.gate_bar
        for i in range(self.fingers):
            left = x0 + self.COLUMN / 2 + i * self.pitch
            drawing.box("poly", left, y - 0.13, left + self.l, bar)
        gate_x = x0 - 0.45
        drawing.box("poly", gate_x - 0.165, bar, right - self.COLUMN / 2, bar + 0.33)
        drawing.box("licon", gate_x - 0.085, bar + 0.08, gate_x + 0.085, bar + 0.25)
        drawing.box("npc", gate_x - 0.185, bar - 0.02, gate_x + 0.185, bar + 0.35)
        drawing.box("li", gate_x - 0.165, bar + 0.04, gate_x + 0.165, bar + 0.29)
        drawing.box("mcon", gate_x - 0.085, bar + 0.08, gate_x + 0.085, bar + 0.25)
        terminals = [Terminal(g, gate_x, bar + 0.02)]

        # source and drain columns, alternating
        count = max(1, int((self.finger_w - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
        first = snap(y + self.finger_w / 2 - ((count - 1) * 0.34 + 0.17) / 2)
        li_bottom = first - 0.08
        li_top = max(first + (count - 1) * 0.34 + 0.17 + 0.08, li_bottom + 0.45)
        for i in range(self.fingers + 1):
            cx = x0 + i * self.pitch
            for j in range(count):
                drawing.box("licon", cx - 0.085, first + j * 0.34, cx + 0.085, first + j * 0.34 + 0.17)
            drawing.box("li", cx - 0.085, li_bottom, cx + 0.085, li_top)
            drawing.cut_array("mcon", 0.17, 0.19, cx - 0.085, li_bottom, cx + 0.085, li_top, 0, 0.0)
            terminals.append(Terminal(s if i % 2 == 0 else d, cx, li_bottom - 0.06))
        return terminals


class Mim:
    def __init__(self, device, finger_max=None):
        self.device = device
        self.w = value(device.params["w"])
        self.l = value(device.params["l"])
        self.width = self.w + 0.4 + 1.4 + 0.5 + 0.6
        self.height = self.l + 0.4

    def draw(self, drawing, x, y, down=True):
        top_net, bottom_net = self.device.pins
        cx1, cy1 = x + 0.2, y + 0.2
        cx2, cy2 = cx1 + self.w, cy1 + self.l
        drawing.box("m3", x, y, cx2 + 0.2, cy2 + 0.2, bottom_net)
        drawing.box("capm", cx1, cy1, cx2, cy2)
        drawing.cut_array("via3", 0.2, 0.2, cx1, cy1, cx2, cy2, 0.6, 0.6)
        drawing.box("m4", cx1 + 0.5, cy1 + 0.5, cx2 - 0.5, cy2 - 0.5, top_net)

        # top plate brought beside the bottom plate on an island of metal3
        island = cx2 + 0.2 + 1.4
        edge = y if down else cy2 + 0.2
        drawing.box("m4", cx2 - 0.9, edge - 0.0 if down else edge - 0.9, island + 0.5,
                    edge + 0.9 if down else edge, top_net)
        via_y = edge + 0.2 if down else edge - 0.7
        drawing.box("m3", island, via_y - 0.09, island + 0.5, via_y + 0.29, top_net)
        drawing.box("via3", island + 0.15, via_y, island + 0.35, via_y + 0.2)
        stub_y = via_y if down else via_y + 0.2
        return [Terminal(bottom_net, x + 0.5, y if down else cy2 + 0.2, "m3"),
                Terminal(top_net, island + 0.25, stub_y, "m3")]


class Resistor:
    SEGMENT = 10.0
    HEAD = 2.08

    def __init__(self, device, finger_max=None):
        self.device = device
        self.w = value(device.params["w"])
        self.l = value(device.params["l"])
        self.segments = max(1, int(math.ceil(self.l / self.SEGMENT - 1e-9)))
        self.length = snap(self.l / self.segments)
        self.pitch = 1.6
        self.width = self.segments * self.pitch + 0.6
        self.height = self.length + 2 * self.HEAD + 0.6

    def draw(self, drawing, x, y):
        a, b = self.device.pins[:2]
        ends = []
        for i in range(self.segments):
            cx = x + 0.3 + self.pitch / 2 + i * self.pitch
            bottom = y + 0.3
            body = bottom + self.HEAD
            top = body + self.length + self.HEAD
            drawing.box("poly", cx - self.w / 2, bottom, cx + self.w / 2, top)
            drawing.box("polyres", cx - self.w / 2, body, cx + self.w / 2, body + self.length)
            drawing.box("npc", cx - self.w / 2 - 0.095, bottom - 0.095, cx + self.w / 2 + 0.095, top + 0.095)
            heads = []
            for low, high in ((bottom + 0.08, body), (body + self.length, top - 0.08)):
                drawing.box("licon", cx - 0.095, low, cx + 0.095, high)
                drawing.box("li", cx - self.w / 2, low - 0.08, cx + self.w / 2, high + 0.08)
                drawing.cut_array("mcon", 0.17, 0.19, cx - 0.085, low, cx + 0.085, high, 0, 0.0)
                drawing.box("m1", cx - 0.13, low - 0.06, cx + 0.13, high + 0.06)
                heads.append((cx, low, high))
            ends.append(heads)

        # one implant window over every segment, at least its minimum width
        first_x = x + 0.3 + self.pitch / 2 - self.w / 2
        last_x = x + 0.3 + self.pitch / 2 + (self.segments - 1) * self.pitch + self.w / 2
        grow = max(0.2, (1.27 - (last_x - first_x)) / 2)
        drawing.box("rpm", first_x - grow, y + 0.1, last_x + grow, y + 0.5 + 2 * self.HEAD + self.length)
        drawing.box("psdm", first_x - grow - 0.1, y, last_x + grow + 0.1, y + 0.6 + 2 * self.HEAD + self.length)

        # segments joined end to end in metal1
        for i in range(self.segments - 1):
            end = 1 if i % 2 == 0 else 0
            cx_a, low, high = ends[i][end]
            cx_b = ends[i + 1][end][0]
            drawing.box("m1", cx_a - 0.13, low - 0.03, cx_b + 0.13, low + 0.5)
        first = ends[0][0]
        last_end = 0 if self.segments % 2 == 0 else 1
        last = ends[-1][last_end]

        # the bottom heads reach their tracks beside the body
        terminals = []
        for net, (cx, low, high), side in ((a, first, -1), (b, last, 1)):
            if high < y + self.height / 2:
                sx = cx + side * 0.6
                drawing.box("m1", min(cx, sx) - 0.13, low - 0.03, max(cx, sx) + 0.13, low + 0.4)
                terminals.append(Terminal(net, sx, low - 0.03))
            else:
                terminals.append(Terminal(net, cx, low - 0.03))
        return terminals


KINDS = {"mos": Mos, "mim": Mim, "res": Resistor}


def twin_of(net):
    """The other stage's copy of a stage's own net (t1 and t2, gi1 and gi2, nd14 and nd24), or the net itself."""
    match = re.fullmatch(r"(t|gi|ci|nd)([12])(\d?)", net)
    if not match:
        return net
    return match.group(1) + ("2" if match.group(2) == "1" else "1") + match.group(3)


# floorplan

class Row:
    def __init__(self, name, devices, finger_max=4.0, body="vss", facing="up", gaps=None):
        self.name = name
        self.names = devices
        self.finger_max = finger_max
        self.body = body
        self.facing = facing
        self.gaps = gaps or {}


def tap_strip(drawing, x1, x2, y, pmos, net):
    implant = "nsdm" if pmos else "psdm"
    drawing.box("tap", x1, y, x2, y + 0.41)
    drawing.box(implant, x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.535)
    if pmos:
        drawing.box("nwell", x1 - 0.18, y - 0.18, x2 + 0.18, y + 0.59)
    drawing.cut_array("licon", 0.17, 0.17, x1, y, x2, y + 0.41, 0.12, 0.12)
    drawing.box("li", x1 + 0.04, y + 0.04, x2 - 0.04, y + 0.37)
    drawing.cut_array("mcon", 0.17, 0.19, x1 + 0.04, y + 0.04, x2 - 0.04, y + 0.37, 0.03, 0.06)
    drawing.box("m1", x1, y + 0.055, x2, y + 0.355, net)


def main():
    ports, devices = read_netlist(NETLIST)

    stage1_dac = ["xm1d4", "xm1d3", "xm1d2", "xm1d1", "xm1d0"]
    stage1_switch = []
    for bit in (6, 5, 4, 3, 2, 1, 0):
        stage1_switch += ["xm1s%d" % bit, "xm1k%d" % bit]
    band_switch = {}
    band_caps = {}
    for node in ("o1p", "o1n", "o2n", "o2p"):
        band_switch[node] = []
        band_caps[node] = []
        for bit in (3, 2, 1, 0):
            band_switch[node] += ["xmso%s%d" % (node[1:], bit), "xmko%s%d" % (node[1:], bit)]
            band_caps[node].append("xco%s%d" % (node[1:], bit))

    def mirror(names):
        return [n.replace("xm1", "xm2").replace("xc1", "xc2").replace("xr1", "xr2") for n in reversed(names)]

    # code lines: each bit's first gate, then its second, the decoder beside the upper bits
    inverters_n = ["xmen", "xmbn0", "xmbn1", "xmbn2", "xmbn3"]
    inverters_p = ["xmep", "xmbp0", "xmbp1", "xmbp2", "xmbp3"]
    for bit in range(4):
        inverters_n += ["xmdn%d" % bit, "xmsn%d" % bit]
        inverters_p += ["xmdp%d" % bit, "xmsp%d" % bit]
    inverters_n += ["xmtc1", "xmtd1", "xmsn4", "xmdn5", "xmsn5", "xmtc3", "xmtd3", "xmsn6"]
    inverters_p += ["xmta1", "xmtb1", "xmsp4", "xmdp5", "xmsp5", "xmta3", "xmtb3", "xmsp6"]

    # latches at the ends and the input pairs common-centroid between them, so each ring node's gates and
    # drains span the whole row and its track is as long as the others'
    def stage(kind):
        return ["xm%s%s%s" % (name[0], kind, name[1]) for name in ("2c", "1c", "1a", "2b", "2a", "1b", "2d", "1d")]

    # each stage's band bank in a row of its own, one node either side of the ring trunks, mirrored
    rows = [
        Row("dac segments", ["xm1d6", "xm1d5"] + mirror(["xm1d6", "xm1d5"]), finger_max=2.0),
        Row("dac", stage1_dac + mirror(stage1_dac), finger_max=2.0),
        Row("dac switches", stage1_switch + mirror(stage1_switch), finger_max=3.5),
        Row("tails", ["xm1t", "xm2t"], finger_max=10.0, gaps={"xm2t": 2.0}),
        Row("injection pair", ["xm1i", "xmis", "xm2i"], finger_max=6.0, body="vdd",
            gaps={"xmis": 1.2, "xm2i": 1.2}),
        Row("stage n", stage("n"), finger_max=6.5),
        Row("stage p", stage("p"), finger_max=9.5, body="vdd"),
        Row("band switches 1", band_switch["o1p"] + list(reversed(band_switch["o1n"])), finger_max=3.5,
            gaps={band_switch["o1n"][-1]: 4.0}),
        Row("band capacitors 1", band_caps["o1p"] + list(reversed(band_caps["o1n"])), facing="down",
            gaps={band_caps["o1n"][-1]: 9.0}),
        Row("band switches 2", band_switch["o2n"] + list(reversed(band_switch["o2p"])), finger_max=3.5,
            gaps={band_switch["o2p"][-1]: 4.0}),
        Row("band capacitors 2", band_caps["o2n"] + list(reversed(band_caps["o2p"])), facing="down",
            gaps={band_caps["o2p"][-1]: 9.0}),
        Row("injection n", ["xm1gn", "xm1hg", "xmrs", "xmhs", "xmcs", "xm2hg", "xm2gn"], finger_max=3.0),
        Row("injection p", ["xm1gp", "xm1hp", "xmra", "xmhsp", "xmrc", "xm2hp", "xm2gp"], finger_max=3.0,
            body="vdd"),
        Row("resistors", ["xr1i", "xrra", "xrrc", "xr2i"]),
        Row("band reference n", ["xmrb", "xmrn", "xmrb0", "xmrs0", "xmrb1", "xmrs1", "xmrb2", "xmrs2",
                                 "xmrb3", "xmrs3", "xmtd"], finger_max=4.0),
        Row("band reference p", ["xmpr", "xmpc"], finger_max=4.0, body="vdd"),
        Row("code inverters n", inverters_n, finger_max=3.0),
        Row("code inverters p", inverters_p, finger_max=3.0, body="vdd"),
        Row("decoupling", ["xc1i", "xc1d", "xcvi", "xcvt", "xcvc", "xc2d", "xc2i"], facing="down"),
    ]

    placed = [n for row in rows for n in row.names]
    missing = sorted(set(devices) - set(placed))
    unknown = sorted(set(placed) - set(devices))
    if missing or unknown:
        raise SystemExit("ring_core: devices not placed %s, placed but not in the netlist %s" % (missing, unknown))
    if len(placed) != len(set(placed)):
        raise SystemExit("ring_core: a device is placed twice")

    # ring nodes and tails on trunks of their own beside the stages, the rest on trunks at the block's sides
    hand_trunks = {}
    for index, net in enumerate(("o1p", "o1n", "o2n", "o2p")):
        hand_trunks[net] = [(-1.5 + index) * RING_TRUNK_PITCH]

    drawing = Drawing()

    # sizes of every row, channels in between
    shapes = {}
    for row in rows:
        for name in row.names:
            device = devices[name]
            shapes[name] = KINDS[device.kind](device, row.finger_max)

    def row_width(row):
        return sum(shapes[n].width for n in row.names) + sum(row.gaps.get(n, DEVICE_GAP) for n in row.names[1:])

    half = max(row_width(row) for row in rows) / 2 + 1.5

    # channels: the nets each one carries; a row facing down uses the channel below it
    channel_of = {}
    channels = []
    for i, row in enumerate(rows):
        if row.facing == "down":
            channel_of[row.name] = channel_of[rows[i - 1].name]
        else:
            channel_of[row.name] = len(channels)
            channels.append({"nets": [], "rows": []})
        channels[channel_of[row.name]]["rows"].append(row)
    for row in rows:
        nets = channels[channel_of[row.name]]["nets"]
        wanted = [row.body] if isinstance(shapes[row.names[0]], Mos) else []
        for name in row.names:
            device = devices[name]
            if device.kind == "mos" and device.pins[3] != row.body:
                raise SystemExit("ring_core: %s has its body on %s in a row tied to %s"
                                 % (name, device.pins[3], row.body))
            wanted += device.pins[:3] if device.kind == "mos" else device.pins[:2]
        for net in wanted:
            if net not in nets:
                nets.append(net)
    # a stage's nets next to their twins; ring nodes on the tracks nearest their devices, a track apart, and
    # the stage p channel takes them in the opposite order, so no node always climbs the furthest to its track;
    # the tails, injection gates and bias lines next, then the rails, which shield them from the code lines
    ring = ["o1p", "o1n", "o2n", "o2p"]

    def group(net):
        if net in QUIET:
            return 2 if twin_of(net) != net else 0
        return {"vss": 1, "vdd": 3}.get(net, 4)

    for channel in channels:
        paired = []
        for net in channel["nets"]:
            if net not in paired:
                paired += [net] + [twin for twin in [twin_of(net)] if twin != net and twin in channel["nets"]]
        channel["nets"] = paired
        order = ring[::-1] if any(row.name == "stage p" for row in channel["rows"]) else ring
        channel["nets"].sort(key=lambda n: (n not in ring, order.index(n) if n in ring else group(n)))
        channel["offsets"] = {}
        offset = 0.0
        for net in channel["nets"]:
            channel["offsets"][net] = offset
            offset += 2 * TRACK_PITCH if net in ring else TRACK_PITCH
        channel["height"] = offset

    # vertical plan
    y = 0.0
    row_y = {}
    for i, row in enumerate(rows):
        channel = channels[channel_of[row.name]]
        if row.facing == "down":
            row_y[row.name] = y + 0.8
            y = row_y[row.name] + max(shapes[n].height for n in row.names) + 1.5
            continue
        row_y[row.name] = y + (1.0 if isinstance(shapes[row.names[0]], Mos) else 0.0)
        y = row_y[row.name] + max(shapes[n].height for n in row.names) + 0.5
        channel["y"] = y
        y += 0.3 + channel["height"] + 0.3
        if isinstance(shapes[row.names[0]], Resistor):
            y += 1.0

    def track_y(channel, net):
        return channel["y"] + 0.3 + channel["offsets"][net] + TRACK_PITCH / 2

    # devices
    reach = {}
    for row in rows:
        channel = channels[channel_of[row.name]]
        x = -row_width(row) / 2
        top_tap = None
        first = True
        for name in row.names:
            if not first:
                x += row.gaps.get(name, DEVICE_GAP)
            first = False
            shape = shapes[name]

            # devices right of the centre line are drawn flipped, so the two halves of a row mirror each other
            centre = x + shape.width / 2
            target = Mirror(drawing, centre) if centre > 0 else drawing
            if row.facing == "down":
                terminals = shape.draw(target, x, row_y[row.name], down=True)
            else:
                terminals = shape.draw(target, x, row_y[row.name])
            if centre > 0:
                for terminal in terminals:
                    terminal.x = 2 * centre - terminal.x
            x += shape.width
            for terminal in terminals:
                ty = track_y(channel, terminal.net)
                if terminal.layer == "m1":
                    drawing.box("m1", terminal.x - STUB / 2, terminal.y, terminal.x + STUB / 2, ty + 0.16,
                                terminal.net)
                    drawing.box("via1", terminal.x - 0.075, ty - 0.075, terminal.x + 0.075, ty + 0.075)
                else:
                    drawing.box("m3", terminal.x - 0.2, ty - 0.165, terminal.x + 0.2, terminal.y, terminal.net)
                    drawing.box("via2", terminal.x - 0.1, ty - 0.1, terminal.x + 0.1, ty + 0.1)
                reach.setdefault((id(channel), terminal.net), []).append(terminal.x)

        # body ties under every transistor row, brought up at the left
        if isinstance(shapes[row.names[0]], Mos):
            x1 = -row_width(row) / 2 - 1.2
            x2 = row_width(row) / 2
            tap_y = row_y[row.name] - 1.0
            pmos = row.body == "vdd"
            tap_strip(drawing, x1, x2, tap_y, pmos, row.body)
            ty = track_y(channel, row.body)
            sx = x1 + 0.3
            drawing.box("m1", sx - STUB / 2, tap_y + 0.055, sx + STUB / 2, ty + 0.16, row.body)
            drawing.box("via1", sx - 0.075, ty - 0.075, sx + 0.075, ty + 0.075)
            reach.setdefault((id(channel), row.body), []).append(sx)
            if pmos:
                height = max(shapes[n].height for n in row.names)
                drawing.box("nwell", x1 - 0.2, tap_y - 0.2, x2 + 0.3, row_y[row.name] + height - 0.2)

    # trunks: every net that leaves its channel, or is a port
    spans = {}
    for channel in channels:
        for net in channel["nets"]:
            spans.setdefault(net, []).append(channel)
    # a stage's own nets and their twins in the other stage on trunks mirrored next to the rails, then the other
    # quiet nets between vss trunks that shield them, and the code lines shared between the sides, so the
    # channels are as crowded on either side
    trunk_x = dict(hand_trunks)
    left = -half - 1.0
    right = half + 1.0
    needed = [net for net in spans if net not in trunk_x and (len(spans[net]) > 1 or net in ports)]
    twins = sorted((net, twin) for net in needed for twin in [twin_of(net)] if twin in needed and twin != net
                   and net < twin)
    for net in ("vss", "vdd"):
        if net in needed:
            trunk_x[net] = [left, right]
            left -= TRUNK_PITCH + 0.6
            right += TRUNK_PITCH + 0.6
    for first, second in twins:
        trunk_x[first] = [left]
        trunk_x[second] = [right]
        left -= TRUNK_PITCH
        right += TRUNK_PITCH
    if "vss" in trunk_x:
        trunk_x["vss"] += [left - 0.3, right + 0.3]
        left -= TRUNK_PITCH + 0.6
        right += TRUNK_PITCH + 0.6
    for index, net in enumerate(sorted(net for net in needed if net not in trunk_x and net in QUIET)):
        if index % 2 == 0:
            trunk_x[net] = [left]
            left -= TRUNK_PITCH
        else:
            trunk_x[net] = [right]
            right += TRUNK_PITCH
    if "vss" in trunk_x:
        trunk_x["vss"] += [left - 0.3, right + 0.3]
        left -= TRUNK_PITCH + 0.6
        right += TRUNK_PITCH + 0.6
    for index, net in enumerate(sorted(net for net in needed if net not in trunk_x)):
        if index % 2 == 0:
            trunk_x[net] = [left]
            left -= TRUNK_PITCH
        else:
            trunk_x[net] = [right]
            right += TRUNK_PITCH

    labels = {}
    # the first stage's bank lies nearer the stages, so its trunks run on past it to the second's and every
    # ring node carries the same length of metal3
    ring_top = max(track_y(channel, net) for net in ring for channel in spans[net])
    for net, xs in trunk_x.items():
        ys = [track_y(channel, net) for channel in spans[net]]
        width = 1.0 if net in ("vss", "vdd") else TRUNK
        for tx in xs:
            top = max(ys) + 0.165 if len(ys) > 1 or net not in ports else max(ys) + 1.0
            if net in ring:
                top = ring_top + 0.165
            drawing.box("m3", tx - width / 2, min(ys) - 0.165, tx + width / 2, top, net)
            for channel, ty in zip(spans[net], ys):
                drawing.cut_array("via2", 0.2, 0.2, tx - width / 2, ty - 0.15, tx + width / 2, ty + 0.15, 0.065, 0.05)
                reach.setdefault((id(channel), net), []).extend([tx - width / 2, tx + width / 2])
        if net in ports:
            labels[net] = (xs[0], top - 0.3)

    # tracks
    for channel in channels:
        for net in channel["nets"]:
            xs = reach.get((id(channel), net), [])
            if not xs:
                continue
            ty = track_y(channel, net)
            drawing.box("m2", min(xs) - 0.3, ty - TRACK_WIDTH / 2, max(xs) + 0.3, ty + TRACK_WIDTH / 2, net)

    missing_ports = [p for p in ports if p not in labels]
    if missing_ports:
        raise SystemExit("ring_core: ports with no wire to label: %s" % missing_ports)
    for net, (x, ly) in labels.items():
        drawing.label(net, x, ly)

    drawing.finish()
    problems = drawing.check_wires()
    if problems:
        for problem in problems[:40]:
            print("ring_core: wires too close:", problem, file=sys.stderr)
        raise SystemExit("ring_core: %d wiring conflicts" % len(problems))

    bbox = drawing.top.dbbox()
    drawing.box("boundary", bbox.left, bbox.bottom, bbox.right, bbox.top)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)
    print("ring_core: %.1f x %.1f um, %.0f um2, %d devices"
          % (bbox.width(), bbox.height(), bbox.width() * bbox.height(), len(devices)))


if __name__ == "__main__":
    main()
