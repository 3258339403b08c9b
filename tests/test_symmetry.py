# ------------------------------------------------------------------------------
# test_symmetry.py: p/n balance figures of an extracted netlist
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

from mixmeas.errors import MeasurementError
from mixmeas.symmetry import balance, capacitors, figures, junctions, read_balance, value
from mixmeas.netlist import subcircuit_lines

ROOT = Path(__file__).resolve().parents[1]

# Extracted-style core with round numbers. IF totals: if_p 1 + 3 + 2 + 4 + 0.5
# + 0.2 = 10.7, if_n 1 + 2 + 5 + 4 + 0.2 + 0.5 = 12.7 fF; every other pair is
# equal. LO into IF: (3 + 5) - (2 + 2) = 4 fF. Drain into IF: (0.5 + 0.2) -
# (0.5 + 0.2) = 0. RF into drain is inside the transconductor, not counted.
# hg sees both source nets alike, 0.3 fF each.
EXTRACTED = """\
* extracted-style netlist written for this test
.subckt mixer_core rf_p rf_n lo_p lo_n if_p if_n tail_bias hg vss
X0 drain_p rf_p src_p vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.3 ps=1 w=0.75 l=0.15
X1 drain_n rf_n src_n vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1 as=0.33 ps=1 w=0.75 l=0.15
X2 if_p lo_p drain_p vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.75 l=0.15
X3 if_n lo_n drain_n vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.75 l=0.15
Cw0 if_p if_n 1f
Cw1 lo_p if_p 3e-15
Cw2 if_p lo_n 2f
Cw3 if_p vss 4f
Cw4 if_n lo_p 2f
Cw5 if_n lo_n 5f
Cw6 if_n vss 4f
Cw7 lo_p vss 6f
Cw8 lo_n vss 4f
Cw9 drain_p if_p 0.5f
Cw10 drain_n if_n 0.2f
Cw11 drain_p if_n 0.5f
Cw12 drain_n if_p 0.2f
Cw13 rf_p drain_p 1f
Cw14 drain_p vss 4f
Cw15 drain_n vss 4.6f
Cw20 rf_n drain_n 1f
Cw16 rf_p vss 2f
Cw17 rf_n vss 2f
Cw18 src_p vss 5f
Cw19 src_n vss 5f
Cw21 hg src_p 0.3f
Cw22 src_n hg 0.3f
Cw23 hg vss 2f
.ends
"""


def lines(text=EXTRACTED):
    return subcircuit_lines(text, "mixer_core")


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("text, farads", [("3e-15", 3e-15), ("2f", 2e-15), ("1.5p", 1.5e-12),
                                          ("4.7fF", 4.7e-15), ("2meg", 2e6)])
def test_spice_numbers(text, farads):
    assert value(text) == pytest.approx(farads)


def test_capacitors_are_summed_by_pair_in_femtofarads():
    coupling = capacitors(lines())
    assert coupling[("if_p", "lo_p")] == pytest.approx(3.0)
    assert coupling[("if_n", "lo_p")] == pytest.approx(2.0)


def test_pieces_of_a_resistive_net_count_as_the_net():
    text = EXTRACTED.replace("Cw1 lo_p if_p 3e-15", "Cw1 lo_p if_p__1 1f\nCwa lo_p__3 if_p__2 2f")
    assert capacitors(lines(text))[("if_p", "lo_p")] == pytest.approx(3.0)


def test_junctions_follow_drain_and_source():
    area = junctions(lines())
    assert area["drain_p"] == pytest.approx(0.2 + 0.1)
    assert area["src_n"] == pytest.approx(0.33)


# ------------------------------------------------------------------------------
# Figures of a known netlist
# ------------------------------------------------------------------------------
def test_known_netlist_figures():
    values = figures(balance(lines()))
    # worst total: IF, 2 fF over a mean of 11.7 fF
    assert values["total_mismatch_ff"] == pytest.approx(2.0)
    assert values["total_mismatch_pct"] == pytest.approx(100 * 2 / 11.7)
    # src 0.3 against 0.33 um2
    assert values["junction_mismatch_pct"] == pytest.approx(100 * 0.03 / 0.315)
    assert values["lo_if_coupling_ff"] == pytest.approx(4.0)
    assert values["coupling_ff"] == pytest.approx(4.0)


def test_coupling_inside_the_transconductor_is_not_counted():
    result = balance(lines())
    assert ("drain", "rf") not in result["couplings"]
    assert result["couplings"][("drain", "if")] == pytest.approx(0.0)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_pair_whichever_net_is_larger(swap):
    # the larger IF total on either side of the pair gives the same figures
    text = EXTRACTED
    if swap:
        text = text.replace("if_p", "if_x").replace("if_n", "if_p").replace("if_x", "if_n")
    values = figures(balance(lines(text)))
    assert values["total_mismatch_ff"] == pytest.approx(2.0)
    assert values["lo_if_coupling_ff"] == pytest.approx(4.0)


@pytest.mark.parametrize("drain_n, worst, femtofarads, percent", [
    (7.6, "drain", 3.0, 100 * 3 / 7.5),        # drains 9.0 and 6.0 fF against IF 2 fF
    (5.0, "if", 2.0, 100 * 2 / 11.7)])         # drains 6.4 and 6.0 fF
def test_worst_of_two_unequal_pairs_in_both_orders(drain_n, worst, femtofarads, percent):
    result = balance(lines(EXTRACTED.replace("Cw15 drain_n vss 4.6f", f"Cw15 drain_n vss {drain_n}f")))
    assert result["worst_percent"][1] == worst
    assert result["worst_femtofarads"] == (pytest.approx(femtofarads), worst)
    assert figures(result)["total_mismatch_pct"] == pytest.approx(percent)


@pytest.mark.parametrize("sign", [1, -1])
def test_coupling_of_either_sign_is_reported_by_size(sign):
    text = EXTRACTED
    if sign < 0:
        text = text.replace("Cw1 lo_p if_p 3e-15", "Cw1 lo_p if_p 0f").replace(
            "Cw4 if_n lo_p 2f", "Cw4 if_n lo_p 5f")
    values = figures(balance(lines(text)))
    # (0 + 5) - (5 + 2) = -2 fF
    assert values["lo_if_coupling_ff"] == pytest.approx(4.0 if sign > 0 else 2.0)


@pytest.mark.parametrize("src_p, src_n, expected", [(6.0, 1.0, 5.0), (1.0, 6.0, -5.0)])
def test_hg_into_the_sources_in_both_orders(src_p, src_n, expected):
    text = EXTRACTED.replace("Cw21 hg src_p 0.3f", f"Cw21 hg src_p {src_p}f").replace(
        "Cw22 src_n hg 0.3f", f"Cw22 src_n hg {src_n}f")
    result = balance(lines(text))
    assert result["couplings"][("hg", "src")] == pytest.approx(expected)
    assert result["couplings"][("hg", "if")] == pytest.approx(0.0)
    # 5 fF from hg is worse than the 4 fF of LO into IF
    assert result["worst_coupling"][0] == ("hg", "src")
    assert figures(result)["coupling_ff"] == pytest.approx(5.0)


def test_balanced_hg_leaves_the_worst_coupling_alone():
    result = balance(lines())
    assert result["couplings"][("hg", "src")] == pytest.approx(0.0)
    assert result["worst_coupling"][0] == ("if", "lo")


def test_iq_pairs_all_count_as_lo_into_if():
    text = (EXTRACTED.replace("lo_p", "lo_i_p").replace("lo_n", "lo_i_n")
            + "".join(f"Cq{index} {first} {second} {farads}f\n" for index, (first, second, farads)
                      in enumerate([("lo_q_p", "if_p", 1), ("lo_q_n", "if_p", 7),
                                    ("lo_q_p", "vss", 8), ("lo_q_n", "vss", 2)])))
    text = text.replace(".ends\n", "") + ".ends\n"
    result = balance(lines(text))
    values = figures(result)
    assert result["couplings"][("if", "lo_q")] == pytest.approx(-6.0)
    assert values["lo_if_coupling_ff"] == pytest.approx(6.0)


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------
def test_netlist_without_capacitors_is_refused():
    text = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("Cw"))
    with pytest.raises(MeasurementError, match="no wiring capacitor"):
        balance(lines(text))


@pytest.mark.parametrize("garbled, message", [("Cw3 if_p vss", "has no value"),
                                              ("Cw3 if_p vss 4x-f", "not a number"),
                                              ("Cw3 if_p vss -4f", "negative")])
def test_garbled_capacitor_is_refused(garbled, message):
    with pytest.raises(MeasurementError, match=message):
        balance(lines(EXTRACTED.replace("Cw3 if_p vss 4f", garbled)))


def test_netlist_without_hg_is_refused():
    text = "\n".join(line for line in EXTRACTED.splitlines()
                     if not (line.startswith("Cw") and " hg" in line))
    with pytest.raises(MeasurementError, match="neighbour hg has no wiring capacitance"):
        balance(lines(text))


def test_device_without_junction_area_is_refused():
    with pytest.raises(MeasurementError, match="no ad or as"):
        balance(lines(EXTRACTED.replace("ad=0.1 pd=1 as=0.1", "pd=1")))


def test_pair_net_without_capacitance_is_refused():
    text = EXTRACTED.replace("Cw16 rf_p vss 2f", "").replace("Cw13 rf_p drain_p 1f", "")
    with pytest.raises(MeasurementError, match="pair rf has a net without"):
        balance(lines(text))


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="file not found"):
        read_balance(tmp_path / "none.spice", "mixer_core")


def test_missing_cell_is_refused(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(EXTRACTED)
    with pytest.raises(MeasurementError, match="no subcircuit mixer_iq_core"):
        read_balance(path, "mixer_iq_core")


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------
def run_check(netlist, cell="mixer_core"):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_NETLIST", None)
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    return subprocess.run([sys.executable, str(ROOT / "layout" / "check_symmetry.py"), cell],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def test_command_prints_figures(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    run = run_check(path)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    assert float(printed["lo_if_coupling_ff"]) == pytest.approx(4.0)
    assert float(printed["total_mismatch_pct"]) == pytest.approx(17.09, abs=0.01)


@pytest.mark.parametrize("case", ["unset", "missing", "garbled"])
def test_command_fails_without_a_readable_netlist(tmp_path, case):
    path = tmp_path / "cells.spice"
    if case == "garbled":
        path.write_text(EXTRACTED.replace("Cw3 if_p vss 4f", "Cw3 if_p vss four"))
    run = run_check(None if case == "unset" else path)
    assert run.returncode != 0
    assert " = " not in run.stdout
