# ------------------------------------------------------------------------------
# test_impedance.py: load magnitudes and their spread from an AC table
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

from mixmeas.errors import MeasurementError
from mixmeas.impedance import impedance_figures, read_impedances

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 2e6


def table(tmp_path, header="frequency z_if_p z_if_n", rows=("2.0e+06 5.8e+03 5.858e+03",)):
    path = tmp_path / "impedance.dat"
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_magnitudes_are_read_in_ohm_by_net(tmp_path):
    assert read_impedances(table(tmp_path), FREQUENCY) == {"if_p": 5800.0, "if_n": 5858.0}


@pytest.mark.parametrize("row", ["2.0e+06 5.8e+03 5.858e+03", "2.0e+06 5.858e+03 5.8e+03"])
def test_lowest_highest_and_spread_in_both_orders(tmp_path, row):
    values = impedance_figures(read_impedances(table(tmp_path, rows=(row,)), FREQUENCY),
                               ["if_p", "if_n"])
    assert values["z_low_kohm"] == pytest.approx(5.8)
    assert values["z_high_kohm"] == pytest.approx(5.858)
    # 58 ohm over a mean of 5829 ohm
    assert values["spread_pct"] == pytest.approx(100 * 58 / 5829)


def test_spread_is_over_every_net(tmp_path):
    path = table(tmp_path, "frequency z_a z_b z_c z_d", ["2e6 12000 12060 11940 12000"])
    values = impedance_figures(read_impedances(path, FREQUENCY), ["a", "b", "c", "d"])
    assert values["z_low_kohm"] == pytest.approx(11.94)
    assert values["z_high_kohm"] == pytest.approx(12.06)
    assert values["spread_pct"] == pytest.approx(1.0)


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------
def test_missing_net_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="no impedance of if_n"):
        impedance_figures(read_impedances(table(tmp_path, "frequency z_if_p other",
                                                ("2e6 5800 1",)), FREQUENCY), ["if_p", "if_n"])


@pytest.mark.parametrize("header, rows, message", [
    ("frequency z_if_p z_if_n", ["2e6 5800 five"], "non-numeric"),
    ("frequency z_if_p z_if_n", ["2e6 5800"], "2 values for 3 columns"),
    ("frequency z_if_p z_if_n", ["2e6 5800 5800", "3e6 5800 5800"], "2 data rows"),
    ("frequency z_if_p z_if_n", [], "0 data rows"),
    ("frequency z_if_p z_if_n", ["4e6 5800 5800"], r"not 2e\+06 Hz"),
    ("frequency z_if_p z_if_n", ["2e6 5800 -5800"], "z_if_n is -5800"),
    ("frequency z_if_p z_if_n", ["2e6 5800 nan"], "z_if_n is nan"),
    ("time z_if_p z_if_n", ["2e6 5800 5800"], "must start with 'frequency'"),
])
def test_garbled_table_is_refused(tmp_path, header, rows, message):
    with pytest.raises(MeasurementError, match=message):
        read_impedances(table(tmp_path, header, rows), FREQUENCY)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="file not found"):
        read_impedances(tmp_path / "none.dat", FREQUENCY)


def test_no_net_is_refused():
    with pytest.raises(MeasurementError, match="no net"):
        impedance_figures({"if_p": 5800.0}, [])


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------
def run_post(folder, *nets):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "load_impedance_post.py"), *nets],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def test_post_prints_figures(tmp_path):
    table(tmp_path)
    run = run_post(tmp_path, "if_p", "if_n")
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    assert float(printed["z_low_kohm"]) == pytest.approx(5.8)
    assert float(printed["spread_pct"]) == pytest.approx(100 * 58 / 5829, rel=1e-5)


@pytest.mark.parametrize("case", ["unset", "empty folder", "net not measured"])
def test_post_fails_without_its_figures(tmp_path, case):
    if case == "net not measured":
        table(tmp_path)
    run = run_post(None if case == "unset" else tmp_path, "if_p", "if_n",
                   *(["if_q_p"] if case == "net not measured" else []))
    assert run.returncode != 0
    assert " = " not in run.stdout
    assert run.stderr.startswith("load_impedance_post: ")
