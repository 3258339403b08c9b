# ------------------------------------------------------------------------------
# test_layout_sizes.py: the drawn core's sizes follow its schematic
# ------------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def layout_script():
    spec = importlib.util.spec_from_file_location("mixer_core_layout", ROOT / "layout" / "mixer_core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def schematic_sizes():
    """w, l and nf of each core instance, continuation lines joined."""
    text = re.sub(r"\n\+", " ", (ROOT / "cells" / "mixer_core.spice").read_text())
    sizes = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found = dict(re.findall(r"\b(w|l|nf)=([0-9.]+)", line))
            sizes[fields[0]] = {key: float(value) for key, value in found.items()}
    return sizes


@pytest.fixture(scope="module")
def drawn():
    return layout_script()


def test_degeneration_resistor_matches(drawn):
    rs = schematic_sizes()["XRS"]
    assert (drawn.RS_WIDTH, drawn.RS_LENGTH) == (rs["w"], rs["l"])


@pytest.mark.parametrize("letter, name", [("A", "XMT1"), ("B", "XMT2")])
def test_tail_fingers_match(drawn, letter, name):
    tail = schematic_sizes()[name]
    count = drawn.TAIL_PATTERN.count(letter)
    assert count == tail["nf"]
    assert count * drawn.TAIL_W == pytest.approx(tail["w"])
    assert drawn.TAIL_L == tail["l"]


def test_tail_array_is_symmetric_with_end_dummies(drawn):
    pattern = drawn.TAIL_PATTERN
    assert pattern[0] == pattern[-1] == "D"
    # common centroid: the pattern read backwards is the same
    assert pattern == pattern[::-1]


def test_rf_and_quad_halves_match(drawn):
    sizes = schematic_sizes()
    devices = drawn.device_list(drawn.tail_islands(drawn.TAIL_PATTERN))
    rf = dict(re.findall(r"(\w+) ([0-9.]+)", devices["rf_half"][1]))
    quad = dict(re.findall(r"(\w+) ([0-9.]+)", devices["quad_half"][1]))
    assert drawn.RF_PATTERN.count("A") * float(rf["nf"]) == sizes["XM1"]["nf"]
    assert drawn.RF_PATTERN.count("B") * float(rf["nf"]) == sizes["XM2"]["nf"]
    assert float(rf["w"]) * sizes["XM1"]["nf"] == pytest.approx(sizes["XM1"]["w"])
    for digit, name in zip("1234", ("XQ1", "XQ2", "XQ3", "XQ4")):
        assert drawn.QUAD_PATTERN.count(digit) * float(quad["nf"]) == sizes[name]["nf"]
    assert float(quad["w"]) * sizes["XQ1"]["nf"] == pytest.approx(sizes["XQ1"]["w"])
