# ------------------------------------------------------------------------------
# test_iip2.py: IIP2 bound and IM3 intercepts of the 1.5 MHz pair
# ------------------------------------------------------------------------------
import math

import pytest

from conftest import cosines, figure_lines, figures_of, grid, two_tone, write_columns
from mixmeas.errors import MeasurementError
from mixmeas.iip2 import IIP2_COLUMNS, WINDOW, Products, iip2_figures, measure_products, second_order_intercept
from mixmeas.wavefile import read_wave

LINEAR    = 2.0                                 # a1
SQUARE    = 2.0 / 282.84                        # a2, 1/V, IIP2 of +50 dBm
CUBIC     = 50.0                                # a3, 1/V^2
LOW       = 0.01                                # V, per tone
RF        = (403e6, 404.5e6)                    # Hz
IF        = (2e6, 3.5e6)                        # Hz
IM2       = 1.5e6                               # Hz
IM3       = {"lower": 0.5e6, "upper": 5e6}      # Hz
FLOOR     = 25e6                                # Hz, inside the floor band
STEPS     = 40000                               # 2 us of 50 ps
RUNS      = ("iip2_low.dat", "iip2_high.dat")


def power_dbm(amplitude):
    """Available power per tone of a 100 ohm source, written out in full."""
    return 10 * math.log10(amplitude ** 2 / (8 * 100.0) / 1e-3)


def fundamental(amplitude):
    # Each IF tone loses 9/4 a3 A^3 to the cubic term with two equal tones
    return LINEAR * amplitude - 2.25 * CUBIC * amplitude ** 3


def iip2_closed_form(square=SQUARE, amplitude=2 * LOW):
    """Input plus the IF tone over a2 A^2, at the reference level."""
    return power_dbm(amplitude) + 20 * math.log10(fundamental(amplitude) / (square * amplitude ** 2))


def iip3_closed_form(amplitude=2 * LOW):
    """Input plus half the IF tone over 3/4 a3 A^3, at the reference level."""
    return power_dbm(amplitude) + 10 * math.log10(fundamental(amplitude) / (0.75 * CUBIC * amplitude ** 3))


def response(square=SQUARE, cubic=CUBIC):
    return lambda x: LINEAR * x + square * x ** 2 - cubic * x ** 3


def columns(amplitude, shape=None, extra=lambda time, amplitude: 0.0, time=None):
    time = grid(steps=STEPS) if time is None else time
    signals = two_tone(time, amplitude, shape or response(), rf=RF, intermediate=IF)
    signals["out"] = signals["out"] + extra(time, amplitude)
    return time, signals


def products(tmp_path, amplitude, name="run.dat", **options):
    time, signals = columns(amplitude, **options)
    return measure_products(read_wave(write_columns(tmp_path / name, time, signals), IIP2_COLUMNS, period=WINDOW))


def pair(tmp_path, low=LOW, high=2 * LOW, **options):
    return (products(tmp_path, low, "low.dat", **options), products(tmp_path, high, "high.dat", **options))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_intercept_of_given_levels():
    given = Products(pin_dbm=-30.0, fundamental_db=-24.0, im2_db=-104.0, im3_db={"lower": -70.0, "upper": -66.0},
                     floor_db=-200.0)
    assert second_order_intercept(given) == pytest.approx(50.0)


@pytest.mark.parametrize("square", [SQUARE, 2 * SQUARE])
def test_polynomial_intercepts_match_closed_form(tmp_path, square):
    low, high = pair(tmp_path, shape=response(square))
    figures = iip2_figures(low, high)

    assert low.pin_dbm == pytest.approx(power_dbm(LOW), abs=1e-3)
    assert low.im2_db == pytest.approx(20 * math.log10(square * LOW ** 2), abs=1e-3)
    assert figures["iip2_dbm"] == pytest.approx(iip2_closed_form(square), abs=0.01)
    assert figures["iip3_lower_dbm"] == pytest.approx(iip3_closed_form(), abs=0.01)
    assert figures["iip3_upper_dbm"] == pytest.approx(iip3_closed_form(), abs=0.01)
    # the small-signal intercepts, a1/a2 and sqrt(4 a1 / 3 a3), lie within 0.25 dB
    assert figures["iip2_dbm"] == pytest.approx(power_dbm(LINEAR / square), abs=0.25)
    assert figures["iip3_lower_dbm"] == pytest.approx(power_dbm(math.sqrt(4 * LINEAR / (3 * CUBIC))), abs=0.25)
    assert figures["im2_slope"] == pytest.approx(2.0, abs=0.01)
    # the cubic term takes 0.15 dB more off the IF tones at the reference level
    assert figures["if_slope"] == pytest.approx(0.975, abs=0.005)
    assert figures["im3_slope_lower"] == pytest.approx(3.0, abs=0.01)
    assert figures["im3_slope_upper"] == pytest.approx(3.0, abs=0.01)
    assert figures["floor_margin_db"] > 60


def test_im2_stays_off_the_lower_im3_bin(tmp_path):
    # A hundred times more IM2 moves IIP2 by 40 dB and leaves the lower IM3 where it was
    weak = products(tmp_path, LOW, shape=response(SQUARE))
    strong = products(tmp_path, LOW, shape=response(100 * SQUARE))
    assert second_order_intercept(weak) - second_order_intercept(strong) == pytest.approx(40.0, abs=0.01)
    assert second_order_intercept(weak) == pytest.approx(iip2_closed_form(amplitude=LOW), abs=0.01)
    assert strong.im3_db["lower"] == pytest.approx(weak.im3_db["lower"], abs=0.01)
    assert strong.im3_db["lower"] == pytest.approx(20 * math.log10(0.75 * CUBIC * LOW ** 3), abs=1e-3)


@pytest.mark.parametrize("side", ["lower", "upper"])
def test_each_im3_side_on_its_own(tmp_path, side):
    # The added term has the phase and size of the cubic product, so it doubles one side
    def extra(time, amplitude):
        return cosines(time, [(-0.75 * CUBIC * amplitude ** 3, IM3[side])])

    figures = iip2_figures(*pair(tmp_path, extra=extra))
    other = "upper" if side == "lower" else "lower"
    assert figures[f"iip3_{side}_dbm"] == pytest.approx(iip3_closed_form() - 10 * math.log10(2), abs=0.01)
    assert figures[f"iip3_{other}_dbm"] == pytest.approx(iip3_closed_form(), abs=0.01)
    assert figures["iip2_dbm"] == pytest.approx(iip2_closed_form(), abs=0.01)


# ------------------------------------------------------------------------------
# Slopes
# ------------------------------------------------------------------------------
def fixed_spur(frequency, size):
    return lambda time, amplitude: cosines(time, [(size, frequency)])


def test_im2_bin_at_the_floor_counted_as_im2(tmp_path):
    # No square term: a fixed spur on the IM2 bin is all the bin holds, and it
    # sets the bound, whatever its slope
    spur = 1e-7
    low, high = pair(tmp_path, shape=response(0.0), extra=fixed_spur(IM2, spur))
    figures = iip2_figures(low, high)
    assert figures["im2_slope"] == pytest.approx(0.0, abs=0.01)
    assert figures["iip2_dbm"] == pytest.approx(
        power_dbm(2 * LOW) + 20 * math.log10(fundamental(2 * LOW) / spur), abs=0.01)


def test_compressed_if_tones_refused(tmp_path):
    # a3 ten times larger compresses the IF tones at the reference level by about 1.2 dB
    levels = pair(tmp_path, shape=response(SQUARE, 10 * CUBIC))
    with pytest.raises(MeasurementError, match=r"IF slope is 0\.72"):
        iip2_figures(*levels)


def test_expanding_if_tones_refused(tmp_path):
    # the same cubic term with the other sign expands them, which would raise the bound
    levels = pair(tmp_path, shape=response(SQUARE, -10 * CUBIC))
    with pytest.raises(MeasurementError, match=r"IF slope is 1\.21"):
        iip2_figures(*levels)


@pytest.mark.parametrize("side", ["lower", "upper"])
def test_fixed_spur_on_one_im3_side_refused(tmp_path, side):
    levels = pair(tmp_path, extra=fixed_spur(IM3[side], 10 * 0.75 * CUBIC * (2 * LOW) ** 3))
    with pytest.raises(MeasurementError, match=f"{side} IM3 slope"):
        iip2_figures(*levels)


def test_third_order_growth_on_the_im2_bin_lowers_the_bound(tmp_path):
    def extra(time, amplitude):
        return cosines(time, [(amplitude ** 3, IM2)])

    low, high = pair(tmp_path, shape=response(SQUARE), extra=extra)
    figures = iip2_figures(low, high)
    assert figures["im2_slope"] > 2.1
    assert figures["iip2_dbm"] < iip2_closed_form() - 1.0


# ------------------------------------------------------------------------------
# Floor
# ------------------------------------------------------------------------------
def below(level_db, margin_db):
    return 10 ** ((level_db - margin_db) / 20)


@pytest.mark.parametrize("smallest", ["lower im3", "upper im3"])
def test_floor_margin_from_the_smallest_product(tmp_path, smallest):
    # The chosen product is cut by 22 dB, so that it lies more than 20 dB under the
    # other, and the floor 15 dB under it, so only the chosen product can refuse the run
    square = 1000 * SQUARE

    def thinned(time, amplitude):
        side = smallest.split()[0]
        return cosines(time, [(0.92 * 0.75 * CUBIC * amplitude ** 3, IM3[side])])

    low, _ = pair(tmp_path, shape=response(square), extra=thinned)
    name, level = low.smallest()
    assert name == smallest
    others = [value for value in low.im3_db.values() if value != level]
    assert min(others) - level > 20

    def floored(time, amplitude):
        return thinned(time, amplitude) + fixed_spur(FLOOR, below(level, 15.0))(time, amplitude)

    levels = pair(tmp_path, shape=response(square), extra=floored)
    with pytest.raises(MeasurementError, match=f"below the {smallest} product at {power_dbm(LOW):.1f} dBm"):
        iip2_figures(*levels)


@pytest.mark.parametrize("floored", [LOW, 2 * LOW])
def test_floor_margin_of_either_level(tmp_path, floored):
    # A floor 15 dB under both IM3 products of one level only, so each level is checked on its own
    def extra(time, amplitude):
        if amplitude != floored:
            return 0.0
        return fixed_spur(FLOOR, below(20 * math.log10(0.75 * CUBIC * amplitude ** 3), 15.0))(time, amplitude)

    levels = pair(tmp_path, extra=extra)
    with pytest.raises(MeasurementError, match=f"below the (lower|upper) im3 product at {power_dbm(floored):.1f} dBm"):
        iip2_figures(*levels)


def test_floor_margin_passes_above_20_db(tmp_path):
    low, _ = pair(tmp_path)
    _, level = low.smallest()
    figures = iip2_figures(*pair(tmp_path, extra=fixed_spur(FLOOR, below(level, 25.0))))
    assert figures["floor_margin_db"] == pytest.approx(25.0, abs=0.05)


def test_sixth_order_product_not_taken_for_the_floor(tmp_path):
    # 6 x 3.5 MHz lies at 21 MHz, under the floor band
    figures = iip2_figures(*pair(tmp_path, extra=fixed_spur(21e6, 1e-3)))
    assert figures["floor_margin_db"] > 60


# ------------------------------------------------------------------------------
# Levels, tones and window
# ------------------------------------------------------------------------------
def test_swapped_levels_refused(tmp_path):
    low, high = pair(tmp_path)
    with pytest.raises(MeasurementError, match="less than 3"):
        iip2_figures(high, low)


def test_tone_pair_of_the_iip3_bench_refused(tmp_path):
    time = grid(steps=STEPS)
    _, signals = columns(LOW, time=time)
    signals["emf"] = cosines(time, [(LOW, 403e6), (LOW, 404e6)])
    wave = read_wave(write_columns(tmp_path / "run.dat", time, signals), IIP2_COLUMNS, period=WINDOW)
    with pytest.raises(MeasurementError):
        measure_products(wave)


@pytest.mark.parametrize("imbalance_db", [0.15, -0.15])
def test_tone_imbalance_refused(tmp_path, imbalance_db):
    time = grid(steps=STEPS)
    _, signals = columns(LOW, time=time)
    signals["emf"] = cosines(time, [(LOW, RF[0]), (LOW * 10 ** (-imbalance_db / 20), RF[1])])
    wave = read_wave(write_columns(tmp_path / "run.dat", time, signals), IIP2_COLUMNS, period=WINDOW)
    with pytest.raises(MeasurementError, match="input tones differ"):
        measure_products(wave)


def test_one_microsecond_window_refused(tmp_path):
    time = grid()
    _, signals = columns(LOW, time=time)
    wave = read_wave(write_columns(tmp_path / "run.dat", time, signals), IIP2_COLUMNS)
    with pytest.raises(MeasurementError, match="2 us"):
        measure_products(wave)


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------
def write_runs(folder, names=RUNS):
    for name, amplitude in zip(names, (LOW, 2 * LOW)):
        time, signals = columns(amplitude)
        write_columns(folder / name, time, signals)


def test_post_prints_figures(tmp_path, run_post):
    write_runs(tmp_path)
    result = run_post("iip2_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["iip2_dbm"] == pytest.approx(iip2_closed_form(), abs=0.01)
    assert figures["iip3_lower_dbm"] == pytest.approx(iip3_closed_form(), abs=0.01)
    assert figures["iip3_upper_dbm"] == pytest.approx(iip3_closed_form(), abs=0.01)
    assert figures["pin_dbm"] == pytest.approx(power_dbm(2 * LOW), abs=1e-3)


def refused(result, *words):
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []
    assert result.stderr.startswith("iip2_post: ")
    for word in words:
        assert word in result.stderr


def test_post_refuses_a_missing_run(tmp_path, run_post):
    write_runs(tmp_path, RUNS[:1])
    refused(run_post("iip2_post.py", tmp_path), "iip2_high.dat", "not found")


def test_post_refuses_a_garbled_value(tmp_path, run_post):
    write_runs(tmp_path)
    path = tmp_path / RUNS[0]
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    refused(run_post("iip2_post.py", tmp_path), "iip2_low.dat", "non-numeric")


def test_post_refuses_a_missing_column(tmp_path, run_post):
    for name, amplitude in zip(RUNS, (LOW, 2 * LOW)):
        time, signals = columns(amplitude)
        write_columns(tmp_path / name, time, {"out": signals["out"]})
    refused(run_post("iip2_post.py", tmp_path), "missing column emf")


def test_post_refuses_without_a_run_folder(run_post):
    refused(run_post("iip2_post.py", None), "SIGNOFF_DIR")
