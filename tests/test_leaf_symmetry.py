# ------------------------------------------------------------------------------
# test_leaf_symmetry.py: p/n balance figures of extracted leaves
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

from mixmeas.errors import MeasurementError
from mixmeas.netlist import subcircuit_lines
from mixmeas.symmetry import LEAVES, balance, leaf_figures, read_balance

ROOT = Path(__file__).resolve().parents[1]

# Extracted-style coupling cell with round numbers. in totals: in_p 80 + 20 +
# 0.2 + 0.05 = 100.25, in_n 80 + 21 + 0.5 + 0.05 = 101.55 fF. out totals:
# out_p 80 + 0.5 + 4 + 0.3 = 84.8, out_n 80 + 0.2 + 4 + 0.1 = 84.3 fF.
# Mirrors: C(in_p, out_n) 0.2 against C(in_n, out_p) 0.5. bias: 0.3 into out_p
# and 0.1 into out_n, equal into in.
COUPLING = """\
* extracted-style netlist written for this test
.subckt rf_coupling in_p in_n out_p out_n bias vss
X0 out_p in_p sky130_fd_pr__cap_mim_m3_1 l=31.5 w=31.5
X1 out_p bias vss sky130_fd_pr__res_high_po_0p35 l=21
X2 out_n bias vss sky130_fd_pr__res_high_po_0p35 l=21
X3 out_n in_n sky130_fd_pr__cap_mim_m3_1 l=31.5 w=31.5
Cw0 in_p out_p 80f
Cw1 in_n out_n 80f
Cw2 in_p vss 20f
Cw3 in_n vss 21f
Cw4 in_p out_n 0.2f
Cw5 in_n out_p 0.5f
Cw6 out_p out_n 4f
Cw7 bias out_p 0.3f
Cw8 bias out_n 0.1f
Cw9 bias in_p 0.05f
Cw10 bias in_n 0.05f
Cw11 bias vss 2f
.ends
"""


def lines(text=COUPLING, cell="rf_coupling"):
    return subcircuit_lines(text, cell)


def test_known_coupling_cell_figures():
    values = leaf_figures(balance(lines(), LEAVES["rf_coupling"]))
    assert values["total_mismatch_ff"] == pytest.approx(1.3)
    assert values["total_mismatch_pct"] == pytest.approx(100 * 1.3 / 100.9)
    assert values["coupling_ff"] == pytest.approx(0.2)
    assert values["path_mismatch_ff"] == pytest.approx(0.3)
    assert "junction_mismatch_pct" not in values


def test_in_and_out_are_one_path_not_a_coupling():
    result = balance(lines(), LEAVES["rf_coupling"])
    assert ("in", "out") not in result["couplings"]
    assert ("in", "out") in result["mirrors"]


@pytest.mark.parametrize("first, second", [("0.2f", "0.5f"), ("0.5f", "0.2f")])
def test_mirror_in_both_orders(first, second):
    text = COUPLING.replace("Cw4 in_p out_n 0.2f", f"Cw4 in_p out_n {first}").replace(
        "Cw5 in_n out_p 0.5f", f"Cw5 in_n out_p {second}")
    assert leaf_figures(balance(lines(text), ("bias",)))["path_mismatch_ff"] == pytest.approx(0.3)


@pytest.mark.parametrize("own_p, own_n", [("81f", "80f"), ("80f", "81f")])
def test_unequal_plate_fringe_in_both_orders(own_p, own_n):
    text = COUPLING.replace("Cw0 in_p out_p 80f", f"Cw0 in_p out_p {own_p}").replace(
        "Cw1 in_n out_n 80f", f"Cw1 in_n out_n {own_n}")
    assert leaf_figures(balance(lines(text), ("bias",)))["path_mismatch_ff"] == pytest.approx(1.0)


def test_channels_of_the_iq_loads_couple_differentially():
    # mid_i into mid_q: (0.3 + 0.3) - (0.1 + 0.3) = 0.2 fF; IF and mid of one channel are one path
    text = """\
.subckt iq_loads vdd if_i_p if_i_n if_q_p if_q_n vss
Cw0 mid_i_p mid_q_p 0.3f
Cw1 mid_i_n mid_q_n 0.3f
Cw2 mid_i_p mid_q_n 0.1f
Cw3 mid_i_n mid_q_p 0.3f
Cw4 if_i_p vss 5f
Cw5 if_i_n vss 5f
Cw6 if_q_p vss 5f
Cw7 if_q_n vss 5f
Cw8 mid_i_p vss 5f
Cw9 mid_i_n vss 5.1f
Cw10 mid_q_p vss 5f
Cw11 mid_q_n vss 5.1f
Cw12 vdd vss 9f
Cw13 if_i_p mid_i_p 0.4f
Cw14 if_i_n mid_i_n 0.4f
.ends
"""
    result = balance(lines(text, "iq_loads"), LEAVES["iq_loads"])
    assert result["couplings"][("mid_i", "mid_q")] == pytest.approx(0.2)
    assert ("if_i", "mid_i") in result["mirrors"]
    assert ("if_i", "mid_q") in result["couplings"]
    assert leaf_figures(result)["coupling_ff"] == pytest.approx(0.2)


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------
def test_leaf_without_bias_capacitance_is_refused():
    text = "\n".join(line for line in COUPLING.splitlines()
                     if not (line.startswith("Cw") and "bias" in line))
    with pytest.raises(MeasurementError, match="neighbour bias has no wiring capacitance"):
        balance(lines(text), LEAVES["rf_coupling"])


def test_leaf_without_a_second_pair_of_its_path_is_refused():
    text = COUPLING.replace("in_p", "a_1").replace("in_n", "a_2")
    with pytest.raises(MeasurementError, match="no two pairs of one signal path"):
        leaf_figures(balance(lines(text), LEAVES["rf_coupling"]))


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------
def test_command_prints_leaf_figures(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(COUPLING)
    environment = dict(os.environ, SIGNOFF_NETLIST=str(path))
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "check_symmetry.py"), "rf_coupling"],
                         cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    assert set(printed) == {"total_mismatch_ff", "total_mismatch_pct", "coupling_ff", "path_mismatch_ff"}
    assert float(printed["path_mismatch_ff"]) == pytest.approx(0.3)


def test_leaf_netlist_read_with_its_own_neighbours(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(COUPLING)
    result = read_balance(path, "rf_coupling")
    assert result["couplings"][("bias", "out")] == pytest.approx(0.2)
