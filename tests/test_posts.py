# ------------------------------------------------------------------------------
# test_posts.py: mix and IIP3 post scripts end to end
# ------------------------------------------------------------------------------
import math

import pytest

from conftest import assert_refused, cosines, figures_of, grid, two_tone, write_columns

EMF       = 0.01                                # V, RF peak
LINEAR    = 2.0                                 # a1
CUBIC     = 50.0                                # a3, 1/V^2
IIP3_DBM  = 10 * math.log10(4 * LINEAR / (3 * CUBIC) / (8 * 100.0) / 1e-3)
LOW       = 0.01                                # V, per tone
IIP3_RUNS = ("iip3_low.dat", "iip3_high.dat")


def cubic(x):
    return LINEAR * x - CUBIC * x ** 3


MIX_FILE  = ("out", "emf", "gate", "load_p", "load_n")


def write_mix(folder, offset=3e-3, columns=MIX_FILE):
    time = grid()
    signals = {
        "out":    cosines(time, [(2.2 * EMF, 2e6), (2.2 * EMF / 100, 6e6), (0.5, 401e6)]),
        "emf":    cosines(time, [(EMF, 403e6)]),
        "gate":   cosines(time, [(0.4, 401e6)]) + offset,
        "load_p": cosines(time, [(0.1, 2e6), (2e-3, 401e6)]) + 1.3,
        "load_n": cosines(time, [(0.1, 2e6, 3.14159), (3e-3, 802e6)]) + 1.3,
    }
    return write_columns(folder / "mix.dat", time, {name: signals[name] for name in columns})


def write_iip3(folder, response=cubic, extra=lambda time, amplitude: 0.0, columns=("out", "emf")):
    time = grid()
    for name, amplitude in zip(IIP3_RUNS, (LOW, 2 * LOW)):
        signals = two_tone(time, amplitude, response)
        signals["out"] = signals["out"] + extra(time, amplitude)
        write_columns(folder / name, time, {column: signals[column] for column in columns})


# ------------------------------------------------------------------------------
# Good runs
# ------------------------------------------------------------------------------
def test_mix_post_prints_figures(tmp_path, run_post):
    write_mix(tmp_path)
    result = run_post("mix_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert list(figures) == ["if_gain_db", "if_purity_db", "gate_mean_mv", "lo_leakage_dbv",
                             "load_ripple_mv"]
    assert figures["if_gain_db"] == pytest.approx(6.8485, abs=0.005)
    assert figures["if_purity_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["gate_mean_mv"] == pytest.approx(3.0, abs=1e-3)
    assert figures["lo_leakage_dbv"] == pytest.approx(-6.0206, abs=0.005)
    assert figures["load_ripple_mv"] == pytest.approx(6.0, abs=0.01)


def test_iip3_post_prints_figures(tmp_path, run_post):
    write_iip3(tmp_path)
    result = run_post("iip3_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert set(figures) == {
        "iip3_dbm", "iip3_lower_dbm", "iip3_upper_dbm",
        "im3_slope_lower", "im3_slope_upper", "pin_low_dbm", "floor_margin_db",
    }
    assert figures["iip3_dbm"] == pytest.approx(IIP3_DBM, abs=0.2)
    assert figures["im3_slope_lower"] == pytest.approx(3.0, abs=0.01)
    assert figures["im3_slope_upper"] == pytest.approx(3.0, abs=0.01)
    assert figures["pin_low_dbm"] == pytest.approx(-39.0309, abs=1e-3)
    assert figures["floor_margin_db"] > 100


# ------------------------------------------------------------------------------
# Measurement refusals
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [11e-3, -11e-3])
def test_mix_post_refuses_gate_mean(tmp_path, run_post, offset):
    write_mix(tmp_path, offset=offset)
    assert_refused(run_post("mix_post.py", tmp_path), "mix_post", "gate mean")


def test_iip3_post_refuses_wrong_slope(tmp_path, run_post):
    def fixed_spurs(time, amplitude):
        return cosines(time, [(1e-4, 1e6), (1e-4, 4e6)])

    write_iip3(tmp_path, response=lambda x: LINEAR * x, extra=fixed_spurs)
    assert_refused(run_post("iip3_post.py", tmp_path), "iip3_post", "slope")


def test_iip3_post_refuses_floor(tmp_path, run_post):
    def floor_tone(time, amplitude):
        return cosines(time, [(0.75 * CUBIC * LOW ** 3 / 3, 17e6)])

    write_iip3(tmp_path, extra=floor_tone)
    assert_refused(run_post("iip3_post.py", tmp_path), "iip3_post", "floor")


# ------------------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------------------
def garble_line(path):
    lines = path.read_text().splitlines()
    lines[300] = " ".join(["garbled"] * len(lines[300].split()))
    path.write_text("\n".join(lines) + "\n")


def insert_message(path):
    lines = path.read_text().splitlines()
    lines.insert(300, "Warning: timestep too small")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("fault", [garble_line, insert_message], ids=lambda fault: fault.__name__)
def test_mix_post_refuses_garbled_file(tmp_path, run_post, fault):
    fault(write_mix(tmp_path))
    assert_refused(run_post("mix_post.py", tmp_path), "mix_post", "mix.dat:301")


def test_mix_post_refuses_missing_file(tmp_path, run_post):
    write_iip3(tmp_path)
    assert_refused(run_post("mix_post.py", tmp_path), "mix_post", "mix.dat", "not found")


@pytest.mark.parametrize("missing", MIX_FILE)
def test_mix_post_refuses_missing_column(tmp_path, run_post, missing):
    write_mix(tmp_path, columns=[name for name in MIX_FILE if name != missing])
    assert_refused(run_post("mix_post.py", tmp_path), "mix_post", f"missing column {missing}")


@pytest.mark.parametrize("name", IIP3_RUNS)
@pytest.mark.parametrize("fault", [garble_line, insert_message], ids=lambda fault: fault.__name__)
def test_iip3_post_refuses_garbled_file(tmp_path, run_post, fault, name):
    write_iip3(tmp_path)
    fault(tmp_path / name)
    assert_refused(run_post("iip3_post.py", tmp_path), "iip3_post", f"{name}:301")


@pytest.mark.parametrize("name", IIP3_RUNS)
def test_iip3_post_refuses_missing_file(tmp_path, run_post, name):
    write_iip3(tmp_path)
    (tmp_path / name).unlink()
    assert_refused(run_post("iip3_post.py", tmp_path), "iip3_post", name, "not found")


@pytest.mark.parametrize("missing", ["out", "emf"])
def test_iip3_post_refuses_missing_column(tmp_path, run_post, missing):
    write_iip3(tmp_path, columns=[name for name in ("out", "emf") if name != missing])
    assert_refused(run_post("iip3_post.py", tmp_path), "iip3_post", f"missing column {missing}")
