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

# Core placement, 11 rows of 4, point-symmetric about the centre (row 5, between columns 1 and 2):
# D reference diode, C coarse, F fine, R threshold replica (two units), T trim unit DT5, S split
# unit (the fractional trim legs), X dummy. A ring of dummy units surrounds it.
PLACEMENT = [
    "DCCD",
    "CCCC",
    "CCCC",
    "DCCD",
    "CFSC",
    "CRRC",
    "CTCC",
    "DCCD",
    "CCCC",
    "CCCC",
    "DCCD",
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
    """Rows of unit letters, top first, with the ring of dummies."""
    ring = "X" * (len(PLACEMENT[0]) + 2)
    return [ring] + ["X" + r + "X" for r in PLACEMENT] + [ring]


def draw_array(d):
    """The unit array with its tap strips and Metal2 tracks; returns the tracks' ends for the
    buses: {net: [(x_end, y), ...]}."""
    rows = unit_rows()
    ends = {net: [] for net in BUSES}
    ncols = len(rows[0])
    x_right = ncols * UNIT_PITCH_X
    for r, letters in enumerate(rows):
        y = (len(rows) - 1 - r) * ROW_PITCH
        draw_tap_strip(d, -0.6, x_right - 0.4, y + TAP_Y0, y + TAP_Y1)
        ends["VDDA"].append((x_right - 0.75, y + (TAP_Y0 + TAP_Y1) / 2, "tap"))
        d.rect(PSD, -0.18, y - 0.30, Unit((ncols - 1) * UNIT_PITCH_X, y, True).x1 + 0.18,
               y + UNIT_W + BAR_Y0 + BAR_H + 0.10)
        gate_lines = []
        legs_here = set()
        for c, letter in enumerate(letters):
            dummy = letter == "X"
            u = Unit(c * UNIT_PITCH_X, y, dummy)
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
            first = min(c for c, letter in enumerate(letters) if letter != "X"
                        and LEG_NET[letter] == net)
            x0 = Unit(first * UNIT_PITCH_X, y).drain_x
            d.hline(METAL2, x0, x_right, track_y)
            ends[net].append((x_right, track_y, "track"))
    y_bottom = TAP_Y0 - 0.2
    y_top = (len(rows) - 1) * ROW_PITCH + UNIT_W + BAR_Y0 + BAR_H + 0.1
    return ends, x_right, y_bottom, y_top


def device_row(d, x, y, nets, width, length, gate_net_x=None):
    """A multi-finger PMOS strip at (x, y) with diffusion nets `nets` (one per diffusion, gates
    between them), fingers `width` wide and `length` long, gates joined by a bar above. Each
    diffusion's Metal1 column runs down to its net's Metal2 track below the active. Returns
    ({net: track y}, x_end, gate line (y0, y1), bottom y)."""
    tracks = {}
    for net in nets:
        tracks.setdefault(net, y - 0.45 - len(tracks) * TRACK_PITCH)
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
    d.rect(PSD, x - 0.18, y - 0.30, x_end + 0.18, y + width + BAR_Y0 + BAR_H + 0.10)
    bottom = min(tracks.values()) - PAD / 2
    for col, net in zip(xs, nets):
        d.contacts(col - 0.08, col + 0.08, y + 0.07, y + width - 0.07)
        d.vline(METAL1, col, tracks[net] - PAD / 2, y + width, width=0.16)
        d.via1(col, tracks[net])
    for net, ty in tracks.items():
        cols = [c for c, n in zip(xs, nets) if n == net]
        d.hline(METAL2, min(cols), max(cols), ty)
    yb0, yb1 = y + width + BAR_Y0, y + width + BAR_Y0 + BAR_H
    for gx0, gx1 in gates:
        d.rect(GATPOLY, gx0, y - GATE_ENDCAP, gx1, yb1)
    d.rect(GATPOLY, gates[0][0], yb0, gates[-1][1], yb1)
    d.contacts(gates[0][0] + 0.1, gates[-1][1] - 0.1, yb0 + 0.17, yb1 - 0.17)
    gy0, gy1 = yb0 + 0.12, yb1 - 0.12
    d.rect(METAL1, gates[0][0], gy0, gates[-1][1], gy1)
    columns = {net: [c for c, n in zip(xs, nets) if n == net] for net in tracks}
    return tracks, columns, x_end, (gy0, gy1), yb1 + 0.1


# Cascodes and splitter, bottom to top: (diffusion nets, finger width, finger length). The
# 31-finger coarse cascode and the 8-finger reference cascode carry 2 um of width a unit; the
# splitter is 32 fingers of W 0.5 um, L 8 um in four strips of eight.
SPLIT_STRIPS = [
    ["ss", "DT4", "ss", "DT4", "ss", "DT4", "ss", "DT4", "ss"],
    ["ss", "DT3", "ss", "DT3", "ss", "DT3", "ss", "DT3", "ss"],
    ["DT0", "ss", "DT2", "ss", "DT2", "ss", "DT1", "ss", "VSSA"],
    ["ss", "DT4", "ss", "DT4", "ss", "DT4", "ss", "DT4", "ss"],
]


def cascode_rows():
    coarse = ["sc" if k % 2 == 0 else "DC" for k in range(32)]
    reference = ["sd" if k % 2 == 0 else "IREF" for k in range(9)]
    rows = [(coarse, 2.0, 1.0), (reference, 2.0, 1.0),
            (["sf", "DF"], 2.0, 1.0), (["sr", "DR", "sr"], 2.0, 1.0), (["st5", "DT5"], 2.0, 1.0)]
    rows += [(strip, 0.5, 8.0) for strip in SPLIT_STRIPS]
    return rows


PIN_NETS = ["DC", "DF", "DR", "DT0", "DT1", "DT2", "DT3", "DT4", "DT5", "VSSA"]


def build():
    d = Drawing("kiestep_srcarray")
    ends, x_right, y_bottom, y_top = draw_array(d)

    # buses right of the array
    bus_x = {net: x_right + 1.5 + k * 1.0 for k, net in enumerate(BUSES)}

    # cascode block right of the buses, rows stacked from the bottom; its sources reach the buses
    # on Metal4, over the array's Metal2 tracks
    block_x = bus_x[BUSES[-1]] + 3.0
    stack_x = (block_x - 0.7, block_x - 1.5)
    y = y_bottom + 4.0
    pin_tracks = {}
    gate_lines = []
    block_right = block_x
    m4_ends = []
    for nets, width, length in cascode_rows():
        ntracks = len(dict.fromkeys(nets))
        y_dev = y + 0.45 + (ntracks - 1) * TRACK_PITCH + PAD
        tracks, columns, x_end, gate, top = device_row(d, block_x, y_dev, nets, width, length)
        gate_lines.append((x_end, gate))
        block_right = max(block_right, x_end)
        for k, (net, ty) in enumerate(tracks.items()):
            if net in bus_x:
                m4_ends.append((net, min(columns[net]), ty, k))
            else:
                pin_tracks.setdefault(net, []).append((max(columns[net]), ty))
        draw_tap_strip(d, block_x - 0.6, x_end + 0.3, top + 0.35, top + 0.85)
        d.via1(block_x - 0.25, top + 0.6)
        m4_ends.append(("VDDA", block_x - 0.25, top + 0.6, len(tracks)))
        y = top + 1.2
    for net, x_from, ty, k in m4_ends:
        sx = stack_x[k % 2]
        d.hline(METAL2, sx, x_from, ty, width=PAD)
        d.via2(sx, ty, pad_above=ISLAND)
        d.via3(sx, ty, pad_below=ISLAND)
        d.hline(METAL4, bus_x[net], sx, ty)
        d.via3(bus_x[net], ty)

    # the cascode gates' Metal1 lines join on the VCAS bus right of the block
    pin_x = block_right + 4.0
    vcas_x = block_right + 1.5
    for x_end, (gy0, gy1) in gate_lines:
        gy = (gy0 + gy1) / 2
        d.rect(METAL1, x_end - 0.5, gy0, vcas_x, gy1)
        d.via1(vcas_x, gy, pad_above=ISLAND)
        d.via2(vcas_x, gy, pad_below=ISLAND)
    gate_ys = [(g[1][0] + g[1][1]) / 2 for g in gate_lines]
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

    # pins: each drain on its own Metal2 track to the right edge; DT4 comes from two strips, which
    # a Metal3 strap joins at the edge
    for net, runs in pin_tracks.items():
        for x_from, ty in runs:
            d.hline(METAL2, x_from, pin_x, ty)
        ty = runs[0][1]
        d.pin(METAL2, net, pin_x - 0.6, ty - TRACK_W / 2, pin_x, ty + TRACK_W / 2)
        if len(runs) > 1:
            tys = [r[1] for r in runs]
            for ty in tys:
                d.via2(pin_x - 1.0, ty)
            d.vline(METAL3, pin_x - 1.0, min(tys) - PAD / 2, max(tys) + PAD / 2, width=0.4)
    for net in ("IREF", "VDDA"):
        x = bus_x[net]
        ys = [p[1] for p in ends[net]]
        d.pin(METAL3, net, x - 0.2, max(ys) - 0.6, x + 0.2, max(ys))

    # one NWell over everything
    bb = d.cell.bounding_box()
    d.rect(NWELL, bb[0][0] - 1.0, bb[0][1] - 1.0, bb[1][0] + 1.0, bb[1][1] + 1.0)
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
