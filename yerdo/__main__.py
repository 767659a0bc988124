#-------------------------------------------------------------------------------
# __main__.py  Command line for the benches' post scripts
#-------------------------------------------------------------------------------
"""python3 -m yerdo {pwl,prbs,supply,ber,model}: 'name = number' lines.

On any failure: 'error: ...' on stderr, exit status 1, no figure.
"""

import argparse
import os
import re
import shlex
import sys

from . import model
from .ber import TARGET, figure_lines
from .eye import prbs_figures
from .prbs import PERIOD, pwl_text
from .tone import iin_pp_ua, zt_magnitude
from .wrdata import read_wrdata


class Failure(Exception):
    """A bad command line."""


class Parser(argparse.ArgumentParser):
    """argparse that raises, so every failure exits 1 the same way."""

    def error(self, message):
        raise Failure(message)


def parse(argv):
    """Return the parsed command line."""
    p = Parser(prog="python3 -m yerdo", description=__doc__)
    sub = p.add_subparsers(dest="cmd", required=True)

    # pwl
    q = sub.add_parser("pwl", help="write the PRBS7 PWL include")
    q.add_argument("--bits", type=int, required=True)
    q.add_argument("--ui", type=float, default=1e-9)
    q.add_argument("--edge", type=float, default=125e-12,
                   help="0-100 %% edge time, s")
    q.add_argument("--start", type=float, default=0.0,
                   help="level 0.5 until this time, s")
    q.add_argument("--out", required=True)

    # prbs
    q = sub.add_parser("prbs", help="errors and eye_mv from a PRBS7 run")
    q.add_argument("wave")
    q.add_argument("--bits", type=int, default=PERIOD)
    q.add_argument("--ui", type=float, default=1e-9)
    q.add_argument("--aperture", type=float, nargs=2, default=(0.0, 0.0),
                   metavar=("START", "END"),
                   help="window after each clock edge for the eye, ps")

    # supply
    q = sub.add_parser("supply", help="input-referred supply tone")
    q.add_argument("--zt", required=True, help="AC wrdata of v(op)-v(on)")
    q.add_argument("--freq", type=float, default=1e8)
    q.add_argument("--periods", type=int, default=10,
                   help="whole tone periods at the end of the run")
    q.add_argument("waves", nargs="+",
                   help="one file a state, named *_STATE.dat")

    # model
    sub.add_parser("model", help="the model bench of one corner, under "
                                 "the sign-off")

    # ber
    q = sub.add_parser("ber", help="Q, bathtub and sensitivity of model "
                                   "phase records")
    q.add_argument("records", nargs="+", help="phase records of the model")
    q.add_argument("--target", type=float, default=TARGET,
                   help="BER of the bathtub and the sensitivity")
    q.add_argument("--curve", help="write the bathtub curves to this file")
    return p.parse_args(argv)


def state_name(path):
    """Return STATE of .../NAME_STATE.dat."""
    stem = os.path.splitext(os.path.basename(path))[0]
    state = stem.rsplit("_", 1)[-1]
    if not re.fullmatch(r"[a-z][a-z0-9]*", state):
        raise Failure(f"{path}: no state name (want NAME_STATE.dat)")
    return state


def ber_lines(args):
    """Return the figures of the ber command; write --curve if given."""
    lines, warning = figure_lines(args.records, args.target, args.curve)
    if warning:
        print(f"warning: {warning}", file=sys.stderr)
    return lines


def run(argv):
    """Carry out one command; return the lines to print."""
    args = parse(argv)
    if args.cmd == "pwl":
        text = pwl_text(args.bits, args.ui, args.edge, args.start,
                        "python3 -m yerdo " + shlex.join(argv))
        with open(args.out, "w", encoding="ascii") as f:
            f.write(text)
        return []
    if args.cmd == "model":
        return model.run()
    if args.cmd == "prbs":
        aperture = tuple(1e-12 * a for a in args.aperture)
        errors, eye_mv = prbs_figures(read_wrdata(args.wave),
                                      args.ui, args.bits, aperture)
        return [f"errors = {errors}", f"eye_mv = {eye_mv:.6g}"]
    if args.cmd == "ber":
        return ber_lines(args)

    # supply
    states = [state_name(path) for path in args.waves]
    if len(set(states)) != len(states):
        raise Failure(f"states repeated: {' '.join(states)}")
    zt = zt_magnitude(read_wrdata(args.zt), args.freq)
    values = [iin_pp_ua(read_wrdata(path), zt, args.freq, args.periods)
              for path in args.waves]
    lines = [f"iin_pp_{s}_ua = {v:.6g}" for s, v in zip(states, values)]
    return lines + [f"iin_pp_ua = {max(values):.6g}"]


def main(argv=None):
    """Entry point: print figures, or an error and exit 1."""
    argv = sys.argv[1:] if argv is None else argv
    try:
        lines = run(argv)
    except (Failure, OSError, ValueError, model.BenchError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
