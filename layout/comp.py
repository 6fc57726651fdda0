# comparator layout

import argparse
from pathlib import Path

GRID = 0.005

# kit layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
MIM = (36, 0)
VMIM = (129, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2)}
VIA_ABOVE = {METAL1: VIA1, METAL2: VIA2, METAL3: VIA3, METAL4: VIA4}
METAL_ABOVE = {METAL1: METAL2, METAL2: METAL3, METAL3: METAL4, METAL4: METAL5}

# device rules as the kit's PCells draw them
PAD = 0.3
GATE_GAP = 0.04
CONT_SIZE = 0.16
CONT_SPACE = 0.18
CONT_ENCLOSURE = 0.07
ENDCAP = 0.18
PSD_ENCLOSURE = (0.18, 0.3)
NWELL_ENCLOSURE = 0.31

# MIM as the kit's cmim PCell draws it
CAP_SIDE = 3.6
MIM_ENCLOSURE = 0.6
VMIM_SIZE = 0.42
VMIM_SPACE = 0.84
VMIM_MARGIN = 0.36
TOPMETAL_ENCLOSURE = 0.42

# routing
TRACK_PITCH = 0.42
DEVICE_PITCH = 1.4
WIRE = 0.2
VIA = 0.19
LANDING = 0.75

# Nets of the right half are the mirror images of those on the left.
MIRROR = {"dp": "dn", "lp": "ln", "set1": "reset1", "OUT": "outb", "INP": "INN"}
MIRROR.update({right: left for left, right in MIRROR.items()})

# input pair: two rows of 1 um fingers, each row dummy, A, A, B, B, dummy
PAIR_LENGTH = 0.5
PAIR_FINGER = 1.0
PAIR_GAP = 0.66
PAIR_ROWS = {
    "top": {"pads": ["tail", "tail", "dp", "tail", "dn", "tail", "tail"],
            "gates": ["tail", "INP", "INP", "INN", "INN", "tail"]},
    "bottom": {"pads": ["tail", "tail", "dn", "tail", "dp", "tail", "tail"],
               "gates": ["tail", "INN", "INN", "INP", "INP", "tail"]},
}
INPUT_X = 3.4
CROSS = 0.47
DRAIN_X = 1.9
TIE_X = (3.2, 3.6)
RING = (4.1, 2.4, 0.4)
RAIL_REACH = 8.5

# rows beside the channels: name, offset from the centre line, width, length, (source, gate, drain).
# Pairs are drawn on the left at that offset and mirrored to the right.
LATCH_N = [
    (("XMrdp", "XMrdn"), 0.8, 0.3, 0.13, ("VSS", "rst", "dp")),
    (("XMkp", "XMkn"), 2.65, 0.5, 0.13, ("VSS", "ln", "lp")),
    (("XMrlp", "XMrln"), 4.05, 0.3, 0.13, ("VSS", "rst", "lp")),
    (("XMsN1", "XMsN3"), 5.45, 0.3, 0.13, ("VSS", "lp", "OUT")),
    (("XMsN2", "XMsN4"), 6.85, 0.3, 0.13, ("VSS", "outb", "OUT")),
]
LATCH_P = [
    (("XMlp", "XMln"), 2.0, 1.0, 0.13, ("dp", "ln", "lp")),
    (("XMsP1", "XMsP3"), 3.4, 0.6, 0.13, ("VDD", "lp", "set1")),
    (("XMsP2", "XMsP4"), 4.8, 0.6, 0.13, ("set1", "outb", "OUT")),
]
TAIL = ("XMtail", -1.34, 0.3, 2.0, ("VDD", "rst", "tail"))

# clock gate and enable rows: name, Activ left edge, width, (source, gate, drain)
GATE_P = [
    ("XMgP1", -3.5, 0.6, ("VDD", "CLK", "clkb")),
    ("XMgP2", -2.1, 0.6, ("VDD", "clkb", "rst")),
    ("XMgP3", -0.7, 0.6, ("VDD", "EN", "rst")),
    ("XMeP", 0.7, 0.6, ("VDD", "EN", "enb")),
]
GATE_N = [
    ("XMgN1", -3.5, 0.3, ("VSS", "CLK", "clkb")),
    ("XMgN2", -2.1, 0.6, ("gate1", "clkb", "rst")),
    ("XMgN3", -0.7, 0.6, ("VSS", "EN", "gate1")),
    ("XMeN", 0.7, 0.3, ("VSS", "EN", "enb")),
    ("XMsN5", 2.1, 0.5, ("VSS", "enb", "OUT")),
]

# Channel tracks, bottom up. rst runs on both sides of lp and ln so that each sees the same neighbours.
LATCH_TRACKS = [("dp", "dn", "set1", "reset1"), ("tail",), ("rst",), ("lp",), ("ln",), ("rst",), ("OUT",), ("outb",)]
GATE_TRACKS = [("clkb", "enb", "CLK"), ("rst",), ("gate1",), ("OUT",), ("EN",)]
LINK_X = {"rst": -8.3, "OUT": -8.75}
PORT_X = -9.0
VSS_STRAP_X = 8.3


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    def __init__(self):
        self.shapes = []
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.shapes.append((layer, x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, name, x0, y0, x1, y1):
        self.box(PIN[layer], x0, y0, x1, y1)
        self.labels.append((PIN[layer], name, snap((x0 + x1) / 2), snap((y0 + y1) / 2)))

    def stack(self, bottom, top, x, y, size=0.4):
        """Vias from one metal up to another, with square landings between them."""
        layer = bottom
        while layer != top:
            self.square(VIA_ABOVE[layer], x, y, VIA)
            layer = METAL_ABOVE[layer]
            if layer != top:
                self.square(layer, x, y, size)


class Frame:
    """Device coordinates: the origin, and whether x and y run reversed."""

    def __init__(self, drawing, x, y, flip_x=False, flip_y=False):
        self.drawing, self.x, self.y = drawing, x, y
        self.sx, self.sy = (-1 if flip_x else 1), (-1 if flip_y else 1)

    def at(self, x, y):
        return self.x + self.sx * x, self.y + self.sy * y

    def box(self, layer, x0, y0, x1, y1):
        self.drawing.box(layer, *self.at(x0, y0), *self.at(x1, y1))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# devices

def contact_rows(width):
    """Contact offsets across a pad of this width, as the kit's contactArray spreads them."""
    count = max(1, int((width - 2 * CONT_ENCLOSURE + CONT_SPACE) / (CONT_SIZE + CONT_SPACE) + 1e-9))
    if count == 1:
        return [(width - CONT_SIZE) / 2]
    step = (width - 2 * CONT_ENCLOSURE - CONT_SIZE) / (count - 1)
    return [CONT_ENCLOSURE + index * step for index in range(count)]


def mos(frame, width, length, fingers=1, pmos=False):
    """One sg13_lv_nmos or sg13_lv_pmos as the kit's PCell draws it, width per finger.
    Returns the centres of the pads and of the gates."""
    pitch = PAD + 2 * GATE_GAP + length
    extent = fingers * pitch + PAD
    frame.box(ACTIV, 0, 0, extent, width)
    pads = [PAD / 2 + index * pitch for index in range(fingers + 1)]
    gates = [PAD + GATE_GAP + length / 2 + index * pitch for index in range(fingers)]
    for gate in gates:
        frame.box(GATPOLY, gate - length / 2, -ENDCAP, gate + length / 2, width + ENDCAP)
    for pad in pads:
        for offset in contact_rows(width):
            frame.box(CONT, pad - CONT_SIZE / 2, offset, pad + CONT_SIZE / 2, offset + CONT_SIZE)
        frame.box(METAL1, pad - CONT_SIZE / 2, 0, pad + CONT_SIZE / 2, width)
    if pmos:
        across, along = PSD_ENCLOSURE
        frame.box(PSD, -across, -along, extent + across, width + along)
        frame.box(NWELL, -NWELL_ENCLOSURE, -NWELL_ENCLOSURE, extent + NWELL_ENCLOSURE, width + NWELL_ENCLOSURE)
    return pads, gates


def cmim(frame):
    """One cap_cmim as the kit's PCell draws it. Returns the top plate's box."""
    frame.box(MIM, 0, 0, CAP_SIDE, CAP_SIDE)
    frame.box(METAL5, -MIM_ENCLOSURE, -MIM_ENCLOSURE, CAP_SIDE + MIM_ENCLOSURE, CAP_SIDE + MIM_ENCLOSURE)
    count = int((CAP_SIDE - 2 * VMIM_MARGIN + VMIM_SPACE) / (VMIM_SIZE + VMIM_SPACE) + 1e-9)
    span = count * (VMIM_SIZE + VMIM_SPACE) - VMIM_SPACE + 2 * VMIM_MARGIN
    offset = int((CAP_SIDE - span) / 2 / GRID + 1e-9) * GRID
    starts = [offset + VMIM_MARGIN + index * (VMIM_SIZE + VMIM_SPACE) for index in range(count)]
    for x in starts:
        for y in starts:
            frame.box(VMIM, x, y, x + VMIM_SIZE, y + VMIM_SIZE)
    low, high = starts[0] - TOPMETAL_ENCLOSURE, starts[-1] + VMIM_SIZE + TOPMETAL_ENCLOSURE
    frame.box(TOPMETAL1, low, low, high, high)
    return low, high


# channels

class Channel:
    """Horizontal Metal3 tracks, listed bottom up. A net on two tracks takes its taps from below
    on the lower track and those from above on the upper one. A mirrored channel draws the
    nets of each pair in MIRROR as mirror images."""

    def __init__(self, drawing, order, mirrored=False):
        self.drawing, self.order, self.mirrored = drawing, order, mirrored
        self.taps = []
        self.tracks = {}

    def tap(self, net, x, y, layer):
        """A vertical stub on layer from (x, y) to the net's track, or only the track's reach with y None."""
        self.taps.append((net, snap(x), y, layer))

    def route(self, first):
        for index, group in enumerate(self.order):
            for net in group:
                self.tracks.setdefault(net, []).append(first + index * TRACK_PITCH)
        spans, stubs = {}, {}
        for net, x, start, _ in self.taps:
            for table in (spans, stubs) if start is not None else (spans,):
                low, high = table.get(net, (x, x))
                table[net] = min(low, x), max(high, x)

        # Draw shared nets symmetric about the centre line, and each net of a pair over its partner's
        # stubs mirrored, so that both halves see the same neighbours.
        if self.mirrored:
            image = {net: stubs[MIRROR[net]] if net in MIRROR else spans[net] for net in spans}
            spans = {net: (min(low, -image[net][1]), max(high, -image[net][0])) for net, (low, high) in spans.items()}

        reach = VIA / 2 + 0.05
        for net, (low, high) in spans.items():
            middle = (low + high) / 2
            low, high = min(low, middle - 0.23), max(high, middle + 0.23)
            tracks = self.tracks[net]
            for y in tracks:
                self.drawing.box(METAL3, low - reach, y - WIRE / 2, high + reach, y + WIRE / 2)

            # join a net's two tracks at both ends
            if len(tracks) > 1:
                for x in (low, high):
                    self.drawing.box(METAL4, x - WIRE / 2, tracks[0] - reach, x + WIRE / 2, tracks[-1] + reach)
                    for y in tracks:
                        self.drawing.square(VIA3, x, y, VIA)

        for net, x, start, layer in self.taps:
            if start is None:
                continue
            tracks = self.tracks[net]
            y = tracks[0] if start < tracks[0] else tracks[-1]

            # Run a stub on to its mirror image's track too, so that lp and ln get stubs of one length.
            ends = [start, y]
            if self.mirrored:
                ends += self.tracks[MIRROR.get(net, net)]
            self.drawing.box(layer, x - WIRE / 2, min(ends) - reach, x + WIRE / 2, max(ends) + reach)
            self.drawing.square(VIA2 if layer == METAL2 else VIA3, x, y, VIA)
        return first + (len(self.order) - 1) * TRACK_PITCH


def terminal(frame, channel, net, x, y, rail, stub, pad=True):
    """Bring one terminal at (x, y) in the frame to its rail or its channel track."""
    if net in ("VDD", "VSS"):
        frame.box(METAL1, x - CONT_SIZE / 2, y, x + CONT_SIZE / 2, -rail)
        return
    # Run a narrow pad's landing toward the rail to meet the Metal1 area rule.
    low = min(y - 0.145, y + 0.145 - 0.45) if pad else y - 0.145
    frame.box(METAL1, x - 0.105, low, x + 0.105, y + 0.145)
    frame.square(VIA1, x, y, VIA)
    if stub == METAL4:
        for layer, via in ((METAL2, VIA2), (METAL3, VIA3)):
            frame.box(layer, x - WIRE / 2, y - 0.145, x + WIRE / 2, y - 0.145 + LANDING)
            frame.square(via, x, y, VIA)
    channel.tap(net, *frame.at(x, y), stub)


def device(frame, channel, width, length, nets, rail, stub, pmos):
    """A device with a gate contact on the channel side, and each terminal brought out."""
    pads, gates = mos(frame, width, length, pmos=pmos)
    gate = gates[0]
    source = gate if length > 0.5 else -0.33
    contact = width + ENDCAP
    if length > 0.5:
        frame.box(GATPOLY, gate - length / 2, width, gate + length / 2, contact + 0.23)
        frame.box(METAL1, gate - 0.2, contact, gate + 0.2, contact + 0.29)
    else:
        frame.box(GATPOLY, gate - 0.15, width + 0.11, gate + 0.15, contact + 0.23)
    frame.box(CONT, gate - 0.08, contact, gate + 0.08, contact + CONT_SIZE)
    frame.box(METAL1, min(source - 0.105, gate - 0.13), contact, gate + 0.13, contact + CONT_SIZE)
    terminal(frame, channel, nets[1], source, contact + 0.145, rail, stub, pad=False)
    terminal(frame, channel, nets[0], pads[0], width / 2, rail, stub)
    terminal(frame, channel, nets[2], pads[1], width / 2, rail, stub)


def row(drawing, channel, y, flip, pmos, stub, rail, pairs=(), singles=()):
    """Devices with their rail on one side at y and their gates toward the channel."""
    for names, offset, width, length, nets in pairs:
        for side in (-1, 1):
            frame = Frame(drawing, side * offset, y, flip_x=side < 0, flip_y=flip)
            mirrored = nets if side < 0 else tuple(MIRROR.get(net, net) for net in nets)
            device(frame, channel, width, length, mirrored, rail, stub, pmos)
    for name, x, width, length, nets in singles:
        device(Frame(drawing, x, y, flip_y=flip), channel, width, length, nets, rail, stub, pmos)


def tap_strip(drawing, x0, x1, y0, y1, ptap):
    """A substrate or well tie: Activ with a row of contacts under Metal1."""
    drawing.box(ACTIV, x0, y0, x1, y1)
    if ptap:
        drawing.box(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    drawing.box(METAL1, x0, y0, x1, y1)
    horizontal = x1 - x0 > y1 - y0
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = int((length - 0.2) / 0.5) + 1
    start = (length - (count - 1) * 0.5) / 2
    for index in range(count):
        along = start + index * 0.5
        x, y = (x0 + along, (y0 + y1) / 2) if horizontal else ((x0 + x1) / 2, y0 + along)
        drawing.square(CONT, x, y, CONT_SIZE)


# input pair

def crossover(drawing, inner, start, end, layers):
    """Two Z jumpers, mirror images through the centre line: on the first layer from (inner, start)
    to (-inner, end), on the second from (-inner, start) to (inner, end)."""
    reach = inner + VIA / 2 + 0.05
    for layer, side in zip(layers, (1, -1)):
        drawing.box(layer, side * reach, start - WIRE / 2, 0, start + WIRE / 2)
        drawing.box(layer, -WIRE / 2, min(start, end) - WIRE / 2, WIRE / 2, max(start, end) + WIRE / 2)
        drawing.box(layer, 0, end - WIRE / 2, -side * reach, end + WIRE / 2)


def draw_pair(drawing, channel):
    pitch = PAD + 2 * GATE_GAP + PAIR_LENGTH
    left = -(6 * pitch + PAD) / 2
    half = PAIR_GAP / 2
    contact = PAIR_FINGER + ENDCAP
    bar = (contact, contact + 0.21)

    for name, flip in (("top", False), ("bottom", True)):
        frame = Frame(drawing, left, half if not flip else -half, flip_y=flip)
        pads, gates = mos(frame, PAIR_FINGER, PAIR_LENGTH, fingers=6, pmos=True)
        nets = PAIR_ROWS[name]

        # tail pads down to the tail bar between the rows
        for pad, net in zip(pads, nets["pads"]):
            if net == "tail":
                frame.box(METAL1, pad - CONT_SIZE / 2, -half + 0.15, pad + CONT_SIZE / 2, 0)

        # gate contacts, dummies tied to their outer pad
        for gate in gates:
            frame.box(GATPOLY, gate - PAIR_LENGTH / 2, PAIR_FINGER, gate + PAIR_LENGTH / 2, contact + CONT_SIZE + 0.07)
            frame.box(CONT, gate - 0.08, contact, gate + 0.08, contact + CONT_SIZE)
        for gate, pad in ((gates[0], pads[0]), (gates[5], pads[6])):
            frame.box(METAL1, min(pad - 0.08, gate - 0.13), bar[0], max(pad + 0.08, gate + 0.13), bar[1])
            frame.box(METAL1, pad - CONT_SIZE / 2, PAIR_FINGER, pad + CONT_SIZE / 2, bar[0])
        for first in (1, 3):
            frame.box(METAL1, gates[first] - 0.13, bar[0], gates[first + 1] + 0.13, bar[1])

        # drain landings, the lower row's nearer the tail bar
        level = 0.25 if flip else 0.5
        for pad, net in zip(pads, nets["pads"]):
            if net in ("dp", "dn"):
                frame.box(METAL1, pad - 0.105, level - 0.145, pad + 0.105, level + 0.145)
                frame.square(VIA1, pad, level, VIA)

    # drains: the upper row straight out to its column, the lower row crossing over at the centre line
    upper_lane, near, far = half + 0.5, -half - 0.25, -half - 0.75
    for net, side in (("dp", -1), ("dn", 1)):
        column = side * DRAIN_X
        drawing.box(METAL2, side * (pitch - 0.145), upper_lane - WIRE / 2, column + side * 0.145, upper_lane + WIRE / 2)
        drawing.box(METAL2, side * (pitch + 0.18), near - WIRE / 2, side * (CROSS - 0.145), near + WIRE / 2)
        drawing.box(METAL2, side * (CROSS - 0.145), far - WIRE / 2, column + side * 0.145, far + WIRE / 2)
        drawing.box(METAL3, column - WIRE / 2, far - 0.145, column + WIRE / 2, upper_lane + 0.145)
        drawing.square(VIA2, column, upper_lane, VIA)
        drawing.square(VIA2, column, far, VIA)
        drawing.square(VIA3, column, upper_lane, VIA)
        channel.tap(net, column, upper_lane, METAL4)

    # Cross dp over on Metal3 and INP (below) on Metal2. The two crossovers are the only part of the pair
    # that is not a mirror image, and of the layer choices tried this one matched INP-dp with INN-dn best.
    crossover(drawing, CROSS, near, far, (METAL3, METAL2))
    drawing.square(VIA2, CROSS, near, VIA)
    drawing.square(VIA2, -CROSS, far, VIA)

    # tail bar, well ties and the tail's way up
    drawing.box(METAL1, -TIE_X[1], -0.15, TIE_X[1], 0.15)
    for side in (-1, 1):
        x0, x1 = sorted((side * TIE_X[0], side * TIE_X[1]))
        tap_strip(drawing, x0, x1, -half - PAIR_FINGER, half + PAIR_FINGER, ptap=False)
    drawing.stack(METAL1, METAL4, 0, 0)
    channel.tap("tail", 0, 0, METAL4)

    # one well and one implant for both rows
    well_x = TIE_X[1] + 0.24
    well_y = half + PAIR_FINGER + NWELL_ENCLOSURE
    drawing.box(NWELL, -well_x, -well_y, well_x, well_y)
    drawing.box(PSD, left - 0.18, -half - PAIR_FINGER - 0.3, -left + 0.18, half + PAIR_FINGER + 0.3)

    # inputs: the upper gates straight out to their columns, the lower ones crossing over at the centre line
    upper = half + bar[0] + 0.105
    lane = -upper - 0.445
    bottom = -(RING[1] + RING[2]) - 0.4
    for net, side in (("INP", -1), ("INN", 1)):
        column = side * INPUT_X
        drawing.square(VIA1, side * pitch, upper, VIA)
        drawing.box(METAL2, side * (pitch - 0.145), upper - WIRE / 2, column + side * 0.145, upper + WIRE / 2)
        drawing.box(METAL2, side * (pitch - 0.145), lane - WIRE / 2, column + side * 0.145, lane + WIRE / 2)
        drawing.box(METAL3, column - WIRE / 2, bottom, column + WIRE / 2, upper + 0.145)
        drawing.square(VIA2, column, upper, VIA)
        drawing.square(VIA2, column, lane, VIA)
        drawing.label(METAL3, net, column - WIRE / 2, bottom, column + WIRE / 2, bottom + 0.4)

    # Land both lower bars alike, INN's to climb to Metal3.
    crossover(drawing, pitch, -upper, lane, (METAL2, METAL3))
    for side in (-1, 1):
        drawing.square(VIA1, side * pitch, -upper, VIA)
        drawing.box(METAL2, side * (pitch - 0.36), -upper - WIRE / 2, side * (pitch + 0.36), -upper + WIRE / 2)
    drawing.square(VIA2, -pitch, -upper, VIA)
    drawing.square(VIA2, pitch, lane, VIA)

    # substrate ring, its upper side running on as the rail of the latch row
    inner_x, inner_y, width = RING
    outer_x, outer_y = inner_x + width, inner_y + width
    tap_strip(drawing, -RAIL_REACH, RAIL_REACH, inner_y, outer_y, ptap=True)
    tap_strip(drawing, -outer_x, outer_x, -outer_y, -inner_y, ptap=True)
    for side in (-1, 1):
        x0, x1 = sorted((side * inner_x, side * outer_x))
        tap_strip(drawing, x0, x1, -inner_y, inner_y, ptap=True)
    return outer_y


def draw_caps(drawing):
    """Both integration capacitors over the pair, each plate strapped to its drain column beyond the Metal5."""
    for side in (-1, 1):
        frame = Frame(drawing, side * 0.9, -CAP_SIDE / 2, flip_x=side < 0)
        low, high = cmim(frame)
        column = DRAIN_X - 0.9
        via_y = CAP_SIDE + MIM_ENCLOSURE + 0.21 + 0.31
        frame.square(METAL5, column, via_y, 0.62)
        frame.square(TOPVIA1, column, via_y, 0.42)
        frame.square(VIA4, column, via_y, VIA)

        # Keep the strap's neck onto the plate as wide as TM1.a asks.
        reach = 0.21 + TOPMETAL_ENCLOSURE
        frame.box(TOPMETAL1, column - 0.82, high, max(column + 0.82, low + 1.64), via_y + reach)

        # bottom plate to the ring
        drawing.stack(METAL1, METAL5, side * (RING[0] + RING[2] / 2), 0)


def build():
    drawing = Drawing()
    latch = Channel(drawing, LATCH_TRACKS, mirrored=True)
    clock = Channel(drawing, GATE_TRACKS)

    ring_top = draw_pair(drawing, latch)
    draw_caps(drawing)

    # latch row over the ring
    latch_n = ring_top + 0.4
    row(drawing, latch, latch_n, False, False, METAL4, 0.4, pairs=LATCH_N)
    first = latch_n + 1.8
    latch_p = first + (len(LATCH_TRACKS) - 1) * TRACK_PITCH + 1.7
    row(drawing, latch, latch_p, True, True, METAL2, 0.55, pairs=LATCH_P, singles=[TAIL])

    # Mirror the tail drain's stub with an open one over the tail source, so that lp and ln see alike wires.
    for net, x, y, layer in list(latch.taps):
        if net == "tail" and layer == METAL2:
            latch.tap(net, -x, y, layer)

    # links and output port
    for net, x in LINK_X.items():
        latch.tap(net, x, None, METAL4)
    latch.tap("OUT", PORT_X, None, METAL3)
    latch.route(first)

    # n-well of both p rows around the VDD rail
    rail = (latch_p + 0.55, latch_p + 0.95)
    gate_p = latch_p + 1.5
    row(drawing, clock, gate_p, False, True, METAL4, 0.55, singles=[(n, x, w, 0.13, nets) for n, x, w, nets in GATE_P])
    tap_strip(drawing, -6.0, 6.0, *rail, ptap=False)
    drawing.label(METAL1, "VDD", 5.0, rail[0], 6.0, rail[1])
    reach = LATCH_P[-1][1] + 0.81
    drawing.box(PSD, -reach - 0.18, latch_p - 1.5, reach + 0.18, latch_p + 0.3)
    drawing.box(PSD, GATE_P[0][1] - 0.18, gate_p - 0.3, GATE_P[-1][1] + 0.99, gate_p + 0.9)
    drawing.box(NWELL, -6.24, latch_p - 1.31, 6.24, gate_p + 0.91)

    # clock gate rows
    second = gate_p + 1.95
    gate_n = second + (len(GATE_TRACKS) - 1) * TRACK_PITCH + 1.7
    row(drawing, clock, gate_n, True, False, METAL2, 0.4, singles=[(n, x, w, 0.13, nets) for n, x, w, nets in GATE_N])
    for net, x in LINK_X.items():
        clock.tap(net, x, None, METAL4)
    for net in ("CLK", "EN"):
        clock.tap(net, PORT_X, None, METAL3)
    clock.route(second)
    tap_strip(drawing, -4.5, RAIL_REACH, gate_n + 0.4, gate_n + 0.8, ptap=True)

    # links between the channels
    for net, x in LINK_X.items():
        low, high = latch.tracks[net][0], clock.tracks[net][0]
        drawing.box(METAL4, x - WIRE / 2, low - 0.145, x + WIRE / 2, high + 0.145)
        drawing.square(VIA3, x, low, VIA)
        drawing.square(VIA3, x, high, VIA)

    # ports on the channel tracks
    for net, channel in (("OUT", latch), ("CLK", clock), ("EN", clock)):
        y = channel.tracks[net][0]
        drawing.label(METAL3, net, PORT_X - 0.145, y - WIRE / 2, PORT_X + 0.255, y + WIRE / 2)

    # VSS strap from the ring's rail to the top rail
    x = VSS_STRAP_X
    drawing.box(METAL2, x - WIRE / 2, ring_top - 0.4, x + WIRE / 2, gate_n + 0.8)
    drawing.square(VIA1, x, ring_top - 0.2, VIA)
    drawing.square(VIA1, x, gate_n + 0.6, VIA)
    drawing.label(METAL2, "VSS", x - WIRE / 2, ring_top - 0.4, x + WIRE / 2, ring_top)
    return drawing


def write(drawing, path, name="comp"):
    # Import gdstk here only, so that scripts/pcell_compare.py can run the drawing in the kit's KLayout Python.
    import gdstk

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for layer, x0, y0, x1, y1 in drawing.shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    for layer, text, x, y in drawing.labels:
        cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=layer[1]))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def main():
    parser = argparse.ArgumentParser(description="draw the comparator")
    parser.add_argument("--out", default="build/layout/comp.gds")
    arguments = parser.parse_args()
    drawing = build()
    write(drawing, Path(arguments.out))
    print(f"wrote {arguments.out}: {len(drawing.shapes)} shapes, {len(drawing.labels)} labels")


if __name__ == "__main__":
    main()
