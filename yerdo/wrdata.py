#-------------------------------------------------------------------------------
# wrdata.py  Reader for ngspice wrdata waveform files
#-------------------------------------------------------------------------------
"""Read ngspice wrdata files written with wr_singlescale and wr_vecnames.

The first line names the columns: the scale (time or frequency), then one
name per real vector.  In an AC file a complex vector takes two columns of
the same name (real, imaginary) and is returned as one complex array.
"""

import numpy as np

SCALES = ("time", "frequency")


class WaveformError(ValueError):
    """A waveform file that can't be read or lacks a column."""


class Waveform(dict):
    """Named arrays of one file; a missing name raises WaveformError."""

    def __init__(self, path, columns):
        super().__init__(columns)
        self.path = path

    def __missing__(self, name):
        raise WaveformError(f"{self.path}: no column {name!r} "
                            f"(has {', '.join(self)})")


def net(wave, name):
    """Return v(name), or v(X.name) where one instance path X holds it.

    Benches probe nets inside the receiver, e.g. v(xdut.op) for op.
    """
    if f"v({name})" in wave:
        return wave[f"v({name})"]
    found = [col for col in wave
             if col.startswith("v(") and col.endswith(f".{name})")]
    if len(found) > 1:
        raise WaveformError(f"{wave.path}: net {name} is ambiguous "
                            f"({', '.join(found)})")
    if not found:
        raise WaveformError(f"{wave.path}: no column v({name}) "
                            f"(has {', '.join(wave)})")
    return wave[found[0]]


def read_ascii(path, error):
    """Return the text of a file, or raise error naming it."""
    try:
        with open(path, encoding="ascii") as f:
            return f.read()
    except OSError as exc:
        raise error(f"{path}: cannot read ({exc.strerror})") from None
    except UnicodeDecodeError:
        raise error(f"{path}: not a text file") from None


def read_wrdata(path):
    """Return a Waveform {name: array} read from a wrdata file."""
    path = str(path)
    text = read_ascii(path, WaveformError)
    rows = [line.split() for line in text.splitlines()]
    lines = [(n, f) for n, f in enumerate(rows, 1) if f]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # header
    header_no, names = lines[0]
    scale = names[0]
    if scale not in SCALES:
        raise WaveformError(f"{path}: line {header_no}: first column is "
                            f"{scale!r}, not time or frequency "
                            f"(set wr_vecnames and wr_singlescale)")
    if scale in names[1:]:
        raise WaveformError(f"{path}: scale column repeated "
                            f"(set wr_singlescale)")
    groups = _group_columns(path, names)

    # numbers
    ncol = len(names)
    body = lines[1:]
    if not body:
        raise WaveformError(f"{path}: header but no data")
    for n, fields in body:
        if len(fields) != ncol:
            raise WaveformError(f"{path}: line {n}: {len(fields)} fields, "
                                f"expected {ncol}")
    try:
        table = np.array([f for _, f in body], dtype=float)
    except ValueError:
        n, fields = next((n, f) for n, f in body if not _numbers(f))
        raise WaveformError(f"{path}: line {n}: garbled number in "
                            f"{' '.join(fields)!r}") from None
    bad = ~np.isfinite(table).all(axis=1)
    if bad.any():
        n = lines[1 + int(np.argmax(bad))][0]
        raise WaveformError(f"{path}: line {n}: NaN or infinite value")
    steps = np.diff(table[:, 0])
    if (steps <= 0).any():
        n = lines[2 + int(np.argmax(steps <= 0))][0]
        raise WaveformError(f"{path}: line {n}: {scale} does not increase")

    # named arrays
    columns = {}
    for name, first, width in groups:
        if width == 2:
            columns[name] = table[:, first] + 1j * table[:, first + 1]
        else:
            columns[name] = table[:, first]
    return Waveform(path, columns)


def _numbers(fields):
    """True if every field reads as a number."""
    try:
        [float(x) for x in fields]
    except ValueError:
        return False
    return True


def _group_columns(path, names):
    """List (name, first column, 1 or 2) for each vector in the header."""
    complex_ok = names[0] == "frequency"
    groups = [(names[0], 0, 1)]
    seen = {names[0]}
    i = 1
    while i < len(names):
        name = names[i]
        width = 1
        while i + width < len(names) and names[i + width] == name:
            width += 1
        if name in seen or width > 2 or (width == 2 and not complex_ok):
            raise WaveformError(f"{path}: column {name!r} repeated")
        seen.add(name)
        groups.append((name, i, width))
        i += width
    return groups
