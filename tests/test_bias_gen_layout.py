# ------------------------------------------------------------------------------
# test_bias_gen_layout.py: the drawn bias block follows its schematic
# ------------------------------------------------------------------------------
import importlib.util
import re
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
ROWS = ("REFERENCE", "MIRROR", "REPLICAS", "SWITCHES", "PSWITCHES")


def layout_script(name):
    spec = importlib.util.spec_from_file_location(f"{name}_layout", ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def schematic():
    """Nets, model and w, l, nf of every element of bias_gen, continuation lines joined."""
    text = re.sub(r"\n\+", " ", (ROOT / "cells" / "bias_gen.spice").read_text())
    elements = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "XCRMLV":
            continue
        model = next((field for field in fields if field.startswith("sky130_")), None)
        nets = fields[1:fields.index(model)] if model else fields[1:3]
        sizes = {key: float(value) for key, value in re.findall(r"\b(w|l|nf)=([0-9.]+)", line)}
        elements[fields[0]] = {"nets": nets, "model": model, **sizes}
    return elements


def generated(drawn, key):
    generator, params = drawn.DEVICES[key]
    return generator, {name: float(value) for name, value in re.findall(r"(\w+) ([0-9.]+)", params)}


def drawn_fingers(drawn):
    """Every named finger of the device rows: instance to [(cell key, nets)]."""
    fingers = {}
    for row in ROWS:
        for name, key, nets in getattr(drawn, row):
            if name:
                fingers.setdefault(name, []).append((key, nets))
    return fingers


@pytest.fixture(scope="module")
def drawn():
    return layout_script("bias_gen")


@pytest.fixture(scope="module")
def cell():
    return schematic()


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
def test_every_element_is_a_kit_device(cell):
    assert cell
    assert all(element["model"] for element in cell.values())


def test_every_transistor_is_drawn_once(drawn, cell):
    transistors = {name for name, element in cell.items() if "fet" in element["model"]}
    assert set(drawn_fingers(drawn)) == transistors


@pytest.mark.parametrize("name", ["XMR", "XMF", "XMP0", "XMP1", "XMP2", "XMRF", "XMR1", "XCR1",
                                  "XMLO", "XMR2", "XCR2", "XINP", "XINN", "XSWT", "XSWS",
                                  "XSWR", "XSWL", "XSWF"])
def test_fingers_match_the_schematic(drawn, cell, name):
    element = cell[name]
    fingers = drawn_fingers(drawn)[name]
    assert len(fingers) == element["nf"]
    for key, nets in fingers:
        generator, params = generated(drawn, key)
        assert generator == element["model"]
        assert params["nf"] == 1
        assert params["w"] * element["nf"] == pytest.approx(element["w"])
        assert params["l"] == element["l"]


@pytest.mark.parametrize("name", ["XMR", "XMF", "XMP0", "XMP1", "XMP2", "XMRF", "XMR1", "XCR1",
                                  "XMLO", "XMR2", "XCR2", "XINP", "XINN", "XSWT", "XSWS",
                                  "XSWR", "XSWL", "XSWF"])
def test_finger_nets_match_the_schematic(drawn, cell, name):
    drain, gate, source, body = cell[name]["nets"]
    for key, (left, drawn_gate, right) in drawn_fingers(drawn)[name]:
        assert drawn_gate == gate
        assert sorted((left, right)) == sorted((drain, source))
        # the body is the ring's vss for NMOS and the well's vdd for PMOS
        assert body == ("vdd" if "pfet" in generated(drawn, key)[0] else "vss")


def test_reference_and_feed_are_the_tail_unit(drawn):
    core = layout_script("mixer_core")
    generator, params = generated(drawn, "unit")
    assert generator == "sky130_fd_pr__nfet_01v8"
    assert (params["w"], params["l"]) == (core.TAIL_W, core.TAIL_L)
    assert {key for row in ("REFERENCE",) for _, key, _ in getattr(drawn, row)} == {"unit"}


@pytest.mark.parametrize("row, centre, flank", [("REFERENCE", "XMF", "XMR"), ("MIRROR", "XMP0", None)])
def test_matched_rows_are_common_centroid_with_end_dummies(drawn, row, centre, flank):
    names = [name for name, _, _ in getattr(drawn, row)]
    assert names[0] is None and names[-1] is None
    middle = len(names) // 2
    assert len(names) % 2 == 1 and names[middle] == centre
    if flank:
        # both reference fingers at the same distance from the feed finger
        assert names == names[::-1]
    else:
        # the two mirror outputs at the same distance from the diode
        assert {names[middle - 1], names[middle + 1]} == {"XMP1", "XMP2"}


def test_dummies_are_tied_off(drawn):
    for row, rail in (("REFERENCE", "vss"), ("MIRROR", "vdd")):
        for name, _, nets in getattr(drawn, row):
            if name is None:
                assert nets == (rail, rail, rail)


def test_reference_drains_face_the_dummies(drawn):
    row = drawn.REFERENCE
    assert row[1][2][0] == "iref" and row[3][2][2] == "iref"


# ------------------------------------------------------------------------------
# Gate lines and decoupling
# ------------------------------------------------------------------------------
def test_gate_lines_match_the_schematic(drawn, cell):
    generator, params = generated(drawn, "line")
    for name, far in drawn.LINES:
        element = cell[name]
        assert generator.startswith(element["model"])
        assert (params["w"], params["l"]) == (element["w"], element["l"])
        assert element["nets"][:2] == ["iref", far]
        assert element["nets"][2] == "vss"


def test_decoupling_matches_the_schematic(drawn, cell):
    generator, params = generated(drawn, "decouple")
    capacitors = {name: element for name, element in cell.items() if "cap_mim" in element["model"]}
    assert set(capacitors) == {name for name, _ in drawn.CAPS}
    for name, net in drawn.CAPS:
        element = capacitors[name]
        assert generator == element["model"]
        assert (params["w"], params["l"]) == (element["w"], element["l"])
        # top plate first, bottom plate on vss
        assert element["nets"] == [net, "vss"]


# ------------------------------------------------------------------------------
# Nets and ports
# ------------------------------------------------------------------------------
def test_every_drawn_net_has_a_track(drawn):
    nets = {net for row in ROWS for _, _, nets in getattr(drawn, row) for net in nets}
    nets |= {net for _, net in drawn.LINES} | {"iref"} | {net for _, net in drawn.CAPS}
    assert nets - {"vss"} == set(drawn.TRACKS)
    assert len(drawn.TRACKS) == len(set(drawn.TRACKS))


def test_ports_are_the_subcircuit_ports():
    text = (ROOT / "cells" / "bias_gen.spice").read_text()
    ports = re.search(r"^\.subckt bias_gen (.*)$", text, re.M)[1].split()
    drawn = layout_script("bias_gen")
    assert set(drawn.PORTS) | {"vss"} == set(ports)


# ------------------------------------------------------------------------------
# Gate vias and stub clearance
# ------------------------------------------------------------------------------
def mos(pad_half):
    """Two metal 1 columns at x = -1 and 1 across y = 0, and a gate pad above."""
    cell = gdstk.Cell("mos")
    for x in (-1.0, 1.0):
        cell.add(gdstk.rectangle((x - 0.115, -0.5), (x + 0.115, 0.3), layer=68, datatype=20))
    cell.add(gdstk.rectangle((-pad_half, 0.5), (pad_half, 0.73), layer=68, datatype=20))
    return cell


@pytest.mark.parametrize("pad_half, nets, expected", [
    (0.5, ("feed", "tail_bias", "vss"), 0.0),
    (0.2, ("feed", "en", "vss"), 1.6),
    (0.2, ("vdd", "en", "feed"), -1.6),
    (0.2, ("rf_src", "rf_bias", "rf_bias"), 1.6),
    (0.5, ("iref", "iref", "vss"), -1.6),
])
def test_gate_via_placement(drawn, pad_half, nets, expected):
    assert drawn.gate_via(mos(pad_half), nets) == pytest.approx(expected)


def test_gate_via_without_room_is_refused(drawn):
    with pytest.raises(ValueError, match="no room"):
        drawn.gate_via(mos(0.2), ("rf_src", "rf_bias", "rf_cut"))


def test_touching_stubs_of_two_nets_are_refused(drawn):
    with pytest.raises(ValueError, match="feed and en"):
        drawn.check_stubs([(1.0, 0.0, 5.0, "feed"), (1.3, 4.0, 8.0, "en")])
    with pytest.raises(ValueError, match="en and feed"):
        drawn.check_stubs([(1.3, 4.0, 8.0, "en"), (1.0, 0.0, 5.0, "feed")])


def test_stubs_apart_or_of_one_net_pass(drawn):
    drawn.check_stubs([(1.0, 0.0, 5.0, "feed"), (1.6, 0.0, 5.0, "en")])
    drawn.check_stubs([(1.0, 0.0, 5.0, "feed"), (1.3, 6.0, 8.0, "en")])
    drawn.check_stubs([(1.0, 0.0, 5.0, "feed"), (1.0, 2.0, 8.0, "feed")])

