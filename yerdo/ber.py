#-------------------------------------------------------------------------------
# ber.py  Q factor, bathtub and sensitivity of model records
#-------------------------------------------------------------------------------
"""Eye statistics of the real-number model's phase records.

A record holds, for every transmitted bit k, the comparator's decision
variable in mV at the times (k + j/phases) UI, j = 0 .. phases - 1.
Flattened, sample m lies m/phases UI after the start of bit 0.  The
receiver's delay is the offset D at which pairing bit k with sample
k*phases + D gives the strongest Q.

The bathtub fits a Gaussian to each tail of the zero-crossing times,
folded about the eye centre, on the Q scale (dual-Dirac).  Its opening
is the distance between the two edges, each where its own tail reaches
the target BER.  The opening is negative when the edges cross, and it is
reported as such.  When the edges lie within a few sigma of each other
the sum of both tails reaches the target over a slightly narrower
window than this distance.
"""

import math

import numpy as np

from .wrdata import read_ascii

HEADER = "# yerdo_rx phase record"
REQUIRED = ("ui_ps", "phases", "ipp_ua")
MIN_BITS = 1000
SCAN_UI = 8           # delays searched, UI
TARGET = 1e-12
Q_LIMIT = 38.0        # ber_for_q(38) is near the smallest double

# tail fit
TAIL_FIRST = 20       # extreme crossings left out of each tail
TAIL_LAST = 0.02      # tail probability where each fit ends
TAIL_POINTS = 10      # least crossings in each fit

# bathtub curve
CURVE_UI = 0.5        # either side of the centre
CURVE_POINTS = 201


class RecordError(ValueError):
    """A phase record that can't be read."""


class Record:
    """One phase record: header values, bits and flattened samples."""

    def __init__(self, path, header, bits, samples):
        self.path = path
        self.header = header
        self.ui_ps = float(header["ui_ps"])
        self.phases = int(header["phases"])
        self.ipp_ua = float(header["ipp_ua"])
        self.bits = bits
        self.samples = samples


#-------------------------------------------------------------------------------
# Reading
#-------------------------------------------------------------------------------

def _header_fields(path, line):
    """Return the header's key=value pairs as a dict of strings."""
    if not line.startswith(HEADER):
        raise RecordError(f"{path}: line 1: no header "
                          f"'{HEADER} ui_ps=... phases=... ipp_ua=...'")
    fields = {}
    for token in line[len(HEADER):].split():
        key, equals, value = token.partition("=")
        if not (key and equals and value):
            raise RecordError(f"{path}: line 1: malformed header field "
                              f"{token!r} (want key=value)")
        if key in fields:
            raise RecordError(f"{path}: line 1: header key {key!r} repeated")
        fields[key] = value
    missing = [key for key in REQUIRED if key not in fields]
    if missing:
        raise RecordError(f"{path}: line 1: header lacks "
                          f"{', '.join(missing)}")

    # required values
    for key in ("ui_ps", "ipp_ua"):
        try:
            value = float(fields[key])
        except ValueError:
            value = math.nan
        if not (math.isfinite(value) and value > 0):
            raise RecordError(f"{path}: line 1: {key}={fields[key]} is not "
                              f"a positive number")
    if not (fields["phases"].isdigit() and int(fields["phases"]) >= 1):
        raise RecordError(f"{path}: line 1: phases={fields['phases']} is "
                          f"not a positive whole number")
    return fields


def _bad_number(fields):
    """Return the first field that doesn't read as a number, or None."""
    for field in fields:
        try:
            float(field)
        except ValueError:
            return field
    return None


def read_record(path):
    """Return the Record read from a phase record file."""
    path = str(path)
    lines = read_ascii(path, RecordError).splitlines()
    if not lines:
        raise RecordError(f"{path}: empty file")
    header = _header_fields(path, lines[0])
    phases = int(header["phases"])

    # fields and bits
    rows = [(n, line.split()) for n, line in enumerate(lines[1:], 2)]
    rows = [(n, fields) for n, fields in rows if fields]
    width = phases + 1
    for n, fields in rows:
        if len(fields) != width:
            raise RecordError(f"{path}: line {n}: {len(fields)} fields, "
                              f"expected {width} (bit and {phases} phases)")
        if fields[0] not in ("0", "1"):
            raise RecordError(f"{path}: line {n}: bit {fields[0]!r} is "
                              f"not 0 or 1")

    # numbers
    try:
        table = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        n, bad = next((n, _bad_number(f)) for n, f in rows
                      if _bad_number(f) is not None)
        raise RecordError(f"{path}: line {n}: garbled number "
                          f"{bad!r}") from None
    finite = np.isfinite(table).all(axis=1)
    if not finite.all():
        n = rows[int(np.argmin(finite))][0]
        raise RecordError(f"{path}: line {n}: NaN or infinite value")
    if len(rows) < MIN_BITS:
        raise RecordError(f"{path}: {len(rows)} bits, at least {MIN_BITS} "
                          f"needed")
    bits = table[:, 0].astype(np.int8)
    samples = np.ascontiguousarray(table[:, 1:]).ravel()
    return Record(path, header, bits, samples)


#-------------------------------------------------------------------------------
# Q and BER
#-------------------------------------------------------------------------------

def ber_for_q(q):
    """Return the Gaussian BER of Q, 0.5 * erfc(Q / sqrt 2)."""
    return 0.5 * math.erfc(q / math.sqrt(2))


def q_for_ber(ber):
    """Return the Q whose Gaussian BER is ber, by bisection.

    ber must lie in (0, 1); below about 1e-300 the result stays at
    Q_LIMIT.
    """
    if not 0 < ber < 1:
        raise ValueError(f"BER {ber:.4g} must lie between 0 and 1")
    low, high = -Q_LIMIT, Q_LIMIT
    for _ in range(200):
        mid = 0.5 * (low + high)
        if ber_for_q(mid) > ber:
            low = mid
        else:
            high = mid
        if high - low < 1e-13:
            break
    return 0.5 * (low + high)


def _normal_cdf(x, sigma):
    """Return Phi(x / sigma); sigma = 0 gives a step, 0.5 at x = 0."""
    if sigma > 0:
        return 0.5 * math.erfc(-x / (sigma * math.sqrt(2)))
    return 1.0 if x > 0 else (0.5 if x == 0 else 0.0)


def _check_target(target):
    if not 0 < target < 0.5:
        raise ValueError(f"target BER {target:.4g} must lie between 0 "
                         f"and 0.5")


def _q_columns(ones, zeros):
    """Return Q of each column of ones against the same column of zeros."""
    gap = ones.mean(axis=0) - zeros.mean(axis=0)
    spread = ones.std(axis=0) + zeros.std(axis=0)
    with np.errstate(divide="ignore", invalid="ignore"):
        q = gap / spread
    apart = np.where(gap == 0, 0.0, np.copysign(np.inf, gap))
    return np.where(spread == 0, apart, q)


def q_factor(ones, zeros):
    """Return (mean1 - mean0) / (sigma1 + sigma0), population sigmas.

    With both sigmas zero the result is infinite, signed as the levels
    are, and 0 when the levels are equal.
    """
    ones = np.asarray(ones, dtype=float).ravel()
    zeros = np.asarray(zeros, dtype=float).ravel()
    if ones.size < 2 or zeros.size < 2:
        raise ValueError(f"Q needs two samples of each level "
                         f"({ones.size} ones, {zeros.size} zeros)")
    return float(_q_columns(ones[:, None], zeros[:, None])[0])


def q_scan(bits, samples, phases):
    """Return Q(D) for D = 0 .. SCAN_UI*phases - 1 samples.

    Q(D) pairs bit k with sample k*phases + D over every k in range.
    """
    bits = np.asarray(bits)
    samples = np.asarray(samples, dtype=float)
    if samples.size != bits.size * phases:
        raise ValueError(f"{samples.size} samples for {bits.size} bits "
                         f"of {phases} phases")
    if bits.size <= SCAN_UI:
        raise ValueError(f"{bits.size} bits, more than {SCAN_UI} needed")
    table = samples.reshape(bits.size, phases)

    # delay u*phases + j is column j of the rows u UI on
    q = []
    for whole in range(SCAN_UI):
        ones = bits[:bits.size - whole] == 1
        count = int(ones.sum())
        if min(count, ones.size - count) < 2:
            raise ValueError(f"Q needs two samples of each level "
                             f"({count} ones, {ones.size - count} zeros)")
        seen = table[whole:]
        q.append(_q_columns(seen[ones], seen[~ones]))
    return np.concatenate(q)


def best_delay(q):
    """Return the delay of the strongest Q in a scan.

    The delay is located on abs(Q), so an inverted record reads its
    negative Q at its true delay rather than a small positive Q at an
    unrelated one.  Ties (a noiseless record) take the middle of the
    longest run of equal values.
    """
    size = np.abs(np.asarray(q, dtype=float))
    top = np.flatnonzero(size == size.max())
    runs = np.split(top, np.flatnonzero(np.diff(top) != 1) + 1)
    run = max(runs, key=len)
    return int(run[(run.size - 1) // 2])


def best_q(bits, samples, phases):
    """Return (Q at the best phase, its delay in samples)."""
    q = q_scan(bits, samples, phases)
    delay = best_delay(q)
    return float(q[delay]), delay


#-------------------------------------------------------------------------------
# Bathtub
#-------------------------------------------------------------------------------

class Bathtub:
    """Fitted edges of one record, phases in UI from the eye centre.

    The lower tail of the folded crossings (mu_low, sigma_low) is the
    right edge, the upper tail (mu_high, sigma_high) less one UI the
    left edge.  rho is the number of crossings per bit.
    """

    def __init__(self, target, rho, crossings, centre_ui, low, high):
        self.target = target
        self.rho = rho
        self.crossings = crossings
        self.centre_ui = centre_ui
        self.mu_low, self.sigma_low = low
        self.mu_high, self.sigma_high = high

        # edges at the target
        q = q_for_ber(target / rho)
        self.right_ui = self.mu_low - self.sigma_low * q
        self.left_ui = self.mu_high - 1 + self.sigma_high * q
        self.opening_ui = self.right_ui - self.left_ui
        self.margin_ui = min(self.right_ui, -self.left_ui)

    def ber(self, phase_ui):
        """Return the BER of sampling at phase_ui from the centre."""
        early = _normal_cdf(phase_ui - self.mu_low, self.sigma_low)
        late = _normal_cdf(self.mu_high - 1 - phase_ui, self.sigma_high)
        return self.rho * (early + late)

    def curve(self, points=CURVE_POINTS):
        """Return (phases in UI, BER) across the UI about the centre."""
        phase = np.linspace(-CURVE_UI, CURVE_UI, points)
        return phase, np.array([self.ber(p) for p in phase])


def crossing_times(samples):
    """Return the zero crossings of samples, in samples, interpolated."""
    samples = np.asarray(samples, dtype=float)
    high = samples > 0
    i = np.flatnonzero(high[:-1] != high[1:])
    before, after = samples[i], samples[i + 1]
    return i + before / (before - after)


def tail_fit(times):
    """Return (mu, sigma) of a Gaussian fitted to the lower tail of times.

    The k-th smallest of n (k from 0) sits at tail probability
    p = (k + 0.5) / n and is fitted as mu - sigma * q_for_ber(p) over
    TAIL_FIRST / n <= p <= TAIL_LAST.
    """
    ordered = np.sort(np.asarray(times, dtype=float))
    n = ordered.size
    last = math.floor(TAIL_LAST * n - 0.5)
    k = np.arange(TAIL_FIRST, last + 1)
    if k.size < TAIL_POINTS:
        need = math.ceil((TAIL_FIRST + TAIL_POINTS) / TAIL_LAST)
        raise ValueError(f"{n} crossings, the tail fit needs at least "
                         f"{need}")
    q = np.array([q_for_ber((i + 0.5) / n) for i in k])
    t = ordered[k]
    dq = q - q.mean()
    slope = float(np.dot(dq, t - t.mean()) / np.dot(dq, dq))
    mu = float(t.mean() - slope * q.mean())

    # a positive slope can only be rounding: sorted times fall with q
    return mu, max(-slope, 0.0)


def bathtub(samples, phases, delay, target=TARGET):
    """Return the Bathtub of a record sampled delay samples into each bit.

    Crossings are folded modulo one UI about that sampling point, so they
    gather near +0.5 UI.  At least 1500 crossings are needed.
    """
    _check_target(target)
    samples = np.asarray(samples, dtype=float)
    bits = samples.size / phases
    centre = delay / phases
    folded = (crossing_times(samples) / phases - centre) % 1.0
    if folded.size == 0:
        raise ValueError("no zero crossings")
    rho = folded.size / bits
    low = tail_fit(folded)
    mu, sigma = tail_fit(-folded)
    return Bathtub(target, rho, folded.size, centre % 1.0, low, (-mu, sigma))


#-------------------------------------------------------------------------------
# Sensitivity
#-------------------------------------------------------------------------------

def sensitivity(amplitude_a, q_a, amplitude_b, q_b, target=TARGET):
    """Return the amplitude at which Q reaches q_for_ber(target).

    Fits 1/Q = alpha + beta/A through the two records (noise fixed, ISI
    in proportion to the amplitude).  Returns math.inf when ISI alone
    holds Q below the target (alpha >= 1/Qt).
    """
    _check_target(target)
    if not (amplitude_a > 0 and amplitude_b > 0):
        raise ValueError(f"amplitudes {amplitude_a:.4g} and "
                         f"{amplitude_b:.4g} must be positive")
    if amplitude_a == amplitude_b:
        raise ValueError(f"both records at {amplitude_a:.4g}: sensitivity "
                         f"needs two amplitudes")
    if not (q_a > 0 and q_b > 0):
        raise ValueError(f"Q of {q_a:.4g} and {q_b:.4g}: sensitivity needs "
                         f"positive Q")
    beta = (1 / q_a - 1 / q_b) / (1 / amplitude_a - 1 / amplitude_b)
    alpha = 1 / q_a - beta / amplitude_a
    if beta < 0:
        raise ValueError(f"Q falls from {q_a:.4g} to {q_b:.4g} as the "
                         f"amplitude rises")
    limit = 1 / q_for_ber(target)
    if alpha >= limit:
        return math.inf
    return beta / (limit - alpha)


#-------------------------------------------------------------------------------
# Figures of a record
#-------------------------------------------------------------------------------

def amplitude_name(ipp_ua):
    """Return the amplitude as used in figure names: 10, 7p5, 0p25."""
    text = f"{ipp_ua:.6f}".rstrip("0").rstrip(".")
    return text.replace(".", "p")


def record_figures(record, target=TARGET):
    """Return (Q, its delay in ps, Bathtub) of a Record."""
    q, delay = best_q(record.bits, record.samples, record.phases)
    tub = bathtub(record.samples, record.phases, delay, target)
    return q, delay * record.ui_ps / record.phases, tub


def curve_text(names, bathtubs):
    """Return the bathtub curves as a table, one BER column a record."""
    columns = [bathtubs[0].curve()[0]]
    columns += [tub.curve()[1] for tub in bathtubs]
    lines = ["phase_ui " + " ".join(f"ber_{name}ua" for name in names)]
    for row in np.array(columns).T:
        lines.append(f"{row[0]:8.4f} "
                     + " ".join(f"{v:.6e}" for v in row[1:]))
    return "\n".join(lines) + "\n"


def figure_lines(paths, target=TARGET, curve=None):
    """Return (figure lines, warning or None) of phase records.

    Each record gives its Q, the delay of its best phase and its bathtub
    opening; two records also give the sensitivity.  curve, if given, is
    the file that takes the bathtub curves.
    """
    records = [read_record(path) for path in paths]
    names = [amplitude_name(r.ipp_ua) for r in records]
    if len(set(names)) != len(names):
        raise ValueError(f"amplitudes repeated: {' '.join(names)} uA")
    lines, found = [], []
    for record, name in zip(records, names):
        q, delay_ps, tub = record_figures(record, target)
        found.append((record.ipp_ua, q, tub))
        lines += [f"q_{name}ua = {q:.6g}",
                  f"q_delay_{name}ua_ps = {delay_ps:.6g}",
                  f"bathtub_{name}ua_ui = {tub.opening_ui:.6g}"]

    # sensitivity from a pair
    warning = None
    if len(found) == 2:
        (a, q_a, _), (b, q_b, _) = found
        sens = sensitivity(a, q_a, b, q_b, target)
        if math.isinf(sens):
            warning = (f"no sens_ua: ISI alone holds Q below "
                       f"{q_for_ber(target):.4g}")
        else:
            lines.append(f"sens_ua = {sens:.6g}")

    if curve:
        text = curve_text(names, [tub for _, _, tub in found])
        with open(curve, "w", encoding="ascii") as f:
            f.write(text)
    return lines, warning
