#-------------------------------------------------------------------------------
# test_eye.py  Bit errors and eye height, known answers
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from yerdo.eye import clock_edges, prbs_figures, sample_decisions
from yerdo.wrdata import read_wrdata

AMP = 0.1  # eye of the clean case, V


def figures(path, **kw):
    return prbs_figures(read_wrdata(path), **kw)


def vdiff(bits, amp=AMP, offset=0.0):
    return offset + amp * (np.asarray(bits) - 0.5)


# sampling
def test_clock_edges_at_half_swing(prbs_file, bits, clock_rises):
    w = read_wrdata(prbs_file(bits, vdiff(bits)))
    edges, mid = clock_edges(w["time"], w["v(clk)"])
    assert mid == pytest.approx(0.6)
    assert np.allclose(edges, clock_rises, rtol=0, atol=0.5e-12)


def test_glitch_on_clock_counts_once(prbs_file, bits, clock_rises):
    w = read_wrdata(prbs_file(bits, vdiff(bits), glitch=0.8))
    edges, _ = clock_edges(w["time"], w["v(clk)"])
    assert edges.size == clock_rises.size
    assert figures(prbs_file(bits, vdiff(bits), glitch=0.8))[0] == 0


def test_decision_k_belongs_to_edge_k(prbs_file, bits, clock_rises):
    w = read_wrdata(prbs_file(bits, vdiff(bits)))
    edges, dec = sample_decisions(w["time"], w["v(clk)"], w["v(dout)"],
                                  1e-9, 127)
    # the last edge has no full UI after it
    assert np.allclose(edges, clock_rises[-128:-1], rtol=0, atol=0.5e-12)
    assert (dec == bits[-127:]).all()


def test_nets_inside_the_receiver(prbs_file, bits):
    # as bench/prbs.sp writes them
    p = prbs_file(bits, vdiff(bits))
    p.write_text(p.read_text().replace("v(op)  ", "v(xdut.op)", 1)
                 .replace("v(on)  ", "v(xdut.on)", 1))
    assert "v(xdut.on)" in p.read_text().splitlines()[0]
    errors, eye = figures(p)
    assert errors == 0 and eye == pytest.approx(100.0, rel=1e-3)


# bit errors
def test_clean_stream_no_errors(prbs_file, bits):
    assert figures(prbs_file(bits, vdiff(bits)))[0] == 0


def test_one_flipped_bit_one_error(prbs_file, bits):
    dec = bits.copy()
    dec[-60] ^= 1
    assert figures(prbs_file(dec, vdiff(bits)))[0] == 1


def test_flip_before_window_not_counted(prbs_file, bits):
    dec = bits.copy()
    dec[5] ^= 1
    assert figures(prbs_file(dec, vdiff(bits)))[0] == 0


def test_inverted_stream_many_errors(prbs_file, bits):
    # complement of an m-sequence agrees 64 of 127 with any shift
    assert figures(prbs_file(1 - bits, vdiff(bits)))[0] == 63


@pytest.mark.parametrize("level, errors", [(0.0, 64), (1.2, 63)])
def test_stuck_output(prbs_file, bits, level, errors):
    assert figures(prbs_file(bits, vdiff(bits), stuck=level))[0] == errors


def test_too_few_decisions_fails(prbs_file, bits):
    short = bits[:126]
    with pytest.raises(ValueError, match="only 126 decisions"):
        figures(prbs_file(short, vdiff(short)))


def test_wrong_ui_fails(prbs_file, bits):
    with pytest.raises(ValueError, match="clock period"):
        figures(prbs_file(bits, vdiff(bits)), ui=0.8e-9)


# eye height
def test_eye_clean_in_mv(prbs_file, bits):
    eye = figures(prbs_file(bits, vdiff(bits)))[1]
    assert eye == pytest.approx(100.0, rel=1e-3)


def test_eye_half_size_reads_half(prbs_file, bits):
    full = figures(prbs_file(bits, vdiff(bits), name="a.dat"))[1]
    v = vdiff(bits, AMP / 2, 0.03)
    half = figures(prbs_file(bits, v, name="b.dat"))[1]
    assert half / full == pytest.approx(0.5, rel=1e-3)


def test_eye_closed_reads_negative(prbs_file, bits):
    # s = +-1; v = A (s[k] + s[k-1] + s[k-2] / 2) gives min '1' = -A/2
    # and max '0' = +A/2 at the best latency: eye = -A
    s = 2.0 * bits - 1
    v = AMP * (s + np.roll(s, 1) + 0.5 * np.roll(s, 2))
    assert figures(prbs_file(bits, v))[1] == pytest.approx(-100.0, rel=1e-3)


def test_eye_of_inverted_signal_closed(prbs_file, bits):
    # polarity is fixed: no latency turns an inverted eye open
    eye = figures(prbs_file(bits, -vdiff(bits)))[1]
    assert eye == pytest.approx(-100.0, rel=1e-3)


# eye over the aperture
@pytest.mark.parametrize("end, eye", [(450e-12, 100.0), (550e-12, 50.0),
                                      (600e-12, 0.0)])
def test_aperture_reaching_the_next_bit(prbs_file, bits, end, eye):
    # the next bit boundary is half a UI after the edge, its ramp 200 ps
    got = figures(prbs_file(bits, vdiff(bits)), aperture=(0.0, end))[1]
    assert got == pytest.approx(eye, abs=0.2)


def test_aperture_sees_a_dip_the_edge_misses(prbs_file, bits):
    # a 40 ps kick 80 ps after every edge halves each bit's value
    p = prbs_file(bits, vdiff(bits))
    w = read_wrdata(p)
    edges, _ = clock_edges(w["time"], w["v(clk)"])
    t = w["time"]
    near = np.zeros_like(t, dtype=bool)
    for e in edges:
        near |= (t > e + 60e-12) & (t < e + 100e-12)
    for name in ("v(op)", "v(on)"):
        w[name] = np.where(near, 0.5 * (w[name] - 0.6) + 0.6, w[name])
    edge = prbs_figures(w)[1]
    window = prbs_figures(w, aperture=(0.0, 150e-12))[1]
    assert edge == pytest.approx(100.0, rel=1e-3)
    assert window == pytest.approx(50.0, abs=0.5)


@pytest.mark.parametrize("aperture", [(100e-12, 50e-12), (-10e-12, 50e-12),
                                      (0.0, 1e-9)])
def test_aperture_out_of_order_fails(prbs_file, bits, aperture):
    with pytest.raises(ValueError, match="aperture"):
        figures(prbs_file(bits, vdiff(bits)), aperture=aperture)
