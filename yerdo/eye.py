#-------------------------------------------------------------------------------
# eye.py  Bit errors and eye height against PRBS7
#-------------------------------------------------------------------------------
"""Decisions and eye height of a clocked receiver against PRBS7.

The comparator samples on the rising crossings of clk at half its swing.
The decision of edge k is dout read just before edge k+1; the eye is
v(op) - v(on) over the comparator's aperture after edge k, the worst
value of each bit within it.  Both are aligned to the reference at every
cyclic latency.
"""

import numpy as np

from .prbs import PERIOD, prbs7
from .wrdata import net

GUARD = 0.05      # UI before the next edge
APERTURE_STEP = 1e-12
REARM = 0.25      # clk must fall below this fraction of its swing
PERIOD_TOL = 0.02  # clock period against --ui
MIN_BITS = 8      # a shorter window of PRBS7 may hold no zero


def clock_edges(t, clk):
    """Return (rising crossing times at half swing, half-swing level).

    A crossing counts only once clk has fallen below a quarter of its
    swing since the last one, so a glitch near mid-swing counts once.
    """
    lo, hi = float(clk.min()), float(clk.max())
    mid = 0.5 * (lo + hi)
    cand = np.flatnonzero((clk[:-1] < mid) & (clk[1:] >= mid))
    low = np.flatnonzero(clk < lo + REARM * (hi - lo))
    keep = []
    last = -1
    for i in cand:
        lows = np.searchsorted(low, [last, i], "right")
        if lows[1] > lows[0]:
            keep.append(i)
            last = i
    i = np.array(keep, dtype=int)
    if i.size == 0:
        return np.zeros(0), mid
    # linear interpolation between samples
    frac = (mid - clk[i]) / (clk[i + 1] - clk[i])
    return t[i] + frac * (t[i + 1] - t[i]), mid


def _check_period(edges, ui):
    """Fail when the clock period differs from ui."""
    if edges.size < 2:
        return
    period = float(np.median(np.diff(edges)))
    if abs(period / ui - 1) > PERIOD_TOL:
        raise ValueError(f"clock period {period:.4g} s differs from "
                         f"--ui {ui:.4g} s")


def sample_decisions(t, clk, dout, ui, bits):
    """Return (edge times, decisions 0/1) of the last bits edges.

    dout is read (1 - GUARD) UI after each edge against the clock's
    half-swing level; edges without a full UI after them are dropped.
    """
    if bits < MIN_BITS:
        raise ValueError(f"--bits must be at least {MIN_BITS}")
    edges, mid = clock_edges(t, clk)
    _check_period(edges, ui)
    ts = edges + (1 - GUARD) * ui
    edges, ts = edges[ts <= t[-1]], ts[ts <= t[-1]]
    if edges.size < bits:
        raise ValueError(f"only {edges.size} decisions, {bits} needed")
    edges, ts = edges[-bits:], ts[-bits:]
    dec = (np.interp(ts, t, dout) > mid).astype(np.int8)
    return edges, dec


def references(n):
    """Return PRBS7 at every cyclic latency: row L is ref[(j + L) % 127]."""
    idx = (np.arange(PERIOD)[:, None] + np.arange(n)[None, :]) % PERIOD
    return prbs7()[idx]


def bit_errors(dec):
    """Return the least error count over all latencies."""
    ref = references(dec.size)
    return int((ref != dec[None, :]).sum(axis=1).min())


def eye_height(low, high=None):
    """Return the largest eye over all latencies, in the unit of the input.

    low and high are each bit's least and greatest value in the aperture.
    Eye = min over '1' bits of low minus max over '0' bits of high;
    negative if closed.
    """
    high = low if high is None else high
    ref = references(low.size)
    ones = np.where(ref == 1, low[None, :], np.inf).min(axis=1)
    zeros = np.where(ref == 0, high[None, :], -np.inf).max(axis=1)
    return float((ones - zeros).max())


def aperture_offsets(aperture, ui):
    """Return the times after an edge at which the eye is read."""
    start, end = (float(a) for a in aperture)
    if not 0 <= start <= end < ui:
        raise ValueError(f"aperture {start:.4g} to {end:.4g} s must lie "
                         f"within one UI after the edge")
    count = int(round((end - start) / APERTURE_STEP)) + 1
    return np.linspace(start, end, count)


def prbs_figures(wave, ui=1e-9, bits=PERIOD, aperture=(0.0, 0.0)):
    """Return (errors, eye_mv) from a Waveform with clk, dout, op, on.

    aperture is the window (start, end) after each clock edge, in s.
    """
    t = wave["time"]
    clk, dout = net(wave, "clk"), net(wave, "dout")
    vdiff = net(wave, "op") - net(wave, "on")
    offsets = aperture_offsets(aperture, ui)
    edges, dec = sample_decisions(t, clk, dout, ui, bits)
    seen = np.interp(edges[:, None] + offsets[None, :], t, vdiff)
    eye = eye_height(seen.min(axis=1), seen.max(axis=1))
    return bit_errors(dec), 1e3 * eye


def eye_centre_delay(t, vdiff, ui, aperture_mid, start=10e-9, count=8,
                     half_edge=20e-12):
    """Return the clock delay that puts the aperture's middle on the eye.

    As the prbs bench's first pass: the circular mean of the first count
    zero crossings of vdiff after start is the eye's edge, half a UI later
    is its centre, and the clock's mid crossing (half_edge after its
    delay) must lead that by aperture_mid.  The result lies in [0, ui).
    """
    t = np.asarray(t, float)
    v = np.asarray(vdiff, float)
    sel = t >= start
    t, v = t[sel], v[sel]
    idx = np.flatnonzero(np.signbit(v[:-1]) != np.signbit(v[1:]))[:count]
    if idx.size < count:
        raise ValueError(f"only {idx.size} crossings after {start:.3g} s, "
                         f"{count} needed")
    tx = t[idx] + (t[idx + 1] - t[idx]) * v[idx] / (v[idx] - v[idx + 1])
    angle = np.arctan2(np.sin(2 * np.pi * tx / ui).sum(),
                       np.cos(2 * np.pi * tx / ui).sum())
    centre = (angle / (2 * np.pi) + 0.5) % 1.0
    return float((centre * ui - half_edge - aperture_mid) % ui)
