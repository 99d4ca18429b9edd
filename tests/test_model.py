# ------------------------------------------------------------------------------
# test_model.py    channel model against closed forms
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from sustz import model

CASES = Path(__file__).resolve().parent / "cases"

RF    = 200e3
CF    = 0.13e-12
CT    = 1.15e-12
A0    = 100.0
P1    = 50e3
P2    = 20e6


def one_pole(**changes):
    values = dict(rf=RF, cf=0.0, ct=CT, a0=A0, p1=P1, p2=1e15)
    values.update(changes)
    return model.Parameters(**values)


# ---- Small-signal response ---------------------------------------------------

def test_one_pole_closed_form():
    # With Cf = 0 and A = A0/(1 + s/w1), Z = Rf A0 / (1 + A0 + s (1/w1 + Rf CT) + s^2 Rf CT/w1).
    parameters = one_pole()
    frequency = np.logspace(2, 8, 61)
    s = 2j * np.pi * frequency
    w1 = 2 * np.pi * P1
    expected = RF * A0 / (1 + A0 + s * (1 / w1 + RF * CT) + s ** 2 * RF * CT / w1)
    np.testing.assert_allclose(model.model_transimpedance(frequency, parameters), expected, rtol=1e-6)


def test_one_pole_step_closed_form():
    # final value Rf A0/(1 + A0), and the rational form agrees with the AC response
    parameters = one_pole()
    response = model.step_response(parameters, np.array([0.0, 1e-3]))
    assert response[0] == pytest.approx(0.0, abs=1e-6 * RF)
    assert response[1] == pytest.approx(RF * A0 / (1 + A0), rel=1e-9)
    numerator, denominator = model.rational_transimpedance(parameters)
    s = 2j * np.pi * 3e6
    assert np.polyval(numerator, s) / np.polyval(denominator, s) == pytest.approx(
        complex(model.model_transimpedance(3e6, parameters)), rel=1e-9)


@pytest.mark.parametrize("name, factor", [("rf", 2.0), ("rf", 0.5), ("ct", 2.0), ("ct", 0.5)])
def test_factor_two_is_caught(name, factor):
    reference = model.Parameters(rf=RF, cf=CF, ct=CT, a0=A0, p1=P1, p2=P2)
    wrong = model.Parameters(**{**reference.__dict__, name: getattr(reference, name) * factor})
    # Rf shows at 10 kHz, CT at the band edge
    frequency = 10e3 if name == "rf" else 3e6
    ratio = abs(model.model_transimpedance(frequency, wrong)) / abs(model.model_transimpedance(frequency, reference))
    assert abs(ratio - 1) > 0.2


def test_fit_recovers_poles_and_zero():
    frequency = np.logspace(2, 8, 61)
    s = 2j * np.pi * frequency
    gain = model.amplifier_gain(s, 98.0, 65e3, 3.2e6, 700e3)
    a0, p1, zero, p2 = model.fit_amplifier(frequency, gain)
    assert a0 == pytest.approx(98.0, rel=1e-3)
    assert p1 == pytest.approx(65e3, rel=0.02)
    assert zero == pytest.approx(700e3, rel=0.02)
    assert p2 == pytest.approx(3.2e6, rel=0.02)


def test_fit_refuses_inverted_gain():
    frequency = np.logspace(2, 7, 51)
    gain = -model.amplifier_gain(2j * np.pi * frequency, 98.0, 65e3, 3.2e6)
    with pytest.raises(model.ModelError, match="not positive"):
        model.fit_amplifier(frequency, gain)


# ---- Settling ----------------------------------------------------------------

@pytest.mark.parametrize("final, start", [(1.0, 0.0), (0.0, 1.0)])
def test_settling_of_rc_step_both_signs(final, start):
    # 1 % of an RC step is reached at tau ln(100)
    tau = 100e-9
    time = np.linspace(0, 2e-6, 20001)
    values = final + (start - final) * np.exp(-time / tau)
    settle, overshoot = model.settling(time, values, 0.0, final, start)
    assert settle == pytest.approx(tau * math.log(100), rel=0.01)
    assert overshoot == 0.0


# ---- Noise -------------------------------------------------------------------

def test_noise_is_rf_alone_without_en():
    parameters = model.Parameters(rf=RF, cf=CF, ct=CT, a0=A0, p1=P1, p2=P2, temperature=27.0)
    expected = math.sqrt(4 * model.BOLTZMANN * (27.0 + model.CELSIUS) / RF)
    frequency = np.array([1e3, 100e3, 1e6])
    np.testing.assert_allclose(model.input_noise(frequency, parameters), expected, rtol=1e-9)
    assert expected == pytest.approx(0.2878e-12, rel=1e-3)


def test_noise_en_through_input_admittance():
    en = 50e-9
    parameters = model.Parameters(rf=RF, cf=CF, ct=CT, a0=A0, p1=P1, p2=P2, temperature=27.0,
                                  noise_frequency=np.array([1.0, 1e9]), en=np.array([en, en]))
    frequency = 100e3
    admittance = abs(1 / RF + 2j * np.pi * frequency * (CF + CT))
    expected = math.sqrt(4 * model.BOLTZMANN * 300.15 / RF + (en * admittance) ** 2)
    assert float(model.input_noise(frequency, parameters)) == pytest.approx(expected, rel=1e-9)


def test_integrated_noise_of_flat_rf_through_one_pole():
    # Cf alone sets the band when A is huge: the noise bandwidth is 1/(4 Rf Cf).
    parameters = model.Parameters(rf=RF, cf=CF, ct=0.0, a0=1e9, p1=1e12, p2=1e13)
    rms = model.integrated_output_noise(parameters, start=1.0, stop=1e12)
    density = math.sqrt(4 * model.BOLTZMANN * 300.15 / RF) * RF
    assert rms == pytest.approx(density * math.sqrt(1 / (4 * RF * CF)), rel=0.01)


# ---- Large signal and pulse trains -------------------------------------------

def limited(source=3e-6, headroom=0.4):
    return model.Parameters(rf=RF, cf=CF, ct=CT, a0=1e6, p1=P1, p2=P2, out_dark=1.1,
                            source_current=source, headroom=headroom)


def test_dc_transfer_headroom_and_hold():
    parameters = limited(headroom=0.4)
    out = model.dc_transfer(np.array([0.0, 1e-6, 2e-6, 3e-6]), parameters)
    np.testing.assert_allclose(out, [1.1, 1.3, 1.5, 1.5], atol=1e-4)
    compression, swing = model.compression_and_swing(parameters)
    assert swing == pytest.approx(0.4, abs=1e-4)
    assert compression == pytest.approx(100 * (1 - (0.4 / 3e-6) / RF), abs=0.01)


@pytest.mark.parametrize("source, headroom, knee", [(1.5e-6, 1.0, 1.5e-6), (3e-6, 0.2, 1e-6)])
def test_dc_transfer_takes_the_lower_limit(source, headroom, knee):
    # whichever of I_S and the headroom comes first sets the top, in both orders
    parameters = limited(source=source, headroom=headroom)
    top = model.dc_transfer(np.array([3e-6]), parameters)[0]
    assert top - 1.1 == pytest.approx(knee * RF, rel=0.02)


def test_dc_transfer_follows_source_curve():
    parameters = limited(headroom=2.0)
    parameters.source_level = np.array([1.1, 1.5])
    parameters.source_curve = np.array([3e-6, 1e-6])
    top = model.dc_transfer(np.array([3e-6]), parameters)[0]
    # the top is where 3u - 5u/V (OUT - 1.1) = (OUT - 1.1)/200k
    assert top - 1.1 == pytest.approx(3e-6 / (5e-6 + 1 / RF), rel=0.01)


def test_pulse_train_settled_levels():
    parameters = limited(headroom=0.4)
    quiet = model.pulse_train(parameters, 0.0, pulses=50)
    assert quiet.mean_step == pytest.approx(0.1, rel=1e-3)
    assert quiet.spread == pytest.approx(0.0, abs=1e-6)

    # the pulse top at 2.25 uA meets the headroom, so the step is 0.05 V
    clipped = model.pulse_train(parameters, 1.75e-6, pulses=50)
    assert clipped.mean_step == pytest.approx(0.05, rel=1e-3)

    noisy = model.pulse_train(parameters, 0.0, pulses=300, noise_rms=1e-3)
    assert noisy.spread == pytest.approx(math.sqrt(2) * 1e-3, rel=0.15)



def test_pulse_train_above_source_current():
    # 3.5 uA of ambient turns S off, so each pulse reads its settled DC step
    parameters = limited(headroom=0.4)
    overloaded = model.pulse_train(parameters, 3.5e-6, pulses=20)
    assert len(overloaded.steps) == 20
    assert np.all(np.isfinite(overloaded.steps))
    assert overloaded.mean_step == pytest.approx(0.0, abs=1e-6)

# ---- Bench output ------------------------------------------------------------

def test_table_reads_columns():
    table = model.read_table(CASES / "model_table_good.txt", ["frequency", "inoise_spectrum"])
    np.testing.assert_allclose(table["frequency"], [100.0, 1000.0])
    np.testing.assert_allclose(table["scale"], [100.0, 1000.0])


@pytest.mark.parametrize("name, message", [
    ("model_table_missing.txt", "no column inoise_spectrum"),
    ("model_table_garbled.txt", "not a number"),
    ("model_table_truncated.txt", "has 1 fields"),
    ("model_table_nan.txt", "NaN"),
    ("no_such_table.txt", "cannot read"),
])
def test_bad_table_is_refused(name, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_table(CASES / name, ["frequency", "inoise_spectrum"])


def test_printed_values():
    text = "v(out) = 1.14e+00\nin_transistor_pa = 4.7e-01\n"
    assert model.read_printed(text, ["v(out)", "in_transistor_pa"]) == {"v(out)": 1.14, "in_transistor_pa": 0.47}


@pytest.mark.parametrize("text, message", [
    ("v(out) = 1.14e+00\n", "no value for in_transistor_pa"),
    ("v(out) = 1.14e+00\nin_transistor_pa = 4.7e-0x1\n", "no value for in_transistor_pa"),
    ("v(out) = 1.1\nv(out) = 1.2\nin_transistor_pa = 0.4\n", "printed twice"),
    ("v(out) = nan\nin_transistor_pa = 0.4\n", "no value for v\\(out\\)"),
])
def test_bad_log_is_refused(text, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_printed(text, ["v(out)", "in_transistor_pa"])


@pytest.mark.parametrize("text, failures", [
    ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
     "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n", []),
    ("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n",
     ["Warning: Dynamic gmin stepping failed"]),
    ("Note: True gmin stepping completed\nWarning: Dynamic gmin stepping failed\n",
     ["Warning: Dynamic gmin stepping failed"]),
    ("Warning: Dynamic gmin stepping failed\nNote: Source stepping completed\n"
     "doAnalyses: TRAN:  Timestep too small\n", ["doAnalyses: TRAN:  Timestep too small"]),
])
def test_stepping_failure_counts_only_when_nothing_completes(text, failures):
    assert model.log_failures(text) == failures


def test_bench_needs_signoff_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
