# ------------------------------------------------------------------------------
# test_floorplan.py: top-level wire loads follow the floor plan
# ------------------------------------------------------------------------------
import re

import pytest

from conftest import ROOT
from floorplan import PLANS, family, placement, wire_loads


def typed_loads(top):
    """CW_ capacitors of a top level as net: fF."""
    text = (ROOT / "cells" / f"{top}.spice").read_text()
    return {net: float(value) for net, value in re.findall(r"^CW_\w+\s+(\w+)\s+vss\s+([0-9.]+)f$", text, re.M)}


@pytest.mark.parametrize("top", sorted(PLANS))
def test_typed_loads_equal_the_floor_plan(top):
    # needs the drawn blocks of make layout, which make check builds first
    assert typed_loads(top) == wire_loads(top)


@pytest.mark.parametrize("net, expected", [("if_p", "if"), ("if_i_n", "if"), ("gate_q_p", "gate"),
                                           ("tail_bias", "tail_bias"), ("quad_bias", "quad_bias")])
def test_family_joins_pairs_and_channels(net, expected):
    assert family(net) == expected


def test_rows_stack_and_blocks_line_up():
    cells = {"a": (10.0, 4.0, {}), "b": (6.0, 8.0, {}), "c": (3.0, 3.0, {})}
    corners = placement([["a", "b"], ["c"]], cells)
    assert corners == {"a": (0.0, 0.0), "b": (15.0, 0.0), "c": (0.0, 13.0)}
