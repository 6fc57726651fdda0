# cdac core layout

import argparse
from pathlib import Path

import gdstk

# sizes in um
UNIT = 9.0
SHUNTS = [9.0, 9.0, 6.7]
BANK = 1.67
GAP = 4.0
PITCH = UNIT + GAP
STUB = 2.0
STUB_REACH = 0.5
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
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
PIN = {METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2), TOPMETAL2: (134, 2)}

# MIM rules of the kit deck
MIM_ENCLOSURE = 0.6
VMIM_SIZE = 0.42
VMIM_SPACE = 0.84
VMIM_MARGIN = 0.36
TOPMETAL_ENCLOSURE = 0.42

# MSB sub-array in common centroid, rows from the top, columns from the outer side.
# Bits 5 and 10 share the one pair that no single unit can make symmetric.
MSB_PATTERN = [
    [9, 8, 9, 9, 9, 9, 8, 9],
    [8, 9, 7, 6, 10, 7, 9, 8],
    [8, 9, 7, 5, 6, 7, 9, 8],
    [9, 8, 9, 9, 9, 9, 8, 9],
]
LSB_OF = {5: 0, 6: 1, 7: 2, 8: 3, 9: 4, 10: 11}
TRACK = {5: 0, 6: 1, 7: 2, 8: 3, 9: 4, 10: 5, 0: 0, 1: 1, 2: 2, 3: 3, 4: 4, 11: 5}

# array frame: ring, four MSB rows, bridge row, four LSB rows, shunt row, ring
ROWS = 12
COLUMNS = 10
BRIDGE_ROW = 5
SHUNT_ROW = 10
X_EXIT_ROW = 3
L_EXIT_ROW = 6
INNER = 44.0

# bank and switches, as distances from the centre line
SPINE = ["VSS", "NW", "VCM", "TRIM0", "TRIMB0", "TRIM1", "TRIMB1", "TRIM2", "TRIMB2",
         "TRIM3", "TRIMB3", "TRIM4", "TRIMB4"]
SPINE_PITCH = 0.6
SLICE_PITCH = 5.2
# The inner nodes of a series string carry about a tenth of a capacitor to ground, so bit 0 is three
# smaller capacitors in series rather than four of the bank size, and bit 1's pair is grown to 1.7 um
# to weigh half of bit 2.
BANK_BITS = {0: ("series", 3, 1.57), 1: ("series", 2, 1.7), 2: ("series", 1, BANK), 3: ("parallel", 2, BANK), 4: ("parallel", 4, BANK)}
TIE_AT = 4.9
SET_P_AT = 7.5
CLEAR_P_AT = 6.3
CLEAR_N_AT = 10.5
SET_N_AT = 11.7
NWELL_SPAN = (4.3, 8.9)
L_LINE = (14.0, 14.6)
TP_STACK = 16.0
X_BUS = (INNER - 4.0, INNER - 1.0)
BANK_OUTER = INNER - 6.0
SERIES_PITCH = 5.3
STRAP_SPACE = 1.645
PARALLEL_PITCH = 2.3


def configure(unit, shunts):
    """Set the unit side and the shunt lengths, and what follows from them."""
    global UNIT, PITCH, SHUNTS, BANK_TOP
    if unit < 8.5:
        raise ValueError("a unit under 8.5 um leaves no room for the six bit lines beneath it")
    UNIT, SHUNTS = unit, list(shunts)
    PITCH = UNIT + GAP
    BANK_TOP = (ROWS - 1 - X_EXIT_ROW) * PITCH + PITCH / 2 + 11.5


configure(UNIT, SHUNTS)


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

    def label(self, layer, name, x0, y0, x1, y1):
        self.box(PIN[layer], x0, y0, x1, y1)
        self.labels.append((PIN[layer], name, snap((x0 + x1) / 2), snap((y0 + y1) / 2)))


class Side:
    """One half of the core. u runs outward from the centre line, x = -direction * u."""

    def __init__(self, drawing, direction, names):
        self.drawing = drawing
        self.direction = direction
        self.names = names

    def box(self, layer, u0, y0, u1, y1):
        self.drawing.box(layer, -self.direction * u0, y0, -self.direction * u1, y1)

    def square(self, layer, u, y, size):
        self.box(layer, u - size / 2, y - size / 2, u + size / 2, y + size / 2)

    def label(self, layer, name, u0, y0, u1, y1):
        self.drawing.label(layer, name, -self.direction * u0, y0, -self.direction * u1, y1)


# capacitors

def vmim_positions(length):
    """Via offsets along one side of a MIM, and the top plate's extent, as the kit's cmim PCell places them."""
    count = int((length - 2 * VMIM_MARGIN + VMIM_SPACE) / (VMIM_SIZE + VMIM_SPACE) + 1e-9)
    span = count * (VMIM_SIZE + VMIM_SPACE) - VMIM_SPACE + 2 * VMIM_MARGIN
    offset = int((length - span) / 2 / GRID + 1e-9) * GRID
    starts = [offset + VMIM_MARGIN + index * (VMIM_SIZE + VMIM_SPACE) for index in range(count)]
    plate = (offset + VMIM_MARGIN - TOPMETAL_ENCLOSURE,
             starts[-1] + VMIM_SIZE + TOPMETAL_ENCLOSURE)
    return starts, plate


def cmim(side, u0, y0, width, length, min_plate=0.0):
    """One cap_cmim drawn as the kit draws it: MIM over Metal5, Vmim up to TopMetal1.
    Returns the top plate's box."""
    side.box(MIM, u0, y0, u0 + width, y0 + length)
    side.box(METAL5, u0 - MIM_ENCLOSURE, y0 - MIM_ENCLOSURE, u0 + width + MIM_ENCLOSURE, y0 + length + MIM_ENCLOSURE)
    across, (plate_u0, plate_u1) = vmim_positions(width)
    along, (plate_y0, plate_y1) = vmim_positions(length)
    for du in across:
        for dy in along:
            side.box(VMIM, u0 + du, y0 + dy, u0 + du + VMIM_SIZE, y0 + dy + VMIM_SIZE)
    # Widen a plate narrower than TM1.a about its centre, inside the MIM.
    if plate_u1 - plate_u0 < min_plate:
        middle = (plate_u0 + plate_u1) / 2
        plate_u0, plate_u1 = middle - min_plate / 2, middle + min_plate / 2
    if plate_y1 - plate_y0 < min_plate:
        middle = (plate_y0 + plate_y1) / 2
        plate_y0, plate_y1 = middle - min_plate / 2, middle + min_plate / 2
    plate = (u0 + plate_u0, y0 + plate_y0, u0 + plate_u1, y0 + plate_y1)
    side.box(TOPMETAL1, *plate)
    return plate


# unit array

def slot_origin(row, column):
    """Inner-lower corner of a slot in u and y."""
    return INNER + (COLUMNS - 1 - column) * PITCH, (ROWS - 1 - row) * PITCH


def array_plan():
    """Kind and bit of every slot: ('X', bit), ('L', bit), ('B',), ('S', length) or ('D',)."""
    plan = {}
    for row in range(ROWS):
        for column in range(COLUMNS):
            plan[row, column] = ("D",)
    for index, bits in enumerate(MSB_PATTERN):
        for position, bit in enumerate(bits):
            plan[1 + index, 1 + position] = ("X", bit)
            plan[9 - index, 1 + position] = ("L", LSB_OF[bit])
    plan[BRIDGE_ROW, 8] = ("B",)
    if len(SHUNTS) > 8:
        raise ValueError("at most eight shunt capacitors fit in the shunt row")
    first = 1 + (8 - len(SHUNTS)) // 2
    for index, length in enumerate(SHUNTS):
        if not 1.14 <= length <= UNIT:
            raise ValueError(f"shunt length {length} um lies outside the MIM width rule and the unit")
        plan[SHUNT_ROW, first + index] = ("S", length)
    return plan


def top_net(kind):
    return {"X": "X", "B": "X", "L": "L", "S": "L", "D": "VSS"}[kind[0]]


def mim_box(row, column, kind):
    u, y = slot_origin(row, column)
    length = kind[1] if kind[0] == "S" else UNIT
    return u + GAP / 2, y + GAP / 2 + (UNIT - length) / 2, UNIT, length


def draw_array(side):
    plan = array_plan()
    plates = {}
    holes = []
    tracks = {}

    for (row, column), kind in plan.items():
        u0, y0, width, length = mim_box(row, column, kind)
        plate = cmim(side, u0, y0, width, length, min_plate=1.64)
        plates[row, column] = plate
        middle_u = u0 + width / 2
        middle_y = y0 + length / 2

        # Give every unit the same TopMetal1 stubs across the edge of its own Metal5 on all four
        # sides. A jumper to a neighbour then adds no edge coupling that a unit without one lacks.
        reach = MIM_ENCLOSURE + STUB_REACH
        across = min(STUB, plate[3] - plate[1]) / 2
        side.box(TOPMETAL1, plate[0], middle_y - across, u0 - reach, middle_y + across)
        side.box(TOPMETAL1, plate[2], middle_y - across, u0 + width + reach, middle_y + across)
        side.box(TOPMETAL1, middle_u - STUB / 2, plate[1], middle_u + STUB / 2, y0 - reach)
        side.box(TOPMETAL1, middle_u - STUB / 2, plate[3], middle_u + STUB / 2, y0 + length + reach)

        # bottom plate down to its Metal4 island, the same under every unit
        island_y = middle_y
        for via_u in (u0 + 1.7, u0 + UNIT / 2 - 0.1, u0 + UNIT - 1.9):
            side.box(VIA4, via_u, island_y - 0.095, via_u + 0.19, island_y + 0.095)
        side.box(METAL4, u0 + 1.5, island_y - 0.3, u0 + UNIT - 1.5, island_y + 0.3)
        holes.append((u0 + 1.2, island_y - 0.6, u0 + UNIT - 1.2, island_y + 0.6))
        if kind[0] in "DS":
            for via_u in (u0 + 0.4, u0 + UNIT - 0.6):
                side.box(VIA4, via_u, island_y - 0.095, via_u + 0.19, island_y + 0.095)
            continue

        # Drop the island onto its bit line. The bridge's bottom plate runs to the L line instead.
        if kind[0] == "B":
            track_u = u0 + 2.0 + 0.9 * 2
            side.square(VIA3, track_u, island_y, 0.19)
            side.box(METAL3, L_LINE[0], island_y - 0.2, track_u + 0.2, island_y + 0.2)
            continue
        track_u = u0 + 2.0 + 0.9 * TRACK[kind[1]]
        side.square(VIA3, track_u, island_y, 0.19)
        low, high, _ = tracks.get((column, kind[1]), (island_y, island_y, track_u))
        tracks[column, kind[1]] = (min(low, island_y), max(high, island_y), track_u)

    # jumpers between neighbours with the same top net
    for (row, column), kind in plan.items():
        for other in ((row, column + 1), (row + 1, column)):
            if other not in plan or top_net(plan[other]) != top_net(kind):
                continue
            here, there = plates[row, column], plates[other]
            if other[1] != column:
                middle_y = (here[1] + here[3]) / 2
                across = min(STUB, here[3] - here[1], there[3] - there[1]) / 2
                side.box(TOPMETAL1, there[2], middle_y - across, here[0], middle_y + across)
            else:
                middle_u = (here[0] + here[2]) / 2
                side.box(TOPMETAL1, middle_u - STUB / 2, there[3], middle_u + STUB / 2, here[1])

    # Tie the outer ring's top plates to their own bottom plates, which reach the shield.
    for (row, column), kind in plan.items():
        u0, y0, width, length = mim_box(row, column, kind)
        if column == 0:
            edge = u0 + width + MIM_ENCLOSURE
            middle_y = y0 + length / 2
            side.box(METAL5, edge - 0.1, middle_y - 1.0, edge + 1.6, middle_y + 1.0)
            side.box(TOPMETAL1, edge - 0.1, middle_y - STUB / 2, edge + 1.5, middle_y + STUB / 2)
            side.box(TOPVIA1, edge + 0.66, middle_y - 0.21, edge + 1.08, middle_y + 0.21)
        if row in (0, ROWS - 1):
            middle_u = u0 + width / 2
            edge = y0 + length + MIM_ENCLOSURE if row == 0 else y0 - MIM_ENCLOSURE
            step = 1 if row == 0 else -1
            side.box(METAL5, middle_u - 1.0, edge - 0.1 * step, middle_u + 1.0, edge + 1.6 * step)
            side.box(TOPMETAL1, middle_u - STUB / 2, edge - 0.1 * step, middle_u + STUB / 2, edge + 1.5 * step)
            side.box(TOPVIA1, middle_u - 0.21, edge + 0.66 * step, middle_u + 0.21, edge + 1.08 * step)

    # bit lines under the shield, and their buses under the top and bottom ring rows
    outer = INNER + COLUMNS * PITCH
    bus_reach = {}
    for (column, bit), (low, high, track_u) in tracks.items():
        if 5 <= bit <= 10:
            bus_y = (ROWS - 1) * PITCH + 2.0 + 1.0 * TRACK[bit]
            side.box(METAL3, track_u - 0.15, low - 0.15, track_u + 0.15, bus_y + 0.2)
        else:
            bus_y = PITCH - 2.0 - 1.0 * TRACK[bit]
            side.box(METAL3, track_u - 0.15, bus_y - 0.2, track_u + 0.15, high + 0.15)
        side.square(VIA2, track_u, bus_y, 0.19)
        start = bus_reach.get(bit, (track_u, bus_y))[0]
        bus_reach[bit] = min(start, track_u), bus_y
    for bit, (start, bus_y) in bus_reach.items():
        side.box(METAL2, start - 0.2, bus_y - 0.2, outer + 2.0, bus_y + 0.2)
        side.label(METAL2, f"{side.names['bit']}{bit}", outer + 1.2, bus_y - 0.2, outer + 2.0, bus_y + 0.2)

    # shield of the bit lines
    shield = gdstk.rectangle((INNER + 0.6, 0.6), (outer - 0.6, ROWS * PITCH - 0.6))
    cuts = [gdstk.rectangle((u0, y0), (u1, y1)) for u0, y0, u1, y1 in holes]
    for polygon in gdstk.boolean(shield, cuts, "not"):
        points = [(-side.direction * u, y) for u, y in polygon.points]
        side.drawing.shapes.append((METAL4, gdstk.Polygon(points)))

    # top-plate exits over the inner ring on TopMetal2
    for row, bus, name in ((X_EXIT_ROW, sum(X_BUS) / 2, "X"), (L_EXIT_ROW, sum(L_LINE) / 2, "L")):
        plate = plates[row, 8]
        start = (plate[0] + plate[2]) / 2
        middle_y = (plate[1] + plate[3]) / 2
        side.box(TOPMETAL2, bus - 1.5, middle_y - 1.5, start + 1.5, middle_y + 1.5)
        for via_u in (start, bus):
            side.square(TOPVIA2, via_u, middle_y, 0.9)
        side.label(TOPMETAL2, side.names[name], INNER - 0.5, middle_y - 1.5, INNER + 0.5, middle_y + 1.5)
    return plates


# trim bank

def slice_rows():
    rows = {"tap_top": BANK_TOP}
    for index, bit in enumerate((4, 3, 2, 1, 0)):
        rows[bit] = BANK_TOP - SLICE_PITCH * (1 + index)
    rows["tap_bottom"] = BANK_TOP - SLICE_PITCH * 6
    return rows


def draw_bank_caps(side, bit, row_y):
    kind, count, size = BANK_BITS[bit]
    outer = BANK_OUTER
    half = BANK / 2
    if kind == "parallel":
        inner = outer - BANK - PARALLEL_PITCH * (count - 1)
        for index in range(count):
            u0 = outer - BANK - PARALLEL_PITCH * index
            cmim(side, u0, row_y - half, BANK, BANK, min_plate=1.64)
        side.box(METAL5, inner - MIM_ENCLOSURE, row_y - half - MIM_ENCLOSURE, outer + MIM_ENCLOSURE, row_y + half + MIM_ENCLOSURE)
        side.box(TOPMETAL1, inner + 0.015, row_y - 0.82, outer - 0.015, row_y + 0.82)
        last_inner = inner - MIM_ENCLOSURE
        x_start = outer - 0.015
    else:
        plates = []
        for index in range(count):
            u_outer = outer - SERIES_PITCH * index
            plates.append(cmim(side, u_outer - size, row_y - size / 2, size, size, min_plate=1.64))

        # Bring each bottom plate up to the next top plate. The strap stops one TM1.b space short of the
        # top plate beside its via, so that a larger capacitor keeps the space.
        for index, (plate, following) in enumerate(zip(plates, plates[1:])):
            mim_inner = outer - SERIES_PITCH * index - size
            strap_end = plate[0] - STRAP_SPACE
            side.box(METAL5, strap_end - 1.13, row_y - 0.5, mim_inner - MIM_ENCLOSURE + 0.1, row_y + 0.5)
            side.box(TOPVIA1, strap_end - 1.03, row_y - 0.21, strap_end - 0.61, row_y + 0.21)
            side.box(TOPMETAL1, following[0], row_y - 0.82, strap_end, row_y + 0.82)
        last_inner = outer - SERIES_PITCH * (count - 1) - size - MIM_ENCLOSURE
        x_start = min(outer - 0.015, plates[0][2])
    side.box(TOPMETAL1, x_start, row_y - 0.82, X_BUS[0], row_y + 0.82)

    # bottom node down to Metal2
    side.box(METAL5, TP_STACK - 0.25, row_y - 0.5, last_inner + 0.1, row_y + 0.5)
    side.square(VIA4, TP_STACK, row_y, 0.19)
    side.square(METAL4, TP_STACK, row_y, 0.5)
    side.square(VIA3, TP_STACK, row_y, 0.19)
    side.square(METAL3, TP_STACK, row_y, 0.5)
    side.square(VIA2, TP_STACK, row_y, 0.19)


def mos(side, at, y, width, pmos):
    """One device as the kit's PCell draws it for this width, with its gate contact above.
    Returns the centres of the inner pad, the gate and the outer pad."""
    if width < 0.3:
        pad, gap = 0.3, 0.57
        side.box(ACTIV, at, y - 0.15, at + pad, y + 0.15)
        side.box(ACTIV, at + gap, y - 0.15, at + gap + pad, y + 0.15)
        side.box(ACTIV, at, y - width / 2, at + gap + pad, y + width / 2)
        gate = at + 0.37
        metal_half = 0.13
        poly_low = y - width / 2 - 0.18
    else:
        pad, gap = 0.3, 0.51
        side.box(ACTIV, at, y - width / 2, at + gap + pad, y + width / 2)
        gate = at + 0.34
        metal_half = width / 2
        poly_low = y - width / 2 - 0.18
    length = 0.13
    inner, outer = at + 0.15, at + gap + 0.15
    side.box(GATPOLY, gate, poly_low, gate + length, y + 0.3)
    middle = gate + length / 2
    side.box(GATPOLY, middle - 0.15, y + 0.3, middle + 0.15, y + 0.6)
    side.square(CONT, middle, y + 0.45, 0.16)
    for centre in (inner, outer):
        side.square(CONT, centre, y, 0.16)
        side.box(METAL1, centre - 0.08, y - metal_half, centre + 0.08, y + metal_half)
    if pmos:
        extent = 0.225 if width < 0.3 else 0.3
        side.box(PSD, at - 0.18, y - 0.15 - extent, at + gap + pad + 0.18, y + 0.15 + extent)
    return inner, middle, outer


def stub(side, centre, y_from, y_to):
    """Metal1 from a pad or gate contact to a Metal2 track, with the Via1."""
    side.box(METAL1, centre - 0.13, y_from, centre + 0.13, y_to + (0.15 if y_to > y_from else -0.15))
    side.square(VIA1, centre, y_to, 0.19)


def track(side, y, u_from, u_to):
    side.box(METAL2, u_from, y - 0.15, u_to, y + 0.15)


def spine_x(net):
    return (SPINE.index(net) - (len(SPINE) - 1) / 2) * SPINE_PITCH


def to_spine(side, net, y, u_from):
    """A Metal2 track from a device into the spine, ending on its line with a Via2."""
    x_line = spine_x(net)
    x_start = -side.direction * u_from
    end = x_line + 0.15 * side.direction
    side.drawing.box(METAL2, x_start, y - 0.15, end, y + 0.15)
    side.drawing.box(VIA2, x_line - 0.095, y - 0.095, x_line + 0.095, y + 0.095)


def draw_switch_slice(side, bit, y):
    clear_p = mos(side, CLEAR_P_AT, y, 0.15, True)
    set_p = mos(side, SET_P_AT, y, 0.15, True)
    clear_n = mos(side, CLEAR_N_AT, y, 0.15, False)
    set_n = mos(side, SET_N_AT, y, 0.15, False)
    trim, trimb, vcm, tp, line_l = y + 1.1, y + 1.7, y - 0.7, y - 1.3, y - 1.9

    # gates
    stub(side, set_n[1], y + 0.37, trim)
    stub(side, clear_p[1], y + 0.37, trim)
    stub(side, clear_n[1], y + 0.37, trimb)
    stub(side, set_p[1], y + 0.37, trimb)
    to_spine(side, f"TRIM{bit}", trim, set_n[1] + 0.15)
    to_spine(side, f"TRIMB{bit}", trimb, clear_n[1] + 0.15)

    # VCM, the bank node and L
    stub(side, clear_n[0], y - 0.13, vcm)
    stub(side, clear_p[0], y - 0.13, vcm)
    to_spine(side, "VCM", vcm, clear_n[0] + 0.15)
    for centre in (clear_n[2], set_n[0], clear_p[2], set_p[0]):
        stub(side, centre, y - 0.13, tp)
    track(side, tp, clear_p[2] - 0.15, TP_STACK + 0.25)
    for centre in (set_n[2], set_p[2]):
        stub(side, centre, y - 0.13, line_l)
    track(side, line_l, set_p[2] - 0.15, L_LINE[1])
    side.square(VIA2, sum(L_LINE) / 2, line_l, 0.19)

    if bit == 0:
        draw_well_tie(side, y, trim, trimb)


def draw_well_tie(side, y, trim, trimb):
    """Well tie of the bank n-well. Its gate takes the complement of its source."""
    inner, gate, outer = mos(side, TIE_AT, y, 0.3, True)
    side.box(PSD, TIE_AT + 0.5, y - 0.375, CLEAR_P_AT, y + 0.375)
    gate_track, source_track = (trimb, trim) if side.names["tie"] == "MW0" else (trim, trimb)
    stub(side, gate, y + 0.37, gate_track)
    side.box(METAL1, outer - 0.08, y - 0.13, outer + 0.55, y + 0.13)
    stub(side, outer + 0.42, y - 0.13, source_track)
    well = y - 2.5
    stub(side, inner, y - 0.13, well)
    to_spine(side, "NW", well, inner + 0.15)


def draw_tap_slice(side, y):
    # substrate tie
    side.box(ACTIV, CLEAR_N_AT, y - 0.32, CLEAR_N_AT + 0.64, y + 0.32)
    side.box(PSD, CLEAR_N_AT - 0.1, y - 0.42, CLEAR_N_AT + 0.74, y + 0.42)
    # well tie
    side.box(ACTIV, CLEAR_P_AT, y - 0.32, CLEAR_P_AT + 0.64, y + 0.32)
    for at in (CLEAR_N_AT, CLEAR_P_AT):
        for du in (0.07, 0.41):
            for dy in (-0.25, 0.09):
                side.box(CONT, at + du, y + dy, at + du + 0.16, y + dy + 0.16)
        side.box(METAL1, at + 0.02, y - 0.3, at + 0.62, y + 0.3)
    stub(side, CLEAR_N_AT + 0.32, y - 0.27, y - 0.7)
    to_spine(side, "VSS", y - 0.7, CLEAR_N_AT + 0.47)
    stub(side, CLEAR_P_AT + 0.32, y - 0.27, y - 1.3)
    to_spine(side, "NW", y - 1.3, CLEAR_P_AT + 0.47)


def draw_bank(side):
    rows = slice_rows()
    for bit in range(5):
        draw_switch_slice(side, bit, rows[bit])
        draw_bank_caps(side, bit, rows[bit] - 1.3)
    draw_tap_slice(side, rows["tap_top"])
    draw_tap_slice(side, rows["tap_bottom"])
    side.box(NWELL, NWELL_SPAN[0], rows["tap_bottom"] - 1.0, NWELL_SPAN[1], rows["tap_top"] + 1.0)

    # X bus from its exit down the capacitor rows
    low = rows[0] - 1.3 - 0.82
    high = rows[4] - 1.3 + 0.82
    side.box(TOPMETAL1, X_BUS[0], low, X_BUS[1], high)

    # L line from its exit and the bridge up the switch rows
    l_exit = slot_origin(L_EXIT_ROW, 8)[1] + PITCH / 2
    l_middle = sum(L_LINE) / 2
    side.box(METAL3, L_LINE[0], l_exit - 0.3, L_LINE[1], rows[4] - 1.9 + 0.15)
    side.square(TOPMETAL1, l_middle, l_exit, 2.0)
    side.square(TOPVIA1, l_middle, l_exit, 0.42)
    side.square(METAL5, l_middle, l_exit, 0.7)
    side.square(VIA4, l_middle, l_exit, 0.19)
    side.square(METAL4, l_middle, l_exit, 0.5)
    side.square(VIA3, l_middle, l_exit, 0.19)


def draw_spine(drawing):
    rows = slice_rows()
    low = rows["tap_bottom"] - 3.0
    top = ROWS * PITCH + 2.0
    for net in SPINE:
        x = spine_x(net)
        drawing.box(METAL3, x - 0.15, low, x + 0.15, top)
        if net not in ("NW", "VSS"):
            drawing.label(METAL3, net, x - 0.15, top - 0.6, x + 0.15, top)

    # VSS between the two shields
    strip = (ROWS * PITCH - 4.5, ROWS * PITCH - 1.5)
    drawing.box(METAL4, -(INNER + 1.0), strip[0], INNER + 1.0, strip[1])
    x = spine_x("VSS")
    drawing.box(VIA3, x - 0.095, strip[0] + 1.0, x + 0.095, strip[0] + 1.19)
    drawing.label(METAL4, "VSS", -1.0, strip[0], 1.0, strip[1])


def build():
    drawing = Drawing()
    sides = [
        Side(drawing, 1, {"bit": "BP", "X": "XP", "L": "LP", "tie": "MW0"}),
        Side(drawing, -1, {"bit": "BN", "X": "XN", "L": "LN", "tie": "MW1"}),
    ]
    for side in sides:
        draw_array(side)
        draw_bank(side)
    draw_spine(drawing)
    return drawing


def write(drawing, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("cdac")
    for shape in drawing.shapes:
        if isinstance(shape[1], gdstk.Polygon):
            layer, polygon = shape
            polygon.layer, polygon.datatype = layer
            cell.add(polygon)
        else:
            layer, x0, y0, x1, y1 = shape
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    for layer, name, x, y in drawing.labels:
        cell.add(gdstk.Label(name, (x, y), layer=layer[0], texttype=layer[1]))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def main():
    parser = argparse.ArgumentParser(description="draw the cdac core")
    parser.add_argument("--out", default="build/layout/cdac.gds")
    parser.add_argument("--unit", type=float, default=UNIT, help="side of the array unit in um")
    parser.add_argument("--shunts", default=",".join(f"{length:g}" for length in SHUNTS),
                        help="lengths of the range shunt capacitors in um, each as wide as the unit")
    arguments = parser.parse_args()
    configure(arguments.unit, [float(length) for length in arguments.shunts.split(",")])
    drawing = build()
    write(drawing, Path(arguments.out))
    print(f"wrote {arguments.out}: {len(drawing.shapes)} shapes, {len(drawing.labels)} labels")


if __name__ == "__main__":
    main()
