#-------------------------------------------------------------------------------
# test_prbs.py  PRBS7 sequence and the PWL bit source
#-------------------------------------------------------------------------------
import re
import shlex
from pathlib import Path

import numpy as np
import pytest

from yerdo.__main__ import parse
from yerdo.prbs import prbs7, pwl_points, pwl_text

INC = Path(__file__).parents[1] / "bench" / "prbs7.inc"
UI, EDGE, START = 1e-9, 125e-12, 2e-9


# sequence
def test_prbs7_known_start():
    b = prbs7()
    assert b.size == 127 and b.sum() == 64
    assert "".join(map(str, b[:24])) == "111111100000010000011000"


def test_prbs7_recurrence_and_period():
    b = prbs7()
    n = np.arange(127)
    # x^7 + x^6 + 1: b[n+7] = b[n] xor b[n+1]
    assert (b[(n + 7) % 127] == b[n] ^ b[(n + 1) % 127]).all()
    words = {tuple(np.roll(b, -k)[:7]) for k in range(127)}
    assert len(words) == 127 and (0,) * 7 not in words


# pwl source
def level(t, nbits=300):
    times, levels = pwl_points(nbits, UI, EDGE, START)
    return np.interp(t, times, levels)


def test_pwl_mean_before_start():
    assert np.allclose(level(np.linspace(0, START, 50)), 0.5)


def test_pwl_bits_repeat():
    centres = START + (np.arange(300) + 0.5) * UI
    assert (level(centres) == np.resize(prbs7(), 300)).all()


def test_pwl_edge_is_100ps_10_90():
    # bit 7 is the first fall, bit 13 the first rise after it
    fall = START + 7 * UI + np.array([0.1, 0.9]) * EDGE
    rise = START + 13 * UI + np.array([0.1, 0.9]) * EDGE
    assert np.allclose(level(fall), [0.9, 0.1])
    assert np.allclose(level(rise), [0.1, 0.9])
    assert np.diff(fall)[0] == pytest.approx(100e-12)


@pytest.mark.parametrize("edge", [0.0, UI, 2 * UI])
def test_pwl_bad_edge_raises(edge):
    with pytest.raises(ValueError):
        pwl_points(10, UI, edge, START)


def test_committed_include_is_regenerated():
    text = INC.read_text()
    command = re.search(r"^\* made by: (.*)$", text, re.M).group(1)
    args = parse(shlex.split(command)[3:])
    made = (args.bits, args.ui, args.edge, args.start)
    assert made == (300, UI, EDGE, START)
    assert text == pwl_text(args.bits, args.ui, args.edge, args.start,
                            command)


def test_include_numbers_match_points():
    body = INC.read_text().split("pwl(", 1)[1].split(")", 1)[0]
    words = body.replace("\n+", " ").split()
    nums = [float(w[:-1]) * 1e-9 if w.endswith("n") else float(w)
            for w in words]
    times, levels = pwl_points(300, UI, EDGE, START)
    assert np.allclose(nums[0::2], times, rtol=0, atol=1e-16)
    assert np.allclose(nums[1::2], levels)
    assert (np.diff(nums[0::2]) > 0).all()
