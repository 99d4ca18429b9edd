# ------------------------------------------------------------------------------
# test_gmid.py    gm/ID extractor against an analytic square law
# ------------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sustz import gmid

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
LENGTHS = (1.0, 2.0)

# Square law of the cases (make_cases.py)
VT = 0.5
VDS = 0.9
SQUARE_LAW = {1.0: (100e-6, 0.10, 10e-15, 5e-15), 2.0: (50e-6, 0.05, 20e-15, 10e-15)}


def table(name, length):
    sweep = gmid.load_sweep(CASES / name, LENGTHS)
    return gmid.extract(sweep, length, width=5.0)


def row_at(result, vov):
    index = int(np.argmin(np.abs(result["vgs"] - (VT + vov))))
    assert abs(result["vgs"][index] - (VT + vov)) < 1e-9
    return index


# ---- Analytic values ---------------------------------------------------------

@pytest.mark.parametrize("name", ["gmid_square_up.txt", "gmid_square_down.txt"])
@pytest.mark.parametrize("length", LENGTHS)
@pytest.mark.parametrize("vov", [0.05, 0.1, 0.2, 0.4, 0.8, 1.0])
def test_square_law(name, length, vov):
    k, lam, cgg0, cgg1 = SQUARE_LAW[length]
    result = table(name, length)
    index = row_at(result, vov)

    gm = 2 * k * vov * (1 + lam * VDS)
    current = k * vov**2 * (1 + lam * VDS)
    assert result["id"][index] == pytest.approx(current, rel=1e-6)
    assert result["gm_id"][index] == pytest.approx(2 / vov, rel=0.01)
    assert result["gm_gds"][index] == pytest.approx(2 * (1 / lam + VDS) / vov, rel=0.01)
    assert result["ft"][index] == pytest.approx(gm / (2 * math.pi * (cgg0 + cgg1 * vov)), rel=0.01)
    assert result["id_w"][index] == pytest.approx(current / 5.0, rel=1e-6)


def test_threshold_and_overdrive():
    result = table("gmid_square_up.txt", 1.0)
    assert result["vth"] == pytest.approx(VT, abs=1e-3)
    assert result["vov"] == pytest.approx(result["vgs"] - VT, abs=1e-3)


def test_both_orders_agree():
    up = table("gmid_square_up.txt", 2.0)
    down = table("gmid_square_down.txt", 2.0)
    for key in ("vgs", "id", "gm", "gds", "ft"):
        np.testing.assert_allclose(up[key], down[key], rtol=1e-12)


@pytest.mark.parametrize("target, vov", [(5.0, 0.4), (10.0, 0.2), (20.0, 0.1)])
def test_lookup_at_gm_id(target, vov):
    point = gmid.at_gm_id(table("gmid_square_up.txt", 1.0), target)
    assert point["vgs"] == pytest.approx(VT + vov, abs=1e-6)
    assert point["gm_gds"] == pytest.approx(2 * (1 / 0.10 + VDS) / vov, rel=0.01)


def test_lookup_out_of_range():
    assert gmid.at_gm_id(table("gmid_square_up.txt", 1.0), 60.0) is None
    assert gmid.at_gm_id(table("gmid_square_up.txt", 1.0), 1.0) is None


# ---- Refused inputs ----------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("gmid_square_cut_line.txt",       "truncated or garbled line"),
    ("gmid_square_short.txt",          "stops short"),
    ("gmid_square_garbled.txt",        "is not a number"),
    ("gmid_square_nonmonotonic.txt",   "not monotonic"),
    ("gmid_square_missing_length.txt", "length 2 um"),
])
def test_bad_sweep_is_refused(name, message):
    with pytest.raises(gmid.SweepError, match=message):
        gmid.load_sweep(CASES / name, LENGTHS)


def test_missing_block_is_refused(tmp_path):
    lines = (CASES / "gmid_square_up.txt").read_text().splitlines()
    block = (len(lines) - 1) // 3
    path = tmp_path / "two_blocks.txt"
    path.write_text("\n".join(lines[: 1 + 2 * block]) + "\n")
    with pytest.raises(gmid.SweepError, match="expected three"):
        gmid.load_sweep(path, LENGTHS)


def test_missing_column_is_refused(tmp_path):
    lines = (CASES / "gmid_square_up.txt").read_text().splitlines()
    path = tmp_path / "no_vds.txt"
    path.write_text("\n".join(" ".join(line.split()[:1] + line.split()[2:]) for line in lines) + "\n")
    with pytest.raises(gmid.SweepError, match="missing column 'vds'"):
        gmid.load_sweep(path, LENGTHS)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(gmid.SweepError, match="cannot read"):
        gmid.load_sweep(tmp_path / "absent.txt", LENGTHS)


# ---- Command line ------------------------------------------------------------

def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "sustz.gmid", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_cli_writes_tables(tmp_path):
    sweep = tmp_path / "square_01v8.txt"
    sweep.write_text((CASES / "gmid_square_up.txt").read_text())
    done = run_cli(str(sweep), "--out", str(tmp_path / "out"), "--lengths", "1,2")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "out" / "square_01v8_l1.csv").is_file()
    assert (tmp_path / "out" / "square_01v8_l2.csv").is_file()
    summary = (tmp_path / "out" / "summary.txt").read_text()
    assert "square_01v8" in summary
    csv = np.genfromtxt(tmp_path / "out" / "square_01v8_l1.csv", delimiter=",", names=True)
    index = int(np.argmin(np.abs(csv["vgs_v"] - 0.7)))
    assert csv["gm_id_per_v"][index] == pytest.approx(10.0, rel=0.01)
    assert csv["id_w_ua_um"][index] == pytest.approx(1e6 * 100e-6 * 0.04 * 1.09 / 5.0, rel=1e-4)


def test_cli_fails_on_truncated_sweep(tmp_path):
    done = run_cli(str(CASES / "gmid_square_up.txt"), str(CASES / "gmid_square_short.txt"),
                   "--out", str(tmp_path / "out"), "--lengths", "1,2")
    assert done.returncode != 0
    assert "stops short" in done.stderr
    assert not (tmp_path / "out" / "summary.txt").exists()


def test_cli_fails_on_missing_design_length(tmp_path):
    done = run_cli(str(CASES / "gmid_square_up.txt"), "--out", str(tmp_path / "out"))
    assert done.returncode != 0
    assert "length 0.5 um" in done.stderr
