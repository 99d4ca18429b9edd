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


def degenerated(netlist_text, log_text):
    """The sink unit X10 and the VBN diode X22 with a source resistor of their
    own, carrying the noise that the device carried before."""
    netlist_text = netlist_text.replace("X10 g vbn VSS VSS", "X10 g vbn ks1 VSS")
    netlist_text = netlist_text.replace("X22 vbnd vbnd VSS VSS", "X22 vbnd vbnd ns1 VSS")
    netlist_text = netlist_text.replace(".ends", "X40 ks1 net_9 VSS sky130_fd_pr__res_high_po_0p35 l=40\n"
                                                  "X41 net_9 VSS VSS sky130_fd_pr__res_high_po_0p35 l=40\n"
                                                  "X42 ns1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=80\n.ends")
    resistors = {"x10": ["x40", "x41"], "x22": ["x42"]}
    lines = []
    for line in log_text.splitlines():
        device = line.split(".")[3] if line.startswith("onoise.m.xdut.xcore.") else None
        if device in resistors and ".id" not in line:
            name, value = line.split(" = ")
            share = float(value) / len(resistors[device]) ** 0.5
            lines.append(f"{name} = 0.000000000e+00")
            lines += [f"onoise_r.xdut.xcore.{r}.x0.rbody = {share:.9e}" for r in resistors[device]]
        elif device in resistors:
            lines.append(line.split(" = ")[0] + " = 0.000000000e+00")
        else:
            lines.append(line)
    log_text = "\n".join(lines) + "\n"
    return netlist_text, log_text


def test_source_resistors_join_their_device_group():
    netlist_text, log_text = degenerated(GROUPS.read_text(), GROUP_LOG.read_text())
    shares = grouped(log_text, netlist_text)
    for group, share in GROUP_ANSWER.items():
        assert shares[group] == pytest.approx(share, abs=1e-6), group


def test_source_resistor_of_an_ungrouped_device_stays_apart():
    netlist_text, log_text = degenerated(GROUPS.read_text(), GROUP_LOG.read_text())
    netlist_text = netlist_text.replace("X10 g vbn ks1 VSS", "X10 dead vbn ks1 VSS")
    shares = grouped(log_text, netlist_text)
    assert shares["load"] == pytest.approx(GROUP_ANSWER["load"] - 1.5, abs=1e-6)
    assert shares["rest"] == pytest.approx(GROUP_ANSWER["rest"] + 1.5, abs=1e-6)


def stacked(netlist_text, log_text, middle="vbnm"):
    """The VBN diode X22 as two units in series with a source resistor, the
    noise of X22 spread evenly over the three devices."""
    netlist_text = netlist_text.replace("X22 vbnd vbnd VSS VSS", f"X22 vbnd vbnd {middle} VSS")
    netlist_text = netlist_text.replace(".ends", f"X43 {middle} vbnd ns1 VSS sky130_fd_pr__nfet_01v8 "
                                                  "ad=1 pd=5 as=1 ps=5 w=4 l=8\n"
                                                  "X42 ns1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=80\n.ends")
    share = 1e-8 / 3 ** 0.5
    lines = []
    for line in log_text.splitlines():
        if line.startswith("onoise.m.xdut.xcore.x22.") and ".id" not in line:
            lines.append(f"{line.split(' = ')[0]} = {share:.9e}")
            lines.append(f"onoise.m.xdut.xcore.x43.msky130_fd_pr__nfet_01v8 = {share:.9e}")
            lines.append(f"onoise_r.xdut.xcore.x42.x0.rbody = {share:.9e}")
        else:
            lines.append(line)
    return netlist_text, "\n".join(lines) + "\n"


def test_stacked_vbn_diode_joins_its_group():
    netlist_text, log_text = stacked(GROUPS.read_text(), GROUP_LOG.read_text())
    shares = grouped(log_text, netlist_text)
    for group, share in GROUP_ANSWER.items():
        assert shares[group] == pytest.approx(share, abs=1e-6), group


def test_stacked_vbn_diode_with_an_unnamed_middle_loses_two_thirds():
    netlist_text, log_text = stacked(GROUPS.read_text(), GROUP_LOG.read_text(), middle="net_7")
    shares = grouped(log_text, netlist_text)
    vbn_diode = 100 * (1e-8 / 1e-7) ** 2
    assert shares["vbn"] == pytest.approx(GROUP_ANSWER["vbn"] - 2 * vbn_diode / 3, abs=1e-6)
    assert shares["rest"] == pytest.approx(GROUP_ANSWER["rest"] + 2 * vbn_diode / 3, abs=1e-6)
