#-------------------------------------------------------------------------------
# test_cli.py  Command line of the benches' post scripts
#-------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

from yerdo.__main__ import main

ROOT = Path(__file__).parents[1]


def run(argv, capsys):
    """Return (status, stdout lines, stderr) of one in-process run."""
    status = main([str(a) for a in argv])
    out, err = capsys.readouterr()
    return status, out.splitlines(), err


def figures(lines):
    return dict(line.split(" = ") for line in lines)


def assert_failed(status, lines, err):
    assert status == 1
    assert lines == []
    assert err.startswith("error:")


# prbs
def test_prbs_prints_each_figure_once(prbs_file, bits, capsys):
    p = prbs_file(bits, 0.2 * (bits - 0.5))
    status, lines, err = run(["prbs", p], capsys)
    assert status == 0 and err == ""
    assert [line.split(" = ")[0] for line in lines] == ["errors", "eye_mv"]
    assert figures(lines)["errors"] == "0"
    assert float(figures(lines)["eye_mv"]) == pytest.approx(200, rel=1e-3)


@pytest.mark.parametrize("case", ["missing", "empty", "garbled",
                                  "no column"])
def test_prbs_bad_file_exits_1(prbs_file, bits, capsys, case):
    p = prbs_file(bits, 0.2 * (bits - 0.5))
    text = p.read_text()
    if case == "missing":
        p.unlink()
    elif case == "empty":
        p.write_text("")
    elif case == "garbled":
        lines = text.splitlines()
        lines[500] = lines[500].replace("e", "x", 1)
        p.write_text("\n".join(lines))
    else:
        p.write_text(text.replace("v(dout)", "v(dx)  ", 1))
    assert_failed(*run(["prbs", p], capsys))


def test_prbs_too_few_decisions_exits_1(prbs_file, bits, capsys):
    p = prbs_file(bits, 0.2 * (bits - 0.5))
    assert_failed(*run(["prbs", p, "--bits", "200"], capsys))


def test_prbs_aperture_in_ps(prbs_file, bits, capsys):
    # the bit boundary is 500 ps after the edge, its ramp 200 ps
    p = prbs_file(bits, 0.2 * (bits - 0.5))
    status, lines, err = run(["prbs", p, "--aperture", "0", "550"], capsys)
    assert status == 0 and err == ""
    assert float(figures(lines)["eye_mv"]) == pytest.approx(100, abs=0.5)


@pytest.mark.parametrize("aperture", [["120", "20"], ["20", "x"], ["20"]])
def test_prbs_bad_aperture_exits_1(prbs_file, bits, capsys, aperture):
    p = prbs_file(bits, 0.2 * (bits - 0.5))
    assert_failed(*run(["prbs", p, "--aperture", *aperture], capsys))


# supply
@pytest.mark.parametrize("dark, mean", [(0.4, 0.7), (0.7, 0.4)])
@pytest.mark.parametrize("order", [1, -1])
def test_supply_worse_state(tone_file, zt_file, capsys, dark, mean, order):
    files = [tone_file("supply_dark.dat", dark),
             tone_file("supply_mean.dat", mean)][::order]
    status, lines, err = run(["supply", "--zt", zt_file(), *files], capsys)
    assert status == 0 and err == ""
    got = {k: float(v) for k, v in figures(lines).items()}
    assert len(lines) == 3
    assert got["iin_pp_dark_ua"] == pytest.approx(dark, rel=0.01)
    assert got["iin_pp_mean_ua"] == pytest.approx(mean, rel=0.01)
    assert got["iin_pp_ua"] == pytest.approx(0.7, rel=0.01)


def test_supply_missing_state_file_exits_1(tone_file, zt_file, tmp_path,
                                           capsys):
    files = [tone_file("supply_dark.dat", 0.4), tmp_path / "supply_mean.dat"]
    assert_failed(*run(["supply", "--zt", zt_file(), *files], capsys))


def test_supply_zt_off_grid_exits_1(tone_file, zt_file, capsys):
    zt = zt_file([9e7, 1.2e8])
    files = [tone_file("supply_dark.dat", 0.4)]
    assert_failed(*run(["supply", "--zt", zt, *files], capsys))


def test_bad_arguments_exit_1(capsys):
    assert_failed(*run(["prbs"], capsys))
    assert_failed(*run(["nothing"], capsys))


# pwl
def test_pwl_bad_edge_exits_1(tmp_path, capsys):
    out = tmp_path / "p.inc"
    argv = ["pwl", "--bits", "10", "--edge", "2e-9", "--out", out]
    assert_failed(*run(argv, capsys))
    assert not out.exists()


# as the benches run it
def test_module_from_repository_root(prbs_file, bits, tmp_path):
    p = prbs_file(bits, 0.2 * (bits - 0.5))
    ok = subprocess.run([sys.executable, "-m", "yerdo", "prbs", str(p)],
                        cwd=ROOT, capture_output=True, text=True)
    assert ok.returncode == 0
    assert ok.stdout.splitlines()[0] == "errors = 0"
    bad = subprocess.run([sys.executable, "-m", "yerdo", "prbs",
                          str(tmp_path / "none.dat")],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode == 1 and bad.stdout == ""
    assert bad.stderr.startswith("error:")
