#-------------------------------------------------------------------------------
# test_tone.py  Supply tone referred to input, known answers
#-------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from yerdo.tone import iin_pp_ua, tone_amplitude, zt_magnitude
from yerdo.wrdata import read_wrdata

CASES = Path(__file__).parent / "cases"


def iin(path, zt_path, freq=1e8, periods=10):
    z = zt_magnitude(read_wrdata(zt_path), freq)
    return iin_pp_ua(read_wrdata(path), z, freq, periods)


# single bin
@pytest.mark.parametrize("phase", [0.0, 1.0, 2.5])
def test_amplitude_is_peak(grid, phase):
    t = grid(120e-9, 3)
    v = 0.7 + 2e-3 * np.cos(2 * np.pi * 1e8 * t + phase)
    assert tone_amplitude(t, v, 1e8, 10) == pytest.approx(2e-3, rel=1e-3)


def test_short_record_fails(grid):
    t = grid(80e-9, 3)
    with pytest.raises(ValueError, match="shorter"):
        tone_amplitude(t, np.sin(2 * np.pi * 1e8 * t), 1e8, 10)


# transimpedance
def test_zt_from_ngspice_case():
    # 1 A into 10k || 2meg || 0.1p
    r = 1 / (1 / 10e3 + 1 / 2e6)
    expect = r / abs(1 + 2j * np.pi * 1e8 * r * 0.1e-12)
    got = zt_magnitude(read_wrdata(CASES / "zt.dat"), 1e8)
    assert got == pytest.approx(expect, rel=1e-6)


def test_zt_nearest_point(zt_file, zt_model):
    p = zt_file([9e7, 1.005e8, 1.2e8])
    got = zt_magnitude(read_wrdata(p), 1e8)
    assert got == pytest.approx(abs(zt_model(1.005e8)))


def test_zt_no_point_within_1pct_fails(zt_file):
    p = zt_file([9e7, 1.02e8, 1.2e8])
    with pytest.raises(ValueError, match="within 1 %"):
        zt_magnitude(read_wrdata(p), 1e8)


def test_zt_two_vectors_fails():
    with pytest.raises(ValueError, match="one vector"):
        zt_magnitude(read_wrdata(CASES / "ac.dat"), 1e8)


# referred to input
def test_one_uapp_reads_one(tone_file, zt_file):
    got = iin(tone_file("s.dat", 1.0), zt_file())
    assert got == pytest.approx(1.0, rel=0.01)


def test_scales_with_tone(tone_file, zt_file):
    got = iin(tone_file("s.dat", 0.37), zt_file())
    assert got == pytest.approx(0.37, rel=0.01)


@pytest.mark.parametrize("freq", [2.3e8, 1e9])
def test_other_frequency_reads_near_zero(tone_file, zt_file, freq):
    assert iin(tone_file("s.dat", 1.0, freq), zt_file()) < 0.01


def test_other_tone_frequency_measured(tone_file, zt_file):
    p = tone_file("s.dat", 0.8, 2.3e8)
    got = iin(p, zt_file([1e8, 2.3e8]), 2.3e8, 23)
    assert got == pytest.approx(0.8, rel=0.01)
