#-------------------------------------------------------------------------------
# fit.py  Model parameters fitted to the block runs
#-------------------------------------------------------------------------------
"""Transimpedance and noise of the receiver in the model's own terms.

Zt(f) = Z0 * HP(f) * T(f) * P1(f) * P2(f) * exp(-j 2 pi f tau), where T is
the TIA's second-order response of (A.1) in the appendix to chapter 3 of
the thesis "Enhancing Performance of Analog Mixed Signal Circuits using
Integrated Silicon-Photonics" and P1 and P2 are the post-amplifier's poles.
HP = 1 / (1 + L) is the offset loop's high-pass, with the loop gain
L = fu / (jf (1 + jf/fx)): an integrator of unity-gain frequency fu and
the pole fx of its filter, which gives the loop's peaking.  The model
leaves tau out, since a pure delay moves the eye, not its shape.  The input-referred noise density has
the form of (A.6), A + B f^2 + C f^4.
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares, nnls


class FitError(ValueError):
    """Data that can't be fitted."""


@dataclass
class ZtFit:
    """Fitted transimpedance; frequencies in Hz, Z0 in ohm, tau in s."""

    z0: float
    fu: float
    fx: float
    f0: float
    q: float
    fp1: float
    fp2: float
    tau: float
    rms_db: float      # residual of the magnitude fit
    rms_deg: float     # residual of the phase fit

    def __call__(self, f):
        return zt_response(np.asarray(f, float), self.z0, self.fu, self.fx,
                           self.f0, self.q, self.fp1, self.fp2, self.tau)

    @property
    def fhp(self):
        """Return the -3 dB corner of the high-pass, Hz."""
        f = np.logspace(np.log10(self.fu) - 3, np.log10(self.fu) + 3, 6001)
        hp = np.abs(1 / (1 + self.fu / (1j * f * (1 + 1j * f / self.fx))))
        return float(f[np.argmax(hp >= 1 / np.sqrt(2))])


def zt_response(f, z0, fu, fx, f0, q, fp1, fp2, tau):
    """Return the complex Zt of the model at frequencies f."""
    s = 1j * f
    hp = 1 / (1 + fu / (s * (1 + s / fx)))
    tia = 1 / (1 + s / (q * f0) + (s / f0) ** 2)        # (A.1)
    post = 1 / ((1 + s / fp1) * (1 + s / fp2))
    return z0 * hp * tia * post * np.exp(-2j * np.pi * f * tau)


# ------------------------------------------------------------------------------
# Transimpedance
# ------------------------------------------------------------------------------
FIT_FLOOR_DB = 30.0    # points more than this below mid-band are left out


def _crossing(f, mag, level, rising):
    """Return the first frequency where mag crosses level, log-interpolated."""
    above = mag >= level
    idx = np.flatnonzero(above[1:] != above[:-1])
    if rising:
        idx = [i for i in idx if above[i + 1]]
    else:
        idx = [i for i in idx if not above[i + 1]]
    if not idx:
        return None
    i = idx[0] if rising else idx[-1]
    x = (level - mag[i]) / (mag[i + 1] - mag[i])
    return float(np.exp(np.log(f[i]) + x * np.log(f[i + 1] / f[i])))


def fit_zt(f, z, f_mid=10e6):
    """Return a ZtFit of complex transimpedance samples z at frequencies f."""
    f = np.asarray(f, float)
    z = np.asarray(z, complex)
    if f.size < 20 or f.shape != z.shape:
        raise FitError("need at least 20 frequency points with one Zt each")
    if not (np.all(np.isfinite(z)) and np.all(np.diff(f) > 0)):
        raise FitError("frequencies must rise and Zt must be finite")
    mag = np.abs(z)
    z_mid = float(np.interp(np.log(f_mid), np.log(f), mag))
    if z_mid <= 0:
        raise FitError("no transimpedance at mid-band")
    if np.real(z[np.argmin(abs(f - f_mid))]) < 0:
        raise FitError("Zt is inverted at mid-band")

    # starting point
    fhp = _crossing(f, mag, z_mid / np.sqrt(2), rising=True) or f[0]
    bw = _crossing(f, mag, z_mid / np.sqrt(2), rising=False)
    if bw is None:
        raise FitError("no -3 dB point above mid-band")
    keep = mag >= z_mid * 10 ** (-FIT_FLOOR_DB / 20)
    fk, zk = f[keep], z[keep]
    x0 = np.log([z_mid, fhp, 20 * fhp, 1.3 * bw, 0.7, 2.5 * bw, 5 * bw])
    x0 = np.append(x0, 0.0)

    def residual(x):
        zm = zt_response(fk, *np.exp(x[:7]), x[7] * 1e-12)
        r = np.log(zm / zk)
        return np.concatenate([r.real, r.imag])

    lo = np.log([z_mid / 3, fhp / 10, fhp, bw / 5, 0.3, bw / 3, bw / 3])
    hi = np.log([z_mid * 3, fhp * 10, bw, bw * 10, 3.0, bw * 100, bw * 100])
    res = least_squares(residual, x0, bounds=(np.append(lo, -200.0),
                                              np.append(hi, 200.0)))
    if not res.success:
        raise FitError(f"Zt fit failed: {res.message}")
    z0, fu, fx, f0, q, fp1, fp2 = np.exp(res.x[:7])
    fp1, fp2 = sorted((fp1, fp2))
    r = res.fun.reshape(2, -1)
    return ZtFit(float(z0), float(fu), float(fx), float(f0), float(q),
                 float(fp1), float(fp2), float(res.x[7] * 1e-12),
                 float(np.sqrt(np.mean((20 / np.log(10) * r[0]) ** 2))),
                 float(np.sqrt(np.mean(np.degrees(r[1]) ** 2))))


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
NOISE_BAND = (10e6, 1e9)   # below it the flicker noise is the loop's


def fit_noise(f, vn, zt, band=NOISE_BAND):
    """Return (A, B, C) of A + B f^2 + C f^4 in A^2/Hz, f in Hz.

    vn is the output noise density in V/rtHz at frequencies f, zt a
    callable giving the transimpedance there.  Every point weighs the same
    in relative terms; the terms are kept non-negative.
    """
    f = np.asarray(f, float)
    vn = np.asarray(vn, float)
    if f.shape != vn.shape or not np.all(np.isfinite(vn)) or (vn <= 0).any():
        raise FitError("noise density must be positive and finite")
    sel = (f >= band[0]) & (f <= band[1])
    if sel.sum() < 5:
        raise FitError(f"fewer than 5 noise points within {band[0]:.3g} to "
                       f"{band[1]:.3g} Hz")
    f, vn = f[sel], vn[sel]
    s_in = vn ** 2 / np.abs(zt(f)) ** 2
    basis = np.stack([np.ones_like(f), f ** 2, f ** 4], axis=1)
    scale = basis.max(axis=0)
    coef, _ = nnls(basis / scale / s_in[:, None], np.ones_like(f))
    return tuple(float(c) for c in coef / scale)


def noise_rms(zt, terms, f_lo=1e3, f_hi=1e9, f_mid=10e6, points=4000):
    """Return the output noise over f_lo..f_hi divided by |Zt(f_mid)|, A."""
    f = np.logspace(np.log10(f_lo), np.log10(f_hi), points)
    a, b, c = terms
    s_out = np.abs(zt(f)) ** 2 * (a + b * f ** 2 + c * f ** 4)
    total = np.sum(0.5 * (s_out[1:] + s_out[:-1]) * np.diff(f))
    return float(np.sqrt(total) / abs(zt(f_mid)))


# ------------------------------------------------------------------------------
# Kickback
# ------------------------------------------------------------------------------
KICK_WINDOW = (0.0, 250e-12)   # after the clock's mid crossing
KICK_REF = 20e-12              # pins read this long before the edge


@dataclass
class KickFit:
    """Triangle of the pins' dip after a clock edge, times in s."""

    gain: float     # dip at its deepest, as a share of the pins' value
    t0: float
    peak: float
    t1: float


def fit_kick(t, vpins, edges, step=1e-12):
    """Return the KickFit of the pins' differential after each edge.

    The dip after every edge is taken relative to the pins' value just
    before it and averaged over the edges.  The triangle has the dip's
    depth and time, and meets zero where the straight lines through its
    half-depth points do.
    """
    t = np.asarray(t, float)
    v = np.asarray(vpins, float)
    edges = np.asarray(edges, float)
    edges = edges[(edges - KICK_REF >= t[0]) & (edges + KICK_WINDOW[1] <= t[-1])]
    if edges.size < 2:
        raise FitError("fewer than two clock edges with a full kick window")
    tau = np.arange(KICK_WINDOW[0], KICK_WINDOW[1] + step / 2, step)
    ref = np.interp(edges - KICK_REF, t, v)
    if (np.abs(ref) == 0).any():
        raise FitError("the pins are at zero before an edge")
    dip = 1 - np.mean(np.interp(edges[:, None] + tau, t, v) / ref[:, None],
                      axis=0)
    i = int(np.argmax(dip))
    depth = float(dip[i])
    if depth <= 0:
        return KickFit(0.0, 0.0, 0.0, 0.0)
    half = dip >= depth / 2
    rise = i
    while rise > 0 and half[rise - 1]:
        rise -= 1
    fall = i
    while fall < tau.size - 1 and half[fall + 1]:
        fall += 1
    t_rise = tau[rise] if rise == 0 else np.interp(
        depth / 2, [dip[rise - 1], dip[rise]], [tau[rise - 1], tau[rise]])
    t_fall = tau[fall] if fall == tau.size - 1 else np.interp(
        depth / 2, [dip[fall + 1], dip[fall]], [tau[fall + 1], tau[fall]])
    peak = float(tau[i])
    return KickFit(depth, float(max(0.0, 2 * t_rise - peak)), peak,
                   float(2 * t_fall - peak))
