"""Layout of kiestep_srcarray, the rundown source array, drawn with gdstk."""
import argparse
import os
import sys

import gdstk

GRID = 0.005

# kit layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
NWELL = (31, 0)
PSD = (14, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

# design rules used below (um)
CONT_SIZE = 0.16
CONT_PITCH = 0.37
CONT_TO_GATE = 0.11
DIFF_END = 0.34            # active from its edge to the first gate, with a contact column
DIFF_SHARED = 0.38         # active between two gates, with a contact column
GATE_ENDCAP = 0.18
VIA_SIZE = 0.19
PAD = 0.29                 # metal pad around a via: 0.05 enclosure on every side
ISLAND = 0.4               # a pad that is not part of a line: 0.144 um2 of least metal area
TRACK_W = 0.2
TRACK_PITCH = 0.55

# unit: two PMOS of W 4 um, L 10 um in series with a private midpoint
UNIT_W = 4.0
UNIT_L = 10.0
UNIT_GAP = 0.30            # active between the two gates of a unit, no contact
UNIT_PITCH_X = 21.6
ROW_PITCH = 6.8
BAR_Y0 = 0.40              # poly bar above the active, joining a device's gates
BAR_H = 0.50
EDGE_L = 2.0               # gate of the short dummy at each end of a unit row
UNIT_SPACE = 0.62          # active to active between units in a row
DUMMY_SPACE = 0.42         # active to active between a strip and its end dummy

# Core placement, 9 rows of 5, point-symmetric about the fine unit at the centre: D reference
# diode, C coarse, F fine, R threshold replica (two units), T trim unit DT5, S split unit (the
# fractional trim legs), X dummy. The 31st coarse unit pairs with the dummy beside the fine unit,
# which moves the coarse centroid by 0.2 um. Dummy rows above and below and short edge dummies at
# both ends of every row complete the array.
PLACEMENT = [
    "DCCCD",
    "CCCCC",
    "CDCDC",
    "CCXCC",
    "TRFRS",
    "CCCCC",
    "CDCDC",
    "CCCCC",
    "DCCCD",
]
LEG_NET = {"D": "sd", "C": "sc", "F": "sf", "R": "sr", "T": "st5", "S": "ss"}
# M2 track over a unit row for each leg's drain, from the row's bottom
LEG_TRACK = {"sd": 0, "sc": 1, "sf": 2, "sr": 3, "st5": 4, "ss": 5}
# M3 buses on the array's right, left to right
BUSES = ["IREF", "VDDA", "sd", "sc", "sf", "sr", "st5", "ss"]


def snap(v):
    return round(v / GRID) * GRID


class Drawing:
    """Shapes of one cell."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def contacts(self, x0, x1, y0, y1):
        """A row or column of contacts centred in the box (x0, y0)-(x1, y1)."""
        nx = max(1, int((x1 - x0 - CONT_SIZE) / CONT_PITCH + 1e-9) + 1)
        ny = max(1, int((y1 - y0 - CONT_SIZE) / CONT_PITCH + 1e-9) + 1)
        sx = x0 + (x1 - x0 - (nx - 1) * CONT_PITCH - CONT_SIZE) / 2
        sy = y0 + (y1 - y0 - (ny - 1) * CONT_PITCH - CONT_SIZE) / 2
        for i in range(nx):
            for j in range(ny):
                cx, cy = snap(sx + i * CONT_PITCH), snap(sy + j * CONT_PITCH)
                self.rect(CONT, cx, cy, cx + CONT_SIZE, cy + CONT_SIZE)

    def via(self, cut, below, above, x, y, pad_below=PAD, pad_above=PAD):
        h = VIA_SIZE / 2
        self.rect(cut, x - h, y - h, x + h, y + h)
        self.rect(below, x - pad_below / 2, y - pad_below / 2, x + pad_below / 2, y + pad_below / 2)
        self.rect(above, x - pad_above / 2, y - pad_above / 2, x + pad_above / 2, y + pad_above / 2)

    def via1(self, x, y, **pads):
        self.via(VIA1, METAL1, METAL2, x, y, **pads)

    def via2(self, x, y, **pads):
        self.via(VIA2, METAL2, METAL3, x, y, **pads)

    def via3(self, x, y, **pads):
        self.via(VIA3, METAL3, METAL4, x, y, **pads)

    def hline(self, layer, x0, x1, y, width=TRACK_W):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width=TRACK_W):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def pin(self, layer, name, x0, y0, x1, y1):
        self.rect(PIN[layer], x0, y0, x1, y1)
        self.cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=TEXT[layer][0], texttype=TEXT[layer][1]))


class Unit:
    """Geometry of one unit at (x, y), the active's lower-left corner: source column on the left
    (to VDDA), drain column on the right."""

    def __init__(self, x, y, dummy=False):
        self.x, self.y = x, y
        gap = DIFF_SHARED if dummy else UNIT_GAP
        self.gate_a = (x + DIFF_END, x + DIFF_END + UNIT_L)
        self.gate_b = (self.gate_a[1] + gap, self.gate_a[1] + gap + UNIT_L)
        self.mid_x = self.gate_a[1] + gap / 2
        self.x1 = self.gate_b[1] + DIFF_END
        self.source_x = x + DIFF_END / 2 - 0.02
        self.drain_x = self.x1 - DIFF_END / 2 + 0.02


def draw_unit(d, u, dummy):
    x, y = u.x, u.y
    d.rect(ACTIV, x, y, u.x1, y + UNIT_W)
    for cx in (u.source_x, u.drain_x):
        d.contacts(cx - 0.08, cx + 0.08, y + 0.07, y + UNIT_W - 0.07)
        d.vline(METAL1, cx, y, y + UNIT_W, width=0.16)
    # poly: both gates and the bar, in the unit's own frame shifted by y
    yb0, yb1 = y + UNIT_W + BAR_Y0, y + UNIT_W + BAR_Y0 + BAR_H
    for gx0, gx1 in (u.gate_a, u.gate_b):
        d.rect(GATPOLY, gx0, y - GATE_ENDCAP, gx1, yb1)
    d.rect(GATPOLY, u.gate_a[0], yb0, u.gate_b[1], yb1)
    d.contacts(u.gate_a[0] + 0.3, u.gate_b[1] - 0.3, yb0 + 0.17, yb1 - 0.17)
    gy0, gy1 = yb0 + 0.12, yb1 - 0.12
    # source to the row's tap strip below
    d.vline(METAL1, u.source_x, y + TAP_Y1 - 0.3, y + UNIT_W, width=0.16)
    if dummy:
        # gate, source and drain at VDDA: the gate line joins the source column, the drain goes
        # down to the tap strip like the source
        d.rect(METAL1, u.source_x - 0.08, gy0, u.gate_b[1] - 0.2, gy1)
        d.vline(METAL1, u.source_x, y + UNIT_W, gy1, width=0.16)
        d.vline(METAL1, u.drain_x, y + TAP_Y1 - 0.3, y + UNIT_W, width=0.16)
        # the midpoint is contacted and tied up to the gate line, so that LVS sees a shorted dummy
        d.contacts(u.mid_x - 0.08, u.mid_x + 0.08, y + 0.07, y + UNIT_W - 0.07)
        d.vline(METAL1, u.mid_x, y, gy1, width=0.16)
    return gy0, gy1


TAP_Y0 = -1.35             # the row's ntap strip, relative to the unit row's active
TAP_Y1 = -0.85


def draw_tap_strip(d, x0, x1, y0, y1):
    """An ntap strip (active outside pSD, in the NWell) with its Metal1."""
    d.rect(ACTIV, x0, y0, x1, y1)
    d.contacts(x0 + 0.1, x1 - 0.1, y0 + 0.09, y1 - 0.09)
    d.rect(METAL1, x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)


def unit_rows():
    """Rows of unit letters, top first, with the dummy rows and the short edge dummies (E)."""
    ring = "X" * len(PLACEMENT[0])
    return ["E" + r + "E" for r in [ring] + PLACEMENT + [ring]]


EDGE_PITCH = 2 * DIFF_END + EDGE_L + UNIT_SPACE


def column_x(c, ncols):
    """Left edge of column c's active in a row of ncols letters."""
    if c == 0:
        return 0.0
    return EDGE_PITCH + min(c - 1, ncols - 2) * UNIT_PITCH_X


def draw_edge_dummy(d, x, y):
    """A short dummy at a row's end: one gate of EDGE_L, every terminal at VDDA through the
    row's tap strip below."""
    x1 = x + 2 * DIFF_END + EDGE_L
    d.rect(ACTIV, x, y, x1, y + UNIT_W)
    source_x, drain_x = x + DIFF_END / 2 - 0.02, x1 - DIFF_END / 2 + 0.02
    yb0, yb1 = y + UNIT_W + BAR_Y0, y + UNIT_W + BAR_Y0 + BAR_H
    d.rect(GATPOLY, x + DIFF_END, y - GATE_ENDCAP, x + DIFF_END + EDGE_L, yb1)
    d.contacts(x + DIFF_END + 0.3, x + DIFF_END + EDGE_L - 0.3, yb0 + 0.17, yb1 - 0.17)
    gy0, gy1 = yb0 + 0.12, yb1 - 0.12
    d.rect(METAL1, source_x - 0.08, gy0, drain_x + 0.08, gy1)
    for cx in (source_x, drain_x):
        d.contacts(cx - 0.08, cx + 0.08, y + 0.07, y + UNIT_W - 0.07)
        d.vline(METAL1, cx, y + TAP_Y1 - 0.3, gy1, width=0.16)


def draw_array(d):
    """The unit array with its tap strips and Metal2 tracks; returns the tracks' ends for the
    buses: {net: [(x_end, y), ...]}."""
    rows = unit_rows()
    ends = {net: [] for net in BUSES}
    ncols = len(rows[0])
    x_last = column_x(ncols - 1, ncols)
    x_right = x_last + 2 * DIFF_END + EDGE_L + UNIT_SPACE
    for r, letters in enumerate(rows):
        y = (len(rows) - 1 - r) * ROW_PITCH
        draw_tap_strip(d, -0.6, x_right - 0.4, y + TAP_Y0, y + TAP_Y1)
        ends["VDDA"].append((x_right - 0.75, y + (TAP_Y0 + TAP_Y1) / 2, "tap"))
        d.rect(PSD, -0.18, y - 0.30, x_last + 2 * DIFF_END + EDGE_L + 0.18,
               y + UNIT_W + BAR_Y0 + BAR_H + 0.10)
        gate_lines = []
        legs_here = set()
        for c, letter in enumerate(letters):
            x = column_x(c, ncols)
            if letter == "E":
                draw_edge_dummy(d, x, y)
                continue
            dummy = letter == "X"
            u = Unit(x, y, dummy)
            gy = draw_unit(d, u, dummy)
            if dummy:
                continue
            net = LEG_NET[letter]
            legs_here.add(net)
            track_y = y + 0.45 + LEG_TRACK[net] * TRACK_PITCH
            d.via1(u.drain_x, track_y)
            gate_lines.append((u.gate_a[0], u.gate_b[1], gy))
        if gate_lines:
            # one Metal1 gate line for each run of adjacent units, a dummy between runs; an M2
            # track above joins the runs and takes IREF to its bus
            gy0, gy1 = gate_lines[0][2]
            gate_y = (gy0 + gy1) / 2
            runs = [[gate_lines[0]]]
            for g in gate_lines[1:]:
                if g[0] - runs[-1][-1][1] < UNIT_PITCH_X:
                    runs[-1].append(g)
                else:
                    runs.append([g])
            for run in runs:
                gx0, gx1 = run[0][0], run[-1][1]
                d.rect(METAL1, gx0 + 0.15, gy0, gx1 - 0.15, gy1)
                d.via1(gx1 - 0.4, gate_y)
            d.hline(METAL2, runs[0][-1][1] - 0.4, x_right, gate_y)
            ends["IREF"].append((x_right, gate_y, "track"))
        for net in sorted(legs_here):
            track_y = y + 0.45 + LEG_TRACK[net] * TRACK_PITCH
            first = min(c for c, letter in enumerate(letters) if letter in LEG_NET
                        and LEG_NET[letter] == net)
            x0 = Unit(column_x(first, ncols), y).drain_x
            d.hline(METAL2, x0, x_right, track_y)
            ends[net].append((x_right, track_y, "track"))
    y_bottom = TAP_Y0 - 0.2
    y_top = (len(rows) - 1) * ROW_PITCH + UNIT_W + BAR_Y0 + BAR_H + 0.1
    return ends, x_right, y_bottom, y_top


def device_row(d, x, y, nets, width, length, tracks):
    """A multi-finger PMOS strip at (x, y) with diffusion nets `nets` (one per diffusion, gates
    between them), fingers `width` wide and `length` long, gates joined by a bar above, and a
    dummy of one gate at each end with every terminal at VDDA. Each diffusion's Metal1 column runs
    down to its net's Metal2 track (y from `tracks`) below the active. Returns the columns of each
    net, the strip's right end, the gate line (x of its via, y0, y1) and the dummies' tie-up
    columns."""
    xs = []
    cx = x
    gates = []
    for k, net in enumerate(nets):
        span = DIFF_END if k in (0, len(nets) - 1) else DIFF_SHARED
        if k == 0:
            col = cx + CONT_SIZE / 2 + 0.07
            cx += span
        else:
            gates.append((cx, cx + length))
            cx += length
            col = cx + span / 2 if k < len(nets) - 1 else cx + CONT_TO_GATE + CONT_SIZE / 2
            cx += span
        xs.append(col)
    x_end = cx
    d.rect(ACTIV, x, y, x_end, y + width)
    dummy_len = 2 * DIFF_END + length
    x_left = x - DUMMY_SPACE - dummy_len
    x_right = x_end + DUMMY_SPACE + dummy_len
    d.rect(PSD, x_left - 0.18, y - 0.30, x_right + 0.18, y + width + BAR_Y0 + BAR_H + 0.10)
    for col, net in zip(xs, nets):
        d.contacts(col - 0.08, col + 0.08, y + 0.07, y + width - 0.07)
        d.vline(METAL1, col, tracks[net] - PAD / 2, y + width, width=0.16)
        d.via1(col, tracks[net])
    for net in dict.fromkeys(nets):
        cols = [c for c, n in zip(xs, nets) if n == net]
        d.hline(METAL2, min(cols), max(cols), tracks[net])
    yb0, yb1 = y + width + BAR_Y0, y + width + BAR_Y0 + BAR_H
    for gx0, gx1 in gates:
        d.rect(GATPOLY, gx0, y - GATE_ENDCAP, gx1, yb1)
    d.rect(GATPOLY, gates[0][0], yb0, gates[-1][1], yb1)
    d.contacts(gates[0][0] + 0.1, gates[-1][1] - 0.1, yb0 + 0.17, yb1 - 0.17)
    gy0, gy1 = yb0 + 0.12, yb1 - 0.12
    d.rect(METAL1, gates[0][0], gy0, gates[-1][1], gy1)
    # end dummies, tied up to the tap strip above the row
    ties = []
    for dx in (x_left, x_end + DUMMY_SPACE):
        d.rect(ACTIV, dx, y, dx + dummy_len, y + width)
        d.rect(GATPOLY, dx + DIFF_END, y - GATE_ENDCAP, dx + DIFF_END + length, yb1)
        d.contacts(dx + DIFF_END + 0.1, dx + DIFF_END + length - 0.1, yb0 + 0.17, yb1 - 0.17)
        source_x = dx + CONT_SIZE / 2 + 0.07
        drain_x = dx + dummy_len - CONT_SIZE / 2 - 0.07
        d.rect(METAL1, source_x - 0.08, gy0, drain_x + 0.08, gy1)
        for col in (source_x, drain_x):
            d.contacts(col - 0.08, col + 0.08, y + 0.07, y + width - 0.07)
            d.vline(METAL1, col, y, gy1, width=0.16)
        ties.append(source_x)
    columns = {net: [c for c, n in zip(xs, nets) if n == net] for net in dict.fromkeys(nets)}
    return columns, x_right, (gates[-1][1] - 0.4, gy0, gy1), ties


# Cascodes and splitter, bottom to top. The first row holds every leg's cascode side by side
# (diffusion nets, finger width, finger length); the 31-finger coarse cascode and the 8-finger
# reference cascode carry 2 um of width a unit. The splitter is 32 fingers of W 0.5 um, L 8 um
# in four strips of eight, DT4 on the outer two, and DT3, DT2 and DT1 point-symmetric on the
# inner two; DT0 and the VSSA finger take mirrored ends.
SPLIT_STRIPS = [
    ["ss", "DT4", "ss", "DT4", "ss", "DT4", "ss", "DT4", "ss"],
    ["DT1", "ss", "DT3", "ss", "DT2", "ss", "DT3", "ss", "DT0"],
    ["VSSA", "ss", "DT3", "ss", "DT2", "ss", "DT3", "ss", "DT1"],
    ["ss", "DT4", "ss", "DT4", "ss", "DT4", "ss", "DT4", "ss"],
]


def cascode_rows():
    coarse = ["sc" if k % 2 == 0 else "DC" for k in range(32)]
    reference = ["sd" if k % 2 == 0 else "IREF" for k in range(9)]
    rows = [[(coarse, 2.0, 1.0), (reference, 2.0, 1.0), (["sf", "DF"], 2.0, 1.0),
             (["sr", "DR", "sr"], 2.0, 1.0), (["st5", "DT5"], 2.0, 1.0)]]
    rows += [[(strip, 0.5, 8.0)] for strip in SPLIT_STRIPS]
    return rows


PIN_NETS = ["DC", "DF", "DR", "DT0", "DT1", "DT2", "DT3", "DT4", "DT5", "VSSA"]
STRIP_SPACE = 1.0          # active to active between dummies of strips side by side


def draw_block(d, block_x, y):
    """The cascode and splitter rows from y upward. Returns the Metal2 ends of the source nets,
    the pin nets' tracks, the gate lines, the block's right end and its top."""
    stack_x = (block_x - 0.7, block_x - 1.5)
    pin_tracks = {}
    gate_lines = []
    m4_ends = []
    block_right = block_x
    for strips in cascode_rows():
        nets_in_row = list(dict.fromkeys(n for nets, _, _ in strips for n in nets))
        ntracks = len(nets_in_row)
        width = strips[0][1]
        y_dev = y + 0.45 + (ntracks - 1) * TRACK_PITCH + PAD
        tracks = {net: y_dev - 0.45 - k * TRACK_PITCH for k, net in enumerate(nets_in_row)}
        x = block_x + DUMMY_SPACE + 2 * DIFF_END + strips[0][2] + 0.3
        row_columns = {}
        ties = []
        for nets, width, length in strips:
            columns, x_end, gate, dummy_ties = device_row(d, x, y_dev, nets, width, length,
                                                          tracks)
            for net, cols in columns.items():
                row_columns.setdefault(net, []).extend(cols)
            ties += dummy_ties
            gate_lines.append(gate)
            x = x_end + STRIP_SPACE + DUMMY_SPACE + 2 * DIFF_END + length
            row_right = x_end
        block_right = max(block_right, row_right)
        top = y_dev + width + BAR_Y0 + BAR_H + 0.1
        for k, net in enumerate(nets_in_row):
            if net in BUSES:
                m4_ends.append((net, min(row_columns[net]), tracks[net], k))
            else:
                pin_tracks.setdefault(net, []).append((max(row_columns[net]), tracks[net]))
        draw_tap_strip(d, block_x - 0.6, row_right + 0.3, top + 0.35, top + 0.85)
        for tx in ties:
            d.vline(METAL1, tx, top - 0.5, top + 0.6, width=0.16)
        d.via1(block_x - 0.25, top + 0.6)
        m4_ends.append(("VDDA", block_x - 0.25, top + 0.6, ntracks))
        y = top + 1.2
    for net, x_from, ty, k in m4_ends:
        sx = stack_x[k % 2]
        d.hline(METAL2, sx, x_from, ty, width=PAD)
        d.via2(sx, ty, pad_above=ISLAND)
        d.via3(sx, ty, pad_below=ISLAND)
    return m4_ends, pin_tracks, gate_lines, block_right, y


def ptap_ring(d, x0, y0, x1, y1):
    """A substrate tie ring (active in pSD, outside the NWell) with its Metal1."""
    w = 0.5
    for rx0, ry0, rx1, ry1 in ((x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1),
                               (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)):
        d.rect(ACTIV, rx0, ry0, rx1, ry1)
        d.rect(METAL1, rx0 + 0.05, ry0 + 0.05, rx1 - 0.05, ry1 - 0.05)
    for rx0, ry0, rx1, ry1 in ((x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1)):
        d.contacts(rx0 + 0.6, rx1 - 0.6, ry0 + 0.09, ry1 - 0.09)
    for rx0, ry0, rx1, ry1 in ((x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)):
        d.contacts(rx0 + 0.09, rx1 - 0.09, ry0 + 0.6, ry1 - 0.6)
    m = 0.18
    d.rect(PSD, x0 - m, y0 - m, x1 + m, y0 + w + m)
    d.rect(PSD, x0 - m, y1 - w - m, x1 + m, y1 + m)
    d.rect(PSD, x0 - m, y0 - m, x0 + w + m, y1 + m)
    d.rect(PSD, x1 - w - m, y0 - m, x1 + m, y1 + m)


def build():
    d = Drawing("kiestep_srcarray")
    ends, x_right, y_bottom, y_top = draw_array(d)

    # buses right of the array
    bus_x = {net: x_right + 1.5 + k * 1.0 for k, net in enumerate(BUSES)}

    # cascode block below the array; its sources reach the buses on Metal4, under nothing else
    block_x = 2.0
    height = draw_block(Drawing("scratch"), block_x, 0.0)[4]
    m4_ends, pin_tracks, gate_lines, block_right, _ = draw_block(
        d, block_x, y_bottom - 1.0 - height)
    for net, x_from, ty, k in m4_ends:
        d.hline(METAL4, bus_x[net], block_x - (0.7, 1.5)[k % 2], ty)
        d.via3(bus_x[net], ty)

    # the cascode gates reach the VCAS bus on Metal2, over the right end dummies
    bus_end = bus_x[BUSES[-1]]
    vcas_x = bus_end + 1.5
    for gx, gy0, gy1 in gate_lines:
        gy = (gy0 + gy1) / 2
        d.via1(gx, gy)
        d.hline(METAL2, gx, vcas_x, gy)
        d.via2(vcas_x, gy, pad_below=ISLAND)
    gate_ys = [(g[1] + g[2]) / 2 for g in gate_lines]
    d.vline(METAL3, vcas_x, min(gate_ys) - PAD / 2, max(gate_ys) + PAD / 2, width=0.4)
    d.pin(METAL3, "VCAS", vcas_x - 0.2, max(gate_ys) - 0.6, vcas_x + 0.2, max(gate_ys))

    # the array's buses: each joins its tracks with a via2; VDDA's tap strips come up through a
    # via1 first
    for net, points in ends.items():
        if not points:
            continue
        x = bus_x[net]
        for px, py, kind in points:
            if kind == "tap":
                d.via1(px, py)
            d.hline(METAL2, min(px, x), max(px, x), py)
            d.via2(x, py)
        ys = [p[1] for p in points] + [e[2] for e in m4_ends if e[0] == net]
        d.vline(METAL3, x, min(ys) - PAD / 2, max(ys) + PAD / 2, width=0.4)

    # pins: each drain on its own Metal2 track to the right edge; a leg drawn in two strips is
    # joined at the edge by a Metal3 strap of its own
    straps = [net for net, runs in pin_tracks.items() if len(runs) > 1]
    pin_x = vcas_x + 1.5 + 0.8 * len(straps) + 0.6
    for net, runs in pin_tracks.items():
        for x_from, ty in runs:
            d.hline(METAL2, x_from, pin_x, ty)
        ty = runs[0][1]
        d.pin(METAL2, net, pin_x - 0.6, ty - TRACK_W / 2, pin_x, ty + TRACK_W / 2)
        if len(runs) > 1:
            strap_x = vcas_x + 1.2 + 0.8 * straps.index(net)
            tys = [r[1] for r in runs]
            for ty in tys:
                d.via2(strap_x, ty)
            d.vline(METAL3, strap_x, min(tys) - PAD / 2, max(tys) + PAD / 2, width=0.4)
    for net in ("IREF", "VDDA"):
        x = bus_x[net]
        ys = [p[1] for p in ends[net]]
        d.pin(METAL3, net, x - 0.2, max(ys) - 0.6, x + 0.2, max(ys))

    # one NWell over everything, and a substrate tie ring around it on VSSA
    bb = d.cell.bounding_box()
    nw = (bb[0][0] - 1.0, bb[0][1] - 1.0, bb[1][0] + 1.0, bb[1][1] + 1.0)
    d.rect(NWELL, *nw)
    ring = (nw[0] - 0.9, nw[1] - 0.9, nw[2] + 0.9, nw[3] + 0.9)
    ptap_ring(d, *ring)
    vssa_y = pin_tracks["VSSA"][0][1]
    d.hline(METAL2, pin_x, ring[2] - 0.25, vssa_y)
    d.via1(ring[2] - 0.25, vssa_y)
    return d.cell


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/gds/kiestep_srcarray.gds")
    a = ap.parse_args(argv)
    cell = build()
    lib = gdstk.Library("kiestep", unit=1e-6, precision=1e-9)
    lib.add(cell)
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    lib.write_gds(a.out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{a.out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    sys.exit(main())
