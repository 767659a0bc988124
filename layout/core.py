#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# core.py  Layout of the YERDO core from the kit PCells
# ------------------------------------------------------------------------------
# Run from the project root: $PYTHON_EXE layout/core.py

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
TIA_H = 13.0


def draw_tia():
    cell = layout.create_cell("tia")
    ptap_ring(cell, 0, 0, TIA_W, TIA_H)

    # bleed and feedback resistors
    # The 14 um bleed resistor is drawn as two 7 um halves in series, so the
    # cell is no taller than the inverter; LVS merges them.
    rb1 = Res(cell, 0.5, 7, 1.2, 2.0)
    rb2 = Res(cell, 0.5, 7, 2.6, 2.0)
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
    s1_bar = p1[0].source("bottom", x1=-s1_x - 0.3, x2=s1_x + 0.3)
    for sign, rail in ((-1, s1[0]), (1, s1[1])):
        via(cell, sign * s1_x, rail.center().y, 2, 3)
        via(cell, sign * s1_x, s1_bar.center().y, 1, 3)
        wire(cell, 3, [(sign * s1_x, rail.center().y), (sign * s1_x, s1_bar.center().y)])
    for m in p1[1:]:
        m.source("bottom")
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
    s2_bar = p2[0].source("bottom", x1=-s2_x - 0.3, x2=s2_x + 0.3)
    for sign, rail in ((-1, s2[0]), (1, s2[1])):
        via(cell, sign * s2_x, rail.center().y, 2, 3)
        via(cell, sign * s2_x, s2_bar.center().y, 1, 3)
        wire(cell, 3, [(sign * s2_x, rail.center().y), (sign * s2_x, s2_bar.center().y)])
    for m in p2[1:]:
        m.source("bottom")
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

LOOP_CAP = 36.0    # side of each integrating cap


def draw_ocloop(cell, top, sense_x):
    """Offset loop below y = top, sensing op and on at x = -sense_x and sense_x.

    Returns its half width, bottom edge and port positions. The integrating
    caps lie over the loop's own devices, mirrored about the axis, with
    their vdd plates on Metal5 and the top plates tapped below.
    """
    y = top
    place_table = {
        # name: kind, w, l, ng, x, y (active lower left), swap
        "xla":  ("pmos", 0.3, 20, 1, -21.28, y - 2.7,  False),
        "xlb":  ("pmos", 0.3, 20, 1, 0.6,    y - 2.7,  True),
        "xpt1": ("pmos", 16, 0.5, 4, -6.09,  y - 18.8, False),
        "xpd":  ("pmos", 16, 0.5, 4, -1.91,  y - 18.8, False),
        "xpt2": ("pmos", 16, 0.5, 4, 2.27,   y - 18.8, False),
        "xto":  ("nmos", 0.15, 10, 1, -5.37, y - 29.3, False),
        "xmd":  ("nmos", 2, 1, 1, -8.0,      y - 32.2, False),
        "xmr":  ("nmos", 2, 1, 1, 6.32,      y - 32.2, True),
    }
    dev = {name: Mos(cell, kind, w, l, ng, dx, dy, swap)
           for name, (kind, w, l, ng, dx, dy, swap) in place_table.items()}
    inj = abba_mos(cell, "pmos", 20, 0.5, 4, y - 11.6, gap=0.36)  # xia xib xib xia
    ota = abba_mos(cell, "nmos", 4, 4, 1, y - 26.2, swap_right=True)  # xoa xob xob xoa

    # Metal2 tracks
    t = dict(sp=y - 0.2, vdd=y - 0.9, vint=y - 3.6, ip=y - 4.6, inn=y - 5.5, da=y - 12.6,
             db=y - 13.2, vdd2=y - 13.8, gp=y - 19.8, gn=y - 20.4)
    x_vint = inj[3].gates[-1].right - 0.15
    x_vdio = inj[2].gates[-1].right - 0.15

    # nwell and its tie
    rect(cell, NWELL, -21.6, y - 0.16, 21.6, y - 3.1)
    rect(cell, NWELL, -8.9, y - 3.1, 8.9, y - 19.4)
    place(cell, pcell("ntap1", w="42u", l="1u"), -21.0, y - 1.4)
    rect(cell, METAL[1], -20.9, y - 1.32, 20.9, y - 0.48)
    for x in (-18, -9, 0, 9, 18):
        via(cell, x, t["vdd"], 1, 2, nx=3)
    wire(cell, 2, [(-VDD_X, t["vdd"]), (VDD_X, t["vdd"])], 0.4)

    # OTA loads on one vdio gate bar
    la, lb = dev["xla"], dev["xlb"]
    for m in (la, lb):
        bar = m.source("top", x1=m.sources[0].left - 0.5, x2=m.sources[0].right + 0.5)
        rect(cell, METAL[1], bar.left, bar.bottom, bar.right, y - 1.2)
    vdio_bar = la.gate("bottom", x2=0.0)
    lb.gate("bottom", x1=0.0)
    d = la.drains[0]
    rect(cell, METAL[1], d.left, vdio_bar.top, d.right, d.top)
    d = lb.drains[0]
    rect(cell, METAL[1], d.left - 0.065, d.bottom, d.right + 0.065, d.top + 0.1)
    via(cell, d.center().x, d.center().y, 1, 2)
    wire(cell, 2, [(d.center().x, d.center().y), (d.center().x, t["vint"])])

    # injector pair, A on vint and B on vdio
    source_x = []
    for i, m in enumerate(inj):
        right = i > 1
        g = m.gate("top")
        gx = g.right - 0.15 if right else g.left + 0.15
        via(cell, gx, g.center().y, 1, 3)
        if i in (0, 3):
            wire(cell, 3, [(gx, g.center().y), (gx, t["vint"])])
            via(cell, gx, t["vint"], 2, 3)
            dx = m.drains[-1].center().x if right else m.drains[0].center().x
            net = "ip"
        else:
            wire(cell, 3, [(gx, g.center().y), (gx, vdio_bar.center().y)])
            via(cell, gx, vdio_bar.center().y, 1, 3)
            dx = m.drains[0].center().x if right else m.drains[-1].center().x
            net = "inn"
        rail = m.drain()
        via(cell, dx, rail.center().y, 2, 3)
        wire(cell, 3, [(dx, rail.center().y), (dx, t[net])])
        via(cell, dx, t[net], 2, 3)
        bar = m.source("bottom")
        sx = bar.center().x
        source_x.append(sx)
        if i in (0, 3):
            via(cell, sx, bar.center().y, 1, 2)
            wire(cell, 2, [(sx, bar.center().y), (sx, t["da"])])
        else:
            via(cell, sx, bar.center().y, 1, 3)
            wire(cell, 3, [(sx, bar.center().y), (sx, t["db"])])
            via(cell, sx, t["db"], 2, 3)

    # degeneration resistors
    rda = Res(cell, 1, 8, -11.0, y - 18.78)
    rdb = Res(cell, 1, 8, 10.0, y - 18.78)
    via(cell, rda.cx, rda.high.center().y, 1, 2)
    wire(cell, 2, [(rda.cx, rda.high.center().y), (rda.cx, t["da"])])
    via(cell, rdb.cx, rdb.high.center().y, 1, 3)
    wire(cell, 3, [(rdb.cx, rdb.high.center().y), (rdb.cx, t["db"])])
    via(cell, rdb.cx, t["db"], 2, 3)

    # injector tail mirror
    # The ct rail runs under xpd to join the two halves of xpt.
    pt1, pd, pt2 = dev["xpt1"], dev["xpd"], dev["xpt2"]
    for m in (pt1, pd, pt2):
        bar = m.source("top")
        via(cell, bar.center().x, bar.center().y, 1, 2)
        wire(cell, 2, [(bar.center().x, bar.center().y), (bar.center().x, t["vdd2"])])
        m.gate("bottom")
    rect(cell, METAL[1], pt1.left + 0.3, pt1.bottom - 0.48, pt2.right - 0.3, pt1.bottom - 0.18)
    pd_gate_y = pt1.bottom - 0.33
    ct_y = pt1.bottom + 1.0
    pt1.drain(y=ct_y, x1=rda.cx, x2=rdb.cx)
    pt2.drain(y=ct_y)
    pd_rail = pd.drain(y=pt1.top - 1.0)
    via(cell, 0, pd_rail.center().y, 2, 3)
    via(cell, 0, pd_gate_y, 1, 3)
    for r in (rda, rdb):
        via(cell, r.cx, ct_y, 2, 3)
        via(cell, r.cx, r.low.center().y, 1, 3)
        wire(cell, 3, [(r.cx, ct_y), (r.cx, r.low.center().y)])
    wire(cell, 2, [(-VDD_X, t["vdd2"]), (VDD_X, t["vdd2"])], 0.4)

    # OTA pair in its guard ring, A on gp and B on gn
    ring_top = y - 20.9
    ptap_ring(cell, -12.0, y - 36.0, 12.0, ring_top)
    for m in ota:
        m.source("bottom")
    ota[0].source("bottom", x2=ota[3].sources[-1].right)
    for i, m in enumerate(ota):
        right = i > 1
        g = m.gate("top")
        gx = g.right - 0.15 if right else g.left + 0.15
        if i in (0, 3):
            via(cell, gx, g.center().y, 1, 3)
            wire(cell, 3, [(gx, g.center().y), (gx, t["gp"])])
            via(cell, gx, t["gp"], 2, 3)
            rail_y, tx = m.bottom + 2.5, (x_vdio if right else -x_vdio)
        else:
            via(cell, gx, g.center().y, 1, 2)
            wire(cell, 2, [(gx, g.center().y), (gx, t["gn"])])
            rail_y, tx = m.bottom + 1.5, (x_vint if right else -x_vint)
        m.drain(y=rail_y, x1=min(tx, m.drains[0].center().x), x2=max(tx, m.drains[0].center().x))
        via(cell, tx, rail_y, 2, 3)
    for sign in (-1, 1):
        wire(cell, 3, [(sign * x_vdio, vdio_bar.center().y), (sign * x_vdio, ota[0].bottom + 2.5)])
        wire(cell, 3, [(sign * x_vint, t["vint"]), (sign * x_vint, ota[0].bottom + 1.5)])
    wire(cell, 2, [(-30.1, t["gp"]), (ota[3].gates[-1].right - 0.15, t["gp"])])
    wire(cell, 2, [(ota[1].gates[0].left + 0.15, t["gn"]), (30.1, t["gn"])])
    wire(cell, 2, [(-x_vint, t["vint"]), (x_vint, t["vint"])])

    # tail and bias mirror on one ibn bar
    to, md, mr = dev["xto"], dev["xmd"], dev["xmr"]
    to.gate("bottom")
    md.gate("top")
    mr.gate("top")
    rect(cell, METAL[1], md.left, to.bottom - 0.72, mr.right, to.bottom - 0.16)
    ibn_y = to.bottom - 0.44
    s = to.sources[0]
    rect(cell, METAL[1], s.left - 0.2, s.bottom, s.right, s.top)
    s = s.center()
    via(cell, s.x, s.y, 1, 2, flat=True)
    via(cell, -11.7, s.y, 1, 2)
    wire(cell, 2, [(s.x, s.y), (-11.7, s.y)])
    d = to.drains[0]
    rect(cell, METAL[1], d.left, d.bottom, d.right, ota[0].bottom - 0.3)
    d = md.drains[0]
    rect(cell, METAL[1], d.left, d.top, d.right, to.bottom - 0.5)
    md.source("bottom", x1=-11.7)
    mr.source("bottom", x2=11.7)
    rail = mr.drain(x1=0.0)
    via(cell, 0, rail.center().y, 2, 3)
    wire(cell, 3, [(0, pd_rail.center().y), (0, rail.center().y)])

    # sense dividers
    # Each 96 um resistor is four 24 um segments in series, folded so that
    # sp, gp and vss all land on top heads; LVS merges the segments.
    for sign, gate in ((-1, "gp"), (1, "gn")):
        segs = [Res(cell, 0.5, 24, sign * (35.0 - 1.4 * i) - 0.25, y - 26.0) for i in range(8)]
        for a, b in ((1, 2), (3, 4), (5, 6)):
            join(cell, 1, segs[a].high, segs[b].high)
        for a, b in ((0, 1), (2, 3), (4, 5), (6, 7)):
            join(cell, 1, segs[a].low, segs[b].low)
        head_y = segs[0].high.center().y
        x = segs[0].cx
        via(cell, x, head_y, 1, 2)
        wire(cell, 2, [(x, head_y), (x, t["sp"]), (sign * sense_x, t["sp"])])
        x = sign * 30.1
        via(cell, x, head_y, 1, 3)
        wire(cell, 3, [(x, head_y), (x, t[gate])])
        via(cell, x, t[gate], 2, 3)
        x = segs[7].cx
        via(cell, x, head_y, 1, 3)
        wire(cell, 3, [(x, head_y), (x, top + 2.0)])
        via(cell, x, top + 2.0, 2, 3)
        via(cell, sign * sense_x, t["sp"], 2, 3)

    # supplies to the Metal4 columns
    for sign in (-1, 1):
        via(cell, sign * 11.7, y - 28.0, 1, 2)
        wire(cell, 2, [(sign * 11.7, y - 28.0), (sign * VSS_X, y - 28.0)], 0.4)
        for ty in (t["vdd"], t["vdd2"]):
            via(cell, sign * VDD_X, ty, 2, 4)
        via(cell, sign * VSS_X, y - 28.0, 2, 4)

    # integrating caps, vint left and vdio right
    cap = pcell("cmim", w=f"{LOOP_CAP}u", l=f"{LOOP_CAP}u")
    cap_y = y - 0.6 - LOOP_CAP
    place(cell, cap, -LOOP_CAP - 1.0, cap_y)
    place(cell, cap, LOOP_CAP + 1.0, cap_y, mirror=True)
    for sign in (-1, 1):
        for k in range(6):
            via(cell, sign * VDD_X, cap_y + 2 + 6.4 * k, 4, 5, nx=2, ny=2)
    tab_y = cap_y - 2.3
    for sign, trunk in ((-1, -x_vint), (1, x_vdio)):
        x = sign * 6.0
        rect(cell, METAL[6], x - 0.82, tab_y - 0.82, x + 0.82, cap_y + 1.0)
        via(cell, x, tab_y, 4, 6)
        wire(cell, 4, [(x, tab_y), (trunk, tab_y)])
        via(cell, trunk, tab_y, 3, 4)
        wire(cell, 3, [(trunk, tab_y), (trunk, ota[0].bottom + (2.5 if sign > 0 else 1.5))])

    # source tracks of the injector pair
    wire(cell, 2, [(rda.cx, t["da"]), (source_x[3], t["da"])])
    wire(cell, 2, [(source_x[1], t["db"]), (rdb.cx, t["db"])])
    return dict(half=LOOP_CAP + 1.6, bottom=tab_y - 1.5, ibn_y=ibn_y, sp_y=t["sp"],
                ip=(t["ip"], inj[3].drains[-1].center().x), inn=(t["inn"], inj[1].drains[-1].center().x))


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
    via(core, 1.2, loop["ibn_y"], 1, 4)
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
