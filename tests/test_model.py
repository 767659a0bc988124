#-------------------------------------------------------------------------------
# test_model.py  Real-number model under Icarus, known answers
#-------------------------------------------------------------------------------
import subprocess
from pathlib import Path

import numpy as np
import pytest

from yerdo.eye import eye_centre_delay, prbs_figures
from yerdo.fit import noise_rms, zt_response
from yerdo.tone import tone_amplitude
from yerdo.wrdata import read_wrdata

MODEL = Path(__file__).parents[1] / "model"
CHAIN = dict(z0=10e3, fu=1e3, fx=1e6, f0=1.0e9, q=0.7, fp1=2.0e9,
             fp2=5.0e9, tau=0.0)


def compile_model(folder, dt_ps=5.0, **extra):
    """Compile the model with CHAIN and extra parameters; return the image."""
    params = {"DT_PS": dt_ps, "ZT0_OHM": CHAIN["z0"], "FU_HZ": CHAIN["fu"],
              "FX_HZ": CHAIN["fx"], "F0_HZ": CHAIN["f0"], "QT": CHAIN["q"],
              "FP1_HZ": CHAIN["fp1"], "FP2_HZ": CHAIN["fp2"], "NA": 0.0}
    params.update(extra)
    (folder / "yerdo_rx_params.svh").write_text(
        "".join(f"defparam rx.{k} = {v!r};\n" for k, v in params.items()))
    image = folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(image),
                    str(MODEL / "yerdo_rx.sv"), str(MODEL / "yerdo_rx_tb.sv")],
                   check=True)
    return image


def run(image, **plusargs):
    out = image.parent / f"{plusargs['mode']}.dat"
    args = [f"+{k}={v}" for k, v in plusargs.items()]
    subprocess.run(["vvp", "-n", str(image), f"+out={out}"] + args,
                   check=True, capture_output=True)
    return out


# transfer
@pytest.mark.parametrize("freq", [100e6, 700e6, 1.5e9])
def test_sine_follows_the_equations(tmp_path, freq):
    image = compile_model(tmp_path)
    w = read_wrdata(run(image, mode="wave", freq_hz=freq, ipp_ua=2, bits=60))
    amp = tone_amplitude(w["time"], w["v(vd)"], freq, int(20e-9 * freq))
    want = 1e-6 * abs(zt_response(freq, **CHAIN))
    assert amp == pytest.approx(want, rel=0.01)


def test_offset_loop_removes_dc(tmp_path):
    # a 20 MHz first-order loop leaves 1 % of a 200 kHz sine
    image = compile_model(tmp_path, dt_ps=100.0, FU_HZ=20e6, FX_HZ=1e12)
    w = read_wrdata(run(image, mode="wave", freq_hz=2e5, ipp_ua=2,
                        bits=10000))
    amp = tone_amplitude(w["time"], w["v(vd)"], 2e5, 1)
    assert amp == pytest.approx(1e-6 * 1e4 * 1e-2, rel=0.02)


# noise
@pytest.mark.parametrize("terms", [(4e-24, 0, 0), (1e-24, 2e-42, 3e-61)])
def test_noise_rms(tmp_path, terms):
    image = compile_model(tmp_path, dt_ps=25.0, NA=terms[0], NB=terms[1],
                          NC=terms[2], FU_HZ=1e5, FX_HZ=1e9)
    w = read_wrdata(run(image, mode="wave", noise=1, bits=4000))
    v = w["v(vd)"][w["time"] > 1e-7]
    zt = lambda f: zt_response(np.asarray(f), **dict(CHAIN, fu=1e5, fx=1e9))
    want = noise_rms(zt, terms, f_lo=1e3, f_hi=20e9, f_mid=1e8) \
        * abs(zt(1e8))
    assert np.std(v) == pytest.approx(want, rel=0.05)


# records
def test_eye_mode_decides_prbs7(tmp_path):
    image = compile_model(tmp_path, TCQ_PS=300.0)
    path = run(image, mode="eye", ipp_ua=10, tclk_ps=500)
    errors, eye_mv = prbs_figures(read_wrdata(path), 1e-9, 127,
                                  (20e-12, 120e-12))
    assert errors == 0
    assert 0.5 * 100 < eye_mv < 100        # 10 uA through 10 kohm less ISI


def test_kick_narrows_the_eye(tmp_path):
    # the pins at the kick's peak, 70 ps into the aperture, hold half
    image = compile_model(tmp_path)
    w = read_wrdata(run(image, mode="eye"))
    tclk = eye_centre_delay(w["time"], w["v(xdut.op)"] - w["v(xdut.on)"],
                            1e-9, 70e-12) * 1e12
    _, eye = prbs_figures(read_wrdata(run(image, mode="eye", tclk_ps=tclk)),
                          1e-9, 127, (20e-12, 120e-12))
    image = compile_model(tmp_path, KICK=0.5, KICK_T0_PS=0.0,
                          KICK_PK_PS=90.0, KICK_T1_PS=300.0)
    _, eye_kick = prbs_figures(read_wrdata(run(image, mode="eye",
                                               tclk_ps=tclk)),
                               1e-9, 127, (20e-12, 120e-12))
    assert eye_kick / eye == pytest.approx(0.5, abs=0.05)


def prbs15(n):
    state = [1] * 15
    out = []
    for _ in range(n):
        out.append(state[14])
        state = [state[14] ^ state[13]] + state[:14]
    return np.array(out)


def test_phase_record(tmp_path):
    image = compile_model(tmp_path, dt_ps=25.0, NA=1e-24)
    path = run(image, mode="phase", ipp_ua=10, bits=300, seed=3)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# yerdo_rx phase record")
    assert "phases=40" in lines[0] and "ipp_ua=10" in lines[0]
    rows = [ln.split() for ln in lines[1:]]
    assert len(rows) == 300 and all(len(r) == 41 for r in rows)
    sent = np.array([int(r[0]) for r in rows])
    assert (sent == prbs15(300)).all()
    # light on the P half gives a positive comparator input, after a delay
    x = np.array([[float(v) for v in r[1:]] for r in rows]).ravel()
    lag = np.argmax([np.corrcoef(sent[:-2] - 0.5, x[k::40][:298])[0, 1]
                     for k in range(80)])
    assert np.corrcoef(sent[:-2] - 0.5, x[lag::40][:298])[0, 1] > 0.9
