# ------------------------------------------------------------------------------
# test_noiseshares.py    device shares of a known noise log
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from sustz import noiseshares

CASE = Path(__file__).resolve().parent / "cases" / "noise_log.txt"


def test_shares_add_up():
    devices, total = noiseshares.read_log(CASE.read_text())
    shares = {name: share for share, name, _ in noiseshares.shares(devices, total)}
    assert total == pytest.approx(1e-7)
    assert shares["xdut.xcore.xmg"] == pytest.approx(36.0, abs=0.01)
    assert shares["xdut.xcore.xrf"] == pytest.approx(36.0, abs=0.01)
    assert shares["xdut.xcore.xr1"] == pytest.approx(28.0, abs=0.01)
    assert sum(shares.values()) == pytest.approx(100.0, abs=0.05)


def test_order_is_largest_first():
    devices, total = noiseshares.read_log(CASE.read_text())
    values = [share for share, _, _ in noiseshares.shares(devices, total)]
    assert values == sorted(values, reverse=True)


def test_silent_resistor_fails(tmp_path, capsys):
    log = tmp_path / "silent.log"
    log.write_text(CASE.read_text().replace("onoise_r.xdut.xcore.xr1.rbody = 5.291503e-08",
                                            "onoise_r.xdut.xcore.xr1.rbody = 0.000000e+00"))
    assert noiseshares.main([str(log)]) == 1
    assert "xr1" in capsys.readouterr().err


def test_missing_feedback_resistor_fails(tmp_path):
    log = tmp_path / "no_rf.log"
    log.write_text("\n".join(line for line in CASE.read_text().splitlines() if ".xrf." not in line))
    assert noiseshares.main([str(log)]) == 1


def test_truncated_log_fails(tmp_path):
    log = tmp_path / "cut.log"
    log.write_text(CASE.read_text().splitlines()[0])
    with pytest.raises(noiseshares.NoiseShareError, match="onoise_spectrum"):
        noiseshares.read_log(log.read_text())


def test_garbled_value_fails():
    text = CASE.read_text().replace("= 6.000000e-08\nonoise.m", "= 6.0e-0x8\nonoise.m", 1)
    with pytest.raises(noiseshares.NoiseShareError, match="unreadable"):
        noiseshares.read_log(text)
