# ------------------------------------------------------------------------------
# test_iip3.py: two-tone intercept, slope and floor checks
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from conftest import cosines, grid, two_tone
from mixmeas import Level, MeasurementError, available_power_dbm, iip3_figures, intercepts, measure_level

LINEAR    = 2.0                                 # a1
CUBIC     = 50.0                                # a3, 1/V^2
INTERCEPT = math.sqrt(4 * LINEAR / (3 * CUBIC)) # V, per tone
LOW       = 0.01                                # V, per tone
SIDES     = {"lower": 1e6, "upper": 4e6}        # Hz


def cubic(x):
    return LINEAR * x - CUBIC * x ** 3


def linear(x):
    return LINEAR * x


def power_dbm(amplitude):
    """Available power per tone of a 100 ohm source, written out in full."""
    return 10 * math.log10(amplitude ** 2 / (8 * 100.0) / 1e-3)


def im3_amplitude(amplitude):
    return 0.75 * CUBIC * amplitude ** 3


def level(waves, amplitude, response=cubic, extra=lambda time, amplitude: 0.0, name="run.dat"):
    """One run read back from file, with extra output terms added to the response."""
    time = grid()
    columns = two_tone(time, amplitude, response)
    columns["out"] = columns["out"] + extra(time, amplitude)
    return measure_level(waves(columns, name=name))


def pair(waves, low=LOW, high=2 * LOW, **options):
    return level(waves, low, name="low.dat", **options), level(waves, high, name="high.dat", **options)


# ------------------------------------------------------------------------------
# Closed form
# ------------------------------------------------------------------------------
def test_available_power():
    assert available_power_dbm(1.0) == pytest.approx(0.9691, abs=1e-4)
    assert available_power_dbm(0.02) == pytest.approx(-33.0103, abs=1e-4)
    assert available_power_dbm(-0.6 + 0.8j) == pytest.approx(0.9691, abs=1e-4)
    with pytest.raises(MeasurementError, match="zero EMF"):
        available_power_dbm(0.0)


def test_intercepts_of_given_levels():
    given = Level(pin_dbm=-40.0, fundamental_db=-20.0, im3_db={"lower": -80.0, "upper": -70.0}, floor_db=-200.0)
    assert intercepts(given) == pytest.approx({"lower": -10.0, "upper": -15.0})


@pytest.mark.parametrize("low", [0.005, 0.01, 0.02])
def test_cubic_intercept_matches_closed_form(waves, low):
    low_level, high_level = pair(waves, low, 2 * low)
    figures = iip3_figures(low_level, high_level)

    expected = power_dbm(INTERCEPT)
    assert low_level.pin_dbm == pytest.approx(power_dbm(low), abs=1e-3)
    assert low_level.im3_db["lower"] == pytest.approx(20 * math.log10(im3_amplitude(low)), abs=1e-3)
    assert figures["iip3_dbm"] == pytest.approx(expected, abs=0.2)
    assert figures["iip3_lower_dbm"] == pytest.approx(expected, abs=0.2)
    assert figures["iip3_upper_dbm"] == pytest.approx(expected, abs=0.2)
    assert figures["im3_slope_lower"] == pytest.approx(3.0, abs=0.01)
    assert figures["im3_slope_upper"] == pytest.approx(3.0, abs=0.01)
    assert figures["pin_low_dbm"] == pytest.approx(power_dbm(low), abs=1e-3)
    assert figures["floor_margin_db"] > 100


@pytest.mark.parametrize("side", ["lower", "upper"])
def test_worse_side_is_reported(waves, side):
    # The extra term has the phase and size of the cubic product, so it doubles one side
    def extra(time, amplitude):
        return cosines(time, [(-im3_amplitude(amplitude), SIDES[side])])

    figures = iip3_figures(*pair(waves, extra=extra))
    other = "upper" if side == "lower" else "lower"
    expected = power_dbm(INTERCEPT)
    assert figures[f"iip3_{side}_dbm"] == pytest.approx(expected - 10 * math.log10(2), abs=0.2)
    assert figures[f"iip3_{other}_dbm"] == pytest.approx(expected, abs=0.2)
    assert figures["iip3_dbm"] == figures[f"iip3_{side}_dbm"]
    assert figures[f"im3_slope_{side}"] == pytest.approx(3.0, abs=0.01)


# ------------------------------------------------------------------------------
# Slope check
# ------------------------------------------------------------------------------
def spurs_growing(slope):
    """Spurs on both IM3 bins growing with the given slope, cubic-sized at the low level."""
    def extra(time, amplitude):
        size = im3_amplitude(LOW) * (amplitude / LOW) ** slope
        return cosines(time, [(size, frequency) for frequency in SIDES.values()])
    return extra


@pytest.mark.parametrize("slope", [2.75, 3.25])
def test_slope_inside_tolerance_passes(waves, slope):
    figures = iip3_figures(*pair(waves, response=linear, extra=spurs_growing(slope)))
    assert figures["im3_slope_lower"] == pytest.approx(slope, abs=0.01)
    assert figures["im3_slope_upper"] == pytest.approx(slope, abs=0.01)


@pytest.mark.parametrize("slope", [0.0, 1.0, 2.6, 3.4])
def test_slope_outside_tolerance_refused(waves, slope):
    levels = pair(waves, response=linear, extra=spurs_growing(slope))
    with pytest.raises(MeasurementError, match="slope"):
        iip3_figures(*levels)


@pytest.mark.parametrize("side", ["lower", "upper"])
def test_fixed_spur_on_one_side_refused(waves, side):
    def extra(time, amplitude):
        return cosines(time, [(10 * im3_amplitude(2 * LOW), SIDES[side])])

    levels = pair(waves, extra=extra)
    with pytest.raises(MeasurementError, match=f"{side} IM3 slope"):
        iip3_figures(*levels)


# ------------------------------------------------------------------------------
# Floor check
# ------------------------------------------------------------------------------
def floor_tone(frequency, below_im3_db):
    def extra(time, amplitude):
        return cosines(time, [(im3_amplitude(LOW) * 10 ** (-below_im3_db / 20), frequency)])
    return extra


@pytest.mark.parametrize("frequency", [16e6, 18e6, 20e6])
def test_floor_near_im3_refused(waves, frequency):
    levels = pair(waves, extra=floor_tone(frequency, 15.0))
    with pytest.raises(MeasurementError, match="floor"):
        iip3_figures(*levels)


def test_floor_below_margin_passes(waves):
    figures = iip3_figures(*pair(waves, extra=floor_tone(18e6, 25.0)))
    assert figures["floor_margin_db"] == pytest.approx(25.0, abs=0.05)


@pytest.mark.parametrize("side", ["lower", "upper"])
def test_floor_margin_from_smaller_im3(waves, side):
    # One side is 6 dB up, so the floor is 17 dB below the smaller side and 23 dB below the larger
    def extra(time, amplitude):
        doubled = cosines(time, [(-im3_amplitude(amplitude), SIDES[side])])
        return doubled + floor_tone(18e6, 17.0)(time, amplitude)

    levels = pair(waves, extra=extra)
    with pytest.raises(MeasurementError, match="floor"):
        iip3_figures(*levels)


@pytest.mark.parametrize("frequency", [15e6, 21e6])
def test_floor_band_edges(waves, frequency):
    figures = iip3_figures(*pair(waves, extra=floor_tone(frequency, 0.0)))
    assert figures["floor_margin_db"] > 100


def test_seven_megahertz_product_not_refused(waves):
    # 2 * 2 MHz + 3 MHz comes out of the cubic at the size of IM3
    low_level, high_level = pair(waves)
    time = grid()
    output = two_tone(time, LOW, cubic)["out"][:-1]
    spectrum = np.abs(np.fft.rfft(output)) * 2 / len(output)
    assert 20 * math.log10(spectrum[7]) == pytest.approx(low_level.im3_db["lower"], abs=0.1)

    figures = iip3_figures(low_level, high_level)
    assert figures["iip3_dbm"] == pytest.approx(power_dbm(INTERCEPT), abs=0.2)
    assert figures["floor_margin_db"] > 100


# ------------------------------------------------------------------------------
# Level step and tone balance
# ------------------------------------------------------------------------------
def test_level_step_below_3_db_refused(waves):
    levels = pair(waves, LOW, LOW * 10 ** (2.5 / 20))
    with pytest.raises(MeasurementError, match="less than 3"):
        iip3_figures(*levels)


def test_level_step_above_3_db_passes(waves):
    figures = iip3_figures(*pair(waves, LOW, LOW * 10 ** (3.5 / 20)))
    assert figures["iip3_dbm"] == pytest.approx(power_dbm(INTERCEPT), abs=0.2)


def test_swapped_levels_refused(waves):
    high_level, low_level = pair(waves)
    with pytest.raises(MeasurementError, match="less than 3"):
        iip3_figures(low_level, high_level)


def unbalanced(waves, imbalance_db):
    time = grid()
    columns = two_tone(time, LOW, cubic)
    columns["emf"] = cosines(time, [(LOW, 403e6), (LOW * 10 ** (-imbalance_db / 20), 404e6)])
    return measure_level(waves(columns))


@pytest.mark.parametrize("imbalance_db", [0.15, -0.15])
def test_tone_imbalance_refused(waves, imbalance_db):
    with pytest.raises(MeasurementError, match="input tones differ"):
        unbalanced(waves, imbalance_db)


@pytest.mark.parametrize("imbalance_db", [0.05, -0.05])
def test_small_tone_imbalance_passes(waves, imbalance_db):
    assert unbalanced(waves, imbalance_db).pin_dbm == pytest.approx(power_dbm(LOW), abs=1e-3)
