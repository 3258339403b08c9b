# ------------------------------------------------------------------------------
# test_layout_if_follower.py: the drawn follower's sizes and nets follow its schematic
# ------------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import pytest

from mixmeas.netlist import leaf_roles

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def drawn():
    spec = importlib.util.spec_from_file_location("if_follower_layout", ROOT / "layout" / "if_follower.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def schematic():
    """w, l and nf of each role's one device in the schematic, found by its nets."""
    roles = leaf_roles((ROOT / "cells" / "if_follower.spice").read_text(), "if_follower")
    sizes = {}
    for role in ("follower", "sink"):
        (element,) = roles[role]
        sizes[role] = {key: float(value) for key, value in re.findall(r"\b(w|l|nf)=([0-9.]+)", " ".join(element.fields))}
    return sizes


def generated(drawn, name):
    return {key: float(value) for key, value in re.findall(r"(\w+) ([0-9.]+)", drawn.device_list()[name][1])}


@pytest.mark.parametrize("role, constant", [("follower", "FOLLOWER"), ("sink", "SINK")])
def test_fingers_match_the_schematic(drawn, schematic, role, constant):
    width, length, fingers = getattr(drawn, constant)
    assert fingers == schematic[role]["nf"]
    assert width * fingers == pytest.approx(schematic[role]["w"])
    assert length == schematic[role]["l"]
    assert generated(drawn, role) == {"w": width, "l": length, "nf": fingers, "guard": 0, "topc": 1, "botc": 0}


def test_dummies_are_sink_fingers(drawn):
    width, length, _ = drawn.SINK
    assert generated(drawn, "dummy") == {"w": width, "l": length, "nf": 1, "guard": 0, "topc": 1, "botc": 0}


def test_follower_columns_end_on_its_source(drawn):
    nets = drawn.column_nets(drawn.FOLLOWER[2], "out", "vdd")
    assert len(nets) == drawn.FOLLOWER[2] + 1
    assert nets[0] == nets[-1] == "out"
    assert nets.count("vdd") == drawn.FOLLOWER[2] // 2


def test_sink_columns_alternate_drain_and_source(drawn):
    nets = drawn.column_nets(drawn.SINK[2], "vss", "out")
    assert len(nets) == drawn.SINK[2] + 1
    assert all(first != second for first, second in zip(nets, nets[1:]))

