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
GROUPS    = CASES / "noise_groups.spice"
GROUP_LOG = CASES / "noise_groups_log.txt"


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
    text = CASE.read_text().replace(".xrf.", ".x24.x0.").replace(".xr1.", ".x26.x0.").replace(".xmg.", ".x2.")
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


# ---- Device groups -------------------------------------------------------------

GROUP_ANSWER = {"rf": 30, "mf": 10, "r1": 5, "mg": 15, "load": 10, "m3": 2, "rc": 3, "shift": 5, "m4": 4,
                "vbp": 6, "vbn": 4, "clamp": 2, "injector": 1, "rest": 3}


def grouped(log_text, netlist_text):
    devices, total = noiseshares.read_log(log_text)
    core = noiseshares.core_groups(*noiseshares.cell_devices(netlist_text, "sustz_core"))
    return noiseshares.group_shares(devices, total, core, "xdut.xcore")


def test_groups_of_an_extracted_core():
    shares = grouped(GROUP_LOG.read_text(), GROUPS.read_text())
    assert set(shares) == set(GROUP_ANSWER)
    for group, share in GROUP_ANSWER.items():
        assert shares[group] == pytest.approx(share, abs=1e-6), group


def test_groups_of_a_schematic_core():
    shares = grouped(CASE.read_text(), NETLIST.read_text())
    assert shares["mg"] == pytest.approx(36.0, abs=0.01)
    assert shares["rf"] == pytest.approx(36.0, abs=0.01)
    assert shares["r1"] == pytest.approx(28.0, abs=0.01)
    assert sum(shares.values()) == pytest.approx(100.0, abs=0.05)


def test_group_figures_printed(tmp_path, capsys):
    assert run(tmp_path, GROUP_LOG.read_text(), GROUPS) == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if not line.startswith("#"):
            name, value = line.split(" = ")
            figures[name] = float(value)
    assert figures == {f"share_{group}_pct": pytest.approx(share, abs=0.01) for group, share in GROUP_ANSWER.items()}


def test_segments_of_one_resistor_count_once():
    devices, _ = noiseshares.cell_devices(GROUPS.read_text(), "sustz_core")
    core = noiseshares.core_groups(devices, set())
    assert core["x3"] == core["x4"] == "rf"
    assert core["x7"] == "rest"


def test_truncated_group_log_fails():
    text = "\n".join(line for line in GROUP_LOG.read_text().splitlines() if ".x2." not in line)
    with pytest.raises(noiseshares.NoiseShareError, match="add up"):
        grouped(text, GROUPS.read_text())


def test_garbled_device_line_fails():
    netlist = GROUPS.read_text().replace("X2 b a VSS VSS sky130_fd_pr__nfet_01v8", "X2 b a VSS VSS")
    with pytest.raises(noiseshares.NoiseShareError, match="X2"):
        grouped(GROUP_LOG.read_text(), netlist)


def test_renamed_core_net_fails():
    netlist = GROUPS.read_text().replace("X0 a IN VDD", "X0 a in_buffered VDD")
    with pytest.raises(noiseshares.NoiseShareError, match="mf"):
        grouped(GROUP_LOG.read_text(), netlist)


def test_log_of_another_netlist_fails(tmp_path, capsys):
    text = GROUP_LOG.read_text().replace(".xcore.x29.", ".xcore.x99.")
    assert run(tmp_path, text, GROUPS) == 1
    assert "x99" in capsys.readouterr().err


def test_degenerated_units_join_their_groups():
    devices, _ = noiseshares.cell_devices(GROUPS.read_text(), "sustz_core")
    core = noiseshares.core_groups(devices, set())
    assert core["x10"] == core["x11"] == core["x31"] == core["x32"] == "load"
    assert core["x22"] == core["x33"] == core["x34"] == "vbn"


def test_unnamed_sink_source_fails():
    netlist = GROUPS.read_text().replace("ks1", "net_9")
    with pytest.raises(noiseshares.NoiseShareError, match="ks1"):
        grouped(GROUP_LOG.read_text(), netlist)


def test_unnamed_middle_of_the_vbn_diode_fails():
    netlist = GROUPS.read_text().replace("vbnm", "net_7")
    with pytest.raises(noiseshares.NoiseShareError, match="vbnm"):
        grouped(GROUP_LOG.read_text(), netlist)


def test_sink_unit_on_another_drain_stays_apart():
    netlist = GROUPS.read_text().replace("X10 g vbn ks1 VSS", "X10 dead vbn ks1 VSS")
    shares = grouped(GROUP_LOG.read_text(), netlist)
    assert shares["load"] == pytest.approx(GROUP_ANSWER["load"] - 0.75, abs=1e-6)
    assert shares["rest"] == pytest.approx(GROUP_ANSWER["rest"] + 0.75, abs=1e-6)
