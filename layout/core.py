#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# core.py  Layout of the YERDO core from the kit PCells
# ------------------------------------------------------------------------------
# Run from the project root: $PYTHON_EXE layout/core.py

import math
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", kit)
sys.path[:0] = [os.path.join(kit, "python"),
                os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

OUT = "build/layout/core.gds"

# Metal4 supply columns, each side of the PA ring
VSS_X = 23.2
VDD_X = 24.4

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

ACTIV   = (1, 0)
POLY    = (5, 0)
CONT    = (6, 0)
NWELL   = (31, 0)
PSD     = (14, 0)
METAL   = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA     = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
CUT     = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42}
CUTGAP  = {1: 0.22, 2: 0.22, 3: 0.22, 4: 0.22, 5: 0.42}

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


def via(cell, x, y, low, high, nx=1, ny=1, flat=False):
    """Stacked vias from Metal<low> to Metal<high> centred on (x, y).

    flat keeps the lowest pad to 0.01 um over the cut in y, for the
    0.26 um contact stripes of the narrowest devices.
    """
    for level in range(low, high):
        size, gap = CUT[level], CUTGAP[level]
        pitch = size + gap
        width, height = nx * pitch - gap, ny * pitch - gap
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


def join(cell, level, a, b):
    """Metal box covering two boxes, for straps between resistor heads."""
    rect(cell, METAL[level], min(a.left, b.left), min(a.bottom, b.bottom),
         max(a.right, b.right), max(a.top, b.top))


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


def abba_mos(cell, kind, w, l, ng, y, gap=0.6, swap_right=False):
    """Four halves A B B A centred on the axis; swap_right mirrors the stripes of B A."""
    width = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng).bbox().width() * layout.dbu
    if kind == "pmos":
        width -= 0.62    # the PCell's nwell overhang
    left = -(4 * width + 3 * gap) / 2
    return [Mos(cell, kind, w, l, ng, left + i * (width + gap), y, swap=swap_right and i > 1)
            for i in range(4)]


def ptap_ring(cell, x1, y1, x2, y2, width=0.6):
    """Substrate tie ring from four ptap1 PCells, outer edge on the box."""
    w = f"{width}u"
    place(cell, pcell("ptap1", w=f"{x2 - x1:.3f}u", l=w), x1, y1)
    place(cell, pcell("ptap1", w=f"{x2 - x1:.3f}u", l=w), x1, y2 - width)
    place(cell, pcell("ptap1", w=w, l=f"{y2 - y1 - 2 * width:.3f}u"), x1, y1 + width)
    place(cell, pcell("ptap1", w=w, l=f"{y2 - y1 - 2 * width:.3f}u"), x2 - width, y1 + width)
    # The PCell metal stops short of the active ends, so the ring is closed in Metal1.
    for yy in (y1, y2 - width):
        rect(cell, METAL[1], x1 + 0.08, yy + 0.08, x2 - 0.08, yy + width - 0.08)
    for xx in (x1, x2 - width):
        rect(cell, METAL[1], xx + 0.08, y1 + 0.08, xx + width - 0.08, y2 - 0.08)


# ------------------------------------------------------------------------------
# TIA
# ------------------------------------------------------------------------------
# Drawn for the P side with its input edge at x = 0; the N side is the same
# cell mirrored about the core's axis. Returns the cell and its terminals.

TIA_W = 13.4
TIA_H = 14.0


def draw_tia():
    cell = layout.create_cell("tia")
    ptap_ring(cell, 0, 0, TIA_W, TIA_H)

    # bleed and feedback resistors
    # The 20 um bleed resistor is drawn as two 10 um halves in series, so the
    # cell stays close to the inverter's height; LVS merges them.
    rb1 = Res(cell, 0.5, 10, 1.2, 2.0)
    rb2 = Res(cell, 0.5, 10, 2.6, 2.0)
    rf  = Res(cell, 0.5, 6.5, 4.0, 2.5)

    # inverter
    mn = Mos(cell, "nmos", 12, 0.2, 4, 6.4, 2.0)
    mp = Mos(cell, "pmos", 24, 0.2, 8, 6.4, 6.2)

    # supplies, nwell tie above the PMOS
    vss_bar = mn.source("bottom")
    rect(cell, METAL[1], vss_bar.left, 0.3, vss_bar.left + 0.6, vss_bar.top)
    vdd_bar = mp.source("top", height=0.4)
    tie_y = mp.top + 0.9
    place(cell, pcell("ntap1", w="4u", l="1u"), mp.left + 0.5, tie_y)
    rect(cell, NWELL, mp.left - 0.31, mp.bottom - 0.31, mp.right + 0.31, tie_y + 1.24)
    rect(cell, METAL[1], mp.left + 0.6, vdd_bar.top - 0.1, mp.left + 4.4, tie_y + 0.5)

    # gates joined between the devices
    gn = mn.gate("top")
    gp = mp.gate("bottom")
    rect(cell, METAL[1], gn.left, gn.bottom, gn.right, gp.top)
    gate_y = (gn.bottom + gp.top) / 2

    # output column on Metal3
    out_x = TIA_W - 1.3
    dn = mn.drain(x2=out_x + 0.2)
    dp = mp.drain(x2=out_x + 0.2)
    via(cell, out_x, dn.center().y, 2, 3)
    via(cell, out_x, dp.center().y, 2, 3)

    # bleed to vss
    rect(cell, METAL[1], rb1.low.left, 0.3, rb1.low.right, rb1.low.top)
    join(cell, 1, rb1.high, rb2.high)

    # input at gate level
    in_y = gate_y
    via(cell, rb2.cx, rb2.low.center().y, 1, 3)
    wire(cell, 3, [(rb2.cx, rb2.low.center().y), (rb2.cx, in_y)])
    via(cell, rb2.cx, in_y, 2, 3)
    via(cell, gn.left + 0.3, in_y, 1, 2)
    wire(cell, 2, [(0.0, in_y), (gn.left + 0.3, in_y)])

    # feedback, far end to fb
    high_y = rf.high.center().y
    via(cell, rf.cx, high_y, 1, 2)
    wire(cell, 2, [(rf.cx, high_y), (out_x, high_y)])
    via(cell, out_x, high_y, 2, 3)
    wire(cell, 3, [(out_x, dn.center().y), (out_x, high_y)])
    fb_y = in_y - 0.6
    via(cell, rf.cx, rf.low.center().y, 1, 3)
    wire(cell, 3, [(rf.cx, rf.low.center().y), (rf.cx, fb_y)])
    via(cell, rf.cx, fb_y, 2, 3)
    wire(cell, 2, [(0.0, fb_y), (rf.cx, fb_y)])

    return cell, dict(in_y=in_y, fb_y=fb_y, out_x=out_x, out_y=dp.center().y, vdd_y=tie_y + 0.5)


# ------------------------------------------------------------------------------
# Post-amplifier
# ------------------------------------------------------------------------------
# Centred on the axis. Pairs are ABBA rows of ng=2 halves, loads are eight
# parallel halves in the order 1a 1b 2a 2b 2b 2a 1b 1a.

PA_HALF = 22.4     # ring half width
PA_TOP  = 35.4     # ring top above the band's base
PITCH   = 1.0      # between the differential tracks, to keep their coupling low


def join_tail(cell, pair, rails, x):
    """Source bar of an ABBA pair, dropped to its tail drain rails at -x and x."""
    bar = pair[0].source("bottom", x1=-x - 0.3, x2=x + 0.3)
    for sign, rail in ((-1, rails[0]), (1, rails[1])):
        via(cell, sign * x, rail.center().y, 2, 3)
        via(cell, sign * x, bar.center().y, 1, 3)
        wire(cell, 3, [(sign * x, rail.center().y), (sign * x, bar.center().y)])
    for m in pair[1:]:
        m.source("bottom")


def draw_postamp(cell, y0):
    """Post-amplifier between y0 and y0 + PA_TOP; returns its port positions."""
    ptap_ring(cell, -PA_HALF, y0, PA_HALF, y0 + PA_TOP)

    # tails and reference
    # The second tail row is upside down, so both rows share one ibn bar.
    t1l = Mos(cell, "nmos", 24, 1, 12, -3.91 - 16.86, y0 + 1.6)
    mb  = Mos(cell, "nmos", 8, 1, 4, -2.91, y0 + 1.6)
    t1r = Mos(cell, "nmos", 24, 1, 12, 3.91, y0 + 1.6)
    row2 = t1l.top + 1.2
    t2l = Mos(cell, "nmos", 24, 1, 12, t1l.left, row2)
    t2r = Mos(cell, "nmos", 24, 1, 12, t1r.left, row2)
    for m in (t1l, mb, t1r):
        bar = m.source("bottom")
        rect(cell, METAL[1], bar.left, y0 + 0.3, bar.right, bar.top)
        m.gate("top")
    for m in (t2l, t2r):
        m.gate("bottom")
        m.source("top", x1=-PA_HALF + 0.3, x2=PA_HALF - 0.3)
    rect(cell, METAL[1], t1l.left + 0.3, t1l.top + 0.18, t1r.right - 0.3, row2 - 0.18)
    ibn_y = (t1l.top + row2) / 2

    # reference diode, ipa down the axis
    d = mb.drain()
    via(cell, 0, d.center().y, 2, 3)
    via(cell, 0, ibn_y, 1, 4)
    wire(cell, 3, [(0, d.center().y), (0, ibn_y)])

    # tail drains
    s1_x, s2_x = 4.6, 5.6
    s1 = [t1l.drain(x2=-s1_x + 0.3), t1r.drain(x1=s1_x - 0.3)]
    s2 = [t2l.drain(x2=-s2_x + 0.3), t2r.drain(x1=s2_x - 0.3)]

    # stage 1 pair
    p1 = abba_mos(cell, "nmos", 10, 0.5, 2, t2l.top + 1.4)
    join_tail(cell, p1, s1, s1_x)
    tp_y = p1[0].top + 1.1
    tn_y = tp_y + PITCH
    x1n_y = tn_y + PITCH
    x1p_y = x1n_y + PITCH
    for i, m in enumerate(p1):
        inner = i in (1, 2)
        g = m.gate("top")
        gx = g.left + 0.15 if i < 2 else g.right - 0.15
        if inner:
            via(cell, gx, g.center().y, 1, 3)
            wire(cell, 3, [(gx, g.center().y), (gx, tn_y)])
            via(cell, gx, tn_y, 2, 3)
        else:
            via(cell, gx, g.center().y, 1, 2)
            wire(cell, 2, [(gx, g.center().y), (gx, tp_y)])
        d = m.drain()
        dx = d.center().x
        ty = x1p_y if inner else x1n_y
        via(cell, dx, d.center().y, 2, 3)
        wire(cell, 3, [(dx, d.center().y), (dx, ty)])
        via(cell, dx, ty, 2, 3)

    # stage 2 pair
    p2 = abba_mos(cell, "nmos", 8, 0.3, 2, x1p_y + 1.0)
    join_tail(cell, p2, s2, s2_x)
    outp_y = p2[0].top + 1.0
    outn_y = outp_y + PITCH
    x1n_hi = outn_y + PITCH
    x1p_hi = x1n_hi + PITCH
    for i, m in enumerate(p2):
        inner = i in (1, 2)
        # The gate bar runs 0.9 um past the outer finger, so the Metal3
        # drop from the stage-1 track clears the drain column.
        if i < 2:
            g = m.gate("top", x1=m.gates[0].left - 0.9)
            gx = g.left + 0.15
        else:
            g = m.gate("top", x2=m.gates[-1].right + 0.9)
            gx = g.right - 0.15
        ty = x1p_y if inner else x1n_y
        via(cell, gx, ty, 2, 3)
        wire(cell, 3, [(gx, ty), (gx, g.center().y)])
        via(cell, gx, g.center().y, 1, 3)
        d = m.drain()
        dx = d.center().x
        ty = outn_y if inner else outp_y
        via(cell, dx, d.center().y, 2, 3)
        wire(cell, 3, [(dx, d.center().y), (dx, ty)])
        via(cell, dx, ty, 2, 3)

    # loads, high heads on the vdd rail
    # The inner halves sit over the stage-2 drain columns and share their
    # Via2 on the outn track.
    loads = []
    inner = p2[2].drains[0].center().x
    for i, name in enumerate(("x1n", "x1p", "outp", "outn")):
        for sign in (-1, 1):
            x = sign * (inner + 1.4 * (3 - i))
            loads.append((name, Res(cell, 0.5, 6, x - 0.25, x1p_hi + 1.0)))
    track = {"x1n": x1n_hi, "x1p": x1p_hi, "outp": outp_y, "outn": outn_y}
    for name, r in loads:
        y = r.low.center().y
        via(cell, r.cx, y, 1, 3)
        wire(cell, 3, [(r.cx, y), (r.cx, track[name])])
        via(cell, r.cx, track[name], 2, 3)
        via(cell, r.cx, r.high.center().y, 1, 2)
    vdd_y = loads[0][1].high.center().y

    # stage-1 trunks
    trunk = {"x1n": -6.5, "x1p": 6.5, "outn": -9.0, "outp": 9.0}
    for name, lo, hi in (("x1n", x1n_y, x1n_hi), ("x1p", x1p_y, x1p_hi)):
        x = trunk[name]
        via(cell, x, lo, 2, 3)
        via(cell, x, hi, 2, 3)
        wire(cell, 3, [(x, lo), (x, hi)])

    # Metal2 tracks
    spans = {
        "x1n":  (x1n_y,  trunk["x1n"], p2[3].gates[-1].right + 0.75),
        "x1p":  (x1p_y,  p2[1].gates[0].left - 0.75, trunk["x1p"]),
        "x1n_hi": (x1n_hi, trunk["x1n"], inner + 4.2),
        "x1p_hi": (x1p_hi, -inner - 2.8, trunk["x1p"]),
        "outp": (outp_y, p2[0].drains[0].center().x, trunk["outp"]),
        "outn": (outn_y, trunk["outn"], p2[2].drains[0].center().x),
    }
    for y, a, b in spans.values():
        wire(cell, 2, [(a, y), (b, y)])
    for name in ("outn", "outp"):
        via(cell, trunk[name], track[name], 2, 3)

    return dict(tp_y=tp_y, tn_y=tn_y, ibn_y=ibn_y, vdd_y=vdd_y,
                tp_x=p1[3].gates[-1].right - 0.15, tn_x=p1[1].gates[0].left + 0.15,
                op_x=trunk["outn"], on_x=trunk["outp"])


# ------------------------------------------------------------------------------
# Offset loop
# ------------------------------------------------------------------------------
# Bands from the top: injector row, PMOS bias and fold sources, long NMOS
# mirrors, the sense pair in its guard ring and the OTA's reference tap.
# Nets between the bands run on Metal3 columns in a channel each side of
# the devices, fed by Metal2 stubs. Resistors stand in banks at the edges.

GF_CAP  = 36.0                 # side of xcgf
INT_CAP = 51.0                 # side of xci
CAP_X   = INT_CAP / 2 + 1.0    # cap centres, each side of the axis

# Metal3 channel columns
# x = 23.2 and 24.4 stay free for the via stacks onto the supply columns.
COLUMN = {
    "gf":   -21.6, "fa":  -22.2, "nd":  -23.8, "kr":  -25.0,
    "kb":   -25.6, "ibn": -26.2, "gp":  -26.8,
    "vint":  21.6, "fb":   22.2, "pr":   23.8, "nk":   25.0,
    "nr":    25.6, "pcg":  26.2, "co":   26.8, "gn":   27.4,
}


class Nets:
    """Metal2 and Metal3 wiring of the loop, each net on its own column."""

    def __init__(self, cell):
        self.cell = cell
        self.reach = {}

    def wire(self, net, level, points, width=0.3):
        h = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            rect(self.cell, METAL[level], min(x1, x2) - h, min(y1, y2) - h,
                 max(x1, x2) + h, max(y1, y2) + h)

    def via(self, net, x, y, low, high, flat=False):
        via(self.cell, x, y, low, high, flat=flat)

    def extend(self, net, y):
        low, high = self.reach.get(net, (y, y))
        self.reach[net] = (min(low, y), max(high, y))

    def tap(self, net, x, y):
        """Metal2 stub from (x, y) to the net's column."""
        column = COLUMN[net]
        self.wire(net, 2, [(x, y), (column, y)])
        self.via(net, column, y, 2, 3)
        self.extend(net, y)

    def ground(self, x, y, net="vss"):
        """Metal2 stub from (x, y) to the supply column on its side."""
        column = math.copysign(VSS_X if net == "vss" else VDD_X, x)
        self.wire(net, 2, [(x, y), (column, y)])
        self.via(net, column, y, 2, 4)

    def columns(self):
        for net, (low, high) in self.reach.items():
            self.wire(net, 3, [(COLUMN[net], low), (COLUMN[net], high)])



def active_size(kind, w, l, ng=1):
    child = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
    box = shapes(child, ACTIV, 0, 0)[0]
    return box.width(), box.height()


def head_offset(w, l):
    """Height of a straight rppd's top head centre above its origin."""
    heads = sorted(shapes(pcell("rppd", w=f"{w}u", l=f"{l}u", b=0), METAL[1], 0, 0),
                   key=lambda b: b.bottom)
    return heads[-1].center().y


def mos_row(nets, kind, w, l, top, source, gate, drain, swap=False):
    """One single-finger device centred on the axis, its active top at top.

    The source stripe is on the left (the right with swap) and the drain
    opposite; each reaches its column or supply at mid height, and the
    gate bar above reaches its column from the end nearer to it.
    """
    width, height = active_size(kind, w, l)
    m = Mos(nets.cell, kind, w, l, 1, -width / 2, top - height, swap)
    s, d = m.sources[0], m.drains[0]
    mid = (m.bottom + m.top) / 2
    if gate == drain:
        bar = m.gate("top", x1=d.left if swap else None, x2=None if swap else d.right)
        rect(nets.cell, METAL[1], d.left, d.top, d.right, bar.bottom)
    else:
        bar = m.gate("top")
        x = bar.left + 0.15 if COLUMN[gate] < 0 else bar.right - 0.15
        nets.via(gate, x, bar.center().y, 1, 2)
        nets.tap(gate, x, bar.center().y)
    for stripe, net in ((s, source), (d, drain)):
        x = stripe.center().x
        nets.via(net, x, mid, 1, 2)
        if net in ("vss", "vdd"):
            nets.ground(x, mid, net)
        else:
            nets.tap(net, x, mid)
    return m


def draw_ocloop(cell, top, sense_x):
    """Offset loop below y = top, sensing op and on at x = -sense_x and sense_x.

    Returns its half width, bottom edge and port positions. The two caps
    lie over the loop, centred at mirror positions about the axis, with
    their vss plates on Metal5 and the top plates tapped from the channel
    columns.
    """
    y = top
    nets = Nets(cell)

    # Metal2 tracks of the injector band
    t = dict(sp=y - 0.5, ip=y - 1.2, inn=y - 1.8, vint=y - 2.4, gf=y - 3.0, ibn=y - 3.6,
             sc=y - 10.4, sf=y - 11.0, dd=y - 11.6)

    # injectors and their diode, D A B B A D
    # xnc halves (A) inject at ip, xnf halves (B) at in, xmd halves (D) are the
    # diode. The single-finger D halves keep their drains on the inner side.
    a_width, _ = active_size("nmos", 8, 1, 2)
    d_width, _ = active_size("nmos", 4, 1, 1)
    gap = 0.6
    edge = gap / 2 + 2 * (a_width + gap) + d_width
    ring = edge + 1.3
    ptap_ring(cell, -ring, y - 12.7, ring, y - 3.9)
    role = (("ibn", "ibn", "dd"), ("vint", "ip", "sc"), ("gf", "inn", "sf"),
            ("gf", "inn", "sf"), ("vint", "ip", "sc"), ("ibn", "ibn", "dd"))
    inj = [Mos(cell, "nmos", 4, 1, 1, -edge, y - 9.3)]
    for i in range(4):
        inj.append(Mos(cell, "nmos", 8, 1, 2, -edge + d_width + gap + i * (a_width + gap), y - 9.3))
    inj.append(Mos(cell, "nmos", 4, 1, 1, edge - d_width, y - 9.3, swap=True))
    for i, (m, (gate, drain, source)) in enumerate(zip(inj, role)):
        bar = m.gate("top")
        gx = bar.left + 0.15 if i < 3 else bar.right - 0.15
        nets.via(gate, gx, bar.center().y, 1, 3)
        nets.wire(gate, 3, [(gx, bar.center().y), (gx, t[gate])])
        nets.via(gate, gx, t[gate], 2, 3)
        dx = m.drains[0].center().x
        nets.via(drain, dx, (m.bottom + m.top) / 2, 1, 3)
        nets.wire(drain, 3, [(dx, (m.bottom + m.top) / 2), (dx, t[drain])])
        nets.via(drain, dx, t[drain], 2, 3)
        bar = m.source("bottom", x1=m.drains[0].left, x2=m.drains[0].right)
        nets.via(source, dx, bar.center().y, 1, 3)
        nets.wire(source, 3, [(dx, bar.center().y), (dx, t[source])])
        nets.via(source, dx, t[source], 2, 3)
    ip_x, in_x = inj[1].drains[0].center().x, inj[3].drains[0].center().x
    nets.wire("ip", 2, [(ip_x, t["ip"]), (inj[4].drains[0].center().x, t["ip"])])
    nets.wire("inn", 2, [(inj[2].drains[0].center().x, t["inn"]), (in_x, t["inn"])])
    nets.wire("vint", 2, [(inj[1].gates[0].left + 0.15, t["vint"]), (inj[4].gates[-1].right - 0.15, t["vint"])])
    nets.tap("vint", inj[4].gates[-1].right - 0.15, t["vint"])
    nets.wire("gf", 2, [(inj[3].gates[-1].right - 0.15, t["gf"]), (inj[2].gates[0].left + 0.15, t["gf"])])
    nets.tap("gf", inj[2].gates[0].left + 0.15, t["gf"])
    nets.wire("ibn", 2, [(inj[5].gates[-1].right - 0.15, t["ibn"]), (inj[0].gates[0].left + 0.15, t["ibn"])])
    nets.tap("ibn", inj[0].gates[0].left + 0.15, t["ibn"])

    # ring to vss
    nets.via("vss", -ring + 0.3, y - 7.3, 1, 2)
    nets.ground(-ring + 0.3, y - 7.3)

    # PMOS unit pairs, mirrored about the axis
    # Sources face the axis and share one vdd spine, drains face the channels.
    ntap_y = y - 14.6
    place(cell, pcell("ntap1", w="42u", l="1u"), -21.0, ntap_y)
    rect(cell, METAL[1], -20.9, ntap_y + 0.08, 20.9, ntap_y + 0.92)
    for x in (-18, -9, 9, 18):
        nets.via("vdd", x, ntap_y + 0.5, 1, 2)
    nets.wire("vdd", 2, [(-VDD_X, ntap_y + 0.5), (VDD_X, ntap_y + 0.5)], 0.4)
    for sign in (-1, 1):
        nets.via("vdd", sign * VDD_X, ntap_y + 0.5, 2, 4)
    pairs = (("pr", "nk"), ("nr", "nr"), ("fa", "fb"), ("fa", "fb"), ("fa", "fb"))
    for k, (left_net, right_net) in enumerate(pairs):
        bottom = y - 18.2 - 3.0 * k
        mid = bottom + 1.0
        left = Mos(cell, "pmos", 2, 20, 1, -21.0, bottom, swap=True)
        right = Mos(cell, "pmos", 2, 20, 1, 0.32, bottom)
        rect(cell, METAL[1], -0.55, bottom, 0.55, bottom + 2.0)
        rect(cell, PSD, -0.2, bottom - 0.3, 0.2, bottom + 2.3)    # bridges the 0.28 um notch
        d = left.drains[0]
        if left_net == "pr":
            bar = left.gate("bottom", x1=d.left)
            rect(cell, METAL[1], d.left, bar.top, d.right, d.bottom)
        else:
            bar = left.gate("bottom")
            nets.via(left_net, d.center().x, mid, 1, 2)
            if left_net != "nr":
                nets.tap(left_net, d.center().x, mid)
        gate_y = bar.center().y
        bar = right.gate("bottom")
        nets.via("pr", -0.81, gate_y, 1, 2)
        nets.via("pr", 0.81, gate_y, 1, 2)
        nets.wire("pr", 2, [(-0.81, gate_y), (0.81, gate_y)])
        nets.via("pr", bar.right - 0.15, gate_y, 1, 2)
        nets.tap("pr", bar.right - 0.15, gate_y)
        x = right.drains[0].center().x
        nets.via(right_net, x, mid, 1, 2)
        if right_net == "nr":
            nets.wire("nr", 2, [(d.center().x, mid), (x, mid)])
        nets.tap(right_net, x, mid)
    rect(cell, METAL[1], -0.15, bottom, 0.15, ntap_y + 0.5)

    # cascodes at the outer ends, drains tapped below
    casc_y = bottom - 2.0
    xca = Mos(cell, "pmos", 0.5, 2, 1, -21.0, casc_y)
    xcb = Mos(cell, "pmos", 0.5, 2, 1, 18.32, casc_y, swap=True)
    gate_y = xca.gate("top").center().y
    xcb.gate("top")
    nets.via("pcg", -18.81, gate_y, 1, 2)
    nets.via("pcg", 18.81, gate_y, 1, 2)
    nets.wire("pcg", 2, [(-18.81, gate_y), (18.81, gate_y)])
    nets.tap("pcg", 18.81, gate_y)
    tab_y = casc_y - 0.6
    for m, source, drain in ((xca, "fa", "nd"), (xcb, "fb", "vint")):
        s, d = m.sources[0], m.drains[0]
        nets.via(source, s.center().x, casc_y + 0.25, 1, 2)
        nets.tap(source, s.center().x, casc_y + 0.25)
        x = d.center().x
        rect(cell, METAL[1], x - 0.15, tab_y - 0.15, x + 0.15, d.bottom)
        nets.via(drain, x, tab_y, 1, 2)
        nets.tap(drain, x, tab_y)
    rect(cell, NWELL, -21.6, tab_y, 21.6, ntap_y + 1.3)

    # long NMOS mirrors, one a row
    rows = (
        # kind, w, l, source, gate, drain, swap
        ("nmos", 2,   2,  "kr",  "nk", "nk",   False),   # xkr
        ("nmos", 2,   2,  "kb",  "nk", "vint", False),   # xkb
        ("nmos", 0.5, 40, "vss", "kr", "kr",   True),    # xlr
        ("nmos", 0.5, 40, "vss", "nd", "nd",   True),    # xla
        ("nmos", 0.5, 40, "vss", "nd", "kb",   True),    # xlb
        None,                                            # substrate tie
        ("nmos", 0.5, 40, "vss", "nr", "nr",   False),   # xnr
        ("nmos", 0.5, 40, "vss", "nr", "pcg",  False),   # xss
        ("nmos", 0.5, 40, "vss", "nr", "co",   False),   # xto, first half
        ("nmos", 0.5, 40, "vss", "nr", "co",   False),   # xto, second half
        ("nmos", 4,   4,  "pcg", "co", "vdd",  True),    # xsf, first half
        ("nmos", 4,   4,  "pcg", "co", "vdd",  True),    # xsf, second half
    )
    row_top = tab_y - 1.8
    for spec in rows:
        if spec is None:
            place(cell, pcell("ptap1", w="40u", l="0.6u"), -20.0, row_top - 0.6)
            rect(cell, METAL[1], -19.92, row_top - 0.52, 19.92, row_top - 0.08)
            nets.via("vss", -19.6, row_top - 0.3, 1, 2)
            nets.ground(-19.6, row_top - 0.3)
            row_top -= 1.6
            continue
        m = mos_row(nets, *spec[:3], row_top, *spec[3:])
        row_top = m.bottom - 1.0

    # sense pair, two ABBA rows on one co bar, in its guard ring
    base = row_top - 8.2
    upper = abba_mos(cell, "nmos", 5, 10, 1, base, gap=0.4, swap_right=True)
    lower = abba_mos(cell, "nmos", 5, 10, 1, base - 5.7, gap=0.4, swap_right=True)
    ptap_ring(cell, -23.5, base - 8.4, 23.5, base + 7.7)
    for m in upper:
        m.source("bottom")
    for m in lower:
        m.source("top")
    upper[0].source("bottom", x2=upper[3].sources[-1].right)
    nets.via("co", 21.6, base - 0.35, 1, 2)
    nets.tap("co", 21.6, base - 0.35)
    for row, sign in ((upper, 1), (lower, -1)):
        edge = row[0].top if sign > 0 else row[0].bottom
        mid = (row[0].top + row[0].bottom) / 2
        line = dict(gn=edge + sign * 1.1, gp=edge + sign * 1.7, fa=mid + 1.2, fb=mid - 1.2)
        gate_x, drain_x = [], []
        for i, m in enumerate(row):
            bar = m.gate("top" if sign > 0 else "bottom")
            gate, drain = ("gp", "fa") if i in (0, 3) else ("gn", "fb")
            x = bar.center().x
            rect(cell, METAL[1], x - 0.15, min(bar.center().y, line[gate]),
                 x + 0.15, max(bar.center().y, line[gate]))
            nets.via(gate, x, line[gate], 1, 2)
            dx = m.drains[0].center().x
            nets.via(drain, dx, line[drain], 1, 2)
            gate_x.append(x)
            drain_x.append(dx)
        nets.wire("gp", 2, [(gate_x[3], line["gp"]), (gate_x[0], line["gp"])])
        nets.tap("gp", gate_x[0], line["gp"])
        nets.wire("gn", 2, [(gate_x[1], line["gn"]), (gate_x[2], line["gn"])])
        nets.tap("gn", gate_x[2], line["gn"])
        nets.wire("fa", 2, [(drain_x[3], line["fa"]), (drain_x[0], line["fa"])])
        nets.tap("fa", drain_x[0], line["fa"])
        nets.wire("fb", 2, [(drain_x[1], line["fb"]), (drain_x[2], line["fb"])])
        nets.tap("fb", drain_x[2], line["fb"])
    for ring_y in (base + 2.5, base - 3.2):
        for sign in (-1, 1):
            nets.via("vss", sign * VSS_X, ring_y, 1, 4)

    # OTA reference tap, 65 um long, below the ring
    # Its contact stripes are only 0.26 um tall, too small for a via, so
    # both drop to stubs below.
    xmo = Mos(cell, "nmos", 0.15, 65, 1, -32.87, base - 9.9)
    bar = xmo.gate("top")
    nets.via("ibn", COLUMN["ibn"], bar.center().y, 1, 3)
    nets.extend("ibn", bar.center().y)
    drop_y = xmo.bottom - 0.7
    for stripe in (xmo.sources[0], xmo.drains[0]):
        x = stripe.center().x
        rect(cell, METAL[1], x - 0.15, drop_y - 0.15, x + 0.15, stripe.top)
    x = xmo.drains[0].center().x
    nets.via("pr", x, drop_y, 1, 2)
    nets.tap("pr", x, drop_y)
    x = xmo.sources[0].center().x
    nets.via("vss", x, drop_y, 1, 2)
    nets.ground(x, drop_y)

    # sense resistors, about 50 kohm each
    # Each is four 24 um segments in series, folded so that both ends land
    # on top heads, and LVS merges them. The inner end is the tap.
    head = head_offset(0.5, 24)
    for sign, gate in ((-1, "gp"), (1, "gn")):
        segs = [Res(cell, 0.5, 24, sign * (36.6 - 1.4 * i) - 0.25, t["sp"] - head) for i in range(4)]
        join(cell, 1, segs[0].low, segs[1].low)
        join(cell, 1, segs[1].high, segs[2].high)
        join(cell, 1, segs[2].low, segs[3].low)
        x = segs[3].cx
        tap = "sp" if sign < 0 else "sn"
        nets.via(tap, x, t["sp"], 1, 2)
        nets.wire(tap, 2, [(x, t["sp"]), (sign * sense_x, t["sp"])])
        nets.via(tap, sign * sense_x, t["sp"], 2, 3)
        x = segs[0].cx
        nets.via(gate, x, t["sp"], 1, 3)
        nets.wire(gate, 3, [(x, t["sp"]), (x, y - 4.0)])
        nets.via(gate, x, y - 4.0, 2, 3)
        nets.tap(gate, x, y - 4.0)

    # degeneration resistors, vss on the top heads
    # Bodies stand 1 um apart and from the sense banks, which keeps their
    # SalBlock edges clear of Sal.b.
    head = head_offset(1, 25)
    bank = {}
    for x, w, net in ((-30.15, 2, "sc"), (-27.65, 1, "dd"), (30.15, 2, "sf")):
        r = Res(cell, w, 25, x - w / 2, y - 5.0 - head)
        nets.via("vss", x, r.high.center().y, 1, 2)
        nets.via(net, x, r.low.center().y, 1, 3)
        nets.wire(net, 3, [(x, r.low.center().y), (x, t[net])])
        nets.via(net, x, t[net], 2, 3)
        bank[net] = x
    nets.wire("sc", 2, [(bank["sc"], t["sc"]), (inj[4].drains[0].center().x, t["sc"])])
    nets.wire("dd", 2, [(bank["dd"], t["dd"]), (inj[5].drains[0].center().x, t["dd"])])
    nets.wire("sf", 2, [(inj[2].drains[0].center().x, t["sf"]), (bank["sf"], t["sf"])])
    nets.ground(bank["sc"], y - 5.0)
    nets.ground(bank["sf"], y - 5.0)

    # gate filter resistor, four segments below the left bank
    head = head_offset(0.5, 24)
    segs = [Res(cell, 0.5, 24, -36.6 + 1.4 * i - 0.25, y - 27.0 - head) for i in range(4)]
    join(cell, 1, segs[0].low, segs[1].low)
    join(cell, 1, segs[1].high, segs[2].high)
    join(cell, 1, segs[2].low, segs[3].low)
    for seg, net, jog_y in ((segs[3], "ibn", y - 28.3), (segs[0], "gf", y - 27.7)):
        nets.via(net, seg.cx, y - 27.0, 1, 3)
        nets.wire(net, 3, [(seg.cx, y - 27.0), (seg.cx, jog_y)])
        nets.via(net, seg.cx, jog_y, 2, 3)
        nets.tap(net, seg.cx, jog_y)

    # caps, gf left and vint right, bottom plates on vss
    # xci is the larger, so xcgf is centred on the mirror image of its centre.
    middle = y - 0.6 - INT_CAP / 2
    for sign, side, net in ((-1, GF_CAP, "gf"), (1, INT_CAP, "vint")):
        cap = pcell("cmim", w=f"{side}u", l=f"{side}u")
        cap_y = middle - side / 2
        place(cell, cap, sign * (CAP_X + side / 2), cap_y, mirror=sign > 0)
        for k in range(int((side - 4) / 6.4) + 1):
            via(cell, sign * VSS_X, cap_y + 2 + 6.4 * k, 4, 5, nx=2, ny=2)
        plate_y = cap_y - 2.3
        x = COLUMN[net]
        rect(cell, METAL[6], x - 0.82, plate_y - 0.82, x + 0.82, cap_y + 1.0)
        nets.via(net, x, plate_y, 3, 6)
        nets.extend(net, plate_y)

    nets.columns()
    return dict(half=CAP_X + INT_CAP / 2 + 0.6, bottom=drop_y - 1.0, ibn_y=t["ibn"], sp_y=t["sp"],
                ip=(t["ip"], ip_x), inn=(t["inn"], in_x))


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

def draw_core():
    core = layout.create_cell("core")
    tia, t = draw_tia()
    pa = draw_postamp(core, 0.0)
    loop = draw_ocloop(core, -1.5, pa["on_x"])
    half = max(loop["half"], PA_HALF + 2.8 + TIA_W)    # supply columns between PA and TIA
    top = PA_TOP + 0.5
    bottom = loop["bottom"]

    # TIA pair, inputs on the outer edges
    tia_y = pa["tp_y"] - t["out_y"]
    place(core, tia, -half, tia_y)
    place(core, tia, half, tia_y, mirror=True)
    out_x = half - t["out_x"]
    for sign, y, x in ((-1, pa["tp_y"], pa["tp_x"]), (1, pa["tn_y"], pa["tn_x"])):
        via(core, sign * out_x, y, 2, 3)
        wire(core, 2, [(sign * out_x, y), (x, y)])

    # supply rails on Metal2, fed from the Metal4 columns
    vss_y, vdd_y = 0.5, pa["vdd_y"]
    rect(core, METAL[2], -half, vss_y - 0.5, half, vss_y + 0.5)
    rect(core, METAL[2], -half, vdd_y - 0.5, half, vdd_y + 0.5)
    for x in (-18, -14, -10, -6, 0, 6, 10, 14, 18):
        via(core, x, vss_y, 1, 2, nx=2)
    for sign in (-1, 1):
        for lx in (2.0, 6.0, 10.0):
            x = sign * (half - lx)
            via(core, x, tia_y + 0.3, 1, 3)
            wire(core, 3, [(x, tia_y + 0.3), (x, vss_y)])
            via(core, x, vss_y, 2, 3)
        for lx in (7.4, 10.0):
            x = sign * (half - lx)
            y = tia_y + t["vdd_y"]
            via(core, x, y, 1, 3)
            wire(core, 3, [(x, y), (x, vdd_y)])
            via(core, x, vdd_y, 2, 3)
        rect(core, METAL[4], sign * VSS_X - 0.4, bottom, sign * VSS_X + 0.4, vss_y + 0.5)
        rect(core, METAL[4], sign * VDD_X - 0.4, bottom, sign * VDD_X + 0.4, vdd_y + 0.5)
        via(core, sign * VSS_X, vss_y, 2, 4, nx=2, ny=2)
        via(core, sign * VDD_X, vdd_y, 2, 4, nx=2, ny=2)

    # op and on to the top edge
    for name, x in (("op", pa["op_x"]), ("on", pa["on_x"])):
        wire(core, 3, [(x, loop["sp_y"]), (x, top)])
        pin(core, 3, name, x - 0.15, top - 0.6, x + 0.15, top)

    # The ports that the level above joins lie side by side on Metal2 at
    # each edge, oc over in over fb at a 0.6 um pitch.
    for sign, suffix, (inject_y, inject_x) in ((-1, "p", loop["ip"]), (1, "n", loop["inn"])):
        edge = sign * half
        inner = edge - sign * 0.6
        for name, y in (("in", t["in_y"]), ("fb", t["fb_y"]), ("oc", t["in_y"] + 0.6)):
            y += tia_y
            pin(core, 2, name + suffix, min(edge, inner), y - 0.15, max(edge, inner), y + 0.15)
        x = edge - sign * 1.35
        y = tia_y + t["in_y"] + 0.6
        wire(core, 2, [(edge, y), (x, y)])
        via(core, x, y, 2, 3)
        wire(core, 3, [(x, inject_y), (x, y)])
        via(core, x, inject_y, 2, 3)
        wire(core, 2, [(x, inject_y), (inject_x, inject_y)])

    # bias and supply pins on the bottom edge
    wire(core, 4, [(0, bottom), (0, pa["ibn_y"])])
    pin(core, 4, "ipa", -0.15, bottom, 0.15, bottom + 0.6)
    wire(core, 4, [(1.2, bottom), (1.2, loop["ibn_y"])])
    via(core, 1.2, loop["ibn_y"], 2, 4)
    pin(core, 4, "ioc", 1.05, bottom, 1.35, bottom + 0.6)
    pin(core, 4, "vss", -VSS_X - 0.4, bottom, -VSS_X + 0.4, bottom + 0.8)
    pin(core, 4, "vdd", -VDD_X - 0.4, bottom, -VDD_X + 0.4, bottom + 0.8)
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


draw_core()
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
if len(sys.argv) > 2 and sys.argv[1] == "--png":
    plot(sys.argv[2])
