#-------------------------------------------------------------------------------
# test_fit.py  Model parameter fits, known answers
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from yerdo.eye import eye_centre_delay
from yerdo.fit import (FitError, ZtFit, fit_kick, fit_noise, fit_zt,
                       noise_rms, zt_response)

TRUE = dict(z0=16.5e3, fu=310e3, fx=460e3, f0=0.91e9, q=0.84, fp1=1.46e9,
            fp2=5.8e9, tau=40e-12)


def sweep(points_per_decade=40):
    return np.logspace(3, 10, 7 * points_per_decade + 1)


# transimpedance
def test_zt_fit_recovers_parameters():
    f = sweep()
    fit = fit_zt(f, zt_response(f, **TRUE))
    for name in ("z0", "fu", "fx", "f0", "q", "fp1"):
        assert getattr(fit, name) == pytest.approx(TRUE[name], rel=0.01)
    assert fit.fp2 == pytest.approx(TRUE["fp2"], rel=0.05)
    assert fit.rms_db < 0.01


def test_zt_fit_poles_in_order():
    f = sweep()
    swapped = dict(TRUE, fp1=TRUE["fp2"], fp2=TRUE["fp1"])
    fit = fit_zt(f, zt_response(f, **swapped))
    assert fit.fp1 < fit.fp2
    assert fit.fp1 == pytest.approx(TRUE["fp1"], rel=0.01)


def test_zt_fit_high_pass_corner():
    # a first-order loop: fx far above fu gives its corner at fu
    fit = ZtFit(1e4, 200e3, 1e12, 1e9, 0.7, 2e9, 4e9, 0.0, 0.0, 0.0)
    assert fit.fhp == pytest.approx(200e3, rel=0.01)


def test_zt_fit_double_gain_seen():
    f = sweep()
    fit = fit_zt(f, 2 * zt_response(f, **TRUE))
    assert fit.z0 == pytest.approx(2 * TRUE["z0"], rel=0.01)


@pytest.mark.parametrize("case", ["inverted", "short", "nan", "flat"])
def test_zt_fit_bad_input_fails(case):
    f = sweep()
    z = zt_response(f, **TRUE)
    if case == "inverted":
        z = -z
    elif case == "short":
        f, z = f[:10], z[:10]
    elif case == "nan":
        z[50] = np.nan
    else:
        z = np.full_like(z, 1e4)
    with pytest.raises(FitError):
        fit_zt(f, z)


# noise
def zt_of_test(f):
    return zt_response(np.asarray(f, float), **TRUE)


def test_noise_fit_recovers_terms():
    terms = (2.0e-24, 3.0e-42, 4.0e-61)
    f = np.logspace(3, 9, 121)
    s_in = terms[0] + terms[1] * f ** 2 + terms[2] * f ** 4
    vn = np.sqrt(s_in) * np.abs(zt_of_test(f))
    fitted = fit_noise(f, vn, zt_of_test)
    for got, want in zip(fitted, terms):
        assert got == pytest.approx(want, rel=0.01)


def test_noise_fit_fails_on_missing_band():
    f = np.logspace(3, 6, 31)
    with pytest.raises(FitError):
        fit_noise(f, np.full_like(f, 1e-8), zt_of_test)


def test_noise_rms_single_pole():
    # |Z|^2 = R^2 / (1 + (f/fp)^2): the integral is R^2 A fp atan(f_hi/fp)
    r, fp, a = 1e4, 5e8, 4e-24
    got = noise_rms(lambda f: r / (1 + 1j * np.asarray(f) / fp), (a, 0, 0),
                    f_lo=1.0, f_hi=1e9, f_mid=1.0)
    want = np.sqrt(a * fp * np.arctan(1e9 / fp)) * r / abs(r / (1 + 1j / fp))
    assert got == pytest.approx(want, rel=0.005)


# kickback
def test_kick_fit_triangle():
    t = np.arange(0, 20e-9, 1e-12)
    edges = 1e-9 * np.arange(2, 18) + 0.3e-9
    level = np.where(np.arange(edges.size) % 2, 0.08, -0.05)
    v = np.zeros_like(t)
    for k, e in enumerate(edges):
        seg = (t >= e - 0.6e-9) & (t < e + 0.4e-9)
        v[seg] = level[k]
        tau = t[seg] - e
        shape = np.interp(tau, [30e-12, 80e-12, 170e-12], [0, 1, 0])
        v[seg] *= 1 - 0.3 * shape
    fit = fit_kick(t, v, edges)
    assert fit.gain == pytest.approx(0.3, rel=0.02)
    assert fit.peak == pytest.approx(80e-12, abs=2e-12)
    assert fit.t0 == pytest.approx(30e-12, abs=3e-12)
    assert fit.t1 == pytest.approx(170e-12, abs=3e-12)


def test_kick_fit_needs_edges():
    t = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(FitError):
        fit_kick(t, np.ones_like(t), [1.95e-9])


# clock placement
@pytest.mark.parametrize("edge_ps", [100, 450, 900])
def test_eye_centre_delay(edge_ps):
    t_ps = np.arange(0, 42000, 5)
    bits = np.resize([1, 0, 0, 1, 1, 1, 0, 1, 0, 0], 42)
    k = (t_ps - edge_ps) // 1000
    prev = bits[(k - 1) % 42]
    frac = np.clip(((t_ps - edge_ps) % 1000) / 300, 0, 1)
    level = prev + (bits[k % 42] - prev) * frac
    # crossings half way up the 300 ps ramps
    delay = eye_centre_delay(t_ps * 1e-12, level - 0.5, 1e-9, 70e-12)
    centre = (edge_ps * 1e-12 + 0.15e-9 + 0.5e-9) % 1e-9
    want = (centre - 20e-12 - 70e-12) % 1e-9
    assert delay == pytest.approx(want, abs=2e-12)


def test_eye_centre_delay_needs_crossings():
    t = np.arange(0, 42e-9, 5e-12)
    with pytest.raises(ValueError):
        eye_centre_delay(t, np.ones_like(t), 1e-9, 70e-12)
