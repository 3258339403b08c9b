# ------------------------------------------------------------------------------
# test_netlist.py: device roles of the mixer core, schematic and extracted
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from mixmeas import MeasurementError, core_devices, read_core_devices

ROOT = Path(__file__).resolve().parents[1]

# Extracted-style core: single fingers named X0.., poly resistor of the 2p85
# model, two dummies on vss and parasitic capacitors
EXTRACTED = """\
* extracted-style netlist written for this test
.subckt mixer_core rf_p rf_n lo_p lo_n if_p if_n tail_bias hg vss
X0 drain_p rf_p src_p vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.2 ps=1 w=0.75 l=0.15
X1 drain_n rf_n src_n vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.2 ps=1 w=0.75 l=0.15
X2 src_p tail_bias vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=8 as=1 ps=8 w=6 l=1
X3 src_n tail_bias vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=8 as=1 ps=8 w=6 l=1
X4 if_p lo_p drain_p vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.2 ps=1 w=0.75 l=0.15
X5 if_n lo_n drain_p vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.2 ps=1 w=0.75 l=0.15
X6 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=8 as=1 ps=8 w=6 l=1
X7 src_p src_n vss sky130_fd_pr__res_high_po_2p85 l=3.9
X8 src_n hg src_p vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=5 as=0.6 ps=5 w=4 l=0.15
C0 drain_p drain_n 7.9f
C1 src_p vss 2.1f
.ends
"""


def test_schematic_core_has_every_role():
    roles = read_core_devices(ROOT / "cells" / "mixer_core.spice")

    assert roles["rf_pair"] == ["xm1", "xm2"]
    assert roles["degeneration"] == ["xrs"]
    assert roles["hg_switch"] == ["xsw"]
    assert roles["tails"] == ["xmt1", "xmt2"]
    assert roles["quad"] == ["xq1", "xq2", "xq3", "xq4"]


def test_extracted_core_is_grouped_by_gate_net():
    roles = core_devices(EXTRACTED)

    assert roles == {
        "rf_pair":      ["x0", "x1"],
        "tails":        ["x2", "x3"],
        "quad":         ["x4", "x5"],
        "dummies":      ["x6"],
        "degeneration": ["x7"],
        "hg_switch":    ["x8"],
    }


def test_missing_subcircuit_is_refused():
    with pytest.raises(MeasurementError, match="no subcircuit mixer_core"):
        core_devices(EXTRACTED.replace("mixer_core", "other_core"))


def test_device_on_an_unknown_gate_net_is_refused():
    with pytest.raises(MeasurementError, match="gate on net_7"):
        core_devices(EXTRACTED.replace("X5 if_n lo_n", "X5 if_n net_7"))


def test_resistor_off_the_source_nets_is_refused():
    with pytest.raises(MeasurementError, match="not the source nets"):
        core_devices(EXTRACTED.replace("X7 src_p src_n", "X7 src_p vss"))


def test_missing_role_is_refused():
    without_tails = "\n".join(line for line in EXTRACTED.splitlines() if "tail_bias vss vss" not in line)
    with pytest.raises(MeasurementError, match="no tails device"):
        core_devices(without_tails)


def test_missing_netlist_file_is_refused(tmp_path):
    with pytest.raises(MeasurementError):
        read_core_devices(tmp_path / "absent.spice")
