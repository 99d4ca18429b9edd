# ------------------------------------------------------------------------------
# test_teststep.py    test-step error on synthetic records
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from sustz import teststep
from sustz.stepgain import StepGainError

CURRENT = 500e-9
TAU     = 50e-9


def rc_response(time, edges, levels):
    """Output that settles with TAU towards levels[k] after edges[k]."""
    output = np.full_like(time, levels[0])
    for edge, previous, level in zip(edges, levels[:-1], levels[1:]):
        after = time >= edge
        output[after] = level + (previous - level) * np.exp(-(time[after] - edge) / TAU)
    return output


def record(bench_z, test_z, valid_at=12.25e-6, stop=27e-6):
    time = np.arange(0, stop, 5e-9)
    bench_step, test_step = bench_z * CURRENT, test_z * CURRENT

    # bench pulse 1 to 3 us, then injector steps every 4 us from 8.25 us
    edges = [1e-6, 3e-6, 8.25e-6, 12.25e-6, 16.25e-6, 20.25e-6]
    levels = [1.2, 1.2 + bench_step, 1.2, 1.2 + test_step, 1.2, 1.2 + test_step, 1.2]
    out = rc_response(time, edges, levels)

    control = ((time >= 1e-6) & (time < 3e-6)).astype(float)
    injector = np.zeros_like(time)
    for rise in (8.25e-6, 16.25e-6):
        injector[(time >= rise) & (time < rise + 4e-6)] = 1.8
    valid = np.where(time >= valid_at, 1.8, 0.0)
    return {"time": time, "v(out)": out, "v(ctl)": control, "v(valid)": valid, "v(xdut.inj_on)": injector}


@pytest.mark.parametrize("bench_z, test_z, expected", [
    (200e3, 190e3, -5.0),
    (190e3, 200e3, 100 * (200 / 190 - 1)),
    (200e3, 200e3, 0.0),
])
def test_error_both_orders(bench_z, test_z, expected):
    bench, test, error = teststep.error_pct(record(bench_z, test_z), CURRENT, 4e-6, 24e-6)
    assert bench == pytest.approx(bench_z, rel=1e-3)
    assert test == pytest.approx(test_z, rel=1e-3)
    assert error == pytest.approx(expected, abs=0.05)


def test_steps_before_valid_are_ignored():
    columns = record(200e3, 200e3)
    # a wrong first injector step, before VALID, must not count
    early = (columns["time"] >= 8.25e-6) & (columns["time"] < 12.25e-6)
    columns["v(out)"][early] += 0.05
    _, test, _ = teststep.error_pct(columns, CURRENT, 4e-6, 24e-6)
    assert test == pytest.approx(200e3, rel=1e-3)


def test_no_valid_fails():
    columns = record(200e3, 200e3)
    columns["v(valid)"][:] = 0
    with pytest.raises(StepGainError, match="VALID never rises"):
        teststep.error_pct(columns, CURRENT, 4e-6, 24e-6)


def test_truncated_record_fails():
    columns = {name: values[:4000] for name, values in record(200e3, 200e3).items()}
    with pytest.raises(StepGainError):
        teststep.error_pct(columns, CURRENT, 4e-6, 24e-6)


def test_missing_column_fails():
    columns = record(200e3, 200e3)
    del columns["v(xdut.inj_on)"]
    with pytest.raises(StepGainError, match="no column"):
        teststep.error_pct(columns, CURRENT, 4e-6, 24e-6)


def delayed(columns, delay):
    """The same record after a power-up of delay seconds at the dark level."""
    step = columns["time"][1] - columns["time"][0]
    lead = np.arange(0, delay, step)
    shifted = {"time": np.concatenate([lead, columns["time"] + delay])}
    for name, values in columns.items():
        if name != "time":
            shifted[name] = np.concatenate([np.full_like(lead, values[0]), values])
    return shifted


def test_delay_moves_both_windows():
    columns = delayed(record(200e3, 190e3, valid_at=12.25e-6), 81e-6)
    bench, test, error = teststep.error_pct(columns, CURRENT, 4e-6, 24e-6, delay=81e-6)
    assert bench == pytest.approx(200e3, rel=1e-3)
    assert test == pytest.approx(190e3, rel=1e-3)
    assert error == pytest.approx(-5.0, abs=0.05)


def test_delay_missing_from_a_delayed_record_fails():
    columns = delayed(record(200e3, 200e3), 81e-6)
    with pytest.raises(StepGainError):
        teststep.error_pct(columns, CURRENT, 4e-6, 24e-6)


@pytest.mark.parametrize("text, seconds", [("81u", 81e-6), ("0", 0.0), ("2.5e-5", 25e-6), ("300n", 300e-9)])
def test_spice_number(text, seconds):
    assert teststep.spice_number(text) == pytest.approx(seconds)


@pytest.mark.parametrize("text", ["", "8x1u", "u"])
def test_spice_number_garbled_fails(text):
    with pytest.raises(Exception):
        teststep.spice_number(text)


# ---- Every step judged ---------------------------------------------------------

def record_steps(first_z, second_z, bench_z=200e3):
    """The standard record with unequal steps after VALID (a rise at 16.25 us, a fall at 20.25 us)."""
    time = np.arange(0, 27e-6, 5e-9)
    first, second = first_z * CURRENT, second_z * CURRENT
    edges = [1e-6, 3e-6, 8.25e-6, 12.25e-6, 16.25e-6, 20.25e-6]
    levels = [1.2, 1.2 + bench_z * CURRENT, 1.2, 1.3, 1.2, 1.2 + first, 1.2 + first - second]
    columns = record(bench_z, bench_z)
    columns["v(out)"] = rc_response(time, edges, levels)
    return columns


@pytest.mark.parametrize("first_z, second_z, expected", [
    (200e3, 186e3, -7.0),
    (186e3, 200e3, -7.0),
    (214e3, 194e3, 7.0),
    (194e3, 214e3, 7.0),
])
def test_worst_step_in_both_orders(first_z, second_z, expected):
    bench, test, error = teststep.error_pct(record_steps(first_z, second_z), CURRENT, 4e-6, 24e-6)
    assert bench == pytest.approx(200e3, rel=1e-3)
    assert test == pytest.approx(0.5 * (first_z + second_z), rel=1e-3)
    assert error == pytest.approx(expected, abs=0.05)


def test_bad_step_hidden_by_the_mean_fails_the_limit():
    # +12 % and -8 % average to +2 %, but one step is over 10 %
    _, test, error = teststep.error_pct(record_steps(224e3, 184e3), CURRENT, 4e-6, 24e-6)
    assert test == pytest.approx(204e3, rel=1e-3)
    assert error == pytest.approx(12.0, abs=0.05)


def test_every_step_printed(tmp_path, capsys):
    columns = record_steps(200e3, 186e3)
    path = tmp_path / "teststep.txt"
    names = list(columns)
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")
    assert teststep.main([str(path), "--current", "500e-9", "--bench-stop", "4e-6", "--test-stop", "24e-6"]) == 0
    output = capsys.readouterr().out
    assert "steps = 2" in output
    assert "error_pct = -7" in output


# ---- Bench step after the test exit --------------------------------------------
# Power-up with TEST_EN high: VALID at 20.25 us, INJ_ON edges every 4 us from
# 16.25 us, the exit at 34.25 us where VALID and INJ_ON fall, then the bench
# pulse from 37.25 to 39.25 us.

EXIT = 34.25e-6


def record_powerup(bench_z, steps_z, stop=42.25e-6):
    time = np.arange(0, stop, 5e-9)
    dark = 1.2
    edges = [16.25e-6, 20.25e-6, 24.25e-6, 28.25e-6, 32.25e-6, EXIT, 37.25e-6, 39.25e-6]
    first, second, third = (z * CURRENT for z in steps_z)
    levels = [dark, dark + 0.3, dark, dark + first, dark + first - second, dark + first - second + third, dark,
              dark + bench_z * CURRENT, dark]
    out = rc_response(time, edges, levels)

    injector = np.zeros_like(time)
    for rise in (16.25e-6, 24.25e-6, 32.25e-6):
        injector[(time >= rise) & (time < min(rise + 4e-6, EXIT))] = 1.8
    valid = np.where((time >= 20.25e-6) & (time < EXIT), 1.8, 0.0)
    control = ((time >= 37.25e-6) & (time < 39.25e-6)).astype(float)
    return {"time": time, "v(out)": out, "v(ctl)": control, "v(valid)": valid, "v(xdut.inj_on)": injector}


def test_bench_after_exit_known_answer():
    columns = record_powerup(200e3, (190e3, 190e3, 150e3))
    bench, test, error, errors = teststep.error_pct(columns, CURRENT, bench_after_exit=True, details=True)
    assert bench == pytest.approx(200e3, rel=1e-3)
    assert test == pytest.approx(190e3, rel=1e-3)
    assert error == pytest.approx(-5.0, abs=0.05)
    # the rise at 32.25 us cannot settle before the exit, so it is left out
    assert len(errors) == 2


@pytest.mark.parametrize("steps_z, expected", [
    ((420e3, 200e3, 200e3), 110.0),
    ((200e3, 420e3, 200e3), 110.0),
])
def test_bench_after_exit_first_and_second_steps_judged(steps_z, expected):
    _, _, error = teststep.error_pct(record_powerup(200e3, steps_z), CURRENT, bench_after_exit=True)
    assert error == pytest.approx(expected, abs=0.1)


def test_bench_after_exit_without_exit_fails():
    columns = record_powerup(200e3, (200e3, 200e3, 200e3))
    columns["v(valid)"] = np.where(columns["time"] >= 20.25e-6, 1.8, 0.0)
    with pytest.raises(StepGainError, match="never falls"):
        teststep.error_pct(columns, CURRENT, bench_after_exit=True)


def test_bench_after_exit_truncated_fails():
    columns = record_powerup(200e3, (200e3, 200e3, 200e3), stop=40e-6)
    with pytest.raises(StepGainError):
        teststep.error_pct(columns, CURRENT, bench_after_exit=True)


def test_bench_after_exit_valid_too_late_fails():
    columns = record_powerup(200e3, (200e3, 200e3, 200e3))
    columns["v(valid)"] = np.where((columns["time"] >= 29e-6) & (columns["time"] < EXIT), 1.8, 0.0)
    with pytest.raises(StepGainError):
        teststep.error_pct(columns, CURRENT, bench_after_exit=True)


def test_standard_windows_need_their_stops():
    with pytest.raises(StepGainError, match="stop times"):
        teststep.error_pct(record(200e3, 200e3), CURRENT)


@pytest.mark.parametrize("text, value", [("0", False), ("1", True), ("1.0", True), ("0.0", False)])
def test_switch(text, value):
    assert teststep.switch(text) is value


@pytest.mark.parametrize("text", ["2", "0.5", "yes"])
def test_switch_garbled_fails(text):
    with pytest.raises(Exception):
        teststep.switch(text)


# ---- VALID falling in a supply dip ---------------------------------------------
# VALID from 12.25 us, falls at 24.6 us when READY drops in a dip that moves OUT
# from 24.3 to 36 us, rises again at 40.25 us and falls at the exit at 54.25 us.
# INJ_ON edges every 4 us, cleared at 24.6 us, running again from 36.25 us. The
# steps judged are at 16.25 and 20.25 us and at 44.25 and 48.25 us.

DIP_EXIT = 54.25e-6
DIP_RISES = (8.25e-6, 16.25e-6, 24.25e-6, 36.25e-6, 44.25e-6, 52.25e-6)


def record_dip(steps_z, bench_z=200e3, valid_again=40.25e-6, stuck_ready=False, stop=62e-6):
    time = np.arange(0, stop, 5e-9)
    dark = 1.2
    injector = np.zeros_like(time)
    rises = DIP_RISES if not stuck_ready else DIP_RISES[:2] + (24.25e-6, 32.25e-6, 40.25e-6, 48.25e-6)
    for rise in rises:
        fall = rise + 4e-6
        if not stuck_ready and rise == 24.25e-6:
            fall = 24.6e-6
        injector[(time >= rise) & (time < min(fall, DIP_EXIT))] = 1.8

    # OUT follows INJ_ON with the step of each edge, numbered in time
    edges, directions = teststep.find_edges(time, injector)
    levels, level = [dark], dark
    sizes = dict(zip((16.25e-6, 20.25e-6, 44.25e-6, 48.25e-6), steps_z))
    for edge, direction in zip(edges, directions):
        z = next((value for at, value in sizes.items() if abs(edge - at) < 10e-9), 200e3)
        level += direction * z * CURRENT
        levels.append(level)
    out = rc_response(time, list(edges) + [57.25e-6, 59.25e-6],
                      levels + [levels[-1] + bench_z * CURRENT, levels[-1]])
    sag = (time >= 24.3e-6) & (time < 36e-6)
    out[sag] -= 0.2 * np.sin(np.pi * (time[sag] - 24.3e-6) / 11.7e-6)

    valid = np.zeros_like(time)
    if stuck_ready:
        valid[(time >= 12.25e-6) & (time < DIP_EXIT)] = 1.8
    else:
        valid[(time >= 12.25e-6) & (time < 24.6e-6)] = 1.8
        if valid_again is not None:
            valid[(time >= valid_again) & (time < DIP_EXIT)] = 1.8
    control = ((time >= 57.25e-6) & (time < 59.25e-6)).astype(float)
    return {"time": time, "v(out)": out, "v(ctl)": control, "v(valid)": valid, "v(xdut.inj_on)": injector}


def test_dip_known_answer():
    bench, test, error, errors = teststep.error_pct(record_dip((190e3,) * 4), CURRENT, bench_after_exit=True,
                                                    details=True)
    assert bench == pytest.approx(200e3, rel=1e-3)
    assert test == pytest.approx(190e3, rel=1e-3)
    assert error == pytest.approx(-5.0, abs=0.05)
    assert len(errors) == 4


@pytest.mark.parametrize("steps_z, expected", [
    ((200e3, 200e3, 240e3, 200e3), 20.0),
    ((240e3, 200e3, 200e3, 200e3), 20.0),
    ((200e3, 200e3, 200e3, 170e3), -15.0),
    ((170e3, 200e3, 200e3, 200e3), -15.0),
])
def test_dip_every_window_judged(steps_z, expected):
    _, _, error = teststep.error_pct(record_dip(steps_z), CURRENT, bench_after_exit=True)
    assert error == pytest.approx(expected, abs=0.1)


def test_dip_stuck_ready_reports_the_sag():
    # VALID stays high through the dip, so the steps taken in the sag count
    _, _, error, errors = teststep.error_pct(record_dip((200e3,) * 4, stuck_ready=True), CURRENT,
                                             bench_after_exit=True, details=True)
    assert len(errors) > 4
    assert abs(error) > 10


def test_dip_valid_never_back_fails():
    with pytest.raises(StepGainError, match="never rose again"):
        teststep.error_pct(record_dip((200e3,) * 4, valid_again=None), CURRENT, bench_after_exit=True)


def test_dip_valid_never_rises_fails():
    columns = record_dip((200e3,) * 4)
    columns["v(valid)"][:] = 0
    with pytest.raises(StepGainError, match="VALID never rises"):
        teststep.error_pct(columns, CURRENT, bench_after_exit=True)


def test_dip_truncated_fails():
    with pytest.raises(StepGainError):
        teststep.error_pct(record_dip((200e3,) * 4, stop=60e-6), CURRENT, bench_after_exit=True)
