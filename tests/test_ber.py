#-------------------------------------------------------------------------------
# test_ber.py  Q factor, bathtub and sensitivity, known answers
#-------------------------------------------------------------------------------
import math
import time

import numpy as np
import pytest

from yerdo.__main__ import main
from yerdo.ber import (Bathtub, RecordError, amplitude_name, bathtub,
                       ber_for_q, best_delay, best_q, crossing_times,
                       q_factor, q_for_ber, q_scan, read_record,
                       sensitivity, tail_fit)

PHASES = 40
DELAY = 2 * PHASES + 12   # receiver delay of the step records, samples
Q_TARGET = 7.034484       # Q of BER 1e-12

# jittered NRZ
CROSS_UI = 2.3            # zero crossings after each bit boundary
RAMP_UI = 0.2             # linear edge, 8 samples
EDGE_BITS = 2 ** 17

# noise and ISI of the sensitivity records
GAIN = 10.0               # mV/uA either side of zero
NOISE = 3.0               # mV
SENS_DELAY = 2 * PHASES


def random_bits(count, seed):
    return np.random.default_rng(seed).integers(0, 2, count).astype(np.int8)


def step_record(values, delay=DELAY):
    """Samples that hold values[k] over the UI starting delay after bit k."""
    return np.roll(np.repeat(np.asarray(values, dtype=float), PHASES), delay)


def gaussian_levels(bits, high, low, sigma_high, sigma_low, seed):
    """One value a bit: its level plus one Gaussian draw."""
    draw = np.random.default_rng(seed).normal(size=bits.size)
    return np.where(bits == 1, high + sigma_high * draw,
                    low + sigma_low * draw)


def nrz(bits, early=0.0, late=0.0, seed=1, shift=None, amplitude=100.0):
    """Samples of an NRZ wave with linear edges, crossing zero CROSS_UI
    after each bit boundary.

    Each crossing moves early by abs(N(0, early)) or late by
    abs(N(0, late)) with equal odds, so the early tail is that of a
    Gaussian of sigma early and the late tail one of sigma late.  shift
    replaces the random moves when given.
    """
    rng = np.random.default_rng(seed)
    level = amplitude * (2.0 * bits - 1)
    n = bits.size - 1
    if shift is None:
        size = np.abs(rng.normal(size=n))
        shift = np.where(rng.random(n) < 0.5, -early * size, late * size)
    cross = np.arange(1, n + 1) + CROSS_UI + shift
    t = np.arange(bits.size * PHASES) / PHASES

    # moves stay below 0.5 UI less half the ramp, so the crossing of
    # nominal time nearest to a sample alone shapes it
    i = np.clip(np.rint(t - CROSS_UI).astype(int) - 1, 0, n - 1)
    ramp = np.clip((t - cross[i]) / RAMP_UI + 0.5, 0, 1)
    return level[i] + (level[i + 1] - level[i]) * ramp


def transition_density(bits):
    return np.count_nonzero(np.diff(bits)) / bits.size


def noise_and_isi(bits, amplitude, isi, seed=5):
    """One value a bit: GAIN*A*s + (NOISE + isi*A)*z.

    z has zero mean and unit population sigma at each level over the
    bits that the scan pairs at SENS_DELAY (all but the last two).  The
    ISI spread moves with the same z, so it adds to the noise in line, as
    the sensitivity fit assumes, and Q = GAIN*A / (NOISE + isi*A).
    """
    z = np.random.default_rng(seed).normal(size=bits.size)
    paired = np.arange(bits.size) < bits.size - SENS_DELAY // PHASES
    for level in (0, 1):
        part = paired & (bits == level)
        mean, sigma = z[part].mean(), z[part].std()
        z[bits == level] = (z[bits == level] - mean) / sigma
    return GAIN * amplitude * (2.0 * bits - 1) + (NOISE + isi * amplitude) * z


def known_sensitivity(isi):
    return NOISE / (GAIN / Q_TARGET - isi)


# Q and BER
def test_q_for_ber_known_values():
    assert q_for_ber(1e-12) == pytest.approx(Q_TARGET, abs=1e-5)
    assert ber_for_q(Q_TARGET) == pytest.approx(1e-12, rel=1e-5)
    assert q_for_ber(0.5) == pytest.approx(0.0, abs=1e-12)
    assert q_for_ber(0.158655254) == pytest.approx(1.0, abs=1e-8)
    assert q_for_ber(0.841344746) == pytest.approx(-1.0, abs=1e-8)
    for q in (0.3, 3.0, 7.0, 12.0, 30.0):
        assert q_for_ber(ber_for_q(q)) == pytest.approx(q, rel=1e-9)


@pytest.mark.parametrize("ber", [0.0, 1.0, -1e-3, 2.0])
def test_q_for_ber_out_of_range_fails(ber):
    with pytest.raises(ValueError):
        q_for_ber(ber)


def test_q_factor_population_sigmas():
    # ones mean 2, sigma 1; zeros mean -1, sigma 0
    assert q_factor([1, 3], [-1, -1, -1]) == pytest.approx(3.0)
    assert q_factor([-1, -1, -1], [1, 3]) == pytest.approx(-3.0)


def test_q_factor_noiseless_levels():
    assert q_factor([5, 5], [-5, -5]) == math.inf
    assert q_factor([-5, -5], [5, 5]) == -math.inf
    assert q_factor([5, 5], [5, 5]) == 0.0


@pytest.mark.parametrize("ones, zeros", [([1.0], [0.0, 0.1]),
                                         ([1.0, 1.1], []),
                                         ([], [])])
def test_q_factor_too_few_samples_fails(ones, zeros):
    with pytest.raises(ValueError, match="two samples"):
        q_factor(ones, zeros)


# Q scan
@pytest.fixture(scope="module")
def levels():
    """A record of two Gaussian levels: 60 and -40 mV, 8 and 5 mV."""
    bits = random_bits(32767, 11)
    values = gaussian_levels(bits, 60.0, -40.0, 8.0, 5.0, 12)
    return bits, step_record(values)


def test_gaussian_levels_give_their_q(levels):
    bits, samples = levels
    q, delay = best_q(bits, samples, PHASES)
    assert q == pytest.approx(100 / 13, rel=0.01)
    assert DELAY <= delay < DELAY + PHASES


def test_scan_covers_eight_ui(levels):
    bits, samples = levels
    q = q_scan(bits, samples, PHASES)
    assert q.size == 8 * PHASES
    assert abs(q[DELAY - PHASES // 2]) < 0.05
    assert abs(q[DELAY + 3 * PHASES]) < 0.05


def test_half_size_eye_reads_lower(levels):
    bits, samples = levels
    full, _ = best_q(bits, samples, PHASES)

    # same noise, levels halved about their midpoint
    values = gaussian_levels(bits, 35.0, -15.0, 8.0, 5.0, 12)
    half, _ = best_q(bits, step_record(values), PHASES)
    assert half / full == pytest.approx(0.5, rel=0.01)


def test_inverted_record_reads_negative(levels):
    bits, samples = levels
    full, delay = best_q(bits, samples, PHASES)
    q, inverted_delay = best_q(bits, -samples, PHASES)
    assert q == pytest.approx(-full, rel=1e-9)
    assert inverted_delay == delay


@pytest.mark.parametrize("quiet", ["first", "second"])
def test_best_phase_is_the_quieter_half(quiet):
    # +-50 mV; 5 mV in one half of each UI and 15 mV in the other
    bits = random_bits(4000, 3)
    rng = np.random.default_rng(4)
    sigmas = (5.0, 15.0) if quiet == "first" else (15.0, 5.0)
    halves = [100.0 * (bits - 0.5) + s * rng.normal(size=bits.size)
              for s in sigmas]
    values = np.repeat(np.column_stack(halves).ravel(), PHASES // 2)
    samples = np.roll(values, DELAY)
    q, delay = best_q(bits, samples, PHASES)
    start = DELAY if quiet == "first" else DELAY + PHASES // 2
    assert start <= delay < start + PHASES // 2
    assert q == pytest.approx(10.0, rel=0.05)


def test_ties_take_the_middle_of_the_longest_run():
    q = np.array([1.0, 3.0, 3.0, 0.5, 3.0, 3.0, 3.0, 3.0, -1.0])
    assert best_delay(q) == 5
    assert best_delay(-q) == 5
    assert best_delay([2.0, -4.0, 4.0, 4.0]) == 2


# crossings
def test_crossings_interpolated():
    x = np.array([-1.0, 3.0, 3.0, 1.0, -1.0, 0.0, 0.0, 2.0])
    assert np.allclose(crossing_times(x), [0.25, 3.5, 6.0])


# bathtub
@pytest.fixture(scope="module")
def edge_bits():
    return random_bits(EDGE_BITS, 21)


def centre_delay(offset_ui=0.0):
    """Sampling delay half a UI after the crossings, moved by offset_ui."""
    return int(round((CROSS_UI + 0.5 + offset_ui) * PHASES))


@pytest.fixture(scope="module")
def jittered(edge_bits):
    """Edges jittered by a Gaussian of 0.03 UI."""
    return nrz(edge_bits, 0.03, 0.03)


def test_bathtub_of_gaussian_jitter(edge_bits, jittered):
    sigma = 0.03
    tub = bathtub(jittered, PHASES, centre_delay())
    rho = transition_density(edge_bits)
    q = q_for_ber(1e-12 / rho)
    assert tub.rho == pytest.approx(rho, rel=1e-3)
    assert tub.sigma_low == pytest.approx(sigma, rel=0.1)
    assert tub.sigma_high == pytest.approx(sigma, rel=0.1)
    assert tub.opening_ui == pytest.approx(1 - 2 * sigma * q, abs=0.03)
    assert tub.ber(tub.right_ui) == pytest.approx(1e-12, rel=1e-6)
    assert tub.ber(tub.left_ui) == pytest.approx(1e-12, rel=1e-6)


def test_bathtub_edges_from_fitted_tails():
    # half a crossing a bit: each edge where its own tail gives 2e-12
    tub = Bathtub(1e-12, 0.5, 5000, 0.0, (0.52, 0.02), (0.47, 0.04))
    q = q_for_ber(2e-12)
    assert tub.right_ui == pytest.approx(0.52 - 0.02 * q, abs=1e-9)
    assert tub.left_ui == pytest.approx(-0.53 + 0.04 * q, abs=1e-9)
    assert tub.opening_ui == pytest.approx(1.05 - 0.06 * q, abs=1e-9)
    assert tub.margin_ui == -tub.left_ui
    assert tub.ber(tub.right_ui) == pytest.approx(1e-12, rel=1e-6)
    assert tub.ber(0.52) == pytest.approx(0.25, rel=1e-9)
    assert tub.ber(-0.53) == pytest.approx(0.25, rel=1e-9)


@pytest.mark.parametrize("early, late", [(0.045, 0.015), (0.015, 0.045)])
def test_bathtub_edges_and_worse_margin(edge_bits, early, late):
    # sampled 0.05 UI early: the crossings sit 0.55 UI after the centre
    tub = bathtub(nrz(edge_bits, early, late, seed=2), PHASES,
                  centre_delay(-0.05))
    q = q_for_ber(1e-12 / transition_density(edge_bits))
    right = 0.55 - early * q
    left = -0.45 + late * q
    assert tub.right_ui == pytest.approx(right, abs=0.02)
    assert tub.left_ui == pytest.approx(left, abs=0.02)
    assert tub.opening_ui == pytest.approx(right - left, abs=0.03)
    assert tub.margin_ui == pytest.approx(min(right, -left), abs=0.02)
    worse = tub.right_ui if early > late else -tub.left_ui
    assert tub.margin_ui == worse


def test_bathtub_closed_reads_negative(edge_bits):
    sigma = 0.08
    tub = bathtub(nrz(edge_bits, sigma, sigma, seed=3), PHASES,
                  centre_delay())
    q = q_for_ber(1e-12 / transition_density(edge_bits))
    assert tub.opening_ui < 0
    assert tub.opening_ui == pytest.approx(1 - 2 * sigma * q, abs=0.06)
    assert tub.ber(0.0) > 1e-12


def test_bathtub_of_deterministic_edges():
    # 30 % of the crossings come 0.1 UI early, the rest on time
    bits = random_bits(8000, 31)
    rng = np.random.default_rng(32)
    shift = np.where(rng.random(bits.size - 1) < 0.3, -0.1, 0.0)
    tub = bathtub(nrz(bits, shift=shift), PHASES, centre_delay())
    assert tub.sigma_low == pytest.approx(0.0, abs=1e-9)
    assert tub.sigma_high == pytest.approx(0.0, abs=1e-9)
    assert tub.right_ui == pytest.approx(0.4, abs=1e-9)
    assert tub.left_ui == pytest.approx(-0.5, abs=1e-9)
    assert tub.opening_ui == pytest.approx(0.9, abs=1e-9)
    assert tub.ber(0.0) == 0.0
    assert tub.ber(0.45) == pytest.approx(tub.rho)


def test_bathtub_curve_about_the_centre(jittered):
    tub = bathtub(jittered, PHASES, centre_delay())
    phase, ber = tub.curve()
    assert phase[0] == -0.5 and phase[-1] == 0.5 and phase.size == 201
    assert ber[100] < 1e-12
    inside = phase[ber <= 1e-12]
    assert inside.min() >= tub.left_ui - 0.005
    assert inside.max() <= tub.right_ui + 0.005
    assert inside.max() - inside.min() == pytest.approx(tub.opening_ui,
                                                        abs=0.01)


def test_tail_fit_of_few_crossings_fails():
    with pytest.raises(ValueError, match="tail fit needs at least 1500"):
        tail_fit(np.linspace(0.4, 0.6, 1400))


# sensitivity
def test_sensitivity_from_known_q():
    # 1/Q = 0.05 + 0.8/A reaches 1/7.0345 at A = 0.8 / (0.14216 - 0.05)
    def q(a):
        return 1 / (0.05 + 0.8 / a)
    want = 0.8 / (1 / Q_TARGET - 0.05)
    assert sensitivity(5, q(5), 10, q(10)) == pytest.approx(want, rel=1e-6)
    assert sensitivity(10, q(10), 5, q(5)) == pytest.approx(want, rel=1e-6)


def test_sensitivity_isi_limited_is_infinite():
    def q(a):
        return 1 / (0.2 + 0.8 / a)
    assert sensitivity(5, q(5), 10, q(10)) == math.inf


@pytest.mark.parametrize("args, match", [
    ((5, 0.0, 10, 8.0), "positive Q"),
    ((5, 4.0, 10, -8.0), "positive Q"),
    ((5, 4.0, 5, 8.0), "two amplitudes"),
    ((0, 4.0, 10, 8.0), "positive"),
    ((5, 8.0, 10, 4.0), "falls")])
def test_sensitivity_bad_input_fails(args, match):
    with pytest.raises(ValueError, match=match):
        sensitivity(*args)


@pytest.mark.parametrize("isi", [0.0, 0.5])
def test_sensitivity_of_records(isi):
    bits = random_bits(2000, 41)
    q = {}
    for a in (5.0, 10.0):
        samples = step_record(noise_and_isi(bits, a, isi), SENS_DELAY)
        q[a], delay = best_q(bits, samples, PHASES)
        assert delay == SENS_DELAY + PHASES // 2 - 1
    assert q[10.0] == pytest.approx(100 / (NOISE + 10 * isi), rel=1e-9)
    got = sensitivity(5.0, q[5.0], 10.0, q[10.0])
    assert got == pytest.approx(known_sensitivity(isi), rel=1e-6)


def test_sensitivity_of_isi_limited_records():
    bits = random_bits(2000, 41)
    q = [best_q(bits, step_record(noise_and_isi(bits, a, 2.0), SENS_DELAY),
                PHASES)[0] for a in (5.0, 10.0)]
    assert sensitivity(5.0, q[0], 10.0, q[1]) == math.inf


# reading
def test_record_read_in_order(record_file):
    bits = random_bits(1000, 51)
    samples = np.arange(bits.size * PHASES) * 1e-3 - 7.0
    p = record_file(bits, samples, ipp_ua=7.5, header="corner=ss new=x")
    record = read_record(p)
    assert (record.ui_ps, record.phases, record.ipp_ua) == (1000, 40, 7.5)
    assert record.header["corner"] == "ss" and record.header["new"] == "x"
    assert (record.bits == bits).all()
    assert np.allclose(record.samples, samples, rtol=0, atol=1e-9)


def test_full_record_reads_in_seconds(record_file):
    bits = random_bits(32767, 52)
    samples = np.random.default_rng(53).normal(0, 50, bits.size * PHASES)
    p = record_file(bits, samples)
    start = time.perf_counter()
    record = read_record(p)
    assert time.perf_counter() - start < 10
    assert record.samples.size == 32767 * PHASES


def edit_line(path, number, change):
    lines = path.read_text().splitlines()
    lines[number - 1] = change(lines[number - 1])
    path.write_text("\n".join(lines) + "\n")


BAD_LINES = {
    "garbled": (501, lambda s: s.replace(".", "x", 3), "line 501: garbled"),
    "nan": (502, lambda s: s.rsplit(" ", 1)[0] + " nan", "line 502: NaN"),
    "short": (503, lambda s: s.rsplit(" ", 1)[0], "line 503: 40 fields"),
    "long": (504, lambda s: s + " 1.0", "line 504: 42 fields"),
    "bit 2": (505, lambda s: "2" + s[1:], "line 505: bit '2'"),
    "bit 0.5": (506, lambda s: "0.5" + s[1:], "line 506: bit '0.5'"),
    "no header": (1, lambda s: "", "line 1: no header"),
    "other header": (1, lambda s: s.replace("phase", "eye"),
                     "line 1: no header"),
    "bad field": (1, lambda s: s + " corner", "line 1: malformed"),
    "no phases": (1, lambda s: s.replace("phases=40", "steps=40"),
                  "lacks phases"),
    "phases": (1, lambda s: s.replace("phases=40", "phases=4x"),
               "phases=4x is not"),
    "ui": (1, lambda s: s.replace("ui_ps=1000", "ui_ps=-1000"),
           "ui_ps=-1000 is not"),
}


@pytest.fixture
def good_record(record_file):
    bits = random_bits(1200, 54)
    return record_file(bits, step_record(100.0 * (bits - 0.5)))


@pytest.mark.parametrize("case", BAD_LINES)
def test_bad_record_names_file_and_line(good_record, case):
    number, change, message = BAD_LINES[case]
    edit_line(good_record, number, change)
    with pytest.raises(RecordError) as caught:
        read_record(good_record)
    assert str(caught.value).startswith(f"{good_record}: ")
    assert message in str(caught.value)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        read_record(tmp_path / "none.txt")


def test_empty_record_fails(tmp_path):
    p = tmp_path / "empty.txt"
    p.write_text("")
    with pytest.raises(RecordError, match="empty"):
        read_record(p)


def test_short_record_fails(record_file):
    bits = random_bits(999, 55)
    p = record_file(bits, step_record(100.0 * (bits - 0.5)))
    with pytest.raises(RecordError, match="999 bits, at least 1000"):
        read_record(p)


# command line
def run(argv, capsys):
    """Return (status, stdout lines, stderr) of one in-process run."""
    status = main([str(a) for a in argv])
    out, err = capsys.readouterr()
    return status, out.splitlines(), err


def figures(lines):
    return {k: float(v) for k, v in (line.split(" = ") for line in lines)}


def assert_failed(status, lines, err):
    assert status == 1
    assert lines == []
    assert err.startswith("error:")


@pytest.fixture
def pair(record_file):
    """Return write(isi, amplitudes) -> paths of records 4000 bits long."""
    def write(isi=0.5, amplitudes=(10, 5)):
        bits = random_bits(4000, 61)
        return [record_file(bits,
                            step_record(noise_and_isi(bits, a, isi),
                                        SENS_DELAY),
                            name=f"record_{a:g}.txt", ipp_ua=a)
                for a in amplitudes]
    return write


def test_cli_pair_prints_every_figure(pair, capsys):
    status, lines, err = run(["ber", *pair()], capsys)
    assert status == 0 and err == ""
    names = [line.split(" = ")[0] for line in lines]
    assert names == ["q_10ua", "q_delay_10ua_ps", "bathtub_10ua_ui",
                     "q_5ua", "q_delay_5ua_ps", "bathtub_5ua_ui", "sens_ua"]
    got = figures(lines)
    assert got["q_10ua"] == pytest.approx(100 / 8, rel=1e-4)
    assert got["q_5ua"] == pytest.approx(50 / 5.5, rel=1e-4)
    # ties across the bit: the middle of the run, 25 ps a sample
    assert got["q_delay_10ua_ps"] == (SENS_DELAY + 19) * 25
    assert got["sens_ua"] == pytest.approx(known_sensitivity(0.5), rel=1e-4)
    assert 0.9 < got["bathtub_10ua_ui"] <= 1.0


def test_cli_isi_limited_warns_without_sens(pair, capsys):
    status, lines, err = run(["ber", *pair(isi=2.0)], capsys)
    assert status == 0
    assert err.startswith("warning:") and "sens_ua" in err
    assert len(lines) == 6 and "sens_ua" not in figures(lines)


@pytest.mark.parametrize("amplitudes", [(7.5,), (7.5, 5, 10)])
def test_cli_other_counts_no_sens(pair, capsys, amplitudes):
    status, lines, err = run(["ber", *pair(amplitudes=amplitudes)], capsys)
    assert status == 0 and err == ""
    assert len(lines) == 3 * len(amplitudes)
    assert lines[0].startswith("q_7p5ua = ")


def test_cli_curve_file(pair, tmp_path, capsys):
    out = tmp_path / "curve.txt"
    status, lines, err = run(["ber", *pair(), "--curve", out], capsys)
    assert status == 0
    rows = out.read_text().splitlines()
    assert rows[0].split() == ["phase_ui", "ber_10ua", "ber_5ua"]
    table = np.loadtxt(out, skiprows=1)
    assert table.shape == (201, 3)
    assert table[100, 0] == 0.0 and (table[100, 1:] < 1e-12).all()


def test_cli_target(pair, capsys):
    _, lines, _ = run(["ber", *pair()], capsys)
    _, loose, _ = run(["ber", *pair(), "--target", "1e-3"], capsys)
    assert figures(loose)["sens_ua"] < figures(lines)["sens_ua"]
    assert figures(loose)["q_10ua"] == figures(lines)["q_10ua"]


@pytest.mark.parametrize("case", ["missing", "garbled", "fields", "bit",
                                  "header", "repeated", "inverted",
                                  "target"])
def test_cli_failures_exit_1(pair, tmp_path, capsys, case):
    paths = pair()
    argv = ["ber", *paths]
    if case == "missing":
        paths[1].unlink()
    elif case == "garbled":
        edit_line(paths[0], 700, lambda s: s.replace("5", "%", 1))
    elif case == "fields":
        edit_line(paths[1], 800, lambda s: s + " 0.0")
    elif case == "bit":
        edit_line(paths[1], 900, lambda s: "-" + s)
    elif case == "header":
        edit_line(paths[0], 1, lambda s: "")
    elif case == "repeated":
        argv = ["ber", paths[0], paths[0]]
    elif case == "inverted":
        # Q below zero at one amplitude: no sensitivity
        text = paths[1].read_text().splitlines()
        flipped = [text[0]] + [("1" if s[0] == "0" else "0") + s[1:]
                               for s in text[1:]]
        paths[1].write_text("\n".join(flipped) + "\n")
    else:
        argv += ["--target", "0.7"]
    out = tmp_path / "curve.txt"
    assert_failed(*run(argv + ["--curve", out], capsys))
    assert not out.exists()


def test_amplitude_names():
    assert amplitude_name(10.0) == "10"
    assert amplitude_name(7.5) == "7p5"
    assert amplitude_name(0.25) == "0p25"
    assert amplitude_name(12.0000001) == "12"
