#-------------------------------------------------------------------------------
# prbs.py  PRBS7 sequence and its PWL bit source
#-------------------------------------------------------------------------------
"""PRBS7 of x^7 + x^6 + 1 and the PWL include that feeds it to a bench."""

import numpy as np

PERIOD = 127


def prbs7():
    """Return the 127 bits of PRBS7 from the all-ones state, 1 = light.

    Fibonacci register s1..s7: the output is s7, the feedback s7 xor s6
    enters at s1.  The first seven bits are the seed (seven ones), then
    the six zeros; b[n+7] = b[n] xor b[n+1].
    """
    state = [1] * 7
    bits = []
    for _ in range(PERIOD):
        bits.append(state[6])
        state = [state[6] ^ state[5]] + state[:6]
    return np.array(bits, dtype=np.int8)


def pwl_points(nbits, ui, edge, start):
    """Return (time, level) corners of the bit source as two arrays.

    Level 0.5 up to start, then bit k from start + k*ui, reached by a
    linear ramp of edge (0-100 %) that begins on the bit boundary.
    """
    if nbits < 1:
        raise ValueError("--bits must be at least 1")
    if not 0 < edge < ui:
        raise ValueError("--edge must lie between 0 and --ui")
    if start < 0:
        raise ValueError("--start must not be negative")
    seq = np.resize(prbs7(), nbits)
    times = [0.0] if start > 0 else []
    levels = [0.5] if start > 0 else []
    prev = 0.5
    for k, bit in enumerate(seq):
        if bit == prev:
            continue
        tk = start + k * ui
        times += [tk, tk + edge]
        levels += [prev, float(bit)]
        prev = bit
    return np.array(times), np.array(levels)


def _ns(t):
    """Format seconds as ngspice nanoseconds, to 1 fs."""
    s = f"{t * 1e9:.6f}".rstrip("0").rstrip(".")
    return "0" if s in ("0", "-0") else s + "n"


def pwl_text(nbits, ui, edge, start, command):
    """Return the include file text: one source vbits from node bits."""
    times, levels = pwl_points(nbits, ui, edge, start)
    pairs = [f"{_ns(t)} {v:g}" for t, v in zip(times, levels)]
    rule = "*" + "-" * 79
    out = [rule,
           "* prbs7.inc  PRBS7 bit levels, generated: do not edit",
           rule,
           f"* made by: {command}",
           f"* {nbits} bits of {ui:g} s, {edge:g} s edges (0-100 %), "
           f"level 0.5 until {start:g} s",
           "vbits bits 0 pwl("]
    for i in range(0, len(pairs), 6):
        out.append("+ " + "  ".join(pairs[i:i + 6]))
    out.append("+ )")
    return "\n".join(out) + "\n"
