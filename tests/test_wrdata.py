#-------------------------------------------------------------------------------
# test_wrdata.py  Reader of ngspice wrdata files
#-------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from yerdo.wrdata import WaveformError, net, read_wrdata

CASES = Path(__file__).parent / "cases"
GOOD = (" time            v(clk)          v(dout)        \n"
        " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
        " 1.00000000e-12  1.00000000e-01  0.00000000e+00 \n"
        " 3.50000000e-12  2.00000000e-01  1.20000000e+00 \n")


def rc(f):
    """Low pass of tests/cases/wrdata.sp: 1k, 1p."""
    return 1 / (1 + 2j * np.pi * f * 1e3 * 1e-12)


# files made by ngspice
def test_tran_case():
    w = read_wrdata(CASES / "tran.dat")
    assert list(w) == ["time", "v(in)", "v(out)"]
    assert w["time"][0] == 0 and w["time"][-1] == pytest.approx(2e-9)
    assert (np.diff(w["time"]) > 0).all()
    assert w["v(in)"].max() == pytest.approx(1.0)
    assert not np.iscomplexobj(w["v(out)"])


def test_ac_case_pairs_real_and_imaginary():
    w = read_wrdata(CASES / "ac.dat")
    assert list(w) == ["frequency", "v(out)", "mag(v(out))", "v(in)"]
    f = w["frequency"]
    assert np.allclose(w["v(out)"], rc(f), rtol=1e-6)
    assert np.allclose(w["mag(v(out))"], abs(rc(f)), rtol=1e-6)
    assert np.allclose(w["v(in)"], 1.0)


def test_good_text(tmp_path):
    p = tmp_path / "w.dat"
    p.write_text(GOOD)
    w = read_wrdata(p)
    assert np.allclose(w["time"], [0, 1e-12, 3.5e-12])
    assert np.allclose(w["v(dout)"], [0, 0, 1.2])


# failures
BAD = {
    "empty": "",
    "blank": "\n  \n",
    "header only": GOOD.splitlines(True)[0],
    "garbled": GOOD.replace("2.00000000e-01", "2.0000x000e-01"),
    "short line": GOOD[:-20] + "\n",
    "long line": GOOD.replace("1.20000000e+00 ", "1.2 7.0"),
    "nan": GOOD.replace("2.00000000e-01", "nan"),
    "inf": GOOD.replace("2.00000000e-01", "inf"),
    "time back": GOOD.replace("3.50000000e-12", "0.50000000e-12"),
    "time equal": GOOD.replace("3.50000000e-12", "1.00000000e-12"),
    "no names": GOOD.split("\n", 1)[1],
    "no single scale": GOOD.replace("v(dout)", "time"),
    "repeated name": GOOD.replace("v(dout)", "v(clk)"),
}


@pytest.mark.parametrize("case", BAD)
def test_bad_text_raises(tmp_path, case):
    p = tmp_path / "bad.dat"
    p.write_text(BAD[case])
    with pytest.raises(WaveformError):
        read_wrdata(p)


def test_missing_file_raises(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_wrdata(tmp_path / "none.dat")


def test_missing_column_raises(tmp_path):
    p = tmp_path / "w.dat"
    p.write_text(GOOD)
    with pytest.raises(WaveformError, match=r"no column 'v\(op\)'"):
        read_wrdata(p)["v(op)"]


# nets inside instances
def test_net_top_or_in_instance(tmp_path):
    p = tmp_path / "w.dat"
    p.write_text(GOOD.replace("v(dout)", "v(xdut.op)"))
    w = read_wrdata(p)
    assert np.allclose(net(w, "op"), [0, 0, 1.2])
    assert np.allclose(net(w, "clk"), [0, 0.1, 0.2])
    with pytest.raises(WaveformError, match="no column v\\(on\\)"):
        net(w, "on")


def test_net_ambiguous_raises(tmp_path):
    p = tmp_path / "w.dat"
    text = GOOD.replace("v(clk)", "v(x1.op)")
    p.write_text(text.replace("v(dout)", "v(x2.op)"))
    with pytest.raises(WaveformError, match="ambiguous"):
        net(read_wrdata(p), "op")
