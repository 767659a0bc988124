#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# core.py  Layout of the YERDO core from the kit PCells
# ------------------------------------------------------------------------------
# Run from the project root: $PYTHON_EXE layout/core.py

import atexit
import os
import shutil
import sys
import tempfile

# The kit's PCell library writes each preprocessed module to the temporary
# folder under a fixed name and deletes it after import, so two drawings
# started at once (a fault's build beside another) break each other's import.
# Each run takes a temporary folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="yerdo-core-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", kit)
sys.path[:0] = [os.path.join(kit, "python"),
                os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

OUT = "build/layout/core.gds"

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

ACTIV   = (1, 0)
PSD     = (14, 0)
POLY    = (5, 0)
CONT    = (6, 0)
NWELL   = (31, 0)
METAL   = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA     = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
CUT     = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42}
CUTGAP  = {1: 0.22, 2: 0.22, 3: 0.22, 4: 0.22, 5: 0.42}
CUTGAP_ARRAY = {1: 0.29, 2: 0.29, 3: 0.29, 4: 0.29, 5: 0.42}

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
pcells = {}


def layer(spec):
    return layout.layer(*spec)


def snap(v):
    return round(v / 0.005) * 0.005


def rect(cell, spec, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer(spec)).insert(box)
    return box


def wire(cell, level, points, width=0.3):
    """Manhattan wire on Metal<level> through points, square ends."""
    h = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        rect(cell, METAL[level], min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


def via(cell, x, y, low, high, nx=1, ny=1, flat=False, gap=None):
    """Stacked vias from Metal<low> to Metal<high> centred on (x, y).

    flat keeps the lowest pad to 0.01 um over the cut in y, for the
    0.26 um contact stripes of the narrowest devices.
    """
    for level in range(low, high):
        size = CUT[level]
        step = CUTGAP[level] if gap is None else max(gap, CUTGAP[level])
        pitch = size + step
        width, height = nx * pitch - step, ny * pitch - step
        for i in range(nx):
            for j in range(ny):
                cx = x - width / 2 + i * pitch
                cy = y - height / 2 + j * pitch
                rect(cell, VIA[level], cx, cy, cx + size, cy + size)
        # pads, inner ones 0.38 um square for the Metal2 to Metal4 minimum area
        for metal in (level, level + 1):
            margin = 0.42 if metal == 6 else (0.1 if level == 5 else 0.05)
            pw, ph = width + 2 * margin, height + 2 * margin
            if metal == 6:
                pw, ph = max(pw, 1.64), max(ph, 1.64)
            elif low < metal < high:
                pw, ph = max(pw, 0.38), max(ph, 0.38)
            elif flat and metal == low:
                ph = height + 0.02
            rect(cell, METAL[metal], x - pw / 2, y - ph / 2, x + pw / 2, y + ph / 2)


def pin(cell, level, name, x1, y1, x2, y2):
    """Port shape and label on Metal<level> in the top cell."""
    spec = METAL[level]
    rect(cell, spec, x1, y1, x2, y2)
    rect(cell, (spec[0], 2), x1, y1, x2, y2)
    text = db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
    cell.shapes(layout.layer(spec[0], 25)).insert(text)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    return pcells[key]


def place(cell, child, x, y, mirror=False):
    trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(snap(x), snap(y)))
    cell.insert(db.DCellInstArray(child.cell_index(), trans))


def shapes(child, spec, x, y):
    region = db.Region(child.begin_shapes_rec(layer(spec)))
    boxes = [p.bbox().to_dtype(layout.dbu).moved(x, y) for p in region.each_merged()]
    return sorted(boxes, key=lambda b: b.left)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

def span(left, right, x1, x2):
    """A bar's extent, stretched to x1 and x2 where given."""
    return (left if x1 is None else min(left, x1)), (right if x2 is None else max(right, x2))


class Mos:
    """Kit MOS PCell; gate bar, source bar and drain rail are drawn on request.

    Stripes alternate source and drain from the left (from the right with
    swap), so an even ng has source on both outer stripes.
    """

    def __init__(self, cell, kind, w, l, ng, x, y, swap=False):
        self.cell = cell
        child = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        place(cell, child, x, y)
        self.active = shapes(child, ACTIV, x, y)[0]
        for box in shapes(child, ACTIV, x, y)[1:]:
            self.active += box
        self.gates = shapes(child, POLY, x, y)
        self.stripes = [b for b in shapes(child, METAL[1], x, y) if b.overlaps(self.active)]
        self.sources = self.stripes[1::2] if swap else self.stripes[0::2]
        self.drains = self.stripes[0::2] if swap else self.stripes[1::2]
        self.left, self.right = self.active.left, self.active.right
        self.bottom, self.top = self.active.bottom, self.active.top

    def gate(self, side="top", x1=None, x2=None):
        """Poly bar with contacts across the fingers; returns its Metal1 bar."""
        up = side == "top"
        sign = 1 if up else -1
        edge = self.top if up else self.bottom
        stripe_end = max(s.top for s in self.stripes) if up else min(s.bottom for s in self.stripes)
        poly_end = max(g.top for g in self.gates) if up else min(g.bottom for g in self.gates)
        # contact row 0.14 off the active and 0.18 of metal gap from the stripes
        inner = max(sign * edge + 0.14, sign * stripe_end + 0.25)
        lo = min(sign * poly_end, inner - 0.07)
        hi = inner + 0.23
        left, right = span(self.gates[0].left, self.gates[-1].right, x1, x2)
        if right - left < 0.3:
            mid = (left + right) / 2
            left, right = mid - 0.15, mid + 0.15
        rect(self.cell, POLY, left, sign * lo, right, sign * hi)
        count = max(1, int((right - left - 0.14 - 0.16) / 0.36) + 1)
        start = (left + right) / 2 - (count - 1) * 0.18 - 0.08
        for i in range(count):
            cx = start + i * 0.36
            rect(self.cell, CONT, cx, sign * (inner + 0.0), cx + 0.16, sign * (inner + 0.16))
        return rect(self.cell, METAL[1], left, sign * (inner - 0.07), right, sign * (inner + 0.23))

    def source(self, side="bottom", height=0.3, x1=None, x2=None):
        """Metal1 bar joining the source stripes beyond the active."""
        up = side == "top"
        if up:
            y1 = max(s.top for s in self.stripes) + 0.2
            y2 = y1 + height
        else:
            y2 = min(s.bottom for s in self.stripes) - 0.2
            y1 = y2 - height
        for s in self.sources:
            rect(self.cell, METAL[1], s.left, min(y1, s.bottom), s.right, max(y2, s.top))
        left, right = span(self.sources[0].left, self.sources[-1].right, x1, x2)
        return rect(self.cell, METAL[1], left, y1, right, y2)

    def drain(self, y=None, x1=None, x2=None):
        """Metal2 rail across the drain stripes, one Via1 a stripe."""
        y = (self.bottom + self.top) / 2 if y is None else y
        for s in self.drains:
            via(self.cell, s.center().x, y, 1, 2)
        left, right = span(self.drains[0].center().x - 0.2, self.drains[-1].center().x + 0.2, x1, x2)
        return rect(self.cell, METAL[2], left, y - 0.2, right, y + 0.2)


class Res:
    """A straight rppd; head boxes are the Metal1 contact heads."""

    def __init__(self, cell, w, l, x, y):
        child = pcell("rppd", w=f"{w}u", l=f"{l}u", b=0)
        place(cell, child, x, y)
        heads = sorted(shapes(child, METAL[1], x, y), key=lambda b: b.bottom)
        self.low, self.high = heads[0], heads[-1]
        self.cx = x + w / 2


class Strip:
    """Single-finger device turned upright, one contact stripe at each end.

    The lower stripe is the source unless down is set; both ends and the
    gate tab are drawn on request.
    """

    def __init__(self, cell, kind, w, l, x, y, down=False):
        self.cell = cell
        child = pcell(kind, w=f"{w}u", l=f"{l}u", ng=1)
        turn = db.DTrans.R270 if down else db.DTrans.R90
        box = db.Region(child.begin_shapes_rec(layer(ACTIV))).bbox().to_dtype(layout.dbu)
        box = db.DTrans(turn) * box
        trans = db.DTrans(turn, db.DVector(snap(x - box.left), snap(y - box.bottom)))
        cell.insert(db.DCellInstArray(child.cell_index(), trans))
        self.active = trans * db.Region(child.begin_shapes_rec(layer(ACTIV))).bbox().to_dtype(layout.dbu)
        stripes = [trans * p.bbox().to_dtype(layout.dbu)
                   for p in db.Region(child.begin_shapes_rec(layer(METAL[1]))).each_merged()]
        stripes = sorted((b for b in stripes if b.overlaps(self.active)), key=lambda b: b.bottom)
        self.low, self.high = stripes[0], stripes[-1]
        self.source, self.drain = (self.high, self.low) if down else (self.low, self.high)
        self.left, self.right = self.active.left, self.active.right
        self.bottom, self.top = self.active.bottom, self.active.top
        self.cx = self.active.center().x
        self.cy = self.active.center().y

    def tab(self, side="right", y=None):
        """Gate contact beside the active; returns the contact's centre.

        On a narrow strip the contact stands further out, clear of the
        Metal3 drops from the strip's own ends.
        """
        y = self.cy if y is None else y
        sign = 1 if side == "right" else -1
        edge = self.right if side == "right" else self.left
        offset = max(0.22, 0.52 - self.active.width() / 2)
        x = edge + sign * offset
        rect(self.cell, POLY, edge, y - 0.15, x + sign * 0.15, y + 0.15)
        rect(self.cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        rect(self.cell, METAL[1], x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        return x, y

    def end(self, stripe, reach=0.45):
        """Metal1 stub from an end stripe outward; returns the via point."""
        up = stripe.center().y > self.cy
        edge = self.top if up else self.bottom
        tip = edge + reach if up else edge - reach
        rect(self.cell, METAL[1], self.cx - 0.15, stripe.center().y, self.cx + 0.15, tip)
        return self.cx, tip - 0.15 if up else tip + 0.15


class Channel:
    """Metal2 tracks between two banks of devices, one a net, 0.6 um apart.

    Terminals land on their net's track by a Metal3 drop; each track is
    drawn over the span of its landings, and the nets in reach run on to
    the axis to meet the mirror half's track.
    """

    def __init__(self, top, nets, drops):
        self.y = {net: top - 0.6 * k for k, net in enumerate(nets)}
        self.top, self.bottom = top + 0.15, top - 0.6 * (len(nets) - 1) - 0.15
        self.spans = {}
        self.drops = drops

    def land(self, cell, net, x, y, low=1, half=False):
        """Via stack at (x, y) from Metal<low>, then down or up to the track.

        half marks a landing in the mirrored half cell, whose image lands
        on the partner net.
        """
        ty = self.y[net]
        if low < 3:
            via(cell, x, y, low, 3)
        wire(cell, 3, [(x, y), (x, ty)])
        # one cut where two landings of a net nearly meet
        if not any(d[3] == net and abs(d[0] - x) < 0.45 and min(d[1:3], key=lambda v: abs(v - ty)) == ty
                   for d in self.drops):
            via(cell, x, ty, 2, 3)
        self.reach(cell, net, x)
        self.drops.append((x, min(y, ty), max(y, ty), net))
        if half:
            self.drops.append((-x, min(y, ty), max(y, ty), PARTNER.get(net, net)))

    def reach(self, cell, net, x):
        key = (cell.cell_index(), net)
        x1, x2 = self.spans.get(key, (x, x))
        self.spans[key] = (min(x1, x), max(x2, x))

    def draw(self, cell, axis=(), half=None, even=()):
        """Tracks of cell; those in axis run on to x = 0.

        With half given, a track of cell runs on to meet the same net's
        track in the half cell or in its mirror image. Tracks in even also
        run on to the mirror image of their own far end, so that the P/N
        pair of tracks beside them has the same neighbours on both sides.
        """
        for a in self.drops:
            for b in self.drops:
                if a[3] != b[3] and abs(a[0] - b[0]) < 0.515 and a[1] < b[2] + 0.5 and b[1] < a[2] + 0.5:
                    raise ValueError(f"Metal3 drops {a} and {b} meet")
        for (index, net), (x1, x2) in self.spans.items():
            if index != cell.cell_index():
                continue
            if net in axis:
                x2 = 0
            if half is not None and (half.cell_index(), net) in self.spans:
                h1, h2 = self.spans[(half.cell_index(), net)]
                if net in axis:
                    h2 = 0
                if x2 < h1:
                    x2 = h1
                elif x1 > -h1:
                    x1 = -h1
            if net in even:
                x1, x2 = -max(-x1, x2), max(-x1, x2)
            wire(cell, 2, [(x1, self.y[net]), (x2, self.y[net])])


def bank(cell, units, top, down=False, pitch_gap=0.8):
    """Strips side by side from right to left, tops level at top.

    units lists (kind, w, l) from the axis outward, the first one's right
    edge at its x. Returns the strips in the same order.
    """
    strips = []
    x = None
    for kind, w, l, right in units:
        x = right if right is not None else x
        width, height = active_size(kind, w, l)
        m = Strip(cell, kind, w, l, x - height, top - width, down)
        strips.append(m)
        x = m.left - pitch_gap
    return strips


def active_size(kind, w, l, ng=1):
    child = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
    box = shapes(child, ACTIV, 0, 0)[0]
    return box.width(), box.height()


def tie(m, side):
    """Dummy: every stripe and the gate joined on one bar beyond side."""
    gate_side = "top" if side == "bottom" else "bottom"
    first = m.stripes[0]
    bar = m.gate(gate_side, x1=first.left)
    if gate_side == "top":
        rect(m.cell, METAL[1], first.left, first.top, first.right, bar.bottom)
    else:
        rect(m.cell, METAL[1], first.left, bar.top, first.right, first.bottom)
    tied = m.source(side)
    for d in m.drains:
        if side == "bottom":
            rect(m.cell, METAL[1], d.left, tied.bottom, d.right, d.top)
        else:
            rect(m.cell, METAL[1], d.left, d.bottom, d.right, tied.top)
    return tied


def ptap(cell, x1, y1, x2, y2):
    """Substrate tie strip with its Metal1 carried to the ends."""
    place(cell, pcell("ptap1", w=f"{x2 - x1:.3f}u", l=f"{y2 - y1:.3f}u"), x1, y1)
    rect(cell, METAL[1], x1 + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08)


def ntap(cell, x1, y1, x2, y2):
    place(cell, pcell("ntap1", w=f"{x2 - x1:.3f}u", l=f"{y2 - y1:.3f}u"), x1, y1)
    rect(cell, METAL[1], x1 + 0.08, y1 + 0.08, x2 - 0.08, y2 - 0.08)


def array(cell, low, high, x1, y1, x2, y2):
    """Largest via array from Metal<low> to Metal<high> inside a box."""
    def fit(length, gap):
        return max(1, int((length - 0.1 + gap) / (CUT[low] + gap)))
    gap = CUTGAP[low]
    nx, ny = fit(x2 - x1, gap), fit(y2 - y1, gap)
    if nx > 3 and ny > 3:
        # arrays of more than three rows and columns need the wider gap
        gap = CUTGAP_ARRAY[low]
        nx, ny = fit(x2 - x1, gap), fit(y2 - y1, gap)
    via(cell, (x1 + x2) / 2, (y1 + y2) / 2, low, high, nx=nx, ny=ny, gap=gap)
    return nx * ny


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# One half, the P side at x < 0, is drawn and placed twice about the axis;
# the N side is its mirror image. Only the common-centroid rows and the
# crossovers of their tracks cross the axis. y = 0 is the base of the front
# (TIAs and post-amplifier); the loops lie below it.

EDGE    = 56.0     # core half width, set by the two integrating caps below
GAP     = 0.6      # between units of a row, and across the axis
CROSS   = 1.0      # tracks of a half end this far from the axis

# supplies
VSS_LOW = (0.0, 2.0)      # bottom vss strap, Metal2 and Metal3
VDD_TOP = (29.4, 32.4)    # vdd strap, Metal2 and Metal3
RB_Y    = -1.5            # rb track under the vss strap

# resistor lengths (um), as in the schematics
RF_L    = 13.0      # TIA feedback, two segments
RF_W    = 1.0       # TIA feedback width
BLEED_L = 10.5      # TIA bleed to rb
LOAD_L  = 6.0       # post-amplifier loads

# post-amplifier rows (active bottoms) and tracks
TAIL1   = 2.9
TAIL2   = 6.1
STAGE1  = 11.7
STAGE2  = 17.78
LOAD_Y  = 23.1            # bottom head centres of the loads
TRACK = {
    "t_own": 9.4, "t_mid": 10.0, "t_other": 10.6,
    "x_own": 15.5, "x_mid": 16.1, "x_other": 16.7,
    "o_own": 21.0, "o_mid": 21.6, "o_other": 22.2,
}

# columns at the outer end of the rows
S1_X      = -13.6     # first tail up to stage 1, Metal3
S2_X      = -14.2     # second tail up to stage 2, Metal3
OUT_X     = -12.0     # on or op up to the top edge, Metal4
TP_X      = -13.0     # TIA output down to the post-amplifier, Metal4


# ------------------------------------------------------------------------------
# TIA
# ------------------------------------------------------------------------------
# Drawn for the P side with the core edge at x = 0 and x growing inward, at
# the core's own heights. The inverter lies on its side: NMOS outer, PMOS
# inner, gates joined on one bar underneath, so that the input, the far end
# of the feedback resistor and the injector room all meet within 3 um of the
# edge. The injector's room is left empty below the ports: 12 by 18 um
# between the bleed and the vss column, from the bottom strap up to the oc
# stub, whose end its drain rail continues.

TIA_GATE = VDD_TOP[0] - 7.1     # gate bar, in port
TIA_W    = 14.6


def draw_tia():
    cell = layout.create_cell("tia")
    y_in = TIA_GATE
    y_fb = y_in + 0.6
    y_oc = y_in - 1.2

    # resistors
    # Rf rises from fb over the bleed in two segments joined at the top, so
    # that fb and out both sit at its foot. The bleed hangs from the input
    # to rb below the vss strap.
    rf = [Res(cell, RF_W, RF_L / 2, x, y_fb + 0.28) for x in (0.4, 1.7)]
    rect(cell, METAL[1], rf[0].high.left, rf[0].high.bottom, rf[1].high.right, rf[0].high.top)
    rb = Res(cell, 0.5, BLEED_L, 0.4, y_in - BLEED_L - 0.28)

    # inverter
    mn = Mos(cell, "nmos", 12, 0.3, 4, 3.2, y_in + 0.33)
    mp = Mos(cell, "pmos", 28, 0.2, 8, 7.2, y_in + 0.33)
    gn = mn.gate("bottom", x1=mn.left)
    gp = mp.gate("bottom")
    rect(cell, METAL[1], gn.left, gn.bottom, gp.right, gn.top)
    drain_y = (mn.bottom + mn.top) / 2
    mn.drain(drain_y)
    mp.drain(drain_y)

    # ports: in, fb and oc stubs on Metal2
    wire(cell, 2, [(0, y_in), (mn.left + 0.3, y_in)])
    via(cell, mn.left + 0.2, y_in, 1, 2)
    via(cell, rb.cx, y_in, 1, 2)
    wire(cell, 2, [(0, y_fb), (rf[0].cx, y_fb)])
    via(cell, rf[0].cx, y_fb, 1, 2)
    wire(cell, 2, [(0, y_oc), (2.8, y_oc)])

    # output: Rf's foot up to the drain rail, which runs on to the edge
    x = rf[1].cx
    via(cell, x, y_fb, 1, 2)
    wire(cell, 2, [(x, y_fb), (x, drain_y)])
    wire(cell, 2, [(x, drain_y), (TIA_W, drain_y)], 0.4)

    # rb end of the bleed to the rb track
    x = rb.cx
    rect(cell, METAL[1], x - 0.15, RB_Y - 0.15, x + 0.15, rb.low.top)
    via(cell, x, RB_Y, 1, 2)

    # vss: NMOS sources and a substrate tie onto the TIA's own vss strap
    # 0.7 mA at fast_hot, 1.4 mV from the edge pin to the NMOS sources
    # (RC extraction).
    bar = mn.source("top", height=1.0)
    ptap(cell, mn.left + 0.3, bar.top + 0.27, mn.right, bar.top + 1.27)
    rect(cell, METAL[1], mn.left, bar.bottom, mn.right, bar.top + 1.19)
    vss_strap = (bar.bottom - 0.08, VDD_TOP[0] - 1.1)
    rect(cell, METAL[2], 0, vss_strap[0], TIA_W, vss_strap[1])
    array(cell, 1, 2, mn.left, bar.bottom, mn.right, bar.top + 1.19)

    # vdd: PMOS sources on a Metal1 plate up under the vdd strap, with the
    # nwell tie inside it
    # 0.7 mA at fast_hot, 0.5 mV from the edge pin to the PMOS sources
    # (RC extraction).
    bar = mp.source("top")
    plate = rect(cell, METAL[1], mp.left, bar.bottom, mp.right, VDD_TOP[1] - 0.1)
    ntap(cell, mp.left + 0.3, bar.top + 1.0, mp.right - 0.3, bar.top + 2.0)
    rect(cell, NWELL, mp.left - 0.31, mp.bottom - 0.31, mp.right + 0.31, bar.top + 2.24)
    array(cell, 1, 2, plate.left, VDD_TOP[0], plate.right, plate.top)

    # vss column to the bottom strap, between the TIA and the pocket
    # It also screens the injector room from the TIA output track.
    col = (TIA_W - 0.9, TIA_W)
    rect(cell, METAL[3], col[0], VSS_LOW[0], col[1], vss_strap[1])
    array(cell, 2, 3, col[0], vss_strap[0], col[1], vss_strap[1])
    array(cell, 2, 3, col[0], VSS_LOW[0], col[1], VSS_LOW[1])

    return cell, dict(y_in=y_in, y_fb=y_fb, y_oc=y_oc, drain_y=drain_y, vss_strap=vss_strap)


# ------------------------------------------------------------------------------
# Post-amplifier half
# ------------------------------------------------------------------------------
# Each pair row holds four units a side, A B B A from the axis outward and a
# dummy at the outer end, so that with the mirrored half the row reads
# D A B B A | B A A B D and each device is common-centroid. A units are the
# half's own device (gate on the own track), B units the other side's. Both
# stages have their gates underneath, and the stage-2 units stand over the
# stage-1 units, so each stage-1 drain rises straight into the gate above it
# and no drain column passes the t tracks. Each band has own, middle and
# other tracks; the middle one is left free for the crossover at the axis.
# A shield there would load each track more than its partner across the
# gap does.

PITCH = 2.66


def pair_row(cell, w, l, bottom):
    width, _ = active_size("nmos", w, l, 2)
    units = []
    for i in range(5):
        centre = -(GAP / 2 + 1.03 + i * PITCH)
        units.append(Mos(cell, "nmos", w, l, 2, centre - width / 2, bottom))
    return units[:4], units[4]


def draw_postamp_half(cell):
    own = ("own", "other", "other", "own")

    # tails and reference diode
    # Row 1 holds the reference half and the first tail half, row 2 the
    # second; row 2 is upside down so both share one ipa bar. Each row ends
    # in a dummy finger, and row 2 carries a dummy where row 1 has the
    # reference.
    dw, _ = active_size("nmos", 4, 1, 2)
    tw, _ = active_size("nmos", 24, 1, 12)
    fw, _ = active_size("nmos", 2, 1, 1)
    mb = Mos(cell, "nmos", 4, 1, 2, -GAP / 2 - dw, TAIL1)
    t1 = Mos(cell, "nmos", 24, 1, 12, -GAP / 2 - dw - GAP - tw, TAIL1)
    t2 = Mos(cell, "nmos", 24, 1, 12, t1.left, TAIL2)
    d1 = Mos(cell, "nmos", 2, 1, 1, t1.left - GAP - fw, TAIL1)
    d2 = Mos(cell, "nmos", 2, 1, 1, t1.left - GAP - fw, TAIL2)
    dm = Mos(cell, "nmos", 4, 1, 2, mb.left, TAIL2)

    # row 1: sources down onto the strap, gates up onto the ipa bar
    low = mb.source("bottom", x1=d1.left, x2=0)
    t1.source("bottom")
    tie(d1, "bottom")
    rect(cell, METAL[1], d1.left, VSS_LOW[0] + 0.5, 0, low.top)
    gate = t1.gate("top", x2=-0.2)
    rect(cell, METAL[1], -0.2, gate.bottom, 0, gate.top)
    rect(cell, METAL[1], mb.drains[0].left, mb.top, mb.drains[0].right, gate.bottom)
    # row 2: gates down onto the ipa bar, sources up to a vss bar
    top = t2.source("top", height=0.5, x1=d2.left - 0.9, x2=dm.right)
    g2 = t2.gate("bottom")
    rect(cell, METAL[1], g2.left, gate.bottom, g2.right, g2.top)
    tie(d2, "top")
    tie(dm, "top")
    ipa_y = gate.center().y

    # vss of the tails
    # Row 1 sits on the strap; row 2 reaches it through a Metal2 rail over
    # its vss bar and eight Metal3 drops.
    for x in range(-20, 0, 4):
        array(cell, 1, 2, x + 0.2, VSS_LOW[0] + 0.5, x + 3.8, VSS_LOW[1])
    strip = (d2.left - 0.9, d2.left - 0.3)
    rect(cell, METAL[1], strip[0], VSS_LOW[0] + 0.5, strip[1], top.top)
    rect(cell, METAL[2], strip[0], VSS_LOW[0], strip[1], top.top)
    rail = rect(cell, METAL[2], strip[0], top.bottom - 0.05, 0, top.top + 0.05)
    for x in range(-22, 0, 3):
        array(cell, 1, 2, x + 0.3, top.bottom, min(x + 2.7, -0.3), top.top)
    for x in (-1.5, -4.0, -6.5, -9.0, -11.5, -16.0, -18.5, -21.0):
        via(cell, x, rail.center().y, 2, 3, ny=2)
        rect(cell, METAL[3], x - 0.2, VSS_LOW[1] - 0.5, x + 0.2, rail.top)

    # tail rails, joined across the axis
    s1_y = (t1.bottom + t1.top) / 2
    s2_y = (t2.bottom + t2.top) / 2
    t1.drain(s1_y, x1=S2_X - 0.2, x2=0)
    t2.drain(s2_y, x1=S2_X - 0.2, x2=0)

    # stage 1: gates down to the t tracks, sources up and back down to s1
    # at the outer end
    first, dummy = pair_row(cell, 5, 0.5, STAGE1)
    bar = first[0].source("top", x1=S1_X - 0.15)
    for m in first[1:]:
        m.source("top")
    tie(dummy, "top")
    via(cell, S1_X, bar.center().y, 1, 3)
    wire(cell, 3, [(S1_X, s1_y), (S1_X, bar.center().y)])
    via(cell, S1_X, s1_y, 2, 3)
    for m, side in zip(first, own):
        x = m.left + 0.15
        g = m.gate("bottom", x1=m.left)
        via(cell, x, g.center().y, 1, 3)
        wire(cell, 3, [(x, g.center().y), (x, TRACK["t_" + side])])
        via(cell, x, TRACK["t_" + side], 2, 3)
        if side == "other":
            t_other_end = x

    # stage 2: gates down onto the stage-1 drains, sources up to s2
    second, dummy = pair_row(cell, 4, 0.3, STAGE2)
    bar = second[0].source("top", x1=S2_X - 0.15)
    for m in second[1:]:
        m.source("top")
    tie(dummy, "top")
    via(cell, S2_X, bar.center().y, 1, 3)
    wire(cell, 3, [(S2_X, s2_y), (S2_X, bar.center().y)])
    via(cell, S2_X, s2_y, 2, 3)

    # x and o columns, one a unit
    # Each drain is taken at the top of its stripe, away from the unit's
    # own gate, to keep the wiring's share of Cgd small.
    for lower, upper, side in zip(first, second, own):
        x = lower.drains[0].center().x
        g = upper.gate("bottom")
        via(cell, x, lower.top - 0.2, 1, 3)
        wire(cell, 3, [(x, lower.top - 0.2), (x, g.center().y)])
        via(cell, x, g.center().y, 1, 3)
        via(cell, x, TRACK["x_" + side], 2, 3)
        via(cell, x, upper.top - 0.2, 1, 3)
        wire(cell, 3, [(x, upper.top - 0.2), (x, TRACK["o_" + side])])
        via(cell, x, TRACK["o_" + side], 2, 3)
    column = {side: min(m.drains[0].center().x for m, s in zip(first, own) if s == side)
              for side in ("own", "other")}

    # loads, one half of each of the four, between the unit columns
    loads = ("x_own", "x_other", "o_other", "o_own", None)
    reach = {}
    for k, track in enumerate(loads):
        x = -PITCH * (k + 1)
        r = Res(cell, 0.5, LOAD_L, x - 0.25, LOAD_Y + 0.28)
        array(cell, 1, 2, x - 0.4, r.high.bottom, x + 0.4, r.high.top + 0.9)
        y = r.low.center().y
        via(cell, x, y, 1, 3)
        if track is None:
            # dummy, both heads on vdd through the strap's Metal3
            wire(cell, 3, [(x, y), (x, VDD_TOP[0] + 0.5)])
            continue
        wire(cell, 3, [(x, y), (x, TRACK[track])])
        via(cell, x, TRACK[track], 2, 3)
        reach[track] = x

    # tracks from the axis channel to their last connection
    ends = {
        "t_own": TP_X, "t_other": t_other_end,
        "x_own": min(column["own"], reach["x_own"]),
        "x_other": min(column["other"], reach["x_other"]),
        "o_own": OUT_X, "o_other": min(column["other"], reach["o_other"]),
    }
    for name, x in ends.items():
        wire(cell, 2, [(-CROSS, TRACK[name]), (x, TRACK[name])])

    # own output up to its pin on the top edge
    via(cell, OUT_X, TRACK["o_own"], 2, 4)
    wire(cell, 4, [(OUT_X, TRACK["o_own"]), (OUT_X, VDD_TOP[1])])

    return dict(ipa_y=ipa_y)


# ------------------------------------------------------------------------------
# Half of the front
# ------------------------------------------------------------------------------

def draw_half():
    half = layout.create_cell("half")
    tia, t = draw_tia()
    place(half, tia, -EDGE, 0)
    pa = draw_postamp_half(half)

    # bottom vss strap over a substrate tie, across the full width
    # Tails 0.5 mA a half at fast_hot, 0.6 mV from the edge pins to the
    # second tail's sources (RC extraction).
    rect(half, METAL[2], -EDGE, VSS_LOW[0], 0, VSS_LOW[1])
    rect(half, METAL[3], -EDGE, VSS_LOW[0], 0, VSS_LOW[1])
    for x in range(-54, -2, 4):
        if x != -42:    # the TIA's vss column lands here
            array(half, 2, 3, x, VSS_LOW[0], x + 3.0, VSS_LOW[1])
    ptap(half, -EDGE + 1.5, VSS_LOW[0] + 0.4, 0, VSS_LOW[1] - 0.4)
    rect(half, METAL[1], -1.0, VSS_LOW[0] + 0.48, 0, VSS_LOW[1] - 0.48)
    for x in (-52.0, -44.0, -36.0, -28.0):
        array(half, 1, 2, x, VSS_LOW[0] + 0.45, x + 3.0, VSS_LOW[1] - 0.45)

    # vdd strap along the top
    # Loads 0.5 mA a half and the TIA 0.7 mA at fast_hot, 2.5 mV from the
    # edge pin to the loads' heads, their own head contacts included (RC
    # extraction).
    rect(half, METAL[2], -EDGE, VDD_TOP[0], 0, VDD_TOP[1])
    rect(half, METAL[3], -EDGE, VDD_TOP[0], 0, VDD_TOP[1])
    for x in range(-54, -2, 4):
        array(half, 2, 3, x, VDD_TOP[0], x + 3.0, VDD_TOP[1])

    # rb track, joining both bleeds under the vss strap
    wire(half, 2, [(-EDGE + 0.65, RB_Y), (0, RB_Y)], 0.5)

    # vss shield under it, on the vss columns
    # It screens rb from the tail gate rail below, 2.4 fF without it.
    y = RB_Y - 1.2
    wire(half, 2, [(-EDGE, y), (0, y)])
    for x in (SPINE[0] + 0.85, *VSS_COLUMNS):
        array(half, 2, 3, x - 0.5, y - 0.15, x + 0.5, y + 0.15)

    # TIA output across the pocket and down to the own t track, on Metal4
    # for the least capacitance
    y = t["drain_y"]
    x = -EDGE + TIA_W + 0.6
    wire(half, 2, [(-EDGE + TIA_W, y), (x, y)], 0.4)
    via(half, x, y, 2, 4)
    wire(half, 4, [(x, y), (TP_X, y), (TP_X, TRACK["t_own"])])
    via(half, TP_X, TRACK["t_own"], 2, 4)

    # ipa from the bar down through the straps, one column a half
    via(half, -0.6, pa["ipa_y"], 1, 4)
    wire(half, 4, [(-0.6, pa["ipa_y"]), (-0.6, -0.45)])
    return half, t


def crossover(cell, band):
    """Own track of each half to the other track of the mirror half.

    Both nets take the same stepped path through the middle track, one the
    mirror image of the other; the left own track steps on Metal3, the left
    other track on Metal2, so the two differ only in layer. band names a
    band of TRACK or gives its three heights.
    """
    if isinstance(band, str):
        band = [TRACK[band + s] for s in ("_own", "_mid", "_other")]
    y_own, y_mid, y_other = band
    step = 0.6
    wire(cell, 2, [(-CROSS, y_own), (-step, y_own)])
    via(cell, -step, y_own, 2, 3)
    wire(cell, 3, [(-step, y_own), (-step, y_mid), (step, y_mid), (step, y_other)])
    via(cell, step, y_other, 2, 3)
    wire(cell, 2, [(step, y_other), (CROSS, y_other)])
    wire(cell, 2, [(-CROSS, y_other), (-step, y_other), (-step, y_mid),
                   (step, y_mid), (step, y_own), (CROSS, y_own)])


# ------------------------------------------------------------------------------
# Front and core
# ------------------------------------------------------------------------------

def draw_front(top):
    half, t = draw_half()
    place(top, half, 0, 0)
    place(top, half, 0, 0, mirror=True)
    for band in ("t", "x", "o"):
        crossover(top, band)
    return t


def front_pins(top, t):
    """Ports of the front: inputs and supplies at both edges, outputs on top."""
    for sign, suffix in ((-1, "p"), (1, "n")):
        edge = sign * EDGE
        inner = edge - sign * 0.6
        x1, x2 = min(edge, inner), max(edge, inner)
        for name in ("in", "fb", "oc"):
            y = t["y_" + name]
            pin(top, 2, name + suffix, x1, y - 0.15, x2, y + 0.15)
        pin(top, 2, "vdd", x1, VDD_TOP[0], x2, VDD_TOP[1])
        pin(top, 2, "vss", x1, t["vss_strap"][0], x2, t["vss_strap"][1])
        pin(top, 2, "vss", x1, VSS_LOW[0], x2, VSS_LOW[1])
    for sign, name in ((-1, "on"), (1, "op")):
        x = sign * -OUT_X
        pin(top, 4, name, x - 0.15, VDD_TOP[1] - 0.6, x + 0.15, VDD_TOP[1])


# ------------------------------------------------------------------------------
# Loops
# ------------------------------------------------------------------------------
# The injector halves sit in the rooms under the TIA ports and the sense
# resistors in the pockets; everything else is below the front, in the
# loop region. Devices that come in P and N pairs are drawn in the half
# cell, so that each pair and its tracks are mirror images; the single
# devices of both loops lie on the axis or in the half cell as two halves.

LOOP_TOP = RB_Y - 1.0

# P side nets of the loops and their N side partners
PARTNER = {"intp": "intn", "fb": "fa", "gn": "gp", "kb": "ka", "ocp": "ocn"}
PARTNER.update({v: k for k, v in list(PARTNER.items())})

# columns from the front into the loop region, Metal4
INT_X   = -53.8     # integrator node to the injector gate, shielded
IOC_X   = -1.8      # ioc down the axis
TX_X    = -44.5     # tail node to the injector source
VDD_X   = -39.5     # vdd from the top strap, 1 um wide
CS_X    = -34.65    # tp sense divider node
GN_X    = -25.3     # on sense, behind its resistor

# injector, active lower left
INJ_X   = -53.0
INJ_Y   = 18.6


def meander(cell, n, length, x, y, pitch):
    """n rppd segments in series, joined alternately at the foot and the head.

    The first segment's poly starts at x, the others step by pitch; y is
    the bottom of the poly. Returns the first segment's head and the last
    segment's free end, a foot when n is odd.
    """
    segs = [Res(cell, 0.5, length, x + k * pitch, y) for k in range(n)]
    for k, (a, b) in enumerate(zip(segs, segs[1:])):
        ha, hb = (a.low, b.low) if k % 2 == 0 else (a.high, b.high)
        rect(cell, METAL[1], min(ha.left, hb.left), ha.bottom, max(ha.right, hb.right), ha.top)
    last = segs[-1].high if n % 2 == 0 else segs[-1].low
    return segs[0].high.center(), last.center()


def draw_injector(half, t):
    """Injector half in the room under its TIA's ports."""
    y_oc = t["y_oc"]
    m = Mos(half, "nmos", 16, 0.5, 8, INJ_X, INJ_Y)

    # drains up onto the oc stub, which runs on as their rail
    for d in m.drains:
        rect(half, METAL[1], d.left, d.top, d.right, y_oc + 0.15)
        via(half, d.center().x, y_oc, 1, 2)
    wire(half, 2, [(-EDGE + 2.8, y_oc), (m.drains[-1].center().x, y_oc)])

    # sources on a rail to the tail column
    y = m.bottom + 0.35
    for s in m.sources:
        via(half, s.center().x, y, 1, 2)
    wire(half, 2, [(m.sources[0].center().x, y), (TX_X, y)], 0.4)
    via(half, TX_X, y, 2, 4)

    # gate from below, beside the first source stripe
    bar = m.gate("bottom", x1=INT_X - 0.2)
    via(half, INT_X, bar.center().y, 1, 4)
    return dict(int_y=bar.center().y, tx_y=y)


def draw_pockets(half, t):
    """Sense resistors beside tp and on, and the vdd feed to the loops."""
    # tp to the common-mode divider, 192 um in eleven segments
    head, foot = meander(half, 11, 17.455, -26.9, 5.565, -0.8)
    via(half, head.x, head.y, 1, 4)
    wire(half, 4, [(head.x, head.y), (head.x, t["drain_y"])])
    via(half, foot.x, foot.y, 1, 4)
    wire(half, 4, [(foot.x, foot.y), (CS_X, foot.y), (CS_X, CS_Y)])
    via(half, CS_X, CS_Y, 2, 4)
    wire(half, 2, [(CS_X, CS_Y), (0, CS_Y)])

    # on to the offset loop's sense pair, 96 um in seven segments
    head, foot = meander(half, 7, 13.715, -16.05, 14.605, -0.8)
    via(half, head.x, head.y, 1, 4)
    wire(half, 4, [(head.x, head.y), (OUT_X, head.y)])
    via(half, foot.x, foot.y, 1, 4)
    wire(half, 4, [(foot.x, foot.y), (GN_X, foot.y)])

    # vdd under tp's route on Metal3, then down on Metal4
    y = TIA_GATE + 0.2
    rect(half, METAL[3], VDD_X - 0.5, y, VDD_X + 0.5, VDD_TOP[0] + 0.5)
    array(half, 3, 4, VDD_X - 0.5, y, VDD_X + 0.5, y + 1.0)
    return dict(cs_y=foot.y, vdd_y=y)


def tie_strip(m, side="left", y=None):
    """Dummy strip: gate and both ends joined over it on Metal2."""
    gx, gy = m.tab(side, y)
    top = m.end(m.high)
    bottom = m.end(m.low)
    for x, y in (top, bottom, (gx, gy)):
        via(m.cell, x, y, 1, 2)
    wire(m.cell, 2, [(gx, gy), (m.cx, gy)])
    wire(m.cell, 2, [bottom, top])
    return bottom


def bridge(a, b, y):
    """Poly between the gates of two neighbouring strips."""
    left, right = (a, b) if a.right < b.left else (b, a)
    rect(a.cell, POLY, left.right, y - 0.15, right.left, y + 0.15)


def contact(cell, x, y):
    """Gate contact on a poly bridge, with its Metal1 pad."""
    rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(cell, METAL[1], x - 0.15, y - 0.15, x + 0.15, y + 0.15)


# ------------------------------------------------------------------------------
# Bank A: the steered tail
# ------------------------------------------------------------------------------
# One centred 24-finger tail, with its dummies in the half cell. The tail
# rail carries tx out to both edge columns. The ioc diode and the OTA
# reference tap stand to the left of it in the same row.

TAIL_Y  = -9.3          # active bottom
TAIL_RAIL = -6.8        # tx rail
TAIL_VSS = (-10.3, -9.5)
IBN_Y   = -8.0              # ibn from the diode to the axis
VSS_COLUMNS = (-30.6, -14.0, -5.6)     # Metal3, 1 um wide


def tail_half(half):
    dw, _ = active_size("nmos", 5, 2, 1)
    tw, _ = active_size("nmos", 120, 2, 24)
    d = Mos(half, "nmos", 5, 2, 1, -tw / 2 - GAP - dw, TAIL_Y)
    tie(d, "bottom")
    ptap(half, -EDGE + 0.6, TAIL_VSS[0] - 0.3, -0.5, TAIL_VSS[0] + 0.3)
    rect(half, METAL[1], -EDGE + 0.6, TAIL_VSS[0], 0, TAIL_VSS[1])
    rect(half, METAL[2], -EDGE, TAIL_VSS[0], 0, TAIL_VSS[1])
    for x in range(-54, -2, 4):
        array(half, 1, 2, x, TAIL_VSS[0], x + 3.0, TAIL_VSS[1])

    # vss up to the front's bottom strap
    for x in VSS_COLUMNS:
        rect(half, METAL[3], x - 0.5, TAIL_VSS[0], x + 0.5, VSS_LOW[1])
        array(half, 2, 3, x - 0.5, TAIL_VSS[0], x + 0.5, TAIL_VSS[1])

    # tx from the rail up to the injector
    via(half, TX_X, TAIL_RAIL, 2, 4)
    wire(half, 4, [(TX_X, TAIL_RAIL), (TX_X, INJ_Y + 0.35)])


def tail_top(core, ch):
    tw, _ = active_size("nmos", 120, 2, 24)
    tail = Mos(core, "nmos", 120, 2, 24, -tw / 2, TAIL_Y)
    gate = tail.gate("top")
    tail.source("bottom", height=0.8)
    tail.drain(TAIL_RAIL, x1=TX_X, x2=-TX_X + 1.0)

    # ioc diode and the OTA reference tap, with a dummy outside
    mw, _ = active_size("nmos", 30, 2, 6)
    qw, _ = active_size("nmos", 5, 2, 1)
    right = -tw / 2 - 2 * GAP - qw
    diode = Mos(core, "nmos", 30, 2, 6, right - mw, TAIL_Y)
    tap = Mos(core, "nmos", 5, 2, 1, diode.left - GAP - qw, TAIL_Y)
    dummy = Mos(core, "nmos", 5, 2, 1, tap.left - GAP - qw, TAIL_Y)
    tie(dummy, "bottom")
    bar = diode.gate("top")
    for d in diode.drains:
        rect(core, METAL[1], d.left, diode.top, d.right, bar.bottom)
    diode.source("bottom", height=0.8)
    tap.source("bottom", height=0.8)
    tap_gate = tap.gate("top")

    # reference tap down to the pq mirror
    ch.land(core, "pq", tap.drains[0].center().x, TAIL_Y + 0.5)

    # tg over the gate bars
    y = gate.center().y
    wire(core, 2, [(FILTER_X - 3.75, y), (CT_PAIR[1] + 0.3, y)])
    for x in (tap_gate.center().x, *[gate.left + 0.3 + 4.0 * k for k in range(15)]):
        via(core, x, y, 1, 2)
    # ibn along the row to the ioc column on the axis
    x = diode.drains[0].center().x
    via(core, x, IBN_Y, 1, 2)
    wire(core, 2, [(x, IBN_Y), (IOC_X, IBN_Y)])
    via(core, IOC_X, IBN_Y, 2, 4)
    return dict(ibn=x, tg_y=y)


# ------------------------------------------------------------------------------
# Bank B: PMOS mirrors
# ------------------------------------------------------------------------------
# Every PMOS of the loops stands upright with its source at the top, on
# the vdd bar over the n-well tie. From the axis outward: the pr mirror
# with the fold sources (its two singles in the top cell), the cascode and
# the pq mirror; the pq singles and the common-mode pair's own well lie
# beyond, in the top cell.

B_TOP   = -12.5
B_TIE   = (-12.0, -11.2)        # n-well tie under the vdd bar
B_GATE  = B_TOP - 10.34         # middle of the l = 20 um gates
B_SHORT = B_TOP - 1.34          # middle of the l = 2 um gates
B_FOOT  = (-34.6, -34.0)        # n-well tie under the l = 20 um devices
CH_BC   = ["ct", "vss_c", "pq", "vss_a", "mid", "kick", "intp", "nq", "nk", "pr", "nr", "pcg", "fb",
           "kt", "kr", "vss_b", "cmc", "txr"]


def strip_pitch(units, right, gap=0.8):
    """Right edges of units placed from right outward."""
    edges = []
    for kind, w, l in units:
        edges.append(right)
        right -= active_size(kind, w, l)[1] + gap
    return edges


def mirrors_half(half, ch):
    pr_row = [("pmos", 2, 20)] * 7
    pq_row = [("pmos", 1, 2)] * 10
    units = [u + (r,) for u, r in zip(pr_row, strip_pitch(pr_row, -3.2))]
    units.append(("pmos", 0.5, 2, -23.0))
    units += [u + (r,) for u, r in zip(pq_row, strip_pitch(pq_row, -24.5))]
    s = bank(half, units, B_TOP, down=True)
    pr_units, cascode, pq_units = s[:7], s[7], s[8:]

    # sources up onto the vdd bar
    for m in s:
        if m is not cascode:
            m.end(m.high, reach=0.7)

    # pr mirror: diodes, fold sources and the nr copy, one dummy
    for m, net in zip(pr_units, ("pr", "fb", "fb", "fb", "pr", "nr")):
        x, y = m.end(m.low)
        ch.land(half, net, x, y, half=True)
    for a, b in zip(pr_units[:5], pr_units[1:6]):
        bridge(a, b, B_GATE)
    rect(half, POLY, -3.2, B_GATE - 0.15, -2.4, B_GATE + 0.15)
    contact(half, -2.8, B_GATE)
    ch.land(half, "pr", -2.8, B_GATE, half=True)
    tie_strip(pr_units[6], "right")
    wire(half, 2, [(pr_units[6].cx, B_TOP), (pr_units[6].cx, B_TIE[1])])

    # cascode: fb below, intp jogged out to its side, pcg on the left
    x, y = cascode.end(cascode.low)
    ch.land(half, "fb", x, y, half=True)
    y = cascode.high.center().y
    rect(half, METAL[1], cascode.cx - 0.15, y - 0.15, cascode.right + 0.6, y + 0.15)
    ch.land(half, "intp", cascode.right + 0.45, y, half=True)
    x = cascode.left - 0.35
    rect(half, POLY, cascode.left, B_SHORT - 0.15, x - 0.15, B_SHORT + 0.15)
    contact(half, x, B_SHORT)
    ch.land(half, "pcg", x, B_SHORT, half=True)

    # pq mirror, D mr pq pq mr mr pq pq mr D
    mirror = pq_units[1:-1]
    for m, net in zip(mirror, ("mid", "pq", "pq", "mid", "mid", "pq", "pq", "mid")):
        x, y = m.end(m.low)
        ch.land(half, net, x, y, half=True)
    for a, b in zip(mirror, mirror[1:]):
        bridge(a, b, B_SHORT)
    # The gate contact stands between two pq units, so that its drop runs
    # beside pq drops. Between the mid units it coupled 11 fF from pq to mid.
    x = (mirror[1].left + mirror[2].right) / 2
    contact(half, x, B_SHORT)
    ch.land(half, "pq", x, B_SHORT, half=True)
    for m, side in ((pq_units[0], "left"), (pq_units[-1], "right")):
        tie_strip(m, side)
        wire(half, 2, [(m.cx, B_TOP), (m.cx, B_TIE[1])])

    # well, implant and vdd bar, fed by the column from the top strap
    # The n-well ties themselves are drawn whole in the top cell.
    left = pq_units[-1].left
    low = min(m.bottom for m in s)
    rect(half, NWELL, left - 0.31, B_FOOT[0] - 0.24, 0, B_TIE[1] + 0.3)
    rect(half, PSD, left - 0.3, low - 0.18, 0, B_TOP + 0.18)
    rect(half, METAL[1], left, B_TIE[0] + 0.08, 0, B_TIE[1] - 0.08)
    rect(half, METAL[2], VDD_X - 0.5, B_TIE[0], 0, B_TIE[1])
    for x in range(-38, -3, 3):
        array(half, 1, 2, x, B_TIE[0] + 0.08, x + 2.0, B_TIE[1] - 0.08)

    # second tie under the long devices, within 20 um of every P+ edge,
    # on vdd through the dummy
    d = pr_units[6]
    rect(half, METAL[1], d.left, B_FOOT[0] + 0.08, 0, B_FOOT[1] - 0.08)
    rect(half, METAL[1], d.cx - 0.15, B_FOOT[0] + 0.08, d.cx + 0.15, d.bottom)
    array(half, 2, 4, VDD_X - 0.5, B_TIE[0], VDD_X + 0.5, B_TIE[1])
    wire(half, 4, [(VDD_X, B_TIE[1]), (VDD_X, TIA_GATE + 0.2)], 1.0)
    return dict(left=left)


def mirrors_top(core, ch):
    """Singles of bank B: the pr copies on the axis, the pq copies outside."""
    units = [("pmos", 2, 20, -0.4), ("pmos", 2, 20, 2.4)]
    nk, ct = bank(core, units, B_TOP, down=True)
    for m, net in ((nk, "nk"), (ct, "ct")):
        m.end(m.high, reach=0.7)
        x, y = m.end(m.low)
        ch.land(core, net, x, y)
    bridge(nk, ct, B_GATE)

    # pq copies: the start-up tap and the nq reference feed
    units = [("pmos", 1, 2, -42.5), ("pmos", 1, 16, -44.3)]
    feed, kick = bank(core, units, B_TOP, down=True)
    for m, net in ((feed, "nq"), (kick, "kick")):
        m.end(m.high, reach=0.7)
        x, y = m.end(m.low)
        ch.land(core, net, x, y)
        gx, gy = m.tab("right", m.cy)
        ch.land(core, "pq", gx, gy)
    left = kick.left
    rect(core, NWELL, left - 0.31, kick.bottom - 0.31, -41.5, B_TIE[1] + 0.3)
    rect(core, PSD, left - 0.3, kick.bottom - 0.18, -41.5, B_TOP + 0.18)
    rect(core, METAL[1], left, B_TIE[0] + 0.08, -41.5, B_TIE[1] - 0.08)

    rect(core, METAL[2], left, B_TIE[0], VDD_X, B_TIE[1])

    # n-well ties, whole across the axis
    ntap(core, left, B_TIE[0], 41.7, B_TIE[1])
    ntap(core, -22.0, B_FOOT[0], 22.0, B_FOOT[1])


# ------------------------------------------------------------------------------
# Bank C: sense pair and bias singles
# ------------------------------------------------------------------------------
# The sense pair stands on the axis, one device a side, each four fingers
# with a dummy outside. The OTA's reference chain lies to the left of it
# and the sink and mid references to the right, all in the top cell.

C_TOP   = -45.8
C_GATE  = C_TOP - 5.34          # middle of the sense pair's gates
C_SHORT = C_TOP - 1.34          # middle of the l = 2 um gates
C_VSS   = (-67.8, -67.0)        # vss bar under the singles
P_ROW   = (-45.1, -44.6)        # substrate tie under channel BC
CH_CD   = ["co", "kb", "vdd"]


def sense_half(half, ch, cd):
    row = [("nmos", 5, 10)] * 5
    units = [u + (r,) for u, r in zip(row, strip_pitch(row, -0.4))]
    s = bank(half, units, C_TOP)
    pair, dummy = s[:4], s[4]
    for m in pair:
        ch.land(half, "fb", *m.end(m.high), half=True)
        cd.land(half, "co", *m.end(m.low), half=True)
    for a, b in zip(pair, pair[1:]):
        bridge(a, b, C_GATE)
    for a, b in ((pair[0], pair[1]), (pair[2], pair[3])):
        x = (a.left + b.right) / 2
        contact(half, x, C_GATE)
        via(half, x, C_GATE, 1, 2)
    wire(half, 2, [((pair[0].left + pair[1].right) / 2, C_GATE), (GN_X, C_GATE)])
    via(half, GN_X, C_GATE, 2, 4)
    wire(half, 4, [(GN_X, C_GATE), (GN_X, 14.3)])
    bottom = tie_strip(dummy, "left", C_TOP - 2.0)
    ptap(half, -30.3, C_VSS[0] + 0.2, -29.7, C_TOP)
    rect(half, METAL[1], -30.2, bottom[1] - 0.15, dummy.cx + 0.15, bottom[1] + 0.15)
    return dict(dummy=dummy)


def group(cell, units, right, gap=1.0):
    """Strips of one row in the top cell, from right leftward (or rightward
    for a negative gap)."""
    edges = []
    x = right
    for kind, w, l in units:
        size = active_size(kind, w, l)[1]
        edges.append(x if gap > 0 else x + size)
        x = x - size - gap if gap > 0 else x + size - gap
    return [u + (e,) for u, e in zip(units, edges)]


def singles_top(core, ch, cd):
    """The OTA's reference chain left of the pair, its sink references right."""
    strips = []

    # nr mirror, D nr ss ks D
    units = group(core, [("nmos", 0.25, 20)] * 3 + [("nmos", 1, 20), ("nmos", 0.25, 20)], -31.0)
    da, nr, ss, ks, db = bank(core, units, C_TOP)
    for m, net in ((nr, "nr"), (ss, "pcg"), (ks, "kick")):
        ch.land(core, net, *m.end(m.high))
    bridge(nr, ss, C_GATE)
    bridge(ss, ks, C_GATE)
    x = (nr.left + ss.right) / 2
    contact(core, x, C_GATE)
    ch.land(core, "nr", x, C_GATE)
    strips += [da, nr, ss, ks, db]
    tie_strip(da, "right", C_TOP - 2.0)
    tie_strip(db, "left", C_TOP - 2.0)

    # start-up switch: kick on its gate, kt above, pr jogged up beside it
    units = group(core, [("nmos", 0.5, 8)], db.left - 1.0)
    kd, = bank(core, units, C_TOP)
    ch.land(core, "kt", *kd.end(kd.high))
    y = kd.low.center().y
    rect(core, METAL[1], kd.cx - 0.15, y - 0.15, kd.right + 0.6, y + 0.15)
    ch.land(core, "pr", kd.right + 0.45, y)
    ch.land(core, "kick", *kd.tab("left"))
    strips.append(kd)

    # nq mirror, D mo nq nq nq mb mb mb mb D
    units = group(core, [("nmos", 0.5, 2)] * 10, kd.left - 1.0)
    s = bank(core, units, C_TOP)
    nets = ("pr", "nq", "nq", "nq", "kt", "kt", "kt", "kt")
    for m, net in zip(s[1:-1], nets):
        ch.land(core, net, *m.end(m.high))
    for a, b in zip(s[1:-2], s[2:-1]):
        bridge(a, b, C_SHORT)
    x = (s[3].left + s[4].right) / 2
    contact(core, x, C_SHORT)
    ch.land(core, "nq", x, C_SHORT)
    tie_strip(s[0], "right")
    tie_strip(s[-1], "left")
    strips += s

    # sink references on the right: D lr D, qc, kr, jr, tr tr D
    units = group(core, [("nmos", 0.25, 20)] * 3 + [("nmos", 1, 16), ("nmos", 2, 2),
                         ("nmos", 2, 0.5)] + [("nmos", 3.75, 2)] * 3, 31.0, gap=-1.6)
    dc, lr, dd, qc, kr, jr, tr1, tr2, de = bank(core, units, C_TOP)
    for m, net in ((lr, "kr"), (qc, "cmc"), (kr, "nk"), (jr, "mid"), (tr1, "txr"), (tr2, "txr")):
        ch.land(core, net, *m.end(m.high))
    for m, net in ((lr, "kr"), (qc, "cmc"), (kr, "nk"), (jr, "mid")):
        x, y = m.tab("left", m.active.top - 0.34 - min(m.active.height() - 0.68, 2.0) / 2)
        ch.land(core, net, x, y)
    for m, net in ((kr, "kr"), (jr, "txr")):
        y = m.low.center().y
        rect(core, METAL[1], m.cx - 0.15, y - 0.15, m.right + 0.6, y + 0.15)
        ch.land(core, net, m.right + 0.45, y)
    bridge(tr1, tr2, C_SHORT)
    x = (tr1.right + tr2.left) / 2
    contact(core, x, C_SHORT)
    ch.land(core, "txr", x, C_SHORT)
    tie_strip(dc, "left", C_TOP - 2.0)
    tie_strip(dd, "right", C_TOP - 2.0)
    tie_strip(de, "right")
    strips += [dc, lr, dd, qc, tr1, tr2, de]

    # vss bar under every single whose foot is on vss
    for m in strips:
        if m not in (kd, kr, jr):
            m.end(m.low, reach=m.bottom - C_VSS[1] + 0.1)
    for sign in (-1, 1):
        x1, x2 = sorted((sign * (EDGE - 1.0), sign * 29.0))
        ptap(core, x1, C_VSS[0] - 0.8, x2, C_VSS[0] - 0.2)
        rect(core, METAL[1], x1, C_VSS[0] - 0.72, x2, C_VSS[1])
        x = sign * (EDGE - 1.5)
        array(core, 1, 3, x - 0.5, C_VSS[0] - 0.72, x + 0.5, C_VSS[1])

    # the last dummy stands beyond the bar's end, so the bar runs on to it
    rect(core, METAL[1], EDGE - 1.0, C_VSS[0] - 0.72, de.cx + 0.15, C_VSS[1])

    # substrate ties within 20 um of every NMOS: a row under channel BC and
    # a column between the pair and the singles
    ptap(core, -EDGE + 1.0, P_ROW[0], EDGE - 1.0, P_ROW[1])
    for x in (-EDGE + 1.5, EDGE - 1.5):
        array(core, 1, 3, x - 0.5, P_ROW[0] + 0.05, x + 0.5, P_ROW[1] - 0.05)


# ------------------------------------------------------------------------------
# Bank D: tail, follower and sinks of the OTA
# ------------------------------------------------------------------------------
# Each half holds half of the OTA tail and of the cascode bias follower,
# and its own output sink. The gates reach channel BC by long drops, which
# pass bank C clear of the sense pair's own drops.

D_TOP   = -60.5
D_VSS   = (-103.1, -102.3)      # vss bar and strap under the bank
INT_BAND = (-108.0, -108.6, -109.2)     # own, middle and other track
INT_LINK = -17.0                # OTA output down to the band, Metal4
VDD_LINK = -27.5                # vdd down to channel CD, Metal4


def sinks_half(half, bc, cd):
    units = [("nmos", 0.25, 20, -0.4), ("nmos", 4, 4, -3.0), ("nmos", 2, 2, -9.4),
             ("nmos", 1, 16, -12.6), ("nmos", 0.25, 40, -15.6), ("nmos", 0.25, 40, -17.4)]
    tail, follower, sink, trim, fixed, dummy = bank(half, units, D_TOP)

    def tab(m, side):
        return m.tab(side, m.top - 0.6)

    # tail half: co above, nr on the left, vss below
    cd.land(half, "co", *tail.end(tail.high), half=True)
    bc.land(half, "nr", *tab(tail, "left"), half=True)

    # follower half: pcg above, co on the right, vdd jogged up on the left
    bc.land(half, "pcg", *follower.end(follower.high), half=True)
    cd.land(half, "co", *tab(follower, "right"), half=True)
    y = follower.low.center().y
    rect(half, METAL[1], follower.left - 0.6, y - 0.15, follower.cx + 0.15, y + 0.15)
    cd.land(half, "vdd", follower.left - 0.45, y, half=True)

    # output sink: intp above, nk on the left, kb jogged up on the right
    bc.land(half, "intp", *sink.end(sink.high), half=True)
    bc.land(half, "nk", *tab(sink, "left"), half=True)
    y = sink.low.center().y
    rect(half, METAL[1], sink.cx - 0.15, y - 0.15, sink.right + 0.6, y + 0.15)
    cd.land(half, "kb", sink.right + 0.45, y, half=True)

    # trimmed and fixed parts of the sink current
    cd.land(half, "kb", *trim.end(trim.high), half=True)
    bc.land(half, "cmc", *tab(trim, "left"), half=True)
    cd.land(half, "kb", *fixed.end(fixed.high), half=True)
    bc.land(half, "kr", *tab(fixed, "left"), half=True)
    tie_strip(dummy, "left")

    # vss bar, its tie and strap, and a tie column beside the bank
    for m in (tail, trim, fixed, dummy):
        m.end(m.low, reach=m.bottom - D_VSS[1] + 0.1)
    ptap(half, -EDGE + 1.0, D_VSS[0] - 0.8, -0.5, D_VSS[0] - 0.2)
    rect(half, METAL[1], -EDGE + 1.0, D_VSS[0] - 0.72, 0, D_VSS[1])
    rect(half, METAL[2], -EDGE, D_VSS[0], 0, D_VSS[1])
    for x in (-54.5, -44.0, -24.0, -12.0, -6.0):
        array(half, 1, 2, x, D_VSS[0], x + 1.0, D_VSS[1])
    ptap(half, -19.3, D_VSS[0] + 0.2, -18.7, D_TOP)

    # vdd for the follower from the bar of bank B
    via(half, VDD_LINK, B_TIE[1] - 0.4, 2, 4)
    wire(half, 4, [(VDD_LINK, B_TIE[1] - 0.4), (VDD_LINK, cd.y["vdd"])])
    via(half, VDD_LINK, cd.y["vdd"], 2, 4)
    cd.reach(half, "vdd", VDD_LINK)

    # OTA output down to the integrator band
    via(half, INT_LINK, bc.y["intp"], 2, 4)
    wire(half, 4, [(INT_LINK, bc.y["intp"]), (INT_LINK, INT_BAND[0])])
    via(half, INT_LINK, INT_BAND[0], 2, 4)


# ------------------------------------------------------------------------------
# vss spine
# ------------------------------------------------------------------------------
# A Metal3 column down each edge joins the vss straps and bars of the loop
# region to the front's bottom strap; the integrator's shields land on it.

SPINE   = (-EDGE, -54.3)
SHIELDS = (INT_X - 0.8, INT_X + 0.8)


def spine_half(half, bottom):
    rect(half, METAL[3], SPINE[0], bottom, SPINE[1], VSS_LOW[1])
    for y1, y2 in (TAIL_VSS, D_VSS):
        array(half, 2, 3, SPINE[0], y1, SPINE[1], y2)

    # shields beside the integrator column, from the front's strap down
    # to the band, the outer one over the spine
    outer, inner = SHIELDS
    for x in SHIELDS:
        wire(half, 4, [(x, INT_BAND[0] + 0.6), (x, INJ_Y - 0.6)])
    for y in (VSS_LOW[0] + 1.0, -30.0, -60.0, -90.0):
        via(half, outer, y, 3, 4)
    via(half, inner, VSS_LOW[0] + 1.0, 3, 4)
    for y1, y2 in (TAIL_VSS, D_VSS):
        via(half, inner, (y1 + y2) / 2, 2, 4)


# ------------------------------------------------------------------------------
# Integrating capacitors
# ------------------------------------------------------------------------------
# xcia in the half cell, so that the mirror image is xcib: each top plate
# on its own half's track, each bottom plate on the other track, and the
# two tracks cross once on the axis. The band runs from the injector's
# column at the edge to the axis.

CAP_Y   = -111.8            # top edge of the integrating capacitors
CAP_X   = (-55.4, -4.4)     # their left and right edge in the half
CAP_TAB = -28.0             # top plate tap
CAP_FOOT = -4.7             # bottom plate tap


def integrators_half(half):
    own, mid, other = INT_BAND
    place(half, pcell("cmim", w="51u", l="51u"), CAP_X[0], CAP_Y - 51)

    # top plate up through a Metal5 island to the own track
    y = CAP_Y + 1.5
    rect(half, METAL[6], CAP_TAB - 0.82, CAP_Y - 1.0, CAP_TAB + 0.82, y)
    via(half, CAP_TAB, y, 3, 6)
    wire(half, 3, [(CAP_TAB, y), (CAP_TAB, own)])
    via(half, CAP_TAB, own, 2, 3)

    # bottom plate up to the other track
    y = CAP_Y + 0.3
    via(half, CAP_FOOT, y, 4, 5)
    wire(half, 4, [(CAP_FOOT, y), (CAP_FOOT, other)])
    via(half, CAP_FOOT, other, 2, 4)

    wire(half, 2, [(INT_X, own), (-CROSS, own)])
    wire(half, 2, [(CAP_FOOT, other), (-CROSS, other)])

    # injector's column down the edge, between vss shields
    via(half, INT_X, own, 2, 4)
    wire(half, 4, [(INT_X, own), (INT_X, INJ_Y - 0.2)])


# ------------------------------------------------------------------------------
# Tail gate filter and the tail's common-mode sense pair
# ------------------------------------------------------------------------------

FILTER_X = -47.0        # first segment of the tail gate filter
CT_PAIR = (44.6, 50.6)  # left edges of the sense pair in its own well


def filter_top(core, tail):
    """96 um from ibn to tg in six segments, both ends at the top."""
    head, foot = meander(core, 6, 16.0, FILTER_X, B_TOP - 17.14, -0.8)
    for end, top in ((head, IBN_Y), (foot, tail["tg_y"])):
        x, y = end.x, end.y
        via(core, x, y, 1, 3)
        wire(core, 3, [(x, y), (x, top)])
        via(core, x, top, 2, 3)
    wire(core, 2, [(head.x, IBN_Y), (tail["ibn"], IBN_Y)])


def ct_pair_top(core, bc):
    """xcx and xcr in a well on ct, right of the pq mirror."""
    units = [("pmos", 4, 4, CT_PAIR[0] + 4.0), ("pmos", 4, 4, CT_PAIR[1] + 4.0)]
    sense, feed = bank(core, units, B_TOP, down=True)
    for m in (sense, feed):
        m.end(m.high, reach=0.7)

    # gates: tx from the tail rail, tg from its rail
    x, y = sense.tab("left")
    via(core, x, y, 1, 3)
    wire(core, 3, [(x, y), (x, TAIL_RAIL)])
    x, y = feed.tab("left")
    via(core, x, y, 1, 3)
    wire(core, 3, [(x, y), (x, TAIL_RAIL + 2.83)])
    via(core, x, TAIL_RAIL + 2.83, 2, 3)

    # drains: vss jogged up to the tail's strap, cmc down to channel BC
    y = sense.low.center().y
    rect(core, METAL[1], sense.cx - 0.15, y - 0.15, sense.right + 0.6, y + 0.15)
    x = sense.right + 0.45
    via(core, x, y, 1, 3)
    wire(core, 3, [(x, y), (x, sum(TAIL_VSS) / 2)])
    via(core, x, sum(TAIL_VSS) / 2, 2, 3)
    bc.land(core, "cmc", *feed.end(feed.low))

    # well on ct, its tie, and ct down to channel BC
    left, right = sense.left, feed.right
    rect(core, NWELL, left - 0.31, sense.bottom - 0.31, right + 0.31, B_TIE[1] + 0.3)
    rect(core, PSD, left - 0.3, sense.bottom - 0.18, right + 0.3, B_TOP + 0.18)
    ntap(core, left + 0.8, B_TIE[0], right - 0.8, B_TIE[1])
    rect(core, METAL[1], left, B_TIE[0] + 0.08, right, B_TIE[1] - 0.08)
    bc.land(core, "ct", (sense.right + feed.left) / 2, sum(B_TIE) / 2)


# ------------------------------------------------------------------------------
# Capacitors over the devices, and the axis bundle
# ------------------------------------------------------------------------------
# Over banks A and B: the common-mode capacitors, each with its bottom plate
# on mid, either side of xcm, whose bottom plate is on vss. Over banks C
# and D: the split-ratio loop's integrating capacitor, centred, its bottom
# plate on gt. Under the integrating capacitors: xctg and xcg on one vss
# plate. The bias and common-mode ports run down the axis between vss
# shields to the bottom edge.

OVER_Y  = -3.5              # top edge of the capacitors over banks A and B
MID_CAP = (-55.0, -29.0)    # xcpa, left and right edge
MID_X   = -33.0             # its bottom plate up to the mid track, Metal4
XCM_TAB = 5.6               # xcm's top plate down to the mid track
TG_TAB  = -28.5             # xctg's top plate onto the tg rail
GT_TAB  = 22.0              # xcg's top plate onto xci's bottom plate
XCI_Y   = -43.5             # top edge of xci
LOW_Y   = -167.2            # top edge of the common-mode capacitors
BUNDLE  = {"ioc": -1.8, "ipa": -0.6, "rb": 0.0, "cs": 0.6, "vint": 1.2, "gt": 1.8, "vdd": 3.0}
BUNDLE_VSS = (-3.6, -2.4, -1.2, 2.4, 3.6)     # shields either side of ioc and vdd
CS_Y    = -104.7            # the two cs columns joined under bank D


def tab_down(cell, x, y_cap, low):
    """Top plate led out below the capacitor's lower edge at x, down to a
    Metal5 island and on to Metal<low>; returns the island's centre."""
    y = y_cap - 1.5
    rect(cell, METAL[6], x - 0.82, y, x + 0.82, y_cap + 1.0)
    via(cell, x, y, low, 6)
    return y


def tab_up(cell, x, y_cap, low):
    """Top plate led out above the capacitor's upper edge."""
    y = y_cap + 1.5
    rect(cell, METAL[6], x - 0.82, y_cap - 1.0, x + 0.82, y)
    via(cell, x, y, low, 6)
    return y


def overlays_half(half, bc):
    """xcpa under the integrating capacitors, away from the devices."""
    place(half, pcell("cmim", w="26u", l="26u"), MID_CAP[0], LOW_Y - 26.0)

    # top plate along the row to the injector's column at the edge
    y = tab_up(half, MID_CAP[0] + 1.4, LOW_Y, 4)
    wire(half, 4, [(MID_CAP[0] + 1.4, y), (INT_X, y), (INT_X, INT_BAND[0])])

    # bottom plate up to the mid track
    via(half, MID_X, LOW_Y + 0.3, 4, 5)
    wire(half, 4, [(MID_X, LOW_Y + 0.3), (MID_X, bc.y["mid"])])
    via(half, MID_X, bc.y["mid"], 2, 4)
    bc.reach(half, "mid", MID_X)


def overlays_top(core, bc, tail):
    # xctg, xcm and xcg on one vss plate over banks A and B
    for x in (-55.0, -18.0, 19.0):
        place(core, pcell("cmim", w="36u", l="36u"), x, OVER_Y - 36.0)
    rect(core, METAL[5], -55.6, OVER_Y - 36.6, 55.6, OVER_Y + 0.6)

    # tg up and down onto its rail, mid down to its track, gt down to xci
    y = tab_up(core, TG_TAB, OVER_Y, 4)
    wire(core, 4, [(TG_TAB, y), (TG_TAB, tail["tg_y"])])
    via(core, TG_TAB, tail["tg_y"], 2, 4)
    y = tab_down(core, XCM_TAB, OVER_Y - 36.0, 4)
    wire(core, 4, [(XCM_TAB, y), (XCM_TAB, bc.y["mid"])])
    via(core, XCM_TAB, bc.y["mid"], 2, 4)
    y = tab_down(core, GT_TAB, OVER_Y - 36.0, 4)
    wire(core, 4, [(GT_TAB, y), (GT_TAB, XCI_Y + 0.3)])
    via(core, GT_TAB, XCI_Y + 0.3, 4, 5)

    # xci over banks C and D
    place(core, pcell("cmim", w="63u", l="63u"), -31.5, XCI_Y - 63.0)


def bundle_top(core, tail, region):
    """Ports and the loop's long nets down the axis, between vss shields."""
    top = {"cs": CS_Y, "ioc": IBN_Y, "ipa": -0.6, "rb": RB_Y,
           "vint": tab_up(core, BUNDLE["vint"], XCI_Y, 4), "gt": XCI_Y - 63.3,
           "vdd": sum(B_TIE) / 2}
    ends = {"vdd": sum(P1_TIE) / 2}
    ends.update(region["ends"])
    for net, x in BUNDLE.items():
        wire(core, 4, [(x, top[net]), (x, ends.get(net, BOTTOM))])
    via(core, BUNDLE["cs"], CS_Y, 2, 4)
    via(core, BUNDLE["gt"], top["gt"], 4, 5)
    via(core, 0, RB_Y, 2, 4)
    wire(core, 4, [(-0.6, -0.6), (0.6, -0.6)])

    # vdd again at the mirror place
    # The column beside xcib's bottom plate alone gave intp 0.2 fF more to
    # vdd than intn. With its mirror image the two are equal.
    wire(core, 4, [(-BUNDLE["vdd"], top["vdd"]), (-BUNDLE["vdd"], ends["vdd"])])
    for x in (-BUNDLE["vdd"], BUNDLE["vdd"]):
        for y in (top["vdd"], ends["vdd"]):
            via(core, x, y, 2, 4)

    # cm and icm from the split-ratio loop down to their ports
    for net, x in (("cm", 0.6), ("icm", 1.2)):
        wire(core, 4, [(x, region["starts"][net]), (x, BOTTOM)])

    # Metal3 over the integrator band where the bundle crosses it, clear of
    # the crossover's own steps
    for sign in (-1, 1):
        x1, x2 = sorted((sign * 1.05, sign * 3.75))
        rect(core, METAL[3], x1, INT_BAND[2] - 0.25, x2, INT_BAND[0] + 0.25)

    # shields, on the straps they cross and under the vss plates
    for x in BUNDLE_VSS:
        wire(core, 4, [(x, sum(TAIL_VSS) / 2), (x, BOTTOM)])
        for y in (sum(TAIL_VSS) / 2, sum(D_VSS) / 2):
            via(core, x, y, 2, 4)
        via(core, x, INT_BAND[1], 3, 4)
        for y in (OVER_Y - 10.0, OVER_Y - 26.0):
            via(core, x, y, 4, 5)

    # ports on the bottom edge
    for net, x in (("ioc", IOC_X), ("ipa", -0.6), ("rb", 0.0), ("cm", 0.6), ("icm", 1.2)):
        pin(core, 4, net, x - 0.15, BOTTOM, x + 0.15, BOTTOM + 0.6)


# ------------------------------------------------------------------------------
# Split-ratio loop
# ------------------------------------------------------------------------------
# Its own region under the capacitors, next to its ports: the resistors on
# the left, the devices on the right in rows over channels E, F and G. gt,
# vint and cs come down the axis bundle; cm and icm go on to the bottom
# edge.

REGION  = LOW_Y - 29.5          # top of the region
CH_E    = ["cs", "vint", "gt", "icm", "ri"]
CH_F    = ["cm", "ro", "ri", "pd", "gt", "ct"]
CH_G    = ["da", "vint", "cr", "cs"]
N1_Y    = REGION - 8.1          # active bottom of the NMOS row
P1_TOP  = REGION - 14.5         # top of the PMOS strips on vdd
P1_TIE  = (P1_TOP - 5.9, P1_TOP - 5.1)
P2_TOP  = P1_TOP - 9.6          # top of the strips in the well on ct
P2_TIE  = (P2_TOP - 5.9, P2_TOP - 5.1)
LEFT_VSS = (REGION - 0.6, REGION)
LOAD_VSS = (P2_TOP - 22.5, P2_TOP - 21.7)   # under the integrator's mirror load
BOTTOM  = LOAD_VSS[0] - 2.0
LINKS   = {"cs": 50.5, "ri": 51.3, "gt": 52.1, "vint": 52.9, "ct": 28.0}


def split_loop_top(core, drops):
    e = Channel(REGION - 0.6, CH_E, drops)
    f = Channel(N1_Y - 2.4, CH_F, drops)
    g = Channel(P1_TIE[0] - 0.9, CH_G, drops)

    # NMOS row: trim, icm diode and its copy, replica, gt diode, pd feed
    units = [("nmos", 48, 0.2, 12), ("nmos", 4, 1, 1), ("nmos", 12, 1, 3), ("nmos", 12, 1, 3),
             ("nmos", 4, 1, 1), ("nmos", 3, 0.2, 1), ("nmos", 1.6, 0.2, 1), ("nmos", 0.4, 1, 1)]
    x = 4.0
    row = []
    for kind, w, l, ng in units:
        width, _ = active_size(kind, w, l, ng)
        row.append(Mos(core, kind, w, l, ng, x, N1_Y))
        x += width + GAP
    trim, d1, diode, copy, d2, replica, gt_diode, feed = row
    for m in (d1, d2):
        tie(m, "bottom")
    for m, net in ((trim, "vint"), (diode, "icm"), (copy, "icm"), (replica, "ri"),
                   (gt_diode, "gt"), (feed, "icm")):
        bar = m.gate("top", x2=m.right if m in (diode, gt_diode) else None)
        e.land(core, net, bar.left + 0.15, bar.center().y)
        if m in (diode, gt_diode):
            for d in m.drains:
                rect(core, METAL[1], d.left, m.top, d.right, bar.bottom)
    for m, net in ((trim, "cm"), (copy, "ri"), (replica, "ro"), (feed, "pd")):
        y = m.bottom + min(0.35, (m.top - m.bottom) / 2)
        rail = m.drain(y)
        f.land(core, net, rail.right - 0.15, y, low=2)
    for m in row:
        if m not in (d1, d2):
            m.source("bottom", height=0.6, x1=m.left, x2=m.right)
    ptap(core, 3.5, N1_Y - 1.6, 53.5, N1_Y - 1.0)
    rect(core, METAL[1], 3.5, N1_Y - 1.6, EDGE, N1_Y - 0.2)
    array(core, 1, 3, -SPINE[1], N1_Y - 1.6, EDGE, N1_Y - 0.2)

    # PMOS on vdd: replica, ct feed, the pd mirror with its dummies
    rp = Mos(core, "pmos", 6, 0.2, 2, 4.0, P1_TOP - 3.0)
    bar = rp.gate("top")
    f.land(core, "ri", bar.left + 0.15, bar.center().y)
    rail = rp.drain(P1_TOP - 1.5, x2=rp.right + 0.8)
    f.land(core, "ro", rail.right - 0.15, P1_TOP - 1.5, low=2)
    src = rp.source("bottom", height=0.3)
    rect(core, METAL[1], src.left, P1_TIE[1] - 0.1, src.left + 0.3, src.top)
    units = [("pmos", 0.5, 4, 7.0)] + [u + (r,) for u, r in zip([("pmos", 4, 4)] * 9,
                                                                strip_pitch([("pmos", 4, 4)] * 9, 50.4))][::-1]
    s = bank(core, units, P1_TOP)
    ct_feed, mirror = s[0], s[1:]
    mirror = sorted(mirror, key=lambda m: m.left)
    for m in s:
        m.end(m.low, reach=m.bottom - P1_TIE[1] + 0.1)
    f.land(core, "ct", *ct_feed.end(ct_feed.high))
    f.land(core, "pd", *ct_feed.tab("right", ct_feed.top - 0.6))
    f.land(core, "pd", *mirror[1].end(mirror[1].high))
    for m in mirror[2:-1]:
        f.land(core, "gt", *m.end(m.high))
    for a, b in zip(mirror[1:-2], mirror[2:-1]):
        bridge(a, b, P1_TOP - 2.34)
    x = (mirror[1].right + mirror[2].left) / 2
    contact(core, x, P1_TOP - 2.34)
    f.land(core, "pd", x, P1_TOP - 2.34)
    for m, side in ((mirror[0], "left"), (mirror[-1], "right")):
        tie_strip(m, side)
    right = mirror[-1].right
    rect(core, NWELL, 3.5, P1_TIE[0] - 0.24, right + 0.31, P1_TOP + 0.31)
    rect(core, PSD, 3.7, P1_TOP - 4.86, right + 0.3, P1_TOP + 0.18)
    ntap(core, 4.0, P1_TIE[0], right, P1_TIE[1])
    rect(core, METAL[1], 3.7, P1_TIE[0] + 0.08, right, P1_TIE[1] - 0.08)
    rect(core, METAL[2], -EDGE, P1_TIE[0], EDGE, P1_TIE[1])
    for x in range(5, int(right) - 1, 4):
        array(core, 1, 2, x, P1_TIE[0] + 0.08, x + 2.0, P1_TIE[1] - 0.08)

    # integrator pair in its well on ct
    units = [u + (r,) for u, r in zip([("pmos", 4, 4)] * 4, strip_pitch([("pmos", 4, 4)] * 4, 26.4))][::-1]
    d3, ref, sense, d4 = bank(core, units, P2_TOP)
    g.land(core, "da", *ref.end(ref.high))
    g.land(core, "vint", *sense.end(sense.high))
    g.land(core, "cr", *ref.tab("left", ref.top - 0.6))
    g.land(core, "cs", *sense.tab("right", sense.top - 0.6))
    tie_strip(d3, "left")
    tie_strip(d4, "right")
    for m in (d3, ref, sense, d4):
        m.end(m.low, reach=m.bottom - P2_TIE[1] + 0.1)
    rect(core, NWELL, d3.left - 0.31, P2_TIE[0] - 0.24, d4.right + 0.31, P2_TOP + 0.31)
    rect(core, PSD, d3.left - 0.3, P2_TOP - 4.86, d4.right + 0.3, P2_TOP + 0.18)
    ntap(core, d3.left, P2_TIE[0], LINKS["ct"] + 0.6, P2_TIE[1])
    rect(core, METAL[1], d3.left, P2_TIE[0] + 0.08, LINKS["ct"] + 0.6, P2_TIE[1] - 0.08)
    rect(core, NWELL, d3.left - 0.31, P2_TIE[0] - 0.24, LINKS["ct"] + 0.84, P2_TOP + 0.31)

    # mirror load of the integrator, upright under channel G left of the axis
    units = [("nmos", 0.5, 20, -5.0)] + [("nmos", 0.5, 20, None)] * 3
    d5, nb, na, d6 = bank(core, units, P2_TOP, pitch_gap=1.0)
    g.land(core, "vint", *nb.end(nb.high))
    g.land(core, "da", *na.end(na.high))
    bridge(na, nb, na.top - 0.6)
    g.land(core, "da", *na.tab("left", na.top - 0.6))
    for m, side in ((d5, "right"), (d6, "left")):
        tie_strip(m, side, m.top - 1.6)
    for m in (d5, nb, na, d6):
        m.end(m.low, reach=m.bottom - LOAD_VSS[1] + 0.1)
    ptap(core, -EDGE + 1.0, LOAD_VSS[0] - 0.8, -3.5, LOAD_VSS[0] - 0.2)
    rect(core, METAL[1], -EDGE + 1.0, LOAD_VSS[0] - 0.72, -3.5, LOAD_VSS[1])
    array(core, 1, 3, -EDGE, LOAD_VSS[0] - 0.72, SPINE[1], LOAD_VSS[1])
    ptap(core, d6.left - 1.8, LOAD_VSS[0] + 0.2, d6.left - 1.2, na.top)

    # resistors, both ends up: dividers, replica feedback and bleed, fixed bleed
    segs = ((10, 19.2, "ro", "cr"), (10, 19.2, "ro", "cr"), (4, 19.5, "cs", "vss"),
            (4, 19.5, "cr", "vss"), (4, 20.0, "ri", "vss"), (2, 13.0, "ro", "ri"), (2, 6.75, "cm", "vss"))
    x = -12.0
    for n, length, a, b in segs[::-1]:
        head = REGION - 1.1
        ends = meander(core, n, length, x - 0.5, head - 0.28 - length, -0.8)
        for end, net in zip(ends, (a, b)):
            if net == "vss":
                via(core, end.x, end.y, 1, 2)
                wire(core, 2, [(end.x, end.y), (end.x, LEFT_VSS[0])])
            else:
                (f if net in CH_F else g).land(core, net, end.x, end.y)
        x -= 0.8 * n + 1.0
    rect(core, METAL[2], -EDGE, LEFT_VSS[0], -3.5, LEFT_VSS[1])
    array(core, 2, 3, -EDGE, LEFT_VSS[0], SPINE[1], LEFT_VSS[1])

    # links between the channels, and the tracks
    for net, top, low in (("cs", e, g), ("ri", e, f), ("gt", e, f), ("vint", e, g)):
        x = LINKS[net]
        for ch in (top, low):
            via(core, x, ch.y[net], 2, 4)
            ch.reach(core, net, x)
        wire(core, 4, [(x, top.y[net]), (x, low.y[net])])
    x = LINKS["ct"]
    via(core, x, sum(P2_TIE) / 2, 1, 4)
    wire(core, 4, [(x, sum(P2_TIE) / 2), (x, f.y["ct"])])
    via(core, x, f.y["ct"], 2, 4)
    f.reach(core, "ct", x)
    for ch, nets in ((e, ("cs", "vint", "gt", "icm")), (f, ("cm",))):
        for net in nets:
            ch.reach(core, net, {"vint": 1.2, "gt": 1.8, "icm": 1.2, "cm": 0.6, "cs": 0.6}[net])
    for ch in (e, f, g):
        ch.draw(core)
    via(core, 1.2, e.y["vint"], 2, 4)
    via(core, 1.8, e.y["gt"], 2, 4)
    via(core, 1.2, e.y["icm"], 2, 4)
    via(core, 0.6, f.y["cm"], 2, 4)
    via(core, 0.6, e.y["cs"], 2, 4)
    return dict(ends={"vint": e.y["vint"], "gt": e.y["gt"], "cs": e.y["cs"]},
                starts={"cm": f.y["cm"], "icm": e.y["icm"]}, vss_y=sum(LEFT_VSS) / 2)


def supplies_top(core):
    """Supply pins of the loop region on both edges."""
    # The loops' worst drop at fast_hot is 0.6 mV on vdd and 2.0 mV on vss,
    # both in the split-ratio loop (RC extraction).
    for sign in (-1, 1):
        edge = sign * EDGE
        x1, x2 = sorted((edge, edge - sign * 0.6))
        pin(core, 2, "vdd", x1, P1_TIE[0], x2, P1_TIE[1])
        pin(core, 3, "vss", x1, LOAD_VSS[0], x2, LOAD_VSS[1])


def draw_loop_half(half, t, ch):
    inj = draw_injector(half, t)
    pocket = draw_pockets(half, t)
    tail_half(half)
    bank_b = mirrors_half(half, ch["bc"])
    bank_c = sense_half(half, ch["bc"], ch["cd"])
    sinks_half(half, ch["bc"], ch["cd"])
    integrators_half(half)
    overlays_half(half, ch["bc"])
    spine_half(half, BOTTOM)
    return dict(inj, **pocket)


def draw_loops(core, t):
    drops = []
    ch = dict(bc=Channel(-34.6, CH_BC, drops), cd=Channel(-57.7, CH_CD, drops))
    half = layout.create_cell("loop_half")
    info = draw_loop_half(half, t, ch)
    place(core, half, 0, 0)
    place(core, half, 0, 0, mirror=True)
    tail = tail_top(core, ch["bc"])
    mirrors_top(core, ch["bc"])
    singles_top(core, ch["bc"], ch["cd"])
    ct_pair_top(core, ch["bc"])
    ch["bc"].draw(half, axis=("nk", "ct", "pq", "mid", "kick", "nq", "pr", "nr", "pcg",
                              "kt", "kr", "cmc", "txr"))
    # shield tracks, on the bundle's shields
    # vss_c runs between ct and pq. Side by side they had 5.7 fF, which at a
    # mean photocurrent carried the tail's supply tone into the OTA reference.
    for net, end in (("vss_a", -48.0), ("vss_b", -48.0), ("vss_c", -50.0)):
        for x in (-BUNDLE_VSS[0], BUNDLE_VSS[0]):
            via(core, x, ch["bc"].y[net], 2, 4)
        ch["bc"].reach(core, net, end)
    ch["bc"].draw(core, half=half, even=("mid", "pcg", "vss_a", "vss_b", "vss_c"))
    ch["cd"].draw(half, axis=("co", "vdd"))
    ch["cd"].draw(core, half=half)
    crossover(core, INT_BAND)
    filter_top(core, tail)
    overlays_top(core, ch["bc"], tail)
    region = split_loop_top(core, drops)
    bundle_top(core, tail, region)
    supplies_top(core)


def draw_core():
    core = layout.create_cell("core")
    t = draw_front(core)
    front_pins(core, t)
    draw_loops(core, t)
    return core


def plot(path, size=720):
    """PNG of the written GDS with the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(OUT, True)
    view.load_layer_props(os.path.join(kit, "tech", "sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, size, size)


if __name__ == "__main__":
    draw_core()
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    layout.write(OUT)
    if len(sys.argv) > 2 and sys.argv[1] == "--png":
        plot(sys.argv[2])
