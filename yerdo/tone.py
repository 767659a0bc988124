#-------------------------------------------------------------------------------
# tone.py  Supply tone referred to input current
#-------------------------------------------------------------------------------
"""Amplitude of one tone in v(op) - v(on), referred to the input by Zt.

iin_pp = 2 * |V(f)| / |Zt(f)|: the DFT gives the peak amplitude, the
figure is peak-to-peak.
"""

import numpy as np

from .wrdata import net

POINTS_PER_PERIOD = 1000  # 10 ps at 100 MHz, far above the 1 GHz clock
FREQ_TOL = 0.01


def tone_amplitude(t, v, freq, periods):
    """Return the peak amplitude of v at freq over the last periods.

    v is resampled linearly onto a uniform grid spanning a whole number
    of tone periods that ends at the last time point; one DFT bin.
    """
    if periods < 1:
        raise ValueError("--periods must be at least 1")
    span = periods / freq
    t0 = t[-1] - span
    if t0 < t[0]:
        raise ValueError(f"record of {t[-1] - t[0]:.4g} s is shorter than "
                         f"{periods} periods of {freq:.4g} Hz")
    n = periods * POINTS_PER_PERIOD
    grid = t0 + span * np.arange(n) / n
    x = np.interp(grid, t, v)
    bin_ = np.sum(x * np.exp(-2j * np.pi * freq * (grid - t0)))
    return 2 * abs(bin_) / n


def zt_magnitude(wave, freq):
    """Return abs(Zt) in ohm at freq from an AC Waveform of one vector."""
    f = wave["frequency"]
    names = [name for name in wave if name != "frequency"]
    if len(names) != 1:
        raise ValueError(f"{wave.path}: expected one vector v(op)-v(on), "
                         f"found {len(names) or 'none'}")
    i = int(np.argmin(np.abs(f - freq)))
    if abs(f[i] / freq - 1) > FREQ_TOL:
        raise ValueError(f"{wave.path}: no point within 1 % of "
                         f"{freq:.4g} Hz (nearest {f[i]:.4g} Hz)")
    zt = abs(wave[names[0]][i])
    if zt == 0:
        raise ValueError(f"{wave.path}: Zt is zero at {f[i]:.4g} Hz")
    return float(zt)


def iin_pp_ua(wave, zt_ohm, freq, periods):
    """Return the tone's input-referred peak-to-peak current in uA."""
    t = wave["time"]
    vdiff = net(wave, "op") - net(wave, "on")
    amp = tone_amplitude(t, vdiff, freq, periods)
    return 1e6 * 2 * amp / zt_ohm
