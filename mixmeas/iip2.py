# ------------------------------------------------------------------------------
# iip2.py: lower bound of IIP2 and both IM3 intercepts
# ------------------------------------------------------------------------------
from dataclasses import dataclass

from .errors import MeasurementError
from .iip3 import available_power_dbm
from .spectrum import band_peak, decibels, tone

TONE_FREQUENCIES    = (403e6, 404.5e6)                  # Hz
FUNDAMENTALS        = (2e6, 3.5e6)                      # Hz
IM2_FREQUENCY       = 1.5e6                             # Hz
IM3_FREQUENCIES     = {"lower": 0.5e6, "upper": 5e6}    # Hz
WINDOW              = 2e-6                              # s, 0.5 MHz bins
FLOOR_BAND          = (22e6, 30e6)                      # Hz, inclusive
IF_SLOPE            = 1.0
IF_SLOPE_TOLERANCE  = 0.1
IM3_SLOPE           = 3.0
SLOPE_TOLERANCE     = 0.3
FLOOR_MARGIN_MIN_DB = 20.0
TONE_BALANCE_DB     = 0.1
LEVEL_STEP_MIN_DB   = 3.0
IIP2_COLUMNS        = ("out", "emf")


@dataclass(frozen=True)
class Products:
    """Tone levels of one run of the 403 and 404.5 MHz pair."""

    pin_dbm:        float
    fundamental_db: float
    im2_db:         float
    im3_db:         dict
    floor_db:       float

    def smallest(self):
        """The IM3 product nearest the floor, as (name, dBV)."""
        levels = {f"{side} im3": level for side, level in self.im3_db.items()}
        name = min(levels, key=levels.get)
        return name, levels[name]


def measure_products(wave, floor_band=FLOOR_BAND):
    """Input power per tone, IF tones, IM2, both IM3 products and the floor of one run."""
    if abs(wave.period - WINDOW) > 1e-3 * WINDOW:
        raise MeasurementError(f"{wave.path}: a {wave.period * 1e6:.4g} us window, the bench needs "
                               f"{WINDOW * 1e6:g} us so that every product has a bin of its own")
    first, second = (tone(wave["emf"], wave.step, frequency) for frequency in TONE_FREQUENCIES)
    pin_dbm = available_power_dbm(first)
    imbalance = pin_dbm - available_power_dbm(second)
    if abs(imbalance) > TONE_BALANCE_DB:
        raise MeasurementError(
            f"{wave.path}: input tones differ by {imbalance:.3f} dB, more than {TONE_BALANCE_DB} dB")

    fundamentals = [decibels(tone(wave["out"], wave.step, frequency)) for frequency in FUNDAMENTALS]
    im2_db = decibels(tone(wave["out"], wave.step, IM2_FREQUENCY))
    im3_db = {side: decibels(tone(wave["out"], wave.step, frequency)) for side, frequency in IM3_FREQUENCIES.items()}

    # Nothing of order 6 or less falls in the floor band, so what is there is the simulation's own
    _, floor = band_peak(wave["out"], wave.step, *floor_band)
    floor_db = decibels(floor) if floor > 0 else float("-inf")

    return Products(pin_dbm=pin_dbm, fundamental_db=sum(fundamentals) / len(fundamentals),
                    im2_db=im2_db, im3_db=im3_db, floor_db=floor_db)


def second_order_intercept(products):
    """IIP2 at one level: input power plus the IF tone over the IM2 bin, in dBm.

    Whatever else shares the bin (higher even orders, the simulator's floor)
    is counted as IM2, so the figure is a lower bound.
    """
    return products.pin_dbm + products.fundamental_db - products.im2_db


def third_order_intercepts(products):
    """Input intercept of each IM3 product at one level, in dBm."""
    return {side: products.pin_dbm + (products.fundamental_db - level) / 2
            for side, level in products.im3_db.items()}


def check_slope(name, slope, nominal, tolerance=SLOPE_TOLERANCE):
    if abs(slope - nominal) > tolerance:
        raise MeasurementError(f"{name} slope is {slope:.2f} dB/dB, outside {nominal} +/- {tolerance}")


def iip2_figures(lower, reference):
    """Lower bound of IIP2 and both IM3 intercepts at the reference level.

    The lower level lies at least LEVEL_STEP_MIN_DB under the reference. The IF
    tones must grow 1 dB/dB, so that compression cannot raise the bound. The
    IM2 bin has no slope check, because everything in it is counted as IM2.
    """
    level_step = reference.pin_dbm - lower.pin_dbm
    if level_step < LEVEL_STEP_MIN_DB:
        raise MeasurementError(
            f"reference level is {level_step:.2f} dB above the lower level, less than {LEVEL_STEP_MIN_DB} dB")

    if_slope = (reference.fundamental_db - lower.fundamental_db) / level_step
    check_slope("IF", if_slope, IF_SLOPE, IF_SLOPE_TOLERANCE)

    # A product set by the floor does not grow, so the slopes refuse it first
    im2_slope = (reference.im2_db - lower.im2_db) / level_step
    im3_slopes = {side: (reference.im3_db[side] - lower.im3_db[side]) / level_step for side in lower.im3_db}
    for side, slope in im3_slopes.items():
        check_slope(f"{side} IM3", slope, IM3_SLOPE)

    margins = []
    for products in (lower, reference):
        name, smallest = products.smallest()
        margins.append((smallest - products.floor_db, name, products.pin_dbm))
    floor_margin, name, level = min(margins)
    if floor_margin < FLOOR_MARGIN_MIN_DB:
        raise MeasurementError(f"output floor is {floor_margin:.1f} dB below the {name} product at {level:.1f} dBm, "
                               f"less than {FLOOR_MARGIN_MIN_DB} dB")

    intercepts = third_order_intercepts(reference)
    return {
        "iip2_dbm":        second_order_intercept(reference),
        "if_slope":        if_slope,
        "iip3_lower_dbm":  intercepts["lower"],
        "iip3_upper_dbm":  intercepts["upper"],
        "im2_slope":       im2_slope,
        "im3_slope_lower": im3_slopes["lower"],
        "im3_slope_upper": im3_slopes["upper"],
        "im2_dbv":         reference.im2_db,
        "pin_dbm":         reference.pin_dbm,
        "floor_margin_db": floor_margin,
    }
