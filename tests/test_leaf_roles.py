# ------------------------------------------------------------------------------
# test_leaf_roles.py: leaf devices by their nets, schematic and extracted
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from mixmeas import MeasurementError
from mixmeas.netlist import LEAVES, leaf_devices, leaf_roles

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = (ROOT / "tests" / "cases" / "leaves_extracted.spice").read_text()


def width(elements):
    """Total channel width of a role's fingers, in um."""
    return sum(float(re.search(r"\bw=([0-9.]+)", " ".join(element.fields))[1]) for element in elements)


def length(elements):
    """Total resistor length of a role's pieces, in um."""
    return sum(float(re.search(r"\bl=([0-9.]+)", " ".join(element.fields))[1]) for element in elements)


# ------------------------------------------------------------------------------
# Extracted leaves
# ------------------------------------------------------------------------------
def test_follower_fingers_are_summed():
    roles = leaf_roles(EXTRACTED, "if_follower")
    assert width(roles["follower"]) == pytest.approx(40.0)
    assert width(roles["sink"]) == pytest.approx(54.0)
    assert [element.name for element in roles["dummies"]] == ["x8", "x18"]


def test_parasitic_pieces_join_their_net():
    roles = leaf_roles(EXTRACTED, "if_follower")
    fingers = {element.name: element for element in roles["follower"] + roles["sink"]}
    assert fingers["x3"].nets == ("out", "in", "vdd", "out")
    assert fingers["x6"].fields[:5] == ("x6", "vdd", "in", "out", "out")
    assert fingers["x13"].nets[0] == "out"


def test_bias_gen_roles_by_nets():
    assert leaf_devices(EXTRACTED, "bias_gen") == {
        "reference":  ["x0", "x1"],
        "tail_line":  ["x22", "x23"],
        "sink_line":  ["x24"],
        "feed_sink":  ["x2"],
        "feed_diode": ["x5"],
        "rf_feed":    ["x6"],
        "lo_feed":    ["x7"],
        "rf_replica": ["x9", "x10", "x11"],
        "lo_replica": ["x12", "x13", "x14"],
        "power_down": ["x15", "x16", "x17", "x18", "x19", "x20", "x21"],
        "decoupling": ["x25", "x26", "x27", "x28"],
        "dummies":    ["x3", "x4", "x8"],
    }


def test_loads_follow_their_series_units():
    roles = leaf_roles(EXTRACTED, "mixer_loads")
    assert length(roles["load_p"]) == length(roles["load_n"]) == pytest.approx(24.7)
    assert [element.name for element in roles["dummies"]] == ["x0", "x5"]
    assert [element.name for element in roles["filter_p"]] == ["x6"]


def test_iq_loads_by_channel():
    names = leaf_devices(EXTRACTED, "iq_loads")
    assert names["load_i_p"] == ["x1", "x2"]
    assert names["load_i_n"] == ["x3", "x4"]
    assert names["load_q_p"] == ["x5", "x6"]
    assert names["load_q_n"] == ["x7", "x8"]
    assert names["dummies"] == ["x0", "x9"]


def test_quad_bias_roles_by_nets():
    roles = leaf_roles(EXTRACTED, "iq_gate_bias")
    assert length(roles["divider"]) == pytest.approx(600.0)
    assert {role: [element.name for element in elements] for role, elements in roles.items() if role != "divider"} == {
        "mirror":     ["x12", "x13", "x14", "x15", "x16", "x17"],
        "follower":   ["x18", "x19", "x20"],
        "power_down": ["x21"],
        "decoupling": ["x23"],
        "dummies":    ["x22"],
    }


# ------------------------------------------------------------------------------
# Schematic leaves
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", sorted(LEAVES))
def test_every_schematic_leaf_has_every_role(cell):
    roles = leaf_roles((ROOT / "cells" / f"{cell}.spice").read_text(), cell)
    assert all(roles[role] for role in LEAVES[cell].required)


def test_schematic_follower_is_one_device_a_role():
    names = leaf_devices((ROOT / "cells" / "if_follower.spice").read_text(), "if_follower")
    assert names["follower"] == ["xmf"]
    assert names["sink"] == ["xms"]


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------
def test_device_of_no_role_is_refused():
    with pytest.raises(MeasurementError, match="x9: nfet on out stray vss vss, which no role of if_follower"):
        leaf_roles(EXTRACTED.replace("X9 out sink_bias", "X9 out stray"), "if_follower")


def test_missing_role_is_refused():
    text = "\n".join(line for line in EXTRACTED.splitlines() if " sink_bias " not in line or "X" not in line[:3])
    with pytest.raises(MeasurementError, match="no sink device in if_follower"):
        leaf_roles(text, "if_follower")


def test_resistor_chain_between_wrong_ports_is_refused():
    with pytest.raises(MeasurementError, match="x24: resistor chain between rf_bias and sink_bias"):
        leaf_roles(EXTRACTED.replace("X24 sink_bias iref", "X24 sink_bias rf_bias"), "bias_gen")


def test_parasitic_resistor_across_ports_is_refused():
    with pytest.raises(MeasurementError, match="parasitic resistors join the ports in and out"):
        leaf_roles(EXTRACTED.replace("R1 NET__2 out", "R1 in out"), "if_follower")


def test_feed_off_its_line_is_refused():
    with pytest.raises(MeasurementError, match="x7: pfet on vdd a_88_n40# tail_bias vdd"):
        leaf_roles(EXTRACTED.replace("X7 vdd a_88_n40# lo_bias", "X7 vdd a_88_n40# tail_bias"), "bias_gen")


def test_unknown_cell_and_missing_subcircuit_are_refused():
    with pytest.raises(MeasurementError, match="no device roles for the cell lo_coupling"):
        leaf_roles(EXTRACTED, "lo_coupling")
    with pytest.raises(MeasurementError, match="no subcircuit if_follower"):
        leaf_roles(EXTRACTED.replace("if_follower", "other_cell"), "if_follower")


def test_plain_element_in_a_leaf_is_refused():
    with pytest.raises(MeasurementError, match="lx: not a kit device"):
        leaf_roles(EXTRACTED.replace("Cw0 in out 1.2e-15", "LX in out 1n"), "if_follower")


# ------------------------------------------------------------------------------
# Bench-side copies of the oppoint bench
# ------------------------------------------------------------------------------
def sizes(lines):
    """Model, total width, length and finger count of device lines."""
    found = [dict(re.findall(r"\b(w|l|nf)=([0-9.]+)", line)) for line in lines]
    models = {next(field for field in line.split() if field.startswith("sky130_fd_pr__")) for line in lines}
    assert len(models) == 1 and len({size["l"] for size in found}) == 1
    return (models.pop(), sum(float(size["w"]) for size in found), float(found[0]["l"]),
            sum(int(size.get("nf", 1)) for size in found))


def bench_copy(name):
    text = re.sub(r"\n\+", " ", (ROOT / "benches" / "oppoint.sp").read_text())
    return [line for line in text.splitlines() if line.split()[:1] == [name]]


@pytest.mark.parametrize("copy, cell, role", [
    ("XFRF",  "bias_gen",    "rf_feed"),
    ("XFLO",  "bias_gen",    "lo_feed"),
    ("XSINK", "if_follower", "sink"),
])
def test_leaf_copies_match_the_role(copy, cell, role):
    roles = leaf_roles((ROOT / "cells" / f"{cell}.spice").read_text(), cell)
    assert sizes(bench_copy(copy)) == sizes([" ".join(element.fields) for element in roles[role]])


@pytest.mark.parametrize("copy, role, net", [("XPAIR", "rf_pair", "src_p"), ("XTAIL", "tails", "src_p")])
def test_core_copies_match_one_side(copy, role, net):
    from mixmeas.netlist import core_devices, subcircuit_lines
    text = (ROOT / "cells" / "mixer_core.spice").read_text()
    names = set(core_devices(text)[role])
    side = [line for line in subcircuit_lines(text) if line.split()[0] in names and net in line.split()[1:4]]
    assert sizes(bench_copy(copy)) == sizes(side)
