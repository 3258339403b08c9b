# ------------------------------------------------------------------------------
# test_iq_gate_bias_layout.py: the drawn gate bias follows its schematic
# ------------------------------------------------------------------------------
import importlib.util
import re
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def schematic():
    """Ports, and nets, model and w, l, nf of each instance, continuation lines joined."""
    text = re.sub(r"\n\+", " ", (ROOT / "cells" / "iq_gate_bias.spice").read_text())
    ports = next(line.split()[2:] for line in text.splitlines() if line.startswith(".subckt"))
    devices = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            model = next(field for field in fields if field.startswith("sky130_"))
            nets = fields[1:fields.index(model)]
            sizes = {key: float(value) for key, value in re.findall(r"\b(w|l|nf)=([0-9.]+)", line)}
            devices[fields[0]] = {"nets": nets, "model": model, **sizes}
    return ports, devices


@pytest.fixture(scope="module")
def drawn():
    spec = importlib.util.spec_from_file_location("iq_gate_bias_layout",
                                                  ROOT / "layout" / "iq_gate_bias.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def devices():
    return schematic()[1]


def centroid(pattern, letter):
    slots = [index for index, key in enumerate(pattern) if key == letter]
    return sum(slots) / len(slots)


# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------
def test_every_element_is_a_kit_device(devices):
    assert all(device["model"].startswith("sky130_fd_pr__") for device in devices.values())
    assert not any(name.startswith("C") for name in devices)


def test_drawn_units_are_the_schematic_resistors(drawn, devices):
    resistors = {name: device for name, device in devices.items() if "res_high_po" in device["model"]}
    assert Counter(frozenset(nets) for nets in drawn.HEADS) == \
        Counter(frozenset(device["nets"][:2]) for device in resistors.values())
    assert all((device["w"], device["l"]) == drawn.UNIT for device in resistors.values())
    assert all(device["nets"][2] == "vss" for device in resistors.values())


def test_upper_and_lower_slots_hold_their_own_string(drawn, devices):
    upper = {frozenset(device["nets"][:2]) for name, device in devices.items() if name.startswith("XRT")}
    lower = {frozenset(device["nets"][:2]) for name, device in devices.items() if name.startswith("XRB")}
    assert (len(upper), len(lower)) == (8, 4)
    for key, nets in zip(drawn.DIVIDER, drawn.HEADS):
        assert frozenset(nets) in (upper if key == "T" else lower)


def test_divider_string_runs_lo_bias_to_quad_ref_to_rf_bias(drawn):
    # walk the heads from lo_bias; every unit must be passed exactly once
    units = [set(nets) for nets in drawn.HEADS]
    net, path = "lo_bias", ["lo_bias"]
    while units:
        (unit,) = [unit for unit in units if net in unit]
        units.remove(unit)
        (net,) = unit - {net}
        path.append(net)
    assert path[8] == "quad_ref"
    assert path[-1] == "rf_bias"


def test_divider_strings_share_the_row_centroid(drawn):
    pattern = drawn.DIVIDER
    centre = (len(pattern) - 1) / 2
    assert centroid(pattern, "T") == centroid(pattern, "B") == centre
    assert pattern == pattern[::-1]


def test_heads_on_one_side_join_neighbours_or_jump(drawn):
    # every mid net has both its heads on the same side of the row
    sides = {}
    for upper, lower in drawn.HEADS:
        sides.setdefault(upper, set()).add("top")
        sides.setdefault(lower, set()).add("bottom")
    assert all(len(side) == 1 for side in sides.values())


# ------------------------------------------------------------------------------
# Finger rows
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("row, nets, finger, names", [
    ("MIRROR", "MIRROR_NETS", "MIRROR_FINGER", {"D": "XPD", "F": "XPF", "R": "XPR"}),
    ("FOLLOWER", "FOLLOWER_NETS", "FOLLOWER_FINGER", {"O": "XMO", "B": "XMB"}),
    ("FEED", "FEED_NETS", "FEED_FINGER", {"L": "XNL", "S": "XNS"}),
])
def test_fingers_match_the_schematic(drawn, devices, row, nets, finger, names):
    pattern = getattr(drawn, row)
    width, length = getattr(drawn, finger)
    for key, name in names.items():
        device = devices[name]
        assert pattern.count(key) == device["nf"]
        assert pattern.count(key) * width == pytest.approx(device["w"])
        assert length == device["l"]
        drain, gate, source, body = device["nets"]
        assert getattr(drawn, nets)[key] == (source, drain, gate)


@pytest.mark.parametrize("row, unit", [("MIRROR", "R"), ("FOLLOWER", "B")])
def test_single_finger_sits_at_the_centroid(drawn, row, unit):
    pattern = getattr(drawn, row)
    assert pattern == pattern[::-1]
    assert pattern.index(unit) == (len(pattern) - 1) / 2
    for key in set(pattern) - {unit}:
        assert centroid(pattern, key) == centroid(pattern, unit)


def test_device_models_follow_the_schematic(drawn, devices):
    listed = drawn.device_list()
    assert listed["mirror"][0] == devices["XPD"]["model"] == devices["XPR"]["model"]
    assert listed["follower"][0] == devices["XMO"]["model"] == devices["XMB"]["model"]
    assert listed["feed"][0] == devices["XNL"]["model"] == devices["XNS"]["model"]
    assert listed["stop"][0] == devices["XSF"]["model"]
    assert "nf 1 " in listed["mirror"][1]


def test_bodies_of_the_pmos_rows_are_on_vdd(devices):
    for name in ("XPD", "XPF", "XPR", "XMB", "XMO", "XSF"):
        assert devices[name]["nets"][3] == "vdd"


def test_feed_stop_and_decoupling(drawn, devices):
    stop = devices["XSF"]
    drain, gate, source, _ = stop["nets"]
    assert drawn.STOP_NETS == (source, drain, gate)
    assert (stop["w"], stop["l"]) == drawn.STOP_FINGER
    cap = devices["XCB"]
    assert cap["nets"] == ["quad_bias", "vss"]
    assert (cap["w"], cap["l"]) == (drawn.CAP_SIDE, drawn.CAP_SIDE)


# ------------------------------------------------------------------------------
# Tracks and ports
# ------------------------------------------------------------------------------
def test_every_port_reaches_a_labelled_riser(drawn):
    ports, _ = schematic()
    assert set(drawn.PORTS) | {"vss"} == set(ports)
    assert set(drawn.PORTS) <= set(drawn.RISERS)


def test_every_row_net_has_its_track_and_riser(drawn):
    rows = [(drawn.MIRROR_NETS, drawn.MIRROR_TRACKS), (drawn.FOLLOWER_NETS, drawn.FOLLOWER_TRACKS),
            (drawn.FEED_NETS, drawn.FEED_TRACKS)]
    for nets, tracks in rows:
        assert {net for terminal in nets.values() for net in terminal} <= set(tracks)
        assert set(tracks) <= set(drawn.RISERS)
    assert set(drawn.STOP_NETS) <= set(drawn.MIRROR_TRACKS)
    assert drawn.RISERS[-1] == "quad_bias"
