#-------------------------------------------------------------------------------
# make_datasheet.py  Datasheet curves and tables from a sign-off run
#-------------------------------------------------------------------------------
"""Draw the datasheet's curves and fill its generated tables.

Reads build/signoff/yerdo (report.json, spec/values.csv and the records
of the run folders) and build/signoff/run.txt, the commit that the run
was made on.  Writes doc/*.png and replaces every block between
'<!-- generated: NAME -->' and '<!-- end generated -->' in
doc/datasheet.md and README.md.
"""

import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from yerdo.ber import read_record, record_figures  # noqa: E402
from yerdo.eye import clock_edges  # noqa: E402
from yerdo.wrdata import read_wrdata  # noqa: E402

RUN = ROOT / "build" / "signoff" / "yerdo"
DOC = ROOT / "doc"
CORNERS = ("tt", "slow_cold", "fast_hot")
APERTURE_PS = (20, 120)
PNG = dict(dpi=90)
MAX_PNG = 150_000

# views of the rows: the core is extracted wherever a bench includes it
# The headroom bench builds its receiver from the schematic leaves, whose
# operating point a capacitance-only extraction leaves unchanged.
SCHEMATIC_BENCHES = {"comparator", "startup", "headroom", "offset"}
MODEL_BENCHES = {"model"}


class DatasheetError(RuntimeError):
    """A run that lacks what the datasheet needs."""


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def run_name():
    """Return the words that name the run, from build/signoff/run.txt."""
    stamp = ROOT / "build" / "signoff" / "run.txt"
    if not stamp.exists():
        raise DatasheetError(f"{stamp} is missing: run 'make signoff' first")
    commit = stamp.read_text().split()[0]
    return f"signoff run signoff/yerdo.toml on commit {commit}"


def load_rows():
    """Return {row: config entry} of every [[spec]] of the configuration."""
    rows = {}
    for name in ("yerdo.limits.toml", "yerdo.toml"):
        with open(ROOT / "signoff" / name, "rb") as f:
            for row in tomllib.load(f).get("spec", []):
                rows[row["name"]] = row
    return rows


def load_values():
    """Return {row: [(where, value, unit)]} from spec/values.csv."""
    path = RUN / "spec" / "values.csv"
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    values = {}
    with open(path) as f:
        for rec in csv.DictReader(f):
            if rec["value"] == "":
                continue
            values.setdefault(rec["row"], []).append(
                (rec["where"], float(rec["value"]), rec["unit"]))
    return values


def load_report():
    with open(RUN / "report.json") as f:
        return json.load(f)


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(-?[0-9.eE+-]+)\s*$")


def printed_figures(log):
    """Return the 'name = number' figures of a run's log."""
    if not log.exists():
        raise DatasheetError(f"{log} is missing")
    out = {}
    for line in log.read_text().splitlines():
        m = FIGURE.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def command_figures(bench, corner):
    """Return the figures a command bench printed at a corner."""
    return printed_figures(RUN / "spec" / bench / corner / "command.log")


def deck_figures(bench, folder):
    """Return the figures a deck printed in one run folder."""
    return printed_figures(RUN / "spec" / bench / folder / "run.log")


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------
def save(fig, name):
    path = DOC / name
    fig.tight_layout()
    fig.savefig(path, **PNG)
    plt.close(fig)
    if path.stat().st_size > MAX_PNG:
        raise DatasheetError(f"{path} is {path.stat().st_size} bytes")
    return path


def stamp(ax, run):
    ax.text(0.99, 0.01, f"generated from {run}", transform=ax.transAxes,
            fontsize=6, ha="right", va="bottom", color="0.4")


def plot_zt(run):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        w = read_wrdata(RUN / "spec" / "ac" / corner / "zt_clk0.dat")
        f = w["frequency"]
        ax.semilogx(f, 20 * np.log10(np.abs(w["ztc"])), label=corner)
    ax.set_xlim(1e4, 1e10)
    ax.set_ylim(50, 90)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("Zt (dBohm)")
    ax.set_title("Transimpedance to the comparator input, clock held low")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()
    stamp(ax, run)
    return save(fig, "ds_zt.png")


def plot_eye(run):
    w = read_wrdata(RUN / "spec" / "prbs" / "tt_ipp_ua_10" / "prbs.dat")
    t = w["time"]
    vd = 1e3 * (w["v(xdut.op)"] - w["v(xdut.on)"])
    edges, _ = clock_edges(t, w["v(clk)"])
    fig, ax = plt.subplots(figsize=(6, 3.6))
    tau = np.arange(-500, 1000, 5) * 1e-12
    for e in edges[-128:-1]:
        ax.plot(tau * 1e12, np.interp(e + tau, t, vd), color="C0", lw=0.4,
                alpha=0.5)
    ax.axvspan(*APERTURE_PS, color="C1", alpha=0.25, label="aperture")
    ax.set_xlabel("time after the clock's mid-swing crossing (ps)")
    ax.set_ylabel("v(op) - v(on) (mV)")
    ax.set_title("Eye at the comparator input, tt, 10 uApp PRBS7, tone on")
    ax.grid(True, alpha=0.3)
    ax.legend(loc="upper right")
    stamp(ax, run)
    return save(fig, "ds_eye.png")


def plot_bathtub(run):
    # Recomputed from the run's records, so the curve can span both edges
    # about the middle of the eye rather than the best-Q phase.
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner, style in zip(CORNERS, ("-", "--", ":")):
        folder = RUN / "spec" / "model" / corner / "phase"
        for amp, colour in (("10", "C0"), ("5", "C1")):
            record = read_record(folder / f"phase_{amp}ua.txt")
            _, _, tub = record_figures(record)
            middle = 0.5 * (tub.left_ui + tub.right_ui)
            phase = np.linspace(-0.7, 0.7, 281)
            ber = [tub.ber(middle + p) for p in phase]
            ax.semilogy(phase, np.clip(ber, 1e-18, 1), style, color=colour,
                        label=f"{amp} uApp, {corner}")
    ax.axhline(1e-12, color="0.5", lw=0.8)
    ax.set_ylim(1e-16, 1)
    ax.set_xlabel("sampling phase about the middle of the eye (UI)")
    ax.set_ylabel("BER")
    ax.set_title("Bathtub of the model, 2^15-1 PRBS with noise")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, ncol=2, loc="upper center")
    stamp(ax, run)
    return save(fig, "ds_bathtub.png")


def plot_supply(run):
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for corner, style in zip(CORNERS, ("-", "--", ":")):
        w = read_wrdata(RUN / "spec" / "supply_sweep" / corner
                        / "supply_sweep.dat")
        f = w["frequency"]
        keep = f <= 1.001e9
        ax.loglog(f[keep], w["split"][keep], style, color="C0",
                  label=f"split detector, vdd, {corner}")
        ax.loglog(f[keep], w["split_vss"][keep], style, color="C2",
                  label=f"split detector, vss, {corner}")
        ax.loglog(f[keep], w["dummy"][keep], style, color="C3",
                  label=f"single-ended TIA with dummy, vdd, {corner}")
    ax.set_xlim(1e4, 1e9)
    ax.set_xlabel("tone frequency (Hz)")
    ax.set_ylabel("input-referred tone (uApp)")
    ax.set_title("50 mVpp tone on vdd or vss referred to the input, nominal")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=6, ncol=3, loc="upper left")
    stamp(ax, run)
    return save(fig, "ds_supply.png")


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------
def view(row):
    bench = row["figure"].split(".")[0]
    if bench in MODEL_BENCHES:
        return "model"
    if bench in SCHEMATIC_BENCHES:
        return "schematic"
    return "extracted core"


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f">= {row['min']:g}"
    return f"<= {row['max']:g}"


def fmt(x):
    if x == 0:
        return "0"
    return f"{x:.3g}" if abs(x) < 1000 else f"{x:.0f}"


def corner_of(where):
    return where.split()[0]


def worst(values, row):
    pick = min if "min" in row else max
    return pick(values)


def status(report):
    return {it["name"]: it["status"] for it in report["checks"]["spec"]["items"]}


def row_status(name, row, nums, state, pending):
    """Return met or missed, marked stretch or pending."""
    if name in state:
        met = state[name] == "pass"
    else:
        met = all(("min" not in row or v >= row["min"])
                  and ("max" not in row or v <= row["max"]) for v in nums)
    words = "met" if met else "missed"
    if row.get("stretch"):
        return words + " (stretch)"
    if not met and f"yerdo:spec:{name}" in pending:
        return words + ", pending"
    return words


def characteristics(rows, values, report):
    """Return the electrical characteristics table as markdown lines."""
    state = status(report)
    pending = {line.split()[0] for line in
               (ROOT / "signoff" / "pending").read_text().splitlines()
               if line.strip() and not line.startswith("#")}
    lines = ["| Parameter | Limit | Min | Typ | Max | Unit | View | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        vals = values.get(name)
        if not vals:
            lines.append(f"| {row.get('about', name)} | {limit_text(row)} "
                         f"| | | | {row.get('unit', '')} | {view(row)} "
                         f"| not measured |")
            continue
        nums = [v for _, v, _ in vals]
        typ = [v for w, v, _ in vals if corner_of(w) == "tt"]
        lines.append(
            f"| {row.get('about', name)} | {limit_text(row)} "
            f"| {fmt(min(nums))} | {fmt(worst(typ, row)) if typ else ''} "
            f"| {fmt(max(nums))} | {row.get('unit', '')} | {view(row)} "
            f"| {row_status(name, row, nums, state, pending)} |")
    return lines


MODEL_PARAMETERS = [
    ("zt0_ohm", "Mid-band transimpedance Z0", "kohm", 1e-3),
    ("f0_mhz", "TIA natural frequency f0, (A.1)", "MHz", 1),
    ("q_tia", "TIA quality factor Q, (A.1)", "", 1),
    ("fp1_mhz", "Post-amplifier pole 1", "MHz", 1),
    ("fp2_mhz", "Post-amplifier pole 2", "MHz", 1),
    ("fu_khz", "Offset loop unity-gain frequency", "kHz", 1),
    ("fx_khz", "Offset loop filter pole", "kHz", 1),
    ("fhp_khz", "High-pass corner of the fit", "kHz", 1),
    ("noise_a", "Noise term A of (A.6)", "pA^2/Hz", 1e24),
    ("noise_b", "Noise term B of (A.6)", "pA^2/Hz/GHz^2", 1e42),
    ("noise_c", "Noise term C of (A.6)", "pA^2/Hz/GHz^4", 1e60),
    ("in_rms_ua", "Input noise, .noise run", "uA rms", 1),
    ("in_rms_model_ua", "Input noise of the fitted model", "uA rms", 1),
    ("tone_pp_ua", "Supply tone at the input, nominal", "uApp", 1),
    ("vres_mv", "Residual offset at the comparator input", "mV", 1),
    ("vos_comp_mv", "Comparator threshold", "mV", 1),
    ("tcq_ps", "Comparator clock to output", "ps", 1),
    ("kick_gain", "Comparator kickback, share of the input", "", 1),
    ("q_10ua", "Q at 10 uApp, best phase", "", 1),
    ("q_5ua", "Q at 5 uApp, best phase", "", 1),
    ("bathtub_10ua_ui", "Bathtub opening at BER 1e-12, 10 uApp", "UI", 1),
    ("bathtub_5ua_ui", "Bathtub opening at BER 1e-12, 5 uApp", "UI", 1),
    ("sens_ua", "Input amplitude for BER 1e-12", "uApp", 1),
]


def model_table():
    figs = {c: command_figures("model", c) for c in CORNERS}
    lines = ["| Parameter | " + " | ".join(CORNERS) + " | Unit |",
             "|---|" + "---|" * len(CORNERS) + "---|"]
    for key, words, unit, scale in MODEL_PARAMETERS:
        cells = [fmt(figs[c][key] * scale) if key in figs[c] else "none"
                 for c in CORNERS]
        lines.append(f"| {words} | " + " | ".join(cells) + f" | {unit} |")
    tt = figs["tt"]
    extra = ["", f"At tt the model's noiseless PRBS7 eye is "
             f"{tt['eye_model_mv']:.1f} mV against {tt['eye_transistor_mv']:.1f}"
             f" mV on the transistors, an error of {tt['eye_err_pct']:.1f} %."]
    return lines + extra


def mean_range_text(mean, where):
    """The loop's range as each pin carries it: the benches put half of the
    mean photocurrent on each pin, so the rows' figure is the sum."""
    return (f"0 to {mean / 2:.0f} uA mean on each pin ({mean:.0f} uA summed), "
            f"the offset loop's least range ({corner_of(where)})")


def pins_table(values):
    levels = {c: deck_figures("ac", c) for c in CORNERS}
    ranges = [(v, w) for row in ("oc_mean_range", "oc_mean_range_hot")
              for w, v, _ in values.get(row, [])]
    if not ranges:
        raise DatasheetError("the run has no figure of the loop's mean range")
    mean, where = min(ranges)
    inp = [levels[c]["inp_dc_v"] for c in CORNERS]
    cm = [levels[c]["op_cm_v"] for c in CORNERS]
    rng = lambda v: f"{min(v):.2f} to {max(v):.2f} V"
    return [
        "| Pin | Direction | Level | Range |",
        "|---|---|---|---|",
        f"| `inp` | input | photocurrent of the P half, into the pin; "
        f"self-biased at {rng(inp)} | {mean_range_text(mean, where)}, "
        f"5 to 10 uApp; split ratio 0.3 to 0.7 of the light on this half |",
        "| `inn` | input | photocurrent of the N half, out of the pin; "
        "self-biased as `inp` | as `inp` |",
        "| `clk` | input | CMOS clock, rising edge decides | 1 GHz, "
        "0 to vdd, 40 ps edges through 100 ohm |",
        "| `dout` | output | CMOS, high with light on the P half, valid "
        "one clock-to-output delay after each rising edge | drives a kit "
        "inverter and 10 fF |",
        "| `vdd` | supply | | 1.08 to 1.32 V, 50 mVpp ripple |",
        "| `vss` | ground | | 0 V |",
        "",
        f"The comparator's inputs (core outputs `op`, `on`) sit at "
        f"{rng(cm)} over the corners.",
    ]


def core_table():
    """Return the drawn core's figures from its own configuration's run."""
    path = ROOT / "build" / "signoff" / "core" / "report.json"
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    with open(path) as f:
        core = json.load(f)
    checks = core["checks"]
    fig = core["figures"]
    text = lambda name: "; ".join(it["text"] for it in checks[name]["items"])
    return [
        f"The drawn core's own run (`signoff run signoff/core.toml`, same "
        f"commit) ended {core['verdict']}. Its figures are the following.",
        "",
        "| Item | Figure |",
        "|---|---|",
        f"| Area | {fig['core.area_um2']:.0f} um2 |",
        f"| Wiring capacitance, extracted | {fig['core.wiring_fF']:.0f} fF |",
        f"| DRC | {checks['drc']['status']}: {text('drc')} |",
        f"| LVS | {checks['lvs']['status']}: {text('lvs')} |",
        f"| Core bandwidth, comparator load, worst corner | "
        f"{fig['spec.core_bw']:.0f} MHz (row core_bw, at least 600) |",
        f"| Planted layout fault | {checks['faults']['status']} |",
    ]


def supply_lines():
    """Return the nominal tone figures of the supply sweep, a corner each."""
    figs = {c: deck_figures("supply_sweep", c) for c in CORNERS}
    lines = ["| Corner | vdd, 10 kHz to 10 MHz | vss, 10 kHz to 10 MHz "
             "| vdd, 10 kHz to 1 GHz | Split detector, 100 MHz "
             "| Single-ended TIA with dummy, 100 MHz | Ratio |",
             "|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        f = figs[c]
        lines.append(f"| {c} | {f['tone_band_vdd_pp_ua']:.3f} uApp "
                     f"| {f['tone_band_vss_pp_ua']:.3f} uApp "
                     f"| {f['tone_wide_vdd_pp_ua']:.3f} uApp "
                     f"| {f['tone_split_pp_ua']:.3f} uApp "
                     f"| {f['tone_dummy_pp_ua']:.2f} uApp "
                     f"| {f['split_gain_db']:.1f} dB |")
    return lines


def pending_table():
    lines = ["| Item | Reason |", "|---|---|"]
    text = (ROOT / "signoff" / "pending").read_text()
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        lines.append(f"| `{key}` | {reason.strip()} |")
    return lines


def replace_blocks(path, blocks):
    text = path.read_text()
    for name, lines in blocks.items():
        pattern = re.compile(rf"(<!-- generated: {name} -->\n).*?"
                             rf"(<!-- end generated -->)", re.S)
        if not pattern.search(text):
            raise DatasheetError(f"{path}: no generated block {name}")
        body = "\n".join(lines) + "\n"
        text = pattern.sub(lambda m: m.group(1) + body + m.group(2), text)
    path.write_text(text)


def main():
    run = run_name()
    rows = load_rows()
    values = load_values()
    report = load_report()
    for plot in (plot_zt, plot_eye, plot_bathtub, plot_supply):
        plot(run)
    note = [f"Generated by `make datasheet` from {run}."]
    blocks = {
        "pins": pins_table(values),
        "characteristics": note + [""] + characteristics(rows, values, report),
        "model": note + [""] + model_table(),
        "core": core_table(),
        "supply": note + [""] + supply_lines(),
        "pending": pending_table(),
    }
    replace_blocks(DOC / "datasheet.md", blocks)
    replace_blocks(ROOT / "README.md",
                   {"results": blocks["characteristics"]})
    print(f"datasheet: {run}, verdict {report['verdict']}")


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, OSError, ValueError, KeyError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
