# ------------------------------------------------------------------------------
# test_hg.py: high-gain step of the mixer and the I/Q pair, and its benches
# ------------------------------------------------------------------------------
import math
import re
from pathlib import Path

import pytest

from conftest import assert_refused, cosines, figure_lines, figures_of, grid, write_columns
from mixmeas.errors import MeasurementError, WaveFileError
from mixmeas.iq import IQ_MODE_COLUMNS, step_pairs
from mixmeas.mix import MODE_COLUMNS, gain_step_figures, mode_wave
from mixmeas.wavefile import read_wave

ROOT = Path(__file__).resolve().parents[1]

EMF = 0.01      # V, RF peak
LO  = 0.4       # V, gate swing at 401 MHz


def copy_columns(time, gain, suffix, gate_offset=0.0, channels=("",)):
    """One mixer copy: IF at gain times the EMF on each channel, its EMF and gates."""
    columns = {}
    for index, name in enumerate(channels):
        channel_gain = gain[index] if isinstance(gain, tuple) else gain
        # a zero gain leaves the output at exactly zero, with no LO feedthrough either
        tones = [(channel_gain * EMF, 2e6, 0.3 + index), (0.2, 401e6)] if channel_gain else []
        columns[f"out{name}_{suffix}"] = cosines(time, tones) + (0.6 if channel_gain else 0.0)
        columns[f"gate{name}_{suffix}"] = cosines(time, [(LO, 401e6, index)]) + gate_offset
    columns[f"emf_{suffix}"] = cosines(time, [(EMF, 403e6, -1.1)])
    return columns


def write_modes(path, low, high, gate_offsets=(0.0, 0.0), channels=("",), drop=()):
    time = grid()
    columns = {**copy_columns(time, low, "low", gate_offsets[0], channels),
               **copy_columns(time, high, "high", gate_offsets[1], channels)}
    return write_columns(path, time, {name: values for name, values in columns.items() if name not in drop})


def decibels(ratio):
    return 20 * math.log10(ratio)


def pairs_of(text):
    return [(name, float(value)) for name, value in (line.split(" = ") for line in figure_lines(text))]


def values_of(pairs, name):
    return [value for key, value in pairs if key == name]


# ------------------------------------------------------------------------------
# Single mixer
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("low, high", [(2.0, 4.0), (4.0, 2.0), (2.2, 2.75)])
def test_step_of_known_gains_in_both_orders(tmp_path, low, high):
    wave = read_wave(write_modes(tmp_path / "hg_mix.dat", low, high), MODE_COLUMNS)
    values = gain_step_figures(wave)
    assert values["if_gain_db"] == pytest.approx(decibels(low), abs=1e-3)
    assert values["hg_gain_db"] == pytest.approx(decibels(high), abs=1e-3)
    # a doubled gain is 6.02 dB, and a lower gain with hg high reads negative
    assert values["gain_step_db"] == pytest.approx(decibels(high / low), abs=1e-3)


def test_mode_wave_keeps_its_own_copy(tmp_path):
    wave = read_wave(write_modes(tmp_path / "hg_mix.dat", 1.0, 3.0), MODE_COLUMNS)
    assert set(mode_wave(wave, "high").columns) == {"out", "emf", "gate"}
    assert max(mode_wave(wave, "high")["out"]) > max(mode_wave(wave, "low")["out"])


def test_unknown_mode_is_refused(tmp_path):
    wave = read_wave(write_modes(tmp_path / "hg_mix.dat", 1.0, 3.0), MODE_COLUMNS)
    with pytest.raises(MeasurementError, match="no mode 'mid'"):
        mode_wave(wave, "mid")


def test_hg_mix_post_prints_both_gains_and_the_step(tmp_path, run_post):
    write_modes(tmp_path / "hg_mix.dat", 2.0, 2.5)
    result = run_post("hg_mix_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures_of(result.stdout)
    assert values["if_gain_db"] == pytest.approx(decibels(2.0), abs=1e-3)
    assert values["hg_gain_db"] == pytest.approx(decibels(2.5), abs=1e-3)
    assert values["gain_step_db"] == pytest.approx(decibels(1.25), abs=1e-3)


@pytest.mark.parametrize("offsets", [(11e-3, 0.0), (0.0, -11e-3)])
def test_hg_mix_post_refuses_either_gate_mean(tmp_path, run_post, offsets):
    write_modes(tmp_path / "hg_mix.dat", 2.0, 2.5, gate_offsets=offsets)
    assert_refused(run_post("hg_mix_post.py", tmp_path), "hg_mix_post", "gate mean")


@pytest.mark.parametrize("missing", ["out_high", "emf_low", "gate_high"])
def test_hg_mix_post_refuses_missing_column(tmp_path, run_post, missing):
    write_modes(tmp_path / "hg_mix.dat", 2.0, 2.5, drop=(missing,))
    assert_refused(run_post("hg_mix_post.py", tmp_path), "hg_mix_post", missing)


def test_hg_mix_post_refuses_garbled_file(tmp_path, run_post):
    path = write_modes(tmp_path / "hg_mix.dat", 2.0, 2.5)
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_refused(run_post("hg_mix_post.py", tmp_path), "hg_mix_post", "hg_mix.dat:301")


def test_hg_mix_post_refuses_missing_file(tmp_path, run_post):
    assert_refused(run_post("hg_mix_post.py", tmp_path), "hg_mix_post", "not found")


def test_hg_mix_post_refuses_silent_copy(tmp_path, run_post):
    write_modes(tmp_path / "hg_mix.dat", 2.0, 0.0)
    assert_refused(run_post("hg_mix_post.py", tmp_path), "hg_mix_post", "zero amplitude")


# ------------------------------------------------------------------------------
# I/Q pair
# ------------------------------------------------------------------------------
IQ = ("_i", "_q")


@pytest.mark.parametrize("low, high", [((2.0, 2.2), (2.5, 3.3)), ((2.2, 2.0), (3.3, 2.5))])
def test_iq_steps_follow_their_channels_in_both_orders(tmp_path, low, high):
    wave = read_wave(write_modes(tmp_path / "iq_hg_mix.dat", low, high, channels=IQ), IQ_MODE_COLUMNS)
    pairs = step_pairs(wave)
    assert [name for name, _ in pairs] == ["if_gain_db"] * 2 + ["hg_gain_db"] * 2 + ["gain_step_db"] * 2
    assert values_of(pairs, "if_gain_db") == pytest.approx([decibels(gain) for gain in low], abs=1e-3)
    assert values_of(pairs, "hg_gain_db") == pytest.approx([decibels(gain) for gain in high], abs=1e-3)
    steps = [decibels(up / down) for up, down in zip(high, low)]
    assert values_of(pairs, "gain_step_db") == pytest.approx(steps, abs=1e-3)


def test_iq_hg_mix_post_prints_each_channel_i_first(tmp_path, run_post):
    write_modes(tmp_path / "iq_hg_mix.dat", (2.0, 2.0), (4.0, 2.5), channels=IQ)
    result = run_post("iq_hg_mix_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    steps = values_of(pairs_of(result.stdout), "gain_step_db")
    assert steps == pytest.approx([decibels(2.0), decibels(1.25)], abs=1e-3)


@pytest.mark.parametrize("offsets", [(11e-3, 0.0), (0.0, -11e-3)])
def test_iq_hg_mix_post_refuses_either_gate_mean(tmp_path, run_post, offsets):
    write_modes(tmp_path / "iq_hg_mix.dat", (2.0, 2.0), (2.5, 2.5), gate_offsets=offsets, channels=IQ)
    assert_refused(run_post("iq_hg_mix_post.py", tmp_path), "iq_hg_mix_post", "gate mean")


@pytest.mark.parametrize("missing", ["out_q_high", "gate_i_low", "emf_high"])
def test_iq_hg_mix_post_refuses_missing_column(tmp_path, run_post, missing):
    write_modes(tmp_path / "iq_hg_mix.dat", (2.0, 2.0), (2.5, 2.5), channels=IQ, drop=(missing,))
    assert_refused(run_post("iq_hg_mix_post.py", tmp_path), "iq_hg_mix_post", missing)


def test_iq_hg_mix_post_refuses_missing_file(tmp_path, run_post):
    assert_refused(run_post("iq_hg_mix_post.py", tmp_path), "iq_hg_mix_post", "not found")


def test_iq_step_refuses_a_single_mixer_file(tmp_path):
    path = write_modes(tmp_path / "iq_hg_mix.dat", 2.0, 2.5)
    with pytest.raises(WaveFileError, match="missing column"):
        step_pairs(read_wave(path, IQ_MODE_COLUMNS))


# ------------------------------------------------------------------------------
# Decks of the high-gain mode
# ------------------------------------------------------------------------------
def mode_lines(text):
    return [line for line in text.splitlines() if line.startswith("Xmode")]


@pytest.mark.parametrize("deck, level", [("noise.sp", "0"), ("hg_noise.sp", "1")])
def test_noise_benches_share_their_paths_and_set_the_mode(deck, level):
    text = (ROOT / "benches" / deck).read_text()
    assert ".include benches/noise_body.spice" in text
    assert re.search(r"^\.param high_gain = (\S+)$", text, re.M).group(1) == level
    (line,) = mode_lines(text)
    assert line.endswith("high_gain={high_gain}")
    body = (ROOT / "benches" / "noise_body.spice").read_text()
    assert mode_lines(body) == ["Xmode en hg mode_pins high_gain={high_gain}"]


@pytest.mark.parametrize("deck, level", [("iip3.sp", None), ("hg_iip3.sp", "1")])
def test_iip3_benches_share_their_run_and_set_the_mode(deck, level):
    text = (ROOT / "benches" / deck).read_text()
    assert ".include benches/iip3_body.spice" in text
    (line,) = mode_lines(text)
    found = re.search(r"high_gain=(\S+)", line)
    assert (found.group(1) if found else None) == level
    assert "Xmode" not in (ROOT / "benches" / "iip3_body.spice").read_text()
