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
