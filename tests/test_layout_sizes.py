# ------------------------------------------------------------------------------
# test_layout_sizes.py: the drawn cores' sizes and nets follow their schematics
# ------------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CORES = ("mixer_core", "mixer_iq_core")


def layout_script():
    spec = importlib.util.spec_from_file_location("mixer_core_layout", ROOT / "layout" / "mixer_core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def schematic(cell):
    """Terminal nets and w, l, nf of each core instance, continuation lines joined."""
    text = re.sub(r"\n\+", " ", (ROOT / "cells" / f"{cell}.spice").read_text())
    devices = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found = dict(re.findall(r"\b(w|l|nf)=([0-9.]+)", line))
            devices[fields[0]] = {"nets": fields[1:4],
                                  **{key: float(value) for key, value in found.items()}}
    return devices


def half_sizes(drawn, name, cell="mixer_core"):
    devices = drawn.device_list(drawn.tail_islands(drawn.TAIL_PATTERN), cell)
    return {key: float(value) for key, value in re.findall(r"(\w+) ([0-9.]+)", devices[name][1])}


@pytest.fixture(scope="module")
def drawn():
    return layout_script()


# ------------------------------------------------------------------------------
# Transconductor, shared by both cores
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", CORES)
def test_degeneration_resistor_matches(drawn, cell):
    rs = schematic(cell)["XRS"]
    assert (drawn.RS_WIDTH, drawn.RS_LENGTH) == (rs["w"], rs["l"])


@pytest.mark.parametrize("cell", CORES)
@pytest.mark.parametrize("letter, name", [("A", "XMT1"), ("B", "XMT2")])
def test_tail_fingers_match(drawn, cell, letter, name):
    tail = schematic(cell)[name]
    count = drawn.TAIL_PATTERN.count(letter)
    assert count == tail["nf"]
    assert count * drawn.TAIL_W == pytest.approx(tail["w"])
    assert drawn.TAIL_L == tail["l"]


def test_tail_array_is_symmetric_with_end_dummies(drawn):
    pattern = drawn.TAIL_PATTERN
    assert pattern[0] == pattern[-1] == "D"
    # common centroid: the pattern read backwards is the same
    assert pattern == pattern[::-1]


def test_both_tails_have_the_same_unshared_drains(drawn):
    ends = []
    for fingers, nets in drawn.tail_islands(drawn.TAIL_PATTERN):
        if "D" not in fingers:
            ends += [net for net in (nets[0], nets[-1]) if net != "vss"]
    assert ends
    assert ends.count("src_p") == ends.count("src_n")


@pytest.mark.parametrize("cell", CORES)
def test_rf_halves_match(drawn, cell):
    sizes = schematic(cell)
    rf = half_sizes(drawn, "rf_half")
    assert drawn.RF_PATTERN.count("A") * rf["nf"] == sizes["XM1"]["nf"]
    assert drawn.RF_PATTERN.count("B") * rf["nf"] == sizes["XM2"]["nf"]
    assert rf["w"] * sizes["XM1"]["nf"] == pytest.approx(sizes["XM1"]["w"])


@pytest.mark.parametrize("cell", CORES)
def test_switch_matches(drawn, cell):
    switch = schematic(cell)["XSW"]
    width, length = drawn.SWITCH_FINGER
    assert switch["nets"] == ["src_p", "hg", "src_n"]
    assert drawn.SWITCH_FINGERS == switch["nf"]
    assert width * drawn.SWITCH_FINGERS == pytest.approx(switch["w"])
    assert length == switch["l"]
    assert half_sizes(drawn, "switch", cell) == {"w": width, "l": length, "nf": drawn.SWITCH_FINGERS,
                                                 "guard": 0}


def test_switch_has_one_end_column_on_each_source(drawn):
    # an odd finger count alternates src_p and src_n over an even number of columns
    assert drawn.SWITCH_FINGERS % 2 == 1


# ------------------------------------------------------------------------------
# Quads
# ------------------------------------------------------------------------------
def quad_instances(cell):
    return {name: device for name, device in schematic(cell).items() if name.startswith("XQ")}


def instance_key(name):
    """XQ3 is device 3 of the row's keys, XQQ3 is Q3."""
    return name[2:]


@pytest.mark.parametrize("cell", CORES)
def test_quad_halves_match(drawn, cell):
    quad = half_sizes(drawn, "quad_half", cell)
    order = drawn.QUAD_ORDER[cell]
    instances = quad_instances(cell)
    assert len(instances) == len(drawn.QUAD_NETS[cell])
    for name, device in instances.items():
        assert order.count(instance_key(name)) * quad["nf"] == device["nf"]
        assert quad["w"] * device["nf"] == pytest.approx(device["w"])
        assert quad["l"] == pytest.approx(device["l"])


@pytest.mark.parametrize("cell", CORES)
def test_quad_row_is_common_centroid(drawn, cell):
    order = drawn.QUAD_ORDER[cell]
    assert order == order[::-1]


@pytest.mark.parametrize("cell", CORES)
def test_quad_nets_follow_the_schematic(drawn, cell):
    for name, device in quad_instances(cell).items():
        output, gate, drain = device["nets"]
        assert drawn.QUAD_NETS[cell][instance_key(name)] == (drain, output, gate)


@pytest.mark.parametrize("cell", CORES)
def test_every_quad_net_has_a_track_between_shields(drawn, cell):
    nets = {net for key in drawn.QUAD_NETS[cell] for net in drawn.QUAD_NETS[cell][key][1:]}
    groups = drawn.LO_GROUPS[cell] + drawn.IF_GROUPS[cell]
    assert nets == {name for name in groups if name != "vss"}
    for group in (drawn.LO_GROUPS[cell], drawn.IF_GROUPS[cell]):
        for index, name in enumerate(group):
            if name.endswith("_p"):
                assert group[index + 1] == name[:-2] + "_n"
                assert group[index - 1] == group[index + 2] == "vss"
