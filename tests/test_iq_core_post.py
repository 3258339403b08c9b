# ------------------------------------------------------------------------------
# test_iq_core_post.py: gain of each channel of the I/Q core bench
# ------------------------------------------------------------------------------
import math

import pytest

from conftest import cosines, figure_lines, grid, write_columns

EMF = 0.01          # V, RF peak
LO  = 0.4           # V, gate swing at 401 MHz


def write_iq_core(folder, gains=(2.0, 2.5), offsets=(0.0, 0.0), columns=None):
    """Each channel's IF at its gain times the EMF, the Q tone a quarter period later."""
    time = grid()
    signals = {
        "out_i":  cosines(time, [(gains[0] * EMF, 2e6), (0.3, 401e6)]),
        "out_q":  cosines(time, [(gains[1] * EMF, 2e6, -math.pi / 2), (0.3, 401e6)]),
        "emf":    cosines(time, [(EMF, 403e6)]),
        "gate_i": cosines(time, [(LO, 401e6)]) + offsets[0],
        "gate_q": cosines(time, [(LO, 401e6, -math.pi / 2)]) + offsets[1],
    }
    names = columns or list(signals)
    return write_columns(folder / "iq_core.dat", time, {name: signals[name] for name in names})


def printed(text):
    return [(name, float(value)) for name, value in (line.split(" = ") for line in figure_lines(text))]


@pytest.mark.parametrize("gains", [(2.0, 2.5), (2.5, 2.0)])
def test_each_channel_gain_printed_in_order(tmp_path, run_post, gains):
    write_iq_core(tmp_path, gains)
    run = run_post("iq_core_post.py", tmp_path)
    assert run.returncode == 0, run.stderr
    figures = printed(run.stdout)
    gains_db = [value for name, value in figures if name == "if_gain_db"]
    assert gains_db == pytest.approx([20 * math.log10(gain) for gain in gains], abs=0.01)


@pytest.mark.parametrize("channel", [0, 1])
def test_unsettled_gate_of_either_channel_is_refused(tmp_path, run_post, channel):
    offsets = [0.0, 0.0]
    offsets[channel] = 0.05
    write_iq_core(tmp_path, offsets=offsets)
    run = run_post("iq_core_post.py", tmp_path)
    assert run.returncode != 0
    assert "has not settled" in run.stderr
    assert figure_lines(run.stdout) == []


@pytest.mark.parametrize("missing", ["out_q", "gate_i", "emf"])
def test_missing_column_is_refused(tmp_path, run_post, missing):
    write_iq_core(tmp_path, columns=[name for name in ("out_i", "out_q", "emf", "gate_i", "gate_q")
                                     if name != missing])
    run = run_post("iq_core_post.py", tmp_path)
    assert run.returncode != 0
    assert missing in run.stderr


def test_missing_file_is_refused(tmp_path, run_post):
    run = run_post("iq_core_post.py", tmp_path)
    assert run.returncode != 0
    assert "file not found" in run.stderr


def test_garbled_file_is_refused(tmp_path, run_post):
    path = write_iq_core(tmp_path)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    run = run_post("iq_core_post.py", tmp_path)
    assert run.returncode != 0
    assert figure_lines(run.stdout) == []
