# ------------------------------------------------------------------------------
# test_leaf_layout.py: the drawn loads and couplings follow their schematics
# ------------------------------------------------------------------------------
import importlib.util
import re
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LOADS = ("mixer_loads", "iq_loads")
COUPLINGS = ("rf_coupling", "lo_coupling", "iq_lo_coupling")


def layout_script(name):
    spec = importlib.util.spec_from_file_location(f"{name}_layout", ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def schematic(cell):
    """Terminal nets, model and w, l of each instance of a cell."""
    devices = {}
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith(("X", "C")):
            model = next((field for field in fields if field.startswith("sky130_")), None)
            sizes = {key: float(value) for key, value in re.findall(r"\b(w|l)=([0-9.]+)", line)}
            devices[fields[0]] = {"nets": fields[1:3], "model": model, **sizes}
    return devices


def partner(net):
    return {"_p": net[:-2] + "_n", "_n": net[:-2] + "_p"}.get(net[-2:], net)


@pytest.fixture(scope="module")
def loads():
    return layout_script("loads")


@pytest.fixture(scope="module")
def coupling():
    return layout_script("coupling")


# ------------------------------------------------------------------------------
# Loads
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", LOADS)
def test_every_cell_element_is_a_kit_device(cell):
    assert all(device["model"] for device in schematic(cell).values())


@pytest.mark.parametrize("cell", LOADS)
def test_drawn_units_are_the_schematic_resistors(loads, cell):
    resistors = [device for device in schematic(cell).values() if "res_high_po" in device["model"]]
    drawn = Counter(frozenset(nets) for nets in loads.UNITS[cell])
    assert drawn == Counter(frozenset(device["nets"]) for device in resistors)
    width, length = loads.UNIT[cell]
    assert all((device["w"], device["l"]) == (width, length) for device in resistors)


@pytest.mark.parametrize("cell", LOADS)
def test_drawn_capacitors_are_the_schematic_filters(loads, cell):
    filters = [device for device in schematic(cell).values() if "cap_mim" in device["model"]]
    # top plate first, on the IF net, bottom plate on vdd
    assert sorted(device["nets"][0] for device in filters) == sorted(loads.CAPS[cell])
    assert all(device["nets"][1] == "vdd" for device in filters)
    side = loads.CAP_SIDE[cell]
    assert all((device["w"], device["l"]) == (side, side) for device in filters)


@pytest.mark.parametrize("cell, order", [
    ("mixer_loads", ["vdd", "mid_p", "mid_n", "mid_n", "mid_p", "vdd"]),
    ("iq_loads", ["vdd", "mid_i_p", "mid_i_n", "mid_q_p", "mid_q_n",
                  "mid_q_n", "mid_q_p", "mid_i_n", "mid_i_p", "vdd"])])
def test_units_in_common_centroid_with_end_dummies(loads, cell, order):
    # D A B B A D and D Ip In Qp Qn Qn Qp In Ip D, each load named by its mid net
    units = loads.UNITS[cell]
    assert [next((net for net in unit if net.startswith("mid")), "vdd") for unit in units] == order
    assert units[0] == units[-1] == ("vdd", "vdd")


@pytest.mark.parametrize("cell", LOADS)
def test_every_if_stub_has_vdd_stubs_beside_it(loads, cell):
    bottoms = [bottom for bottom, _ in loads.UNITS[cell]]
    for index, net in enumerate(bottoms):
        if net.startswith("if"):
            assert bottoms[index - 1] == bottoms[index + 1] == "vdd"


@pytest.mark.parametrize("cell", LOADS)
def test_capacitor_row_is_the_mirror_of_itself_with_p_and_n_swapped(loads, cell):
    caps = loads.CAPS[cell]
    assert [partner(net) for net in caps[::-1]] == caps


@pytest.mark.parametrize("cell", LOADS)
def test_every_pair_has_its_tracks_between_shields(loads, cell):
    nets = {net for unit in loads.UNITS[cell] for net in unit} - {"vdd"}
    groups = loads.MID_GROUPS[cell] + loads.IF_GROUPS[cell]
    assert nets == {name for name in groups if name != "vss"}
    for group in (loads.MID_GROUPS[cell], loads.IF_GROUPS[cell]):
        for index, name in enumerate(group):
            if name.endswith("_p"):
                assert group[index + 1] == partner(name)
                assert group[index - 1] == group[index + 2] == "vss"


# ------------------------------------------------------------------------------
# Couplings
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cell", COUPLINGS)
def test_coupling_sizes_match(coupling, cell):
    devices = schematic(cell)
    side = coupling.CAP_SIDE[cell]
    assert (devices["XCP"]["w"], devices["XCP"]["l"]) == (side, side)
    assert (devices["XCN"]["w"], devices["XCN"]["l"]) == (side, side)
    assert (devices["XRP"]["w"], devices["XRP"]["l"]) == coupling.BIAS_RESISTOR
    assert (devices["XRN"]["w"], devices["XRN"]["l"]) == coupling.BIAS_RESISTOR


@pytest.mark.parametrize("cell", COUPLINGS)
def test_coupling_nets_as_drawn(cell):
    # top plates on the gates, bottom plates on the source side, resistors from gate to bias
    devices = schematic(cell)
    assert devices["XCP"]["nets"] == ["out_p", "in_p"]
    assert devices["XCN"]["nets"] == ["out_n", "in_n"]
    assert devices["XRP"]["nets"] == ["out_p", "bias"]
    assert devices["XRN"]["nets"] == ["out_n", "bias"]
    assert set(devices) == {"XCP", "XCN", "XRP", "XRN"}
