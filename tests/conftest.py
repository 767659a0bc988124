#-------------------------------------------------------------------------------
# conftest.py  Synthetic ngspice waveforms for the known-answer tests
#-------------------------------------------------------------------------------
"""Builders of wrdata files that look like the benches' runs.

Time steps are random (5-40 ps) and land on every corner of the
sources, as ngspice's breakpoints do; the clock has 40 ps edges, dout moves
150 ps after each rising clock edge, and v(op) - v(on) changes level in
200 ps ramps on the bit boundaries, half a UI before the clock samples.
"""

import numpy as np
import pytest

from yerdo.prbs import prbs7

UI = 1e-9
VDD = 1.2
T0 = 2e-9            # first bit boundary
NBITS = 140          # 13 more than one PRBS7 period
OFFSET = 37          # first bit's place in PRBS7
CLK_EDGE = 40e-12
DOUT_DELAY = 150e-12
DOUT_EDGE = 30e-12
BIT_EDGE = 200e-12
VCM = 0.6


def time_grid(t_end, seed, corners=()):
    """Return a non-uniform time axis from 0 to t_end.

    Random steps of 5-40 ps plus the corner times given, rounded to
    10 fs so that the file's nine digits keep them apart.
    """
    rng = np.random.default_rng(seed)
    t = np.cumsum(rng.uniform(5e-12, 40e-12, int(t_end / 5e-12) + 1))
    t = np.concatenate(([0.0], t[t < t_end], [t_end], corners))
    t = np.unique(np.round(t[(t >= 0) & (t <= t_end)], 14))
    return t


def write_wrdata(path, columns):
    """Write {name: array} as wrdata does; complex takes two columns."""
    names, data = [], []
    for name, v in columns.items():
        if np.iscomplexobj(v):
            names += [name, name]
            data += [v.real, v.imag]
        else:
            names.append(name)
            data.append(v)
    fmt = " % .8e" * len(data) + " "
    lines = [" " + "".join(f"{n:<16}" for n in names)]
    lines += [fmt % tuple(row) for row in np.array(data).T.tolist()]
    path.write_text("\n".join(lines) + "\n")
    return path


def clock(nbits):
    """Return corners of v(clk): rising edges at bit centres, 50 % duty."""
    tt, vv = [0.0], [0.0]
    for k in range(nbits + 1):
        tr = T0 + (k + 0.5) * UI
        tf = tr + 0.5 * UI
        tt += [tr - CLK_EDGE / 2, tr + CLK_EDGE / 2,
               tf - CLK_EDGE / 2, tf + CLK_EDGE / 2]
        vv += [0.0, VDD, VDD, 0.0]
    return np.array(tt), np.array(vv)


def glitches(nbits, depth):
    """Return corners of kickback dips 10-40 ps after each rising edge.

    A dip of 0.8 V takes the clock back below mid-swing, but not below
    a quarter of it.
    """
    tt, vv = [], []
    for k in range(nbits + 1):
        tr = T0 + (k + 0.5) * UI
        tt += [tr + 10e-12, tr + 25e-12, tr + 40e-12]
        vv += [0.0, -depth, 0.0]
    return np.array(tt), np.array(vv)


def steps(times, levels, edge, first):
    """Return corners of a waveform stepping to levels[k] at times[k]."""
    tt, vv = [0.0], [first]
    prev = first
    for tk, lv in zip(times, levels):
        tt += [tk, tk + edge]
        vv += [prev, lv]
        prev = lv
    return np.array(tt), np.array(vv)


@pytest.fixture
def bits():
    """The bits the light carries: NBITS of PRBS7 from place OFFSET."""
    return np.resize(np.roll(prbs7(), -OFFSET), NBITS)


@pytest.fixture
def clock_rises():
    """The clock's rising crossings at half swing, as built."""
    return T0 + (np.arange(NBITS + 1) + 0.5) * UI


@pytest.fixture
def prbs_file(tmp_path):
    """Return write(dec, vdiff, ...) -> path of a PRBS run.

    dec[k] is the decision that dout shows after clock edge k (edge k
    samples bit k); vdiff[k] is v(op) - v(on) during bit k.  glitch
    dips the clock after each rise; stuck holds dout at one level.
    """
    def write(dec, vdiff, name="prbs.dat", glitch=0.0, seed=1,
              stuck=None):
        n = len(vdiff)
        rises = T0 + (np.arange(n) + 0.5) * UI
        ck = clock(n)
        vd = steps(T0 + np.arange(n) * UI, np.asarray(vdiff, float),
                   BIT_EDGE, 0.0)
        dq = steps(rises + DOUT_DELAY, VDD * np.asarray(dec, float),
                   DOUT_EDGE, 0.0)
        gl = glitches(n, glitch)
        corners = np.concatenate([ck[0], vd[0], dq[0]]
                                 + ([gl[0]] if glitch else []))
        t = time_grid(T0 + (n + 1) * UI, seed, corners)
        v_clk = np.interp(t, *ck) + (np.interp(t, *gl) if glitch else 0)
        v_d = np.interp(t, *vd)
        if stuck is None:
            v_dout = np.interp(t, *dq)
        else:
            v_dout = np.full_like(t, stuck)
        cols = {"time": t, "v(clk)": v_clk, "v(dout)": v_dout,
                "v(op)": VCM + v_d / 2, "v(on)": VCM - v_d / 2}
        return write_wrdata(tmp_path / name, cols)
    return write


def zt(f):
    """The test's transimpedance: 20 kohm with a pole at 700 MHz."""
    return 20e3 / (1 + 1j * f / 700e6)


@pytest.fixture
def grid():
    """The builder of non-uniform time axes."""
    return time_grid


@pytest.fixture
def zt_model():
    """The test's transimpedance as a function of frequency."""
    return zt


@pytest.fixture
def zt_file(tmp_path):
    """Return write(freqs) -> path of an AC file of v(op)-v(on)."""
    def write(freqs=None, name="zt.dat"):
        f = np.logspace(6, 10, 41) if freqs is None else np.asarray(freqs)
        return write_wrdata(tmp_path / name,
                            {"frequency": f, "v(op)-v(on)": zt(f)})
    return write


@pytest.fixture
def tone_file(tmp_path):
    """Return write(name, iin_pp_ua, freq) -> path of a supply run.

    The differential output is the current tone through zt, plus a 3 mV
    offset and a 1 GHz clock kickback train.
    """
    def write(name, iin_pp_ua, freq=1e8, t_end=150e-9, seed=2):
        n = int(t_end / UI)
        edges = T0 + (np.arange(n) + 0.5) * UI
        kick = (np.concatenate([edges, edges + 15e-12, edges + 40e-12]),
                np.tile([0.0, 4e-3, 0.0], (n, 1)).T.ravel())
        order = np.argsort(kick[0])
        kick = (kick[0][order], kick[1][order])
        ck = clock(n)
        t = time_grid(t_end, seed, np.concatenate([ck[0], kick[0]]))
        amp = 0.5 * iin_pp_ua * 1e-6 * abs(zt(freq))
        vd = amp * np.sin(2 * np.pi * freq * t + 0.3) + 3e-3
        vd += np.interp(t, *kick)
        cols = {"time": t, "v(clk)": np.interp(t, *ck),
                "v(op)": VCM + vd / 2, "v(on)": VCM - vd / 2}
        return write_wrdata(tmp_path / name, cols)
    return write


@pytest.fixture
def record_file(tmp_path):
    """Return write(bits, samples, ...) -> path of a model phase record.

    samples are flattened, phases to a bit, in mV; header adds fields
    after the required ones.
    """
    def write(bits, samples, name="record.txt", phases=40, ipp_ua=10,
              ui_ps=1000, header="corner=tt seed=1"):
        table = np.column_stack([np.asarray(bits),
                                 np.reshape(samples, (len(bits), phases))])
        first = (f"# yerdo_rx phase record ui_ps={ui_ps:g} phases={phases} "
                 f"ipp_ua={ipp_ua:g} {header}")
        path = tmp_path / name
        np.savetxt(path, table, fmt=["%d"] + ["%.4f"] * phases,
                   header=first, comments="")
        return path
    return write
