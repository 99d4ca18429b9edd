# ------------------------------------------------------------------------------
# test_stepgain.py    step-gain measurement on known RC steps
# ------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sustz import stepgain

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
CURRENT = 500e-9
INTERVAL = 2e-6


def measure(name, **options):
    columns = stepgain.read_wrdata(CASES / name)
    return stepgain.measure(columns["time"], columns["v(out)"], columns["v(ctl)"], CURRENT, **options)


# ---- Known steps -------------------------------------------------------------

def test_rc_step():
    result = measure("step_rc.txt")
    np.testing.assert_allclose(result.edges, INTERVAL * np.arange(1, 5), atol=1e-9)
    np.testing.assert_array_equal(result.directions, [1, -1, 1, -1])
    np.testing.assert_allclose(result.steps, [0.1, -0.1, 0.1, -0.1], rtol=0.005)
    assert result.mean_step == pytest.approx(0.1, rel=0.005)
    assert result.transimpedance == pytest.approx(200e3, rel=0.005)


def test_reversed_sign():
    result = measure("step_reversed.txt")
    np.testing.assert_allclose(result.steps, [-0.1, 0.1, -0.1, 0.1], rtol=0.005)
    np.testing.assert_allclose(result.relative, [-0.1, -0.1, -0.1, -0.1], rtol=0.005)
    assert result.transimpedance == pytest.approx(-200e3, rel=0.005)


@pytest.mark.parametrize("name, directions, steps", [
    ("step_unequal_rise_first.txt", [1, -1], [0.100, -0.080]),
    ("step_unequal_fall_first.txt", [-1, 1], [-0.080, 0.100]),
])
def test_unequal_steps(name, directions, steps):
    result = measure(name)
    np.testing.assert_array_equal(result.directions, directions)
    np.testing.assert_allclose(result.steps, steps, rtol=0.005)
    np.testing.assert_allclose(result.relative, np.abs(steps), rtol=0.005)
    assert result.mean_step == pytest.approx(0.090, rel=0.005)
    assert result.transimpedance == pytest.approx(180e3, rel=0.005)


def test_window_selects_edges():
    result = measure("step_rc.txt", start=2.5 * INTERVAL, stop=3.9 * INTERVAL)
    np.testing.assert_allclose(result.edges, [3 * INTERVAL], atol=1e-9)
    assert result.steps[0] == pytest.approx(0.1, rel=0.005)


def test_stop_cuts_off_trailing_edge():
    result = measure("step_rc.txt", stop=3.5 * INTERVAL)
    np.testing.assert_allclose(result.edges, INTERVAL * np.arange(1, 4), atol=1e-9)
    assert result.transimpedance == pytest.approx(200e3, rel=0.005)


def test_without_current():
    columns = stepgain.read_wrdata(CASES / "step_rc.txt")
    result = stepgain.measure(columns["time"], columns["v(out)"], columns["v(ctl)"])
    assert result.mean_step == pytest.approx(0.1, rel=0.005)
    assert np.isnan(result.transimpedance)


# ---- Refused inputs ----------------------------------------------------------

def test_truncated_record_is_refused():
    with pytest.raises(stepgain.StepGainError, match="truncated record"):
        measure("step_truncated.txt")


@pytest.mark.parametrize("short, refused", [(0.005, False), (0.02, True)])
def test_record_end_tolerance(short, refused):
    time = np.linspace(0, (3 - short) * INTERVAL, 3001)
    control = np.where((time > INTERVAL) & (time < 2 * INTERVAL), 1.8, 0.0)
    output = 0.1 * control / 1.8
    if refused:
        with pytest.raises(stepgain.StepGainError, match="truncated record"):
            stepgain.measure(time, output, control, CURRENT)
    else:
        result = stepgain.measure(time, output, control, CURRENT)
        assert result.transimpedance == pytest.approx(200e3, rel=0.005)


def test_window_past_record_is_refused():
    with pytest.raises(stepgain.StepGainError, match="truncated record"):
        measure("step_rc.txt", stop=6 * INTERVAL)


def test_no_edge_is_refused():
    with pytest.raises(stepgain.StepGainError, match="no control edge"):
        measure("step_no_edge.txt")


def test_window_without_edge_is_refused():
    with pytest.raises(stepgain.StepGainError, match="no control edge"):
        measure("step_rc.txt", start=1.2 * INTERVAL, stop=1.8 * INTERVAL)


def test_garbled_file_is_refused():
    with pytest.raises(stepgain.StepGainError, match="not a number"):
        stepgain.read_wrdata(CASES / "step_garbled.txt")


def test_nan_is_refused():
    columns = stepgain.read_wrdata(CASES / "step_rc.txt")
    output = columns["v(out)"].copy()
    output[40] = np.nan
    with pytest.raises(stepgain.StepGainError, match="NaN"):
        stepgain.measure(columns["time"], output, columns["v(ctl)"], CURRENT)


def test_time_not_increasing_is_refused():
    columns = stepgain.read_wrdata(CASES / "step_rc.txt")
    time = columns["time"].copy()
    time[40] = time[39]
    with pytest.raises(stepgain.StepGainError, match="not increasing"):
        stepgain.measure(time, columns["v(out)"], columns["v(ctl)"], CURRENT)


def test_zero_current_is_refused():
    columns = stepgain.read_wrdata(CASES / "step_rc.txt")
    with pytest.raises(stepgain.StepGainError, match="current"):
        stepgain.measure(columns["time"], columns["v(out)"], columns["v(ctl)"], 0.0)


# ---- Command line ------------------------------------------------------------

def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "sustz.stepgain", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_cli_prints_kohm():
    done = run_cli(str(CASES / "step_rc.txt"), "--out", "v(out)", "--control", "v(ctl)", "--current", "500e-9")
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert name == "zt_kohm"
    assert float(value) == pytest.approx(200.0, rel=0.005)


def test_cli_name_and_window():
    done = run_cli(str(CASES / "step_reversed.txt"), "--out", "v(out)", "--control", "v(ctl)",
                   "--current", "500e-9", "--start", "2.5e-6", "--stop", "10e-6", "--name", "zt_test_kohm")
    assert done.returncode == 0, done.stderr
    name, value = done.stdout.strip().split(" = ")
    assert name == "zt_test_kohm"
    assert float(value) == pytest.approx(-200.0, rel=0.005)


@pytest.mark.parametrize("name, column, message", [
    ("step_truncated.txt", "v(out)",  "truncated record"),
    ("step_no_edge.txt",   "v(out)",  "no control edge"),
    ("step_garbled.txt",   "v(out)",  "not a number"),
    ("step_rc.txt",        "v(nope)", "no column 'v(nope)'"),
    ("absent.txt",         "v(out)",  "cannot read"),
])
def test_cli_fails(name, column, message):
    done = run_cli(str(CASES / name), "--out", column, "--control", "v(ctl)", "--current", "500e-9")
    assert done.returncode != 0
    assert message in done.stderr
    assert "zt_kohm" not in done.stdout
