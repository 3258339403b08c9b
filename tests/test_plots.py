# ------------------------------------------------------------------------------
# test_plots.py: source levels, compression point and the values reader
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from mixmeas import available_power_dbm
from plots.common import drawn_files
from plots.compression import compression_point, source_amplitude
from plots.corners import ValuesError, read_values

# Gain of a memoryless cubic, 20 log10(1 - k 10^(P/10)) under the small-signal
# gain, puts its 1 dB point at P = 10 log10((1 - 10^(-1/20)) / k)
P1DB    = -15.0                                             # dBm
CUBIC_K = (1 - 10 ** (-1 / 20)) / 10 ** (P1DB / 10)
GAIN    = 7.0                                               # dB
LEVELS  = (-50, -40, -30, -25, -21, -18, -16, -14, -12, -10, -8, -6.5)

VALUES = """\
row,where,value,unit,netlist
function_tt,tt,7.00939,dB,schematic
conversion_gain,tt,7.00939,dB,schematic
conversion_gain,slow_cold,8.07321,dB,schematic
conversion_gain,fast_hot,5.83724,dB,schematic
offset,"tt, 3sigma of 40 samples",-8.75373234025957,mV,schematic
"""


def cubic_gain(levels):
    return GAIN + 20 * np.log10(1 - CUBIC_K * 10 ** (np.asarray(levels, dtype=float) / 10))


# ------------------------------------------------------------------------------
# Source amplitude
# ------------------------------------------------------------------------------
def test_amplitude_of_the_bench_defaults():
    # rf_source and rf_two_tone default to -40 and -30 dBm
    assert source_amplitude(-40) == pytest.approx(4.4721e-3, rel=1e-4)
    assert source_amplitude(-30) == pytest.approx(14.142e-3, rel=1e-4)
    assert source_amplitude(-24) == pytest.approx(28.217e-3, rel=1e-4)


@pytest.mark.parametrize("power", [-50.0, -23.5, -5.0])
def test_amplitude_round_trip(power):
    # available_power_dbm takes the differential peak EMF, twice one side's
    assert available_power_dbm(2 * source_amplitude(power)) == pytest.approx(power, abs=1e-9)


def test_amplitude_of_another_source():
    # 1 mW from 50 ohm: 2a = 0.632 V peak, 0.447 V rms, and 0.447^2 / (4 * 50) = 1 mW
    assert source_amplitude(0.0, resistance=50.0) == pytest.approx(0.31623, rel=1e-4)


# ------------------------------------------------------------------------------
# Compression point
# ------------------------------------------------------------------------------
def test_cubic_compression_point():
    level, reference = compression_point(LEVELS, cubic_gain(LEVELS))
    assert level == pytest.approx(P1DB, abs=0.005)
    assert reference == pytest.approx(GAIN, abs=1e-3)


def test_dense_cubic_compression_point():
    levels = np.arange(-50, -6, 0.1)
    level, _ = compression_point(levels, cubic_gain(levels))
    assert level == pytest.approx(P1DB, abs=0.005)


def test_levels_in_any_order():
    levels = LEVELS[::-1]
    level, _ = compression_point(levels, cubic_gain(levels))
    assert level == pytest.approx(P1DB, abs=0.005)


def test_other_drop():
    # 3 dB under the small-signal gain: k 10^(P/10) = 1 - 10^(-3/20)
    expected = 10 * math.log10((1 - 10 ** (-3 / 20)) / CUBIC_K)
    levels = np.arange(-50, -6, 0.1)
    level, _ = compression_point(levels, cubic_gain(levels), drop=3.0)
    assert level == pytest.approx(expected, abs=0.005)


def test_gain_that_never_compresses():
    with pytest.raises(ValueError, match="short of 1 dB"):
        compression_point(LEVELS, np.full(len(LEVELS), GAIN))


def test_reference_not_small_signal():
    levels = (-20, -15, -10)
    with pytest.raises(ValueError, match="no small-signal gain"):
        compression_point(levels, cubic_gain(levels))


def test_too_few_levels():
    with pytest.raises(ValueError):
        compression_point([-40], [GAIN])


# ------------------------------------------------------------------------------
# Values file
# ------------------------------------------------------------------------------
def test_values_of_one_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = read_values(path, "conversion_gain")
    assert [(value.where, value.value) for value in values] == [
        ("tt", 7.00939), ("slow_cold", 8.07321), ("fast_hot", 5.83724)]
    assert {value.unit for value in values} == {"dB"}
    assert {value.netlist for value in values} == {"schematic"}


def test_missing_values_file(tmp_path):
    with pytest.raises(ValuesError, match="not found"):
        read_values(tmp_path / "values.csv", "conversion_gain")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("row,where,value,unit\nconversion_gain,tt,7.0,dB\n", "header"),
    (VALUES + "conversion_gain,ss_hot_low,seven,dB,schematic\n", "not a number"),
    (VALUES + "conversion_gain,ss_hot_low,nan,dB,schematic\n", "not a number"),
    (VALUES + "conversion_gain,ss_hot_low,5.4,dB\n", "5 fields"),
    (VALUES + "conversion_gain,ss_hot_low,5.4,mV,schematic\n", "unit"),
    (VALUES + "conversion_gain,,5.4,dB,schematic\n", "empty field"),
    (VALUES.replace("conversion_gain", "gain"), "no conversion_gain"),
    ("\x00\x01garbled", "header"),
])
def test_garbled_values_file(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ValuesError, match=message):
        read_values(path, "conversion_gain")


# ------------------------------------------------------------------------------
# Tree copies
# ------------------------------------------------------------------------------
def test_copies_take_every_layout_and_merged_netlist():
    files = {str(path) for path in drawn_files("signoff/mixer.toml")}
    assert "build/gds/mixer_core.gds" in files
    assert "build/netlists/merged/if_follower.spice" in files
    assert not any("$" in path for path in files)
