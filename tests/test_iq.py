# ------------------------------------------------------------------------------
# test_iq.py: image rejection and the I/Q post scripts
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from conftest import assert_refused, cosines, figure_lines, grid, two_tone, write_columns
from mixmeas.errors import MeasurementError, WaveFileError
from mixmeas.iq import gate_swing_mv, image_rejection_db, imbalance, rejection_figures, settling_mv
from mixmeas.wavefile import read_wave

# e = 1.02 and p = 1 degree: (1 + e^2 + 2 e cos p) / (1 + e^2 - 2 e cos p)
# = 4.080089298 / 0.000710702 = 5740.9, which is 37.590 dB
KNOWN_IRR_DB = 37.590
IF_PEAK      = 0.02         # V
EMF          = 0.01         # V, RF peak
LINEAR       = 2.0
CUBIC        = 50.0         # 1/V^2
LOW          = 0.01         # V, per tone
SHORT        = 0.5e-6       # s, mismatch window


def pairs_of(text):
    return [(name, float(value)) for name, value in (line.split(" = ") for line in figure_lines(text))]


def values_of(pairs, name):
    return [value for key, value in pairs if key == name]


def iq_signals(time, ratio=1.0, departure=0.0, lead=90.0, gate_offsets=(0.0, 0.0), gains=(1.0, 1.0)):
    """I and Q at 2 MHz with Q leading I by lead plus departure degrees."""
    phase = math.radians(lead + departure)
    return {
        "out_i":  cosines(time, [(gains[0] * IF_PEAK, 2e6, 0.3)]),
        "out_q":  cosines(time, [(gains[1] * ratio * IF_PEAK, 2e6, 0.3 + phase)]),
        "emf":    cosines(time, [(EMF, 403e6)]),
        "gate_i": cosines(time, [(0.8, 401e6)]) + gate_offsets[0],
        "gate_q": cosines(time, [(0.6, 401e6, -math.pi / 2)]) + gate_offsets[1],
        "sink":   0.64 + 2e-3 * (time - time[0]) / (time[-1] - time[0]),
    }


def write_iq(folder, name="iq_mix.dat", time=None, drop=(), **options):
    time = grid() if time is None else time
    signals = iq_signals(time, **options)
    return write_columns(folder / name, time, {key: value for key, value in signals.items() if key not in drop})


# ------------------------------------------------------------------------------
# Image rejection
# ------------------------------------------------------------------------------
def test_known_rejection():
    assert image_rejection_db(1.02, 1.0) == pytest.approx(KNOWN_IRR_DB, abs=1e-3)


def test_small_error_approximation():
    # 4 / ((e - 1)^2 + p^2) for small errors, good to about 0.02 dB here
    approximate = 10 * math.log10(4 / (0.005 ** 2 + math.radians(0.2) ** 2))
    assert image_rejection_db(1.005, 0.2) == pytest.approx(approximate, abs=0.05)


@pytest.mark.parametrize("ratio, departure", [(1.02, 1.0), (1 / 1.02, 1.0), (1.02, -1.0)])
def test_rejection_is_symmetric_in_ratio_and_phase_sign(ratio, departure):
    assert image_rejection_db(ratio, departure) == pytest.approx(KNOWN_IRR_DB, abs=1e-3)


def test_wrong_quadrature_reads_negative():
    assert image_rejection_db(1.02, 179.0) == pytest.approx(-KNOWN_IRR_DB, abs=1e-3)


@pytest.mark.parametrize("ratio, departure", [(0.0, 1.0), (-1.0, 1.0), (math.nan, 1.0), (1.0, math.inf), (1.0, 0.0)])
def test_rejection_refuses_bad_input(ratio, departure):
    with pytest.raises(MeasurementError):
        image_rejection_db(ratio, departure)


def test_imbalance_of_leading_q():
    i_phasor = 0.02 * np.exp(0.3j)
    q_phasor = 1.02 * 0.02 * np.exp(1j * (0.3 + math.radians(91.0)))
    ratio, departure = imbalance(i_phasor, q_phasor)
    assert ratio == pytest.approx(1.02, rel=1e-12)
    assert departure == pytest.approx(1.0, abs=1e-9)


def test_imbalance_of_lagging_q_wraps():
    ratio, departure = imbalance(1.0 + 0j, -1j)
    assert ratio == pytest.approx(1.0)
    assert abs(departure) == pytest.approx(180.0, abs=1e-9)


@pytest.mark.parametrize("i_phasor, q_phasor", [(0j, 1j), (1 + 0j, 0j), (complex(math.nan, 0), 1j)])
def test_imbalance_refuses_missing_tone(i_phasor, q_phasor):
    with pytest.raises(MeasurementError):
        imbalance(i_phasor, q_phasor)


# ------------------------------------------------------------------------------
# Figures from waveforms
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("lead, expected", [(90.0, KNOWN_IRR_DB), (-90.0, -KNOWN_IRR_DB)])
def test_rejection_figures_from_waves(tmp_path, lead, expected):
    wave = read_wave(write_iq(tmp_path, ratio=1.02, departure=1.0, lead=lead))
    figures = dict(rejection_figures(wave))
    assert figures["irr_db"] == pytest.approx(expected, abs=1e-3)
    assert figures["gain_error_pct"] == pytest.approx(2.0, abs=1e-6)
    assert figures["phase_error_deg"] == pytest.approx(1.0 if lead > 0 else -179.0, abs=1e-6)


def test_gate_swing_and_settling(tmp_path):
    wave = read_wave(write_iq(tmp_path))
    assert gate_swing_mv(wave, "i") == pytest.approx(800.0, rel=1e-6)
    assert gate_swing_mv(wave, "q") == pytest.approx(600.0, rel=1e-6)
    # 2 mV ramp over the window, 25 ns averaged at each end
    assert settling_mv(wave, "sink") == pytest.approx(-2.0 * (1 - 25e-3), abs=1e-3)


def test_settling_refuses_span_beyond_window(tmp_path):
    wave = read_wave(write_iq(tmp_path))
    with pytest.raises(MeasurementError):
        settling_mv(wave, "sink", span=0.6e-6)


# ------------------------------------------------------------------------------
# Mix post script
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("gains", [(1.0, 0.5), (0.5, 1.0)])
def test_iq_mix_post_prints_channels_in_order(tmp_path, run_post, gains):
    write_iq(tmp_path, ratio=1.02, departure=1.0, gains=gains)
    result = run_post("iq_mix_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    pairs = pairs_of(result.stdout)
    base = 20 * math.log10(IF_PEAK / EMF)
    expected = [base + 20 * math.log10(gain) for gain in (gains[0], gains[1] * 1.02)]
    assert values_of(pairs, "if_gain_db") == pytest.approx(expected, abs=1e-4)
    assert values_of(pairs, "gain_i_db") == pytest.approx(expected[:1], abs=1e-4)
    assert values_of(pairs, "gain_q_db") == pytest.approx(expected[1:], abs=1e-4)
    assert len(values_of(pairs, "if_purity_db")) == 2
    ratio = 1.02 * gains[1] / gains[0]
    rejection = image_rejection_db(ratio, 1.0)
    assert values_of(pairs, "irr_db") == pytest.approx([rejection], abs=1e-3)
    assert values_of(pairs, "gain_error_pct") == pytest.approx([(ratio - 1) * 100], abs=1e-4)
    assert values_of(pairs, "sink_bias_settling_mv") == pytest.approx([-1.95], abs=1e-3)


@pytest.mark.parametrize("offsets", [(11e-3, 0.0), (0.0, -11e-3)])
def test_iq_mix_post_refuses_either_gate_mean(tmp_path, run_post, offsets):
    write_iq(tmp_path, gate_offsets=offsets)
    assert_refused(run_post("iq_mix_post.py", tmp_path), "iq_mix_post", "gate mean")


@pytest.mark.parametrize("missing", ["out_i", "out_q", "emf", "gate_q", "sink"])
def test_iq_mix_post_refuses_missing_column(tmp_path, run_post, missing):
    write_iq(tmp_path, drop=(missing,))
    assert_refused(run_post("iq_mix_post.py", tmp_path), "iq_mix_post", missing)


def test_iq_mix_post_refuses_garbled_file(tmp_path, run_post):
    path = write_iq(tmp_path)
    lines = path.read_text().splitlines()
    lines[300] = " ".join(["garbled"] * len(lines[300].split()))
    path.write_text("\n".join(lines) + "\n")
    assert_refused(run_post("iq_mix_post.py", tmp_path), "iq_mix_post", "iq_mix.dat:301")


def test_iq_mix_post_refuses_missing_file(tmp_path, run_post):
    assert_refused(run_post("iq_mix_post.py", tmp_path), "iq_mix_post", "not found")


def test_iq_mix_post_refuses_dead_channel(tmp_path, run_post):
    time = grid()
    signals = iq_signals(time)
    signals["out_q"] = np.zeros_like(time)
    write_columns(tmp_path / "iq_mix.dat", time, signals)
    assert_refused(run_post("iq_mix_post.py", tmp_path), "iq_mix_post")


# ------------------------------------------------------------------------------
# Mismatch post script
# ------------------------------------------------------------------------------
def short_grid():
    return grid(steps=round(SHORT / 50e-12))


@pytest.mark.parametrize("lead, sign", [(90.0, 1), (-90.0, -1)])
def test_iq_mismatch_post_on_short_window(tmp_path, run_post, lead, sign):
    write_iq(tmp_path, name="iq_mismatch.dat", time=short_grid(), drop=("sink",),
             ratio=1.02, departure=1.0, lead=lead)
    result = run_post("iq_mismatch_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    pairs = pairs_of(result.stdout)
    assert values_of(pairs, "irr_db") == pytest.approx([sign * KNOWN_IRR_DB], abs=1e-3)
    assert len(values_of(pairs, "gate_mean_mv")) == 2


def test_iq_mismatch_post_refuses_long_window(tmp_path, run_post):
    write_iq(tmp_path, name="iq_mismatch.dat", drop=("sink",))
    assert_refused(run_post("iq_mismatch_post.py", tmp_path), "iq_mismatch_post", "window")


@pytest.mark.parametrize("offsets", [(-11e-3, 0.0), (0.0, 11e-3)])
def test_iq_mismatch_post_refuses_either_gate_mean(tmp_path, run_post, offsets):
    write_iq(tmp_path, name="iq_mismatch.dat", time=short_grid(), drop=("sink",), gate_offsets=offsets)
    assert_refused(run_post("iq_mismatch_post.py", tmp_path), "iq_mismatch_post", "gate mean")


# ------------------------------------------------------------------------------
# IIP3 post script
# ------------------------------------------------------------------------------
def iip3_dbm(cubic):
    return 10 * math.log10(4 * LINEAR / (3 * cubic) / (8 * 100.0) / 1e-3)


def write_iq_iip3(folder, cubics, drop=()):
    time = grid()
    for name, amplitude in zip(("iq_iip3_low.dat", "iq_iip3_high.dat"), (LOW, 2 * LOW)):
        channels = [two_tone(time, amplitude, lambda x, c=cubic: LINEAR * x - c * x ** 3) for cubic in cubics]
        signals = {"out_i": channels[0]["out"], "out_q": channels[1]["out"], "emf": channels[0]["emf"]}
        write_columns(folder / name, time, {key: value for key, value in signals.items() if key not in drop})


@pytest.mark.parametrize("cubics", [(50.0, 200.0), (200.0, 50.0)])
def test_iq_iip3_post_prints_channels_in_order(tmp_path, run_post, cubics):
    write_iq_iip3(tmp_path, cubics)
    result = run_post("iq_iip3_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    pairs = pairs_of(result.stdout)
    expected = [iip3_dbm(cubic) for cubic in cubics]
    assert values_of(pairs, "iip3_dbm") == pytest.approx(expected, abs=0.2)
    assert values_of(pairs, "i_iip3_dbm") == pytest.approx(expected[:1], abs=0.2)
    assert values_of(pairs, "q_iip3_dbm") == pytest.approx(expected[1:], abs=0.2)
    assert values_of(pairs, "q_im3_slope_lower") == pytest.approx([3.0], abs=0.01)


def test_iq_iip3_post_refuses_linear_channel(tmp_path, run_post):
    # A Q channel with no IM3 at all gives no slope and no intercept
    write_iq_iip3(tmp_path, (50.0, 0.0))
    assert_refused(run_post("iq_iip3_post.py", tmp_path), "iq_iip3_post")


def test_iq_iip3_post_refuses_missing_column(tmp_path, run_post):
    write_iq_iip3(tmp_path, (50.0, 50.0), drop=("out_q",))
    assert_refused(run_post("iq_iip3_post.py", tmp_path), "iq_iip3_post", "out_q")


def test_iq_iip3_post_refuses_missing_run(tmp_path, run_post):
    write_iq_iip3(tmp_path, (50.0, 50.0))
    (tmp_path / "iq_iip3_high.dat").unlink()
    assert_refused(run_post("iq_iip3_post.py", tmp_path), "iq_iip3_post", "not found")


def test_read_wave_refuses_missing_column(tmp_path):
    with pytest.raises(WaveFileError):
        read_wave(write_iq(tmp_path, drop=("out_q",)), ("out_i", "out_q"))
