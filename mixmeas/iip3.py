# ------------------------------------------------------------------------------
# iip3.py: two-tone input intercept from a low and a high level
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass

from .errors import MeasurementError
from .spectrum import band_peak, decibels, tone

SOURCE_RESISTANCE   = 100.0                             # ohm, differential
TONE_FREQUENCIES    = (403e6, 404e6)                    # Hz
FUNDAMENTALS        = (2e6, 3e6)                        # Hz
IM3_FREQUENCIES     = {"lower": 1e6, "upper": 4e6}      # Hz
FLOOR_BAND          = (16e6, 20e6)                      # Hz, inclusive
SLOPE_NOMINAL       = 3.0
SLOPE_TOLERANCE     = 0.3
FLOOR_MARGIN_MIN_DB = 20.0
TONE_BALANCE_DB     = 0.1
LEVEL_STEP_MIN_DB   = 3.0
IIP3_COLUMNS        = ("out", "emf")


@dataclass(frozen=True)
class Level:
    """Tone levels of one two-tone run."""

    pin_dbm: float
    fundamental_db: float
    im3_db: dict
    floor_db: float


def available_power_dbm(amplitude, resistance=SOURCE_RESISTANCE):
    """Available power of a source with peak EMF amplitude, in dBm."""
    power = abs(amplitude) ** 2 / (8 * resistance)
    if not power > 0:
        raise MeasurementError("a source of zero EMF has no available power")
    return 10 * math.log10(power / 1e-3)


def measure_level(wave, floor_band=FLOOR_BAND):
    """Input power per tone and output tone levels of one run."""
    first, second = (tone(wave["emf"], wave.step, frequency) for frequency in TONE_FREQUENCIES)
    pin_dbm = available_power_dbm(first)
    imbalance = pin_dbm - available_power_dbm(second)
    if abs(imbalance) > TONE_BALANCE_DB:
        raise MeasurementError(
            f"{wave.path}: input tones differ by {imbalance:.3f} dB, more than {TONE_BALANCE_DB} dB"
        )

    fundamentals = [decibels(tone(wave["out"], wave.step, frequency)) for frequency in FUNDAMENTALS]
    im3_db = {side: decibels(tone(wave["out"], wave.step, frequency)) for side, frequency in IM3_FREQUENCIES.items()}

    # A floor of exactly zero is a perfect synthetic signal and gives an infinite margin
    _, floor = band_peak(wave["out"], wave.step, *floor_band)
    floor_db = 20 * math.log10(floor) if floor > 0 else -math.inf

    return Level(
        pin_dbm=pin_dbm,
        fundamental_db=sum(fundamentals) / len(fundamentals),
        im3_db=im3_db,
        floor_db=floor_db,
    )


def intercepts(level):
    """Input intercept of each IM3 side at one level, in dBm."""
    return {side: level.pin_dbm + (level.fundamental_db - im3) / 2 for side, im3 in level.im3_db.items()}


def iip3_figures(low, high):
    """Worse-side intercept at the low level, after slope and floor checks."""
    level_step = high.pin_dbm - low.pin_dbm
    if level_step < LEVEL_STEP_MIN_DB:
        raise MeasurementError(
            f"high level is {level_step:.2f} dB above the low level, less than {LEVEL_STEP_MIN_DB} dB"
        )

    slopes = {side: (high.im3_db[side] - low.im3_db[side]) / level_step for side in low.im3_db}
    for side, slope in slopes.items():
        if abs(slope - SLOPE_NOMINAL) > SLOPE_TOLERANCE:
            raise MeasurementError(
                f"{side} IM3 slope is {slope:.2f} dB/dB, outside {SLOPE_NOMINAL} +/- {SLOPE_TOLERANCE}"
            )

    floor_margin = min(low.im3_db.values()) - low.floor_db
    if floor_margin < FLOOR_MARGIN_MIN_DB:
        raise MeasurementError(
            f"output floor is {floor_margin:.1f} dB below the smaller IM3 tone, less than {FLOOR_MARGIN_MIN_DB} dB"
        )

    sides = intercepts(low)
    return {
        "iip3_dbm":        min(sides.values()),
        "iip3_lower_dbm":  sides["lower"],
        "iip3_upper_dbm":  sides["upper"],
        "im3_slope_lower": slopes["lower"],
        "im3_slope_upper": slopes["upper"],
        "pin_low_dbm":     low.pin_dbm,
        "floor_margin_db": floor_margin,
    }
