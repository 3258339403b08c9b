# ------------------------------------------------------------------------------
# test_merge_fingers.py: parallel fingers of an extraction as one instance
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

import merge_fingers
from mixmeas.netlist import leaf_roles

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "leaves_extracted.spice"
LINES = CASE.read_text().splitlines(keepends=True)


def instances(lines, cell="if_follower"):
    """Transistor lines of one subcircuit, as fields."""
    text = "".join(lines)
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", text, flags=re.M | re.S)[0]
    return [line.split() for line in body.splitlines() if merge_fingers.is_transistor(line.split())]


def size(fields, name):
    return float(next(field for field in fields if field.startswith(f"{name}=")).split("=")[1])


# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------
def test_parallel_fingers_become_one_instance_with_their_count():
    merged = instances(merge_fingers.merge(LINES))
    counts = {tuple(fields[1:5]): int(size(fields, "m")) for fields in merged}
    assert counts[("out", "in", "vdd", "out")] == 5
    assert counts[("out", "sink_bias", "vss", "vss")] == 8
    assert all(size(fields, "m") == size(fields, "mult") for fields in merged)


def test_fingers_behind_a_parasitic_resistor_stay_apart():
    # NET__1 is a piece of out behind R0, so its fingers are not parallel to out's
    merged = instances(merge_fingers.merge(LINES))
    nets = [tuple(fields[1:5]) for fields in merged]
    assert ("NET__1", "in", "vdd", "NET__1") in nets
    assert ("NET__1", "sink_bias", "vss", "vss") in nets
    assert ("NET__2", "in", "vdd", "out") in nets


def test_diffusion_stays_on_its_net_whichever_way_a_finger_was_drawn():
    merged = instances(merge_fingers.merge(LINES))
    follower = next(fields for fields in merged if fields[1:5] == ["out", "in", "vdd", "out"])
    # X0, X1, X2, X5 and X7 put 3.625 um2 on out and 4.35 um2 on vdd
    assert 5 * size(follower, "ad") == pytest.approx(3.625)
    assert 5 * size(follower, "as") == pytest.approx(4.35)
    assert 5 * size(follower, "ps") == pytest.approx(31.74)


def test_a_device_on_one_net_is_left_out():
    merged = instances(merge_fingers.merge(LINES))
    assert all(len(set(fields[1:5])) > 1 for fields in merged)


def test_every_other_line_is_kept_as_it_was():
    merged = merge_fingers.merge(LINES)
    others = [line for line in LINES if not merge_fingers.is_transistor(line.split())]
    assert [line for line in merged if not merge_fingers.is_transistor(line.split())] == others


def test_roles_are_found_in_the_merged_netlist():
    roles = leaf_roles("".join(merge_fingers.merge(LINES)), "if_follower")
    assert sum(size(element.fields, "m") for element in roles["follower"]) == 8
    assert sum(size(element.fields, "m") for element in roles["sink"]) == 9


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------
def test_a_lost_finger_is_refused():
    merged = merge_fingers.merge(LINES)
    line = next(index for index, text in enumerate(merged) if " m=8" in text)
    merged[line] = merged[line].replace("mult=8 m=8", "mult=7 m=7")
    with pytest.raises(merge_fingers.MergeError, match="fingers differ"):
        merge_fingers.same_circuit(LINES, merged)


def test_a_lost_capacitor_is_refused():
    merged = [line for line in merge_fingers.merge(LINES) if not line.startswith("R1 ")]
    with pytest.raises(merge_fingers.MergeError, match="lines differ"):
        merge_fingers.same_circuit(LINES, merged)


def test_an_instance_already_multiplied_is_refused():
    with pytest.raises(merge_fingers.MergeError, match="already multiplied"):
        merge_fingers.merge(["X0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1 ad=1 as=1 pd=1 ps=1 m=2\n"])


def test_the_projects_own_copy_is_refused(tmp_path, monkeypatch):
    # signoff extract writes back a configuration's own netlist in place of Magic's
    monkeypatch.setattr(merge_fingers, "EXTRACTED", tmp_path)
    monkeypatch.setattr(merge_fingers, "NETLISTS", tmp_path / "netlists")
    (tmp_path / "if_follower.spice").write_text("* if_follower, extracted by the project\n" + "".join(LINES))
    with pytest.raises(merge_fingers.MergeError, match="not Magic's"):
        merge_fingers.merge_cell("if_follower")


def test_both_netlists_are_written(tmp_path, monkeypatch):
    monkeypatch.setattr(merge_fingers, "EXTRACTED", tmp_path)
    monkeypatch.setattr(merge_fingers, "NETLISTS", tmp_path / "netlists")
    (tmp_path / "if_follower.spice").write_text("".join(LINES))
    assert merge_fingers.merge_cell("if_follower")[0] > merge_fingers.merge_cell("if_follower")[1]
    assert (tmp_path / "netlists" / "magic" / "if_follower.spice").read_text() == "".join(LINES)
    assert " m=8" in (tmp_path / "netlists" / "merged" / "if_follower.spice").read_text()
