# ------------------------------------------------------------------------------
# compression.py: gain compression and IM3 against input level
# ------------------------------------------------------------------------------
import math
import sys
from dataclasses import dataclass, field

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from mixmeas import (IIP3_COLUMNS, MIX_COLUMNS, MeasurementError, available_power_dbm,  # noqa: E402
                     decibels, intercepts, measure_level, read_wave, tone)
from mixmeas.iip2 import IIP2_COLUMNS, WINDOW, measure_products, second_order_intercept  # noqa: E402
from mixmeas.iip2 import third_order_intercepts  # noqa: E402
from mixmeas.mix import IF_FREQUENCY, RF_FREQUENCY  # noqa: E402
from plots.common import copy_tree, netlist_label, replace_once, save_png  # noqa: E402
from sweeps.runs import ROOT, Job, circuit_commit, rst_table, run_pool, wrap  # noqa: E402

CONFIG     = "signoff/mixer.toml"
CORNER     = "tt"
RESISTANCE = 100.0                                  # ohm, differential source
MIX_LEVELS = (-50, -40, -30, -25, -21, -18, -16, -14, -12, -10, -8, -6.5, -5)     # dBm
TONE_LOWS  = (-48, -40, -32, -24)                   # dBm a tone, low level of each iip3 run
TONE_STEP  = 4.0                                    # dB from a run's low level to its high one
# The sweep's lowest tones put IM3 some 90 dB under the IF tones, where the
# iip3 bench's reltol of 1e-4 (doc/steps_transients.rst, kept at -30 dBm) left
# the lower IM3 slope at 2.69 dB/dB at -48 dBm, so the sweep runs at 1e-5
TONE_TOLERANCE = "1e-5"
COMPRESSION       = 1.0                             # dB
LEVEL_TOLERANCE   = 0.05                            # dB, input read back against the level set
INTERCEPT_AGREE   = 0.01                            # dB, sweep intercept against the printed one
SMALL_SIGNAL_MAX  = -30.0                           # dBm, highest gain reference accepted
WORKERS           = 2                               # signoff sim runs at a time
BUILD   = ROOT / "build" / "plots" / "compression"
RECORD  = ROOT / "doc" / "compression.rst"
PLOT    = ROOT / "doc" / "compression.png"
COMMAND = "make plot-compression"

STIMULUS  = "benches/stimulus.spice"
TONE_DECK = "benches/iip3_body.spice"                # the iip3 bench's two-tone run
ONE_TONE  = r"^\.subckt rf_source\b.*\bamplitude=(\S+)"
TWO_TONE  = r"^\.subckt rf_two_tone\b.*\bamplitude=(\S+)"
HIGH_TONE = r"^alterparam rf_two_tone amplitude = (\S+)$"
PAIR_RUNS = ("iip2_low.dat", "iip2_high.dat")
PAIR_LOWS = (-48, -34)                              # dBm a tone, lower level of each iip2 run
LOWER_TONE     = r"^\* Lower level[^\n]*\n(?:\*[^\n]*\n)*alterparam rf_two_tone amplitude = (\S+)$"
TOLERANCE      = r"^\.param tolerance = (\S+)$"
REFERENCE_TONE = r"^\* Reference level[^\n]*\nalterparam rf_two_tone amplitude = (\S+)$"


# ------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------
def source_amplitude(power_dbm, resistance=RESISTANCE):
    """Peak EMF of one side, half the differential EMF, for an available power."""
    # A differential EMF of peak 2a delivers (2a)^2 / (8 R) into a matched load
    return math.sqrt(2 * resistance * 1e-3 * 10 ** (power_dbm / 10))


def compression_point(levels, gains, drop=COMPRESSION, reference_max=SMALL_SIGNAL_MAX):
    """Input level where the gain first falls drop dB under the lowest level's gain."""
    levels = np.asarray(levels, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if levels.shape != gains.shape or len(levels) < 2:
        raise ValueError("need at least two levels, each with a gain")
    order = np.argsort(levels)
    levels, gains = levels[order], gains[order]
    if levels[0] > reference_max:
        raise ValueError(f"lowest level {levels[0]:g} dBm is above {reference_max:g} dBm, no small-signal gain")

    reference = gains[0]
    target = reference - drop
    below = np.flatnonzero(gains <= target)
    if not below.size:
        raise ValueError(f"gain falls {reference - gains.min():.2f} dB at most up to {levels[-1]:g} dBm, "
                         f"short of {drop:g} dB")
    upper = below[0]
    lower = upper - 1

    # Voltage gain against input power is a straight line for a third-order
    # characteristic, so the points are joined there rather than in dB
    power = 10 ** (levels[[lower, upper]] / 10)
    gain = 10 ** (gains[[lower, upper]] / 20)
    share = (gain[0] - 10 ** (target / 20)) / (gain[0] - gain[1])
    return float(10 * np.log10(power[0] + share * (power[1] - power[0]))), float(reference)


# ------------------------------------------------------------------------------
# Copies at each level
# ------------------------------------------------------------------------------
def amplitude_text(power_dbm):
    return f"{source_amplitude(power_dbm):.6e}"


def mix_tree(level):
    folder = copy_tree(BUILD / f"mix_{level:g}dBm")
    replace_once(folder / STIMULUS, ONE_TONE, amplitude_text(level))
    return folder


def netlist_sentence(label):
    """What the runs simulated, in the words of the record."""
    if label == "every block extracted":
        return "with every block simulated from the extraction of its layout"
    return f"with the {label} for mixer_core and the other blocks from their SPICE netlists"


def tone_tree(low):
    folder = copy_tree(BUILD / f"iip3_{low:g}dBm")
    replace_once(folder / STIMULUS, TWO_TONE, amplitude_text(low))
    replace_once(folder / TONE_DECK, HIGH_TONE, amplitude_text(low + TONE_STEP))
    replace_once(folder / TONE_DECK, TOLERANCE, TONE_TOLERANCE)
    return folder


def pair_tree(low):
    folder = copy_tree(BUILD / f"iip2_{low:g}dBm")
    replace_once(folder / "benches/iip2.sp", LOWER_TONE, amplitude_text(low))
    replace_once(folder / "benches/iip2.sp", REFERENCE_TONE, amplitude_text(low + TONE_STEP))
    return folder


def job_in(folder, bench):
    return Job(bench, CORNER, CONFIG, folder / "runs" / f"{bench}_{CORNER}", folder)


def data_folder(job):
    return job.out / "spec" / job.bench / job.corner


def check_level(measured, requested):
    if abs(measured - requested) > LEVEL_TOLERANCE:
        raise MeasurementError(f"input reads {measured:.3f} dBm, not the {requested:g} dBm set")


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------
@dataclass
class GainPoint:
    level:     float
    pin_dbm:   float
    gain_db:   float
    out_dbv:   float
    purity_db: float


@dataclass
class ToneRun:
    low:      float
    levels:   list = field(default_factory=list)
    iip3_dbm: float | None = None
    slopes:   dict = field(default_factory=dict)
    refusal:  str | None = None


@dataclass
class PairRun:
    low:      float
    levels:   list = field(default_factory=list)
    iip2_dbm: float | None = None
    slopes:   dict = field(default_factory=dict)
    refusal:  str | None = None


def gain_point(level, job, outcome):
    if outcome.failed:
        raise MeasurementError(outcome.failure)
    wave = read_wave(data_folder(job) / "mix.dat", MIX_COLUMNS)
    pin = available_power_dbm(tone(wave["emf"], wave.step, RF_FREQUENCY))
    check_level(pin, level)
    return GainPoint(level, pin, outcome.least("if_gain_db"),
                     decibels(tone(wave["out"], wave.step, IF_FREQUENCY)), outcome.least("if_purity_db"))


def tone_run(low, job, outcome):
    """Both levels of one iip3 run, which are kept even where its post refused the intercept."""
    run = ToneRun(low)
    for name, requested in (("iip3_low.dat", low), ("iip3_high.dat", low + TONE_STEP)):
        level = measure_level(read_wave(data_folder(job) / name, IIP3_COLUMNS))
        check_level(level.pin_dbm, requested)
        run.levels.append(level)
    if outcome.failed:
        run.refusal = outcome.failure
    else:
        run.iip3_dbm = outcome.least("iip3_dbm")
        run.slopes = {side: outcome.least(f"im3_slope_{side}") for side in ("lower", "upper")}
    return run


def pair_run(low, job, outcome):
    """Both levels of one iip2 run, kept even where its post refused the figures."""
    run = PairRun(low)
    for name, requested in zip(PAIR_RUNS, (low, low + TONE_STEP)):
        products = measure_products(read_wave(data_folder(job) / name, IIP2_COLUMNS, period=WINDOW))
        check_level(products.pin_dbm, requested)
        run.levels.append(products)
    if outcome.failed:
        run.refusal = outcome.failure
    else:
        run.iip2_dbm = outcome.least("iip2_dbm")
        run.slopes = {name: outcome.least(name) for name in ("im2_slope", "im3_slope_lower", "im3_slope_upper")}
    return run


def intercept(runs):
    """IIP3 of the lowest run that its post accepted, with the level and side it came from."""
    accepted = [run for run in runs if run.iip3_dbm is not None]
    if not accepted:
        raise MeasurementError("no iip3 run was accepted by its post")
    run = min(accepted, key=lambda item: item.low)
    level = run.levels[0]
    sides = intercepts(level)
    side = min(sides, key=sides.get)
    if abs(sides[side] - run.iip3_dbm) > INTERCEPT_AGREE:
        raise MeasurementError(f"iip3 at {run.low:g} dBm printed {run.iip3_dbm:.4f} dBm, but its data give "
                               f"{sides[side]:.4f} dBm")
    return run, level, side


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------
def plot(points, runs, pairs, summary, label, commit):
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))

    # output levels
    left.plot([point.pin_dbm for point in points], [point.out_dbv for point in points],
              marker="o", markersize=3, label="IF, one tone")
    levels = [level for run in runs for level in run.levels]
    left.plot([level.pin_dbm for level in levels], [level.fundamental_db for level in levels],
              "s", markersize=3, label="IF, two tones (each)")
    for side, marker in (("lower", "v"), ("upper", "^")):
        left.plot([level.pin_dbm for level in levels], [level.im3_db[side] for level in levels],
                  marker, markersize=3, label=f"IM3, {side} (1 MHz spacing)")
    separated = [level for run in pairs for level in run.levels]
    left.plot([level.pin_dbm for level in separated], [level.im3_db["lower"] for level in separated],
              "1", markersize=6, label="IM3, lower (1.5 MHz spacing)")
    left.plot([level.pin_dbm for level in separated], [level.im2_db for level in separated],
              "d", markersize=3, label="IM2 (1.5 MHz spacing)")

    if "iip3" in summary:
        reference, side, iip3 = summary["reference"], summary["side"], summary["iip3"]
        span = np.array([min(level.pin_dbm for level in levels) - 2, iip3 + 3])
        fundamental = reference.fundamental_db + (span - reference.pin_dbm)
        third = reference.im3_db[side] + 3 * (span - reference.pin_dbm)
        left.plot(span, fundamental, color="grey", linestyle="--", linewidth=0.8)
        left.plot(span, third, color="grey", linestyle="--", linewidth=0.8)
        oip3 = reference.fundamental_db + iip3 - reference.pin_dbm
        left.plot([iip3], [oip3], "kx", markersize=7)
        left.annotate(f"IIP3 {iip3:.1f} dBm", (iip3, oip3), xytext=(-70, 6), textcoords="offset points",
                      fontsize=7)
    if "p1db" in summary:
        p1db, out = summary["p1db"], summary["p1db_out"]
        left.plot([p1db], [out], "k+", markersize=8)
        left.annotate(f"P1dB {p1db:.1f} dBm", (p1db, out), xytext=(6, -14), textcoords="offset points",
                      fontsize=7)
    left.set_xlabel("Input power (dBm, each tone for two)")
    left.set_ylabel("IF output (dBV)")
    left.grid(alpha=0.3)
    left.legend(fontsize=6, loc="lower right")

    # conversion gain
    right.plot([point.pin_dbm for point in points], [point.gain_db for point in points], marker="o", markersize=3)
    if "reference_gain" in summary:
        right.axhline(summary["reference_gain"] - COMPRESSION, color="grey", linestyle="--", linewidth=0.8)
    if "p1db" in summary:
        right.axvline(summary["p1db"], color="black", linestyle=":", linewidth=0.8)
        right.annotate(f"P1dB {summary['p1db']:.1f} dBm", (summary["p1db"], summary["reference_gain"] - COMPRESSION),
                       xytext=(-75, -14), textcoords="offset points", fontsize=7)
    right.set_xlabel("Input power (dBm)")
    right.set_ylabel("Conversion gain (dB)")
    right.grid(alpha=0.3)

    figure.suptitle(f"403 MHz to 2 MHz at tt, {label}, commit {commit}", fontsize=8)
    figure.tight_layout()
    save_png(figure, PLOT, f"Generated by plots/compression.py from signoff sim runs of the mix, iip3 and "
                           f"iip2 benches at tt ({label}, commit {commit})")
    plt.close(figure)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
def shown(value, digits=2, missing="failed"):
    return missing if value is None else f"{value:.{digits}f}"


def lower_product(spaced, separated):
    """The lower intercept of both tone pairs at their lowest common input, and IM2 there."""
    common = sorted({round(level.pin_dbm) for level in spaced} & {round(level.pin_dbm) for level in separated})
    if not common:
        return "The two tone pairs share no input level."
    level_in = common[0]
    one = next(level for level in spaced if round(level.pin_dbm) == level_in)
    two = next(level for level in separated if round(level.pin_dbm) == level_in)
    below = two.im3_db["lower"] - two.im2_db
    text = (f"At {level_in} dBm a tone the lower product gives an intercept of "
            f"{intercepts(one)['lower']:.2f} dBm on the 1 MHz bin of the 403 and 404 MHz pair, and "
            f"{third_order_intercepts(two)['lower']:.2f} dBm on the 0.5 MHz bin of the 403 and 404.5 MHz pair. "
            f"IM2 at f2 - f1 reads {two.im2_db:.1f} dBV there, {below:.1f} dB under the 0.5 MHz product")
    if two.im2_db - two.floor_db < 20:
        text += f", within {two.im2_db - two.floor_db:.1f} dB of the floor, so it is an upper bound"
    return text + "."


def write_record(points, runs, pairs, summary, failures, missed, commands, label, commit):
    gain_rows = [[f"{point.level:g}", f"{point.pin_dbm:.2f}", f"{point.gain_db:.2f}", f"{point.out_dbv:.2f}",
                  f"{point.purity_db:.1f}"] for point in points]

    tone_rows = [[f"{run.low:g}", f"{level.pin_dbm:.2f}", f"{level.fundamental_db:.2f}",
                  f"{level.im3_db['lower']:.2f}", f"{level.im3_db['upper']:.2f}",
                  f"{min(intercepts(level).values()):.2f}"] for run in runs for level in run.levels]
    post_rows = [[f"{run.low:g}", "accepted" if run.iip3_dbm is not None else "refused",
                  *[shown(value, missing="not printed") for value in
                    (run.iip3_dbm, run.slopes.get("lower"), run.slopes.get("upper"))]]
                 for run in runs]
    levels = sorted((level for run in runs for level in run.levels), key=lambda level: level.pin_dbm)
    sides = ""
    if len(levels) >= 2:
        first, last = levels[0], levels[-1]
        sides = (f"The 1 MHz product lies {first.im3_db['lower'] - first.im3_db['upper']:.1f} dB above the "
                 f"4 MHz one at {first.pin_dbm:.0f} dBm a tone and "
                 f"{last.im3_db['lower'] - last.im3_db['upper']:.1f} dB above it at {last.pin_dbm:.0f} dBm.")

    pair_rows = []
    for run in pairs:
        for level in run.levels:
            third = third_order_intercepts(level)
            pair_rows.append([f"{run.low:g}", f"{level.pin_dbm:.2f}", f"{level.fundamental_db:.2f}",
                              f"{level.im2_db:.2f}", f"{level.im3_db['lower']:.2f}", f"{level.im3_db['upper']:.2f}",
                              f"{level.floor_db:.1f}", f"{second_order_intercept(level):.2f}",
                              f"{third['lower']:.2f}", f"{third['upper']:.2f}"])
    pair_posts = [[f"{run.low:g}", "accepted" if run.iip2_dbm is not None else "refused",
                   *[shown(value, missing="not printed") for value in
                     (run.iip2_dbm, *(run.slopes.get(name) for name in ("im2_slope", "im3_slope_lower",
                                                                         "im3_slope_upper")))]]
                  for run in pairs]
    separated = sorted((level for run in pairs for level in run.levels), key=lambda level: level.pin_dbm)
    pair_sides = ""
    if len(separated) >= 2:
        first, last = separated[0], separated[-1]
        pair_sides = (f"In these runs the 0.5 MHz product lies "
                      f"{first.im3_db['lower'] - first.im3_db['upper']:+.1f} dB from the 5 MHz one at "
                      f"{first.pin_dbm:.0f} dBm a tone and {last.im3_db['lower'] - last.im3_db['upper']:+.1f} dB "
                      f"from it at {last.pin_dbm:.0f} dBm.")
        pair_sides += " " + lower_product(levels, separated)

    reference = f"{summary['reference_gain']:.2f} dB" if "reference_gain" in summary else "no point"
    figures = [["Gain at the lowest level", reference,
                f"mix at {min(point.level for point in points):g} dBm" if points else "no mix run"]]
    if "p1db" in summary:
        figures += [["Input 1 dB compression", f"{summary['p1db']:.2f} dBm",
                     "mix runs either side of it"],
                    ["IF at the compression point", f"{summary['p1db_out']:.2f} dBV", "IF against input, interpolated"]]
    else:
        figures.append(["Input 1 dB compression", "not found", summary.get("p1db_error", "no gain point")])
    if "iip3" in summary:
        figures.append(["IIP3", f"{summary['iip3']:.2f} dBm",
                        f"iip3 at {summary['iip3_run'].low:g} dBm a tone, {summary['side']} IM3"])
    else:
        figures.append(["IIP3", "not found", summary.get("iip3_error", "no iip3 run")])
    accepted = [run for run in pairs if run.iip2_dbm is not None]
    if accepted:
        run = min(accepted, key=lambda item: item.low)
        figures.append(["IIP2", f"{run.iip2_dbm:.2f} dBm",
                        f"iip2 at {run.low + TONE_STEP:g} dBm a tone, slopes from {run.low:g} dBm"])
    else:
        figures.append(["IIP2", "not found", "no iip2 run was accepted by its post"])

    text = [
        ".. " + "-" * 76,
        f".. compression.rst  written by plots/compression.py at commit {commit}",
        ".. " + "-" * 76,
        "",
        "=" * 39,
        "403 MHz Gilbert Mixer: Compression",
        "=" * 39,
        "",
        wrap("The mixer's conversion gain and third-order intermodulation were simulated at tt against the "
             f"RF input level, {netlist_sentence(label)}. "
             "Input power is the power available from the 100 ohm differential source, taken for each tone "
             "of a two-tone run. Gain is the differential IF amplitude at 2 MHz over the differential "
             "source EMF at 403 MHz, as the mix bench prints it (if_gain_db). The IF output is given in dBV "
             "of the differential peak amplitude."),
        "",
        wrap(f"Every figure comes from the runs of ``{COMMAND}`` on commit {commit}. Each level is a copy of "
             "the cells, benches, measurement package, signoff folder and drawn blocks under "
             "build/plots/compression. In the copy the default amplitude of rf_source (mix bench) or of "
             f"rf_two_tone and the alterparam line of {TONE_DECK} (iip3 bench, {TONE_STEP:g} dB between "
             f"its two levels, and its reltol set to {TONE_TOLERANCE}), or both alterparam lines of "
             "benches/iip2.sp (iip2 bench, "
             f"{TONE_STEP:g} dB between its lower and its reference level) are changed. The input of each "
             "point is read back from the source EMF in the run's data and must lie within "
             f"{LEVEL_TOLERANCE:g} dB of the level set."),
        "",
        "1. Summary",
        "==========",
        "",
        "The table gives the compression point and the intercepts from this sweep.",
        "",
        rst_table(["Figure", "Value", "From"], figures),
        "",
        wrap("The compression point is where the gain first lies 1 dB under that of the lowest level. "
             "Between the two runs either side of it, voltage gain is taken as a straight line in input "
             "power, as it is for a third-order characteristic. "
             "IIP3 is the figure that benches/iip3_post.py printed for the lowest two-tone run it accepted, "
             "and IIP2 the figure that benches/iip2_post.py printed for the lowest run it accepted. "
             "The dashed lines in the plot pass through that run's low level with slopes of 1 and 3."),
        "",
        ".. figure:: compression.png",
        "",
        "   IF output and conversion gain against input power at tt.",
        "",
        "2. Conversion gain",
        "==================",
        "",
        "The table lists each mix run by the level set in its copy.",
        "",
        rst_table(["Set (dBm)", "Input (dBm)", "Gain (dB)", "IF (dBV)", "Purity (dB)"], gain_rows)
        if gain_rows else "No mix run gave a point.",
        "",
        "3. Two-tone products",
        "====================",
        "",
        wrap("The table lists both levels of each iip3 run by the run's low level, with the intercept "
             "that each level gives on its worse side. The IF is that of each tone."),
        "",
        rst_table(["Run (dBm)", "Input (dBm)", "IF (dBV)", "IM3 1 MHz (dBV)", "IM3 4 MHz (dBV)",
                   "Intercept (dBm)"], tone_rows)
        if tone_rows else "No iip3 run gave a point.",
        "",
        wrap("The post of each run (benches/iip3_post.py) checks the IM3 slopes and the floor before it "
             "prints an intercept and the slopes between the run's two levels. The reason for a refusal "
             "is in section 5."),
        "",
        rst_table(["Run (dBm)", "Post", "IIP3 (dBm)", "Slope 1 MHz (dB/dB)", "Slope 4 MHz (dB/dB)"], post_rows)
        if post_rows else "No iip3 run finished.",
        "",
        *[wrap(sides), ""] * bool(sides),
        wrap("The 403 and 404.5 MHz runs of benches/iip2.sp put each product on a bin of its own: the IF "
             "tones at 2 and 3.5 MHz, IM2 at 1.5 MHz and IM3 at 0.5 and 5 MHz, over a 2 us window. The floor "
             "is the largest bin from 22 to 30 MHz, where no product of order 6 or less falls. The "
             "intercepts are those of each level, IIP2 as the input plus the IF over IM2."),
        "",
        rst_table(["Run (dBm)", "Input (dBm)", "IF (dBV)", "IM2 1.5 MHz (dBV)", "IM3 0.5 MHz (dBV)",
                   "IM3 5 MHz (dBV)", "Floor (dBV)", "IIP2 (dBm)", "IIP3 0.5 MHz (dBm)", "IIP3 5 MHz (dBm)"],
                  pair_rows)
        if pair_rows else "No iip2 run gave a point.",
        "",
        wrap("The post of each run (benches/iip2_post.py) checks the IM2 slope against 2, both IM3 slopes "
             "against 3 and the floor against the smallest product before it prints its figures."),
        "",
        rst_table(["Run (dBm)", "Post", "IIP2 (dBm)", "Slope 1.5 MHz (dB/dB)", "Slope 0.5 MHz (dB/dB)",
                   "Slope 5 MHz (dB/dB)"], pair_posts)
        if pair_posts else "No iip2 run finished.",
        "",
        *[wrap(pair_sides), ""] * bool(pair_sides),
        "4. Runs",
        "=======",
        "",
        "Each command ran in the copy named before it.",
        "",
        "::",
        "",
        *[f"    {line}" for line in commands],
        "",
        "5. Failures",
        "===========",
        "",
    ]
    if failures:
        text += ["These runs or figures failed.", "", *[f"- {line}" for line in failures], ""]
    else:
        text += [f"Every one of the {len(commands)} runs gave its points.", ""]
    if missed:
        text += [wrap("The rows of signoff/mixer.toml are written for each bench's own input level, but "
                      "signoff judged them at every swept level. It reported these rows missed."), "",
                 *[f"- {line}" for line in missed], ""]
    RECORD.write_text("\n".join(text))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    commit = circuit_commit()
    BUILD.mkdir(parents=True, exist_ok=True)
    tone_jobs = [(low, job_in(tone_tree(low), "iip3")) for low in TONE_LOWS]
    pair_jobs = [(low, job_in(pair_tree(low), "iip2")) for low in PAIR_LOWS]
    mix_jobs = [(level, job_in(mix_tree(level), "mix")) for level in MIX_LEVELS]
    jobs = tone_jobs + pair_jobs + mix_jobs
    outcomes = run_pool([job for _, job in jobs], workers=WORKERS)
    commands = [f"(in {job.cwd.relative_to(ROOT)}) {' '.join(job.command())}" for _, job in jobs]

    failures, missed, points, runs, pairs = [], [], [], [], []
    for (level, job), outcome in zip(jobs, outcomes):
        name = f"{job.bench} at {level:g} dBm"
        if outcome.missed:
            missed.append(f"{name}: {', '.join(outcome.missed)}")
        try:
            if job.bench == "mix":
                points.append(gain_point(level, job, outcome))
            elif job.bench == "iip2":
                pair = pair_run(level, job, outcome)
                pairs.append(pair)
                if pair.refusal:
                    failures.append(f"{name}: {pair.refusal} (its levels are kept, its figures are not)")
            else:
                run = tone_run(level, job, outcome)
                runs.append(run)
                if run.refusal:
                    failures.append(f"{name}: {run.refusal} (its levels are kept, its intercept is not)")
        except MeasurementError as error:
            failures.append(f"{name}: {error}")

    summary = {}
    if points:
        summary["reference_gain"] = min(points, key=lambda point: point.pin_dbm).gain_db
    try:
        summary["p1db"], _ = compression_point(
            [point.pin_dbm for point in points], [point.gain_db for point in points])
        summary["p1db_out"] = float(np.interp(summary["p1db"], [point.pin_dbm for point in points],
                                              [point.out_dbv for point in points]))
    except ValueError as error:
        summary["p1db_error"] = str(error)
        failures.append(f"compression point: {error}")
    try:
        summary["iip3_run"], summary["reference"], summary["side"] = intercept(runs)
        summary["iip3"] = summary["iip3_run"].iip3_dbm
    except MeasurementError as error:
        summary["iip3_error"] = str(error)
        failures.append(f"IIP3: {error}")

    label = netlist_label(outcomes)
    plot(points, runs, pairs, summary, label, commit)
    write_record(points, runs, pairs, summary, failures, missed, commands, label, commit)
    print(f"{RECORD.relative_to(ROOT)} and {PLOT.relative_to(ROOT)} written, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
