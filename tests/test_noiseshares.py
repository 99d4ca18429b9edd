# ------------------------------------------------------------------------------
# test_noiseshares.py    device shares of a known noise log
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from sustz import noiseshares

CASES     = Path(__file__).resolve().parent / "cases"
CASE      = CASES / "noise_log.txt"
NETLIST   = CASES / "noise_cells.spice"
EXTRACTED = CASES / "noise_cells_extracted.spice"


def run(tmp_path, text, netlist=NETLIST):
    log = tmp_path / "noise.log"
    log.write_text(text)
    return noiseshares.main([str(log), "--netlist", str(netlist)])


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


def test_known_log_passes(tmp_path):
    assert run(tmp_path, CASE.read_text()) == 0


def test_silent_resistor_fails(tmp_path, capsys):
    text = CASE.read_text().replace("onoise_r.xdut.xcore.xr1.rbody = 5.291503e-08",
                                    "onoise_r.xdut.xcore.xr1.rbody = 0.000000e+00")
    assert run(tmp_path, text) == 1
    assert "xr1" in capsys.readouterr().err


def test_missing_feedback_resistor_fails(tmp_path):
    text = "\n".join(line for line in CASE.read_text().splitlines() if ".xrf." not in line)
    assert run(tmp_path, text) == 1


def test_shorted_dummy_may_be_silent(tmp_path):
    text = CASE.read_text() + "onoise_r.xdut.xcore.xrd.rbody = 0.000000e+00\n"
    assert run(tmp_path, text) == 0


def test_silent_resistor_outside_the_cell_fails(tmp_path, capsys):
    text = CASE.read_text() + "onoise_r.xdut.xbias.xrd.rbody = 0.000000e+00\n"
    assert run(tmp_path, text) == 1
    assert "xbias.xrd" in capsys.readouterr().err


def test_extracted_feedback_segment_found(tmp_path):
    text = CASE.read_text().replace(".xrf.", ".x24.x0.").replace(".xr1.", ".x25.x0.")
    text += "onoise_r.xdut.xcore.x11.x0.rbody = 0.000000e+00\n"
    assert run(tmp_path, text, EXTRACTED) == 0


def test_extracted_without_feedback_noise_fails(tmp_path):
    text = CASE.read_text().replace(".xrf.", ".x25.x0.").replace(".xr1.", ".x3.")
    assert run(tmp_path, text, EXTRACTED) == 1


def test_netlist_without_the_cell_fails(tmp_path, capsys):
    netlist = tmp_path / "other.spice"
    netlist.write_text(NETLIST.read_text().replace("sustz_core", "sustz_other"))
    assert run(tmp_path, CASE.read_text(), netlist) == 1
    assert "no resistor of sustz_core" in capsys.readouterr().err


def test_truncated_log_fails(tmp_path):
    log = tmp_path / "cut.log"
    log.write_text(CASE.read_text().splitlines()[0])
    with pytest.raises(noiseshares.NoiseShareError, match="onoise_spectrum"):
        noiseshares.read_log(log.read_text())


def test_garbled_value_fails():
    text = CASE.read_text().replace("= 6.000000e-08\nonoise.m", "= 6.0e-0x8\nonoise.m", 1)
    with pytest.raises(noiseshares.NoiseShareError, match="unreadable"):
        noiseshares.read_log(text)
