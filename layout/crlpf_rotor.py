"""Draws one side's rotating core, crlpf_rotor, as plain klayout.db shapes."""

import os
import sys

import klayout.db as db

# switch matrix devices, as in the schematic
NMOS_TYPE = "nfet_01v8_lvt"
PMOS_TYPE = "pfet_01v8_lvt"
NMOS_W = 30.0  # 430 Ohm at mid-rail at ss_cold
PMOS_W = 30.0  # conducts above mid-rail at ss_cold, where the nmos is off
NMOS_L = 0.15
PMOS_L = 0.35  # shortest pfet_01v8_lvt
# The pmos half opens first, and at g most of its channel charge stays on Cr, so the nmos
# there is wider and takes back about as much. Its four fingers fit the row's nmos band.
NMOS_G_W = 50.0
NMOS_G_FINGERS = 4
# Every finger is a device of its own in the extracted netlist, which both sides of every
# whole-filter bench simulate, so the gates have two fingers of 15 um.
NMOS_FINGERS = 2
PMOS_FINGERS = 2
# Fingers longer than this get an n-tap beside them, as the taps at their ends are then
# more than 15 um from their middle (LU.3).
SIDE_TAP_FINGER = 20.0

# unit capacitor, four per Cr
UNIT = 12.6

POSITIONS = ["g", "h1", "h2", "h3", "h4", "vcm"]

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "capm": (89, 44),
}
LABEL_DATATYPE = 5

GRID = 0.005

# Channel: six Cr tracks between seven vss shields, all on met4, so that no met3 runs between
# the capacitor columns. Each unit reaches its track over the others on a met5 bridge.
# A met4 track still sees the met3 bottom plates past its shield. With the first shield
# 1.4 um from the capm, the outer tracks carried 0.2 fF more to vss than the inner ones.
CHANNEL_MARGIN = 3.8
TRACK_W = 0.4
TRACK_PITCH = 2.4
BRIDGE_OFFSET = 2.0
BRIDGE_W = 1.6
VIA4 = 0.8
CHANNEL = 2 * CHANNEL_MARGIN + 6 * TRACK_PITCH + TRACK_W
FILLED_GAP = 2.0
ROW_PITCH = UNIT + 2.0
RING_COLUMNS = 6
RING_ROWS = 8

# Matrix column on met3: twelve phase lines, then the signal line between two vss shields.
# Line k of the column at position p carries phase p + offset, ph or ph_b as below. In this
# order no two neighbours switch in opposite directions at the same edge, which would double
# their coupling. Each row taps the lines of its own offset, so all rows are alike.
PHASE_ORDER = [(0, False), (1, True), (2, False), (3, True), (4, False), (5, True),
               (1, False), (2, True), (3, False), (4, True), (5, False), (0, True)]
SIGNAL_LINE = 13
SHIELD_LINES = (12, 14)
LINE_W = 0.36
PHASE_PITCH = 0.96
LINE_PITCH = 0.66
LINE_OFFSET = 0.3
SIGNAL_GAP = 1.0
SD = 0.36

# ring column beside each channel, and the two channels
CHANNEL_A = 1
CHANNEL_B = 3

# row of the unit of Cr j in each inner column; columns 1 and 2 mirror 0 and 3
FIRST_COLUMN = [0, 1, 2, 3, 4, 5]
SECOND_COLUMN = [3, 4, 5, 0, 1, 2]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        number, _ = LAYERS[layer]
        target = self.layout.layer(number, LABEL_DATATYPE)
        self.cell.shapes(target).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))


def cut_row(start, stop, size, space, margin):
    """Centres of cuts in a row from start to stop with margin at both ends."""
    room = stop - start - 2 * margin
    count = int((room - size) // (size + space)) + 1
    if count < 1:
        raise ValueError("no room for a cut")
    used = count * size + (count - 1) * space
    first = start + (stop - start - used) / 2 + size / 2
    return [first + index * (size + space) for index in range(count)]


def phase_name(index, bar):
    return f"ph{index}_b" if bar else f"ph{index}"


# capacitor array

def column_left(column):
    channels = sum(1 for channel in (CHANNEL_A, CHANNEL_B) if channel < column)
    return column * UNIT + channels * CHANNEL + (column - channels) * FILLED_GAP


def unit_origin(column, row, y0):
    return column_left(column), y0 + row * ROW_PITCH


def track_x(channel, track):
    left_unit_right = column_left(channel) + UNIT
    return left_unit_right + CHANNEL_MARGIN + TRACK_PITCH / 2 + track * TRACK_PITCH


def shield_x(channel, shield):
    return track_x(channel, shield) - TRACK_PITCH / 2


def via3_block(d, x, y):
    for dx in (-0.2, 0.2):
        for dy in (-0.2, 0.2):
            d.square("via3", x + dx, y + dy, 0.2)


def draw_unit(d, column, row, y0, side, offset, reach):
    """One capm unit, its top plate landing and a met4 stub out of side to reach."""
    x, y = unit_origin(column, row, y0)
    d.box("capm", x, y, x + UNIT, y + UNIT)

    # landing 0.44 um inside the capm edge facing the stub
    if side in ("left", "right"):
        yc = y + UNIT / 2 + offset
        xc = x + UNIT - 0.74 if side == "right" else x + 0.74
        via3_block(d, xc, yc)
        inner = xc - 0.5 if side == "right" else xc + 0.5
        d.box("met4", inner, yc - 0.4, reach, yc + 0.4)
    else:
        xc = x + UNIT / 2 + offset
        yc = y + UNIT - 0.74 if side == "up" else y + 0.74
        via3_block(d, xc, yc)
        inner = yc - 0.5 if side == "up" else yc + 0.5
        d.box("met4", xc - 0.4, inner, xc + 0.4, reach)


def draw_array(d, y0):
    """Twenty-four Cr units in common centroid inside a ring of dummies."""
    top = y0 + (RING_ROWS - 1) * ROW_PITCH + UNIT
    bottom = y0 - 1.5

    # bottom plates: one met3 sheet per column pair, joined by a rail on top
    for first in (0, 2, 4):
        x0 = column_left(first) - 0.14
        x1 = column_left(first + 1) + UNIT + 0.14
        if first == 0:
            x0 -= 1.5
        if first == 4:
            x1 += 1.5
        d.box("met3", x0, bottom, x1, top + 0.14)
    right = column_left(RING_COLUMNS - 1) + UNIT
    d.box("met3", -1.64, top + 0.14, right + 1.64, top + 2.6)
    d.label("met3", "vss", right / 2, top + 1.4)

    # A vss tie in every row gap of every sheet splits Magic's met3 tiles row by row. A sheet
    # edge that faces a channel was otherwise one tile over all rows, and Magic 8.3.629 then
    # segfaulted at random in the capm.11 check of that edge (about 1 run in 6).
    for first in (0, 2, 4):
        xc = column_left(first) + UNIT + FILLED_GAP / 2
        for row in range(RING_ROWS - 1):
            yc = y0 + row * ROW_PITCH + UNIT + (ROW_PITCH - UNIT) / 2
            d.square("via3", xc, yc, 0.2)
            d.square("met4", xc, yc, 0.6)

    # dummies, top plate to the bottom plate
    for column in range(RING_COLUMNS):
        for row in range(RING_ROWS):
            inner = 0 < column < RING_COLUMNS - 1 and 0 < row < RING_ROWS - 1
            if inner:
                continue
            x, y = unit_origin(column, row, y0)
            if column == 0:
                side, reach = "left", x - 1.2
                via3_block(d, x - 0.8, y + UNIT / 2)
            elif column == RING_COLUMNS - 1:
                side, reach = "right", x + UNIT + 1.2
                via3_block(d, x + UNIT + 0.8, y + UNIT / 2)
            elif row == RING_ROWS - 1:
                side, reach = "up", y + UNIT + 1.2
                via3_block(d, x + UNIT / 2, y + UNIT + 0.8)
            else:
                side, reach = "down", y - 1.2
                via3_block(d, x + UNIT / 2, y - 0.8)
            draw_unit(d, column, row, y0, side, 0.0, reach)

    # Cr units: two inner columns beside each channel, bridges to track j
    placements = [
        (1, CHANNEL_A, "right", FIRST_COLUMN),
        (2, CHANNEL_A, "left", SECOND_COLUMN),
        (3, CHANNEL_B, "right", [5 - row for row in SECOND_COLUMN]),
        (4, CHANNEL_B, "left", [5 - row for row in FIRST_COLUMN]),
    ]
    for column, channel, side, rows in placements:
        for cr in range(6):
            draw_bridge(d, column, 1 + rows[cr], y0, side, track_x(channel, cr) + TRACK_W / 2)


def draw_bridge(d, column, row, y0, side, track_centre):
    """Top plate landing of one Cr unit and its met5 bridge to the track."""
    x, y = unit_origin(column, row, y0)
    d.box("capm", x, y, x + UNIT, y + UNIT)

    # bridges from the two sides of a channel sit at different heights
    direction = 1 if side == "right" else -1
    yc = y + UNIT / 2 + direction * BRIDGE_OFFSET
    xc = x + UNIT - 0.74 if side == "right" else x + 0.74
    via3_block(d, xc, yc)

    # via4 beside the via3 block, still over the capm
    landing = xc - direction * 0.75
    d.square("via4", landing, yc, VIA4)
    d.box("met4", landing - direction * 0.59, yc - 0.59, xc + direction * 0.4, yc + 0.59)
    d.box("met5", landing - direction * 0.71, yc - BRIDGE_W / 2,
          track_centre + direction * 0.71, yc + BRIDGE_W / 2)
    d.square("via4", track_centre, yc, VIA4)
    d.square("met4", track_centre, yc, VIA4 + 0.38)


# switch matrix

class Row:
    """Vertical positions inside one matrix row, from its p-tap up."""

    def __init__(self):
        self.nw_finger = NMOS_W / NMOS_FINGERS
        self.pw_finger = PMOS_W / PMOS_FINGERS
        self.tap = (0.0, 0.41)
        self.nbar = (0.91, 1.24)
        self.ndiff = (1.50, 1.50 + self.nw_finger)
        top = self.ndiff[1]
        self.crbus = (top + 0.10, top + 0.58)
        self.sigstrap = (top + 0.90, top + 1.38)
        self.gap_ptap = (top + 0.35, top + 0.76)
        self.nwell_bottom = top + 1.11
        self.gap_ntap = (top + 1.30, top + 1.71)
        self.pdiff = (top + 2.05, top + 2.05 + self.pw_finger)
        top = self.pdiff[1]
        self.pbar = (top + 0.26, top + 0.59)
        self.ntap = (top + 1.09, top + 1.50)
        self.nwell_top = self.ntap[1] + 0.2
        self.pitch = snap(self.nwell_top + 0.6)


def finger_count(total):
    if total % 2:
        raise ValueError("an even finger count keeps the signal side on both ends")
    return total


def draw_diffusion(d, x0, y0, y1, fingers, slot, gate_length, bar, bar_below):
    """Fingers of one device with their gate bar; returns the S/D centres."""
    d.box("diff", x0, y0, x0 + (fingers + 1) * SD + fingers * slot, y1)
    centres = [x0 + SD / 2 + index * (SD + slot) for index in range(fingers + 1)]

    # S/D contacts
    for xc in centres:
        rows = cut_row(y0, y1, 0.17, 0.17, 0.1)
        for yc in rows:
            d.square("licon", xc, yc, 0.17)
        d.box("li1", xc - 0.085, rows[0] - 0.165, xc + 0.085, rows[-1] + 0.165)
        for yc in cut_row(rows[0] - 0.085, rows[-1] + 0.085, 0.17, 0.19, 0.0):
            d.square("mcon", xc, yc, 0.17)

    # gates and their bar
    gate_x = []
    for index in range(fingers):
        slot_x = x0 + SD + index * (SD + slot)
        gx = slot_x + (slot - gate_length) / 2
        gate_x.append(gx)
        if bar_below:
            d.box("poly", gx, bar[0], gx + gate_length, y1 + 0.13)
        else:
            d.box("poly", gx, y0 - 0.13, gx + gate_length, bar[1])
    d.box("poly", gate_x[0], bar[0], gate_x[-1] + gate_length, bar[1])
    yc = (bar[0] + bar[1]) / 2
    contacts = centres[1:-1]
    for xc in contacts:
        d.square("licon", xc, yc, 0.17)
        d.square("mcon", xc, yc, 0.17)
    d.box("npc", contacts[0] - 0.185, yc - 0.185, contacts[-1] + 0.185, yc + 0.185)
    d.box("li1", contacts[0] - 0.165, yc - 0.085, contacts[-1] + 0.165, yc + 0.085)
    d.box("met1", contacts[0] - 0.2, bar[0], contacts[-1] + 0.2, bar[1])
    for xc in contacts[::2]:
        d.square("via1", xc, yc, 0.15)
    return centres


def draw_tap(d, x0, x1, y0, y1, implant, contacted=True):
    d.box("tap", x0, y0, x1, y1)
    d.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    yc = (y0 + y1) / 2
    centres = cut_row(x0, x1, 0.17, 0.34, 0.12)
    for xc in centres:
        d.square("licon", xc, yc, 0.17)
        if contacted:
            d.square("mcon", xc, yc, 0.17)
    d.box("li1", centres[0] - 0.165, yc - 0.085, centres[-1] + 0.165, yc + 0.085)


def draw_side_tap(d, x0, y0, y1, contact_y0, contact_y1):
    """N-tap along a PMOS from the row's gap tap to its top tap, tied to vdd through the well."""
    d.box("tap", x0, y0, x0 + 0.41, y1)
    d.box("nsdm", x0 - 0.125, y0 - 0.125, x0 + 0.535, y1 + 0.125)
    xc = x0 + 0.205
    centres = cut_row(contact_y0, contact_y1, 0.17, 0.34, 0.12)
    for yc in centres:
        d.square("licon", xc, yc, 0.17)
    d.box("li1", xc - 0.085, centres[0] - 0.165, xc + 0.085, centres[-1] + 0.165)


def draw_matrix(d, x0, top):
    """Six rows of six transmission gates under the phase buses and signal lines."""
    row = Row()
    fingers = finger_count(NMOS_FINGERS)
    if finger_count(PMOS_FINGERS) != fingers:
        raise ValueError("NMOS and PMOS share their S/D columns")
    g_fingers = finger_count(NMOS_G_FINGERS)
    if g_fingers < fingers or NMOS_G_W / g_fingers > row.nw_finger:
        raise ValueError("the nmos at g must fit the row's nmos band")
    slot = max(NMOS_L, PMOS_L)
    diffusion = (fingers + 1) * SD + fingers * slot
    g_diffusion = (g_fingers + 1) * SD + g_fingers * slot

    # The nmos at g shares the pmos S/D columns and adds its further fingers on the right,
    # beyond the signal line's shield, which widens every column alike.
    reach = max(diffusion, g_diffusion) - diffusion / 2
    width = snap(12 * PHASE_PITCH + SIGNAL_GAP + 3 * LINE_PITCH + 2 * LINE_OFFSET + max(1.0, reach))
    spine = (x0, x0 + 1.0)
    first = x0 + 1.8
    last = first + 6 * width
    vdd_spine = (last + 0.4, last + 1.4)
    bottom = top - 6 * row.pitch

    def column_x(position):
        return first + position * width

    def line_x(position, line):
        if line < 12:
            return column_x(position) + LINE_OFFSET + line * PHASE_PITCH
        return column_x(position) + LINE_OFFSET + 12 * PHASE_PITCH + SIGNAL_GAP + (line - 12) * LINE_PITCH

    def phase_line(offset, bar):
        return PHASE_ORDER.index((offset, bar))

    for cr in range(6):
        y = top - (cr + 1) * row.pitch

        # wells, implants and taps along the row
        d.box("nwell", first + 0.1, y + row.nwell_bottom, last - 0.1, y + row.nwell_top)
        draw_tap(d, first + 0.3, last - 0.3, y + row.tap[0], y + row.tap[1], "psdm")
        draw_tap(d, first + 0.3, last - 0.3, y + row.ntap[0], y + row.ntap[1], "nsdm")

        # The long fingers need a second tap within 15 um (LU.2, LU.3). These lie under
        # the S/D straps, so they reach vss and vdd through the substrate and the well only.
        draw_tap(d, first + 0.3, last - 0.3, y + row.gap_ptap[0], y + row.gap_ptap[1], "psdm", False)
        draw_tap(d, first + 0.3, last - 0.3, y + row.gap_ntap[0], y + row.gap_ntap[1], "nsdm", False)
        d.box("met1", spine[0], y + row.tap[0] - 0.05, last - 0.3, y + row.tap[1] + 0.05)
        d.box("met1", first + 0.3, y + row.ntap[0] - 0.05, vdd_spine[1], y + row.ntap[1] + 0.05)

        # Cr bus across the whole row, from the array's channel A tracks
        d.box("met2", shield_x(CHANNEL_A, 0) - 0.3, y + row.crbus[0], last, y + row.crbus[1])
        # via2 on the bus, via3 just above it into the met4 track
        for channel in (CHANNEL_A, CHANNEL_B):
            tx = track_x(channel, cr) + TRACK_W / 2
            yc = y + sum(row.crbus) / 2
            d.square("via2", tx, yc, 0.2)
            d.box("met3", tx - 0.2, yc - 0.2, tx + 0.2, yc + 0.85)
            d.square("via3", tx, yc + 0.55, 0.2)

        for position in range(6):
            cx = column_x(position)
            # Each gate sits under its own signal line and shields. Under the phase lines its
            # S/D straps would couple more to the three phases above them than to the others.
            dx = snap(line_x(position, SIGNAL_LINE) + LINE_W / 2 - diffusion / 2)
            ny0, ny1 = y + row.ndiff[0], y + row.ndiff[1]
            py0, py1 = y + row.pdiff[0], y + row.pdiff[1]
            n_fingers, n_width = fingers, diffusion
            if POSITIONS[position] == "g":
                n_fingers, n_width = g_fingers, g_diffusion
                ny1 = ny0 + NMOS_G_W / g_fingers

            d.box("nsdm", dx - 0.125, ny0 - 0.125, dx + n_width + 0.125, ny1 + 0.125)
            d.box("psdm", dx - 0.125, py0 - 0.125, dx + diffusion + 0.125, py1 + 0.125)
            if NMOS_TYPE.endswith("_lvt"):
                d.box("lvtn", dx - 0.18, ny0 - 0.18, dx + n_width + 0.18, ny1 + 0.18)
            if PMOS_TYPE.endswith("_lvt"):
                d.box("lvtn", dx - 0.18, py0 - 0.18, dx + diffusion + 0.18, py1 + 0.18)
            centres = draw_diffusion(d, dx, ny0, ny1, n_fingers, slot, NMOS_L,
                                     (y + row.nbar[0], y + row.nbar[1]), True)
            shared = draw_diffusion(d, dx, py0, py1, fingers, slot, PMOS_L,
                                    (y + row.pbar[0], y + row.pbar[1]), False)
            if row.pw_finger > SIDE_TAP_FINGER:
                for tx in (dx - 0.63 - 0.41, dx + diffusion + 0.63):
                    draw_side_tap(d, tx, y + row.gap_ntap[0], y + row.ntap[1], py0, py1)

            # S/D straps: even columns to the signal line, odd ones to Cr
            for index, xc in enumerate(centres):
                strap = row.sigstrap if index % 2 == 0 else row.crbus
                end = py1 - 0.05 if index < len(shared) else y + strap[1]
                d.box("met1", xc - 0.16, ny0 + 0.05, xc + 0.16, end)
                d.square("via1", xc, y + sum(strap) / 2, 0.15)

            # gate straps cross every line of the column; via2 on the row's own phase
            for bar, line in ((row.nbar, phase_line(cr, False)), (row.pbar, phase_line(cr, True))):
                yc = y + sum(bar) / 2
                d.box("met2", cx + 0.15, yc - 0.24, cx + width - 0.15, yc + 0.24)
                d.square("via2", line_x(position, line) + LINE_W / 2, yc, 0.2)
            d.box("met2", cx + 0.15, y + row.sigstrap[0], cx + width - 0.15, y + row.sigstrap[1])
            d.square("via2", line_x(position, SIGNAL_LINE) + LINE_W / 2, y + sum(row.sigstrap) / 2, 0.2)

            # shields to the row's vss rail
            for line in SHIELD_LINES:
                sx = line_x(position, line) + LINE_W / 2
                yc = y + sum(row.tap) / 2
                d.box("met2", sx - 0.2, yc - 0.24, sx + 0.2, yc + 0.24)
                d.square("via1", sx, yc, 0.15)
                d.square("via2", sx, yc, 0.2)

    # power spines
    d.box("met1", spine[0], bottom + row.tap[0] - 0.05, spine[1], top + 2.2)
    d.box("met1", vdd_spine[0], bottom, vdd_spine[1], top - row.pitch + row.ntap[1] + 0.05)
    d.label("met1", "vdd", sum(vdd_spine) / 2, bottom + sum(row.ntap) / 2)

    # phase buses below the rows, in the same order as the lines
    bus_top = bottom - 1.0
    bus_y = {}
    for bus, (phase, bar) in enumerate(PHASE_ORDER):
        y1 = bus_top - bus * 1.1
        y0 = y1 - 0.5
        bus_y[phase, bar] = (y0 + y1) / 2
        d.box("met2", spine[0], y0, last, y1)
        d.label("met2", phase_name(phase, bar), spine[0] + 0.4, (y0 + y1) / 2)
    lines_bottom = min(bus_y.values()) - 0.5

    # vss on met3 beside the first column, so its ph0 line sees no Cr track of channel B
    d.box("met3", spine[0], lines_bottom, spine[1], top + 2.2)
    for position in range(6):
        for line, (offset, bar) in enumerate(PHASE_ORDER):
            lx = line_x(position, line)
            d.box("met3", lx, lines_bottom, lx + LINE_W, top)
            d.square("via2", lx + LINE_W / 2, bus_y[(position + offset) % 6, bar], 0.2)
        for line in SHIELD_LINES:
            lx = line_x(position, line)
            d.box("met3", lx, lines_bottom, lx + LINE_W, top)
        lx = line_x(position, SIGNAL_LINE)
        d.box("met3", lx, lines_bottom - 1.5, lx + LINE_W, top)
        d.label("met3", POSITIONS[position], lx + LINE_W / 2, lines_bottom - 1.0)

    # Cr tracks run from the array down past the last row
    track_end = bottom + row.crbus[0] - 0.5
    return row, spine, track_end


def draw(path):
    d = Drawing("crlpf_rotor")
    array_bottom = 0.0
    matrix_top = array_bottom - 4.5
    x0 = column_left(CHANNEL_B + 1)
    row, spine, track_end = draw_matrix(d, x0, matrix_top)

    array_y0 = array_bottom
    draw_array(d, array_y0)
    track_top = array_y0 + (RING_ROWS - 2) * ROW_PITCH + UNIT
    shield_top = array_y0 + (RING_ROWS - 1) * ROW_PITCH + UNIT + 1.0
    for channel in (CHANNEL_A, CHANNEL_B):
        for cr in range(6):
            tx = track_x(channel, cr)
            d.box("met4", tx, track_end, tx + TRACK_W, track_top)
        for shield in range(7):
            sx = shield_x(channel, shield)
            d.box("met4", sx, track_end, sx + TRACK_W, shield_top)
            for yc in (shield_top - 0.25, shield_top - 0.65):
                d.square("via3", sx + TRACK_W / 2, yc, 0.2)

    # vss spine up to the bottom plate of column 4
    top = matrix_top + 2.2
    d.box("met2", spine[0], top - 1.0, spine[1], top)
    d.box("met3", spine[0], top - 1.0, spine[1], array_y0 - 1.0)
    for xc in (spine[0] + 0.3, spine[0] + 0.7):
        d.square("via1", xc, top - 0.5, 0.15)
        d.square("via2", xc, top - 0.5, 0.2)

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    d.layout.write(path)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/layout/crlpf_rotor.gds")
