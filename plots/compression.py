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
from mixmeas.mix import IF_FREQUENCY, RF_FREQUENCY  # noqa: E402
from plots.common import copy_tree, netlist_label, replace_once, save_png  # noqa: E402
from sweeps.runs import ROOT, Job, circuit_commit, rst_table, run_pool, wrap  # noqa: E402

CONFIG     = "signoff/mixer.toml"
CORNER     = "tt"
RESISTANCE = 100.0                                  # ohm, differential source
MIX_LEVELS = (-50, -40, -30, -25, -21, -18, -16, -14, -12, -10, -8, -6.5, -5)     # dBm
TONE_LOWS  = (-48, -40, -32, -24)                   # dBm a tone, low level of each iip3 run
TONE_STEP  = 4.0                                    # dB from a run's low level to its high one
COMPRESSION       = 1.0                             # dB
LEVEL_TOLERANCE   = 0.05                            # dB, input read back against the level set
INTERCEPT_AGREE   = 0.01                            # dB, sweep intercept against the printed one
SMALL_SIGNAL_MAX  = -30.0                           # dBm, highest gain reference accepted
BUILD   = ROOT / "build" / "plots" / "compression"
RECORD  = ROOT / "doc" / "compression.rst"
PLOT    = ROOT / "doc" / "compression.png"
COMMAND = "make plot-compression"

STIMULUS  = "benches/stimulus.spice"
ONE_TONE  = r"^\.subckt rf_source\b.*\bamplitude=(\S+)"
TWO_TONE  = r"^\.subckt rf_two_tone\b.*\bamplitude=(\S+)"
HIGH_TONE = r"^alterparam rf_two_tone amplitude = (\S+)$"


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


def tone_tree(low):
    folder = copy_tree(BUILD / f"iip3_{low:g}dBm")
    replace_once(folder / STIMULUS, TWO_TONE, amplitude_text(low))
    replace_once(folder / "benches/iip3.sp", HIGH_TONE, amplitude_text(low + TONE_STEP))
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
def plot(points, runs, summary, label, commit):
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))

    # output levels
    left.plot([point.pin_dbm for point in points], [point.out_dbv for point in points],
              marker="o", markersize=3, label="IF, one tone")
    levels = [level for run in runs for level in run.levels]
    left.plot([level.pin_dbm for level in levels], [level.fundamental_db for level in levels],
              "s", markersize=3, label="IF, two tones (each)")
    for side, marker in (("lower", "v"), ("upper", "^")):
        left.plot([level.pin_dbm for level in levels], [level.im3_db[side] for level in levels],
                  marker, markersize=3, label=f"IM3, {side}")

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
    save_png(figure, PLOT, f"Generated by plots/compression.py from signoff sim runs of the mix and iip3 "
                           f"benches at tt ({label}, commit {commit})")
    plt.close(figure)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
def shown(value, digits=2, missing="failed"):
    return missing if value is None else f"{value:.{digits}f}"


def write_record(points, runs, summary, failures, missed, commands, label, commit):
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
             f"RF input level, with the {label} for mixer_core and the other blocks from their SPICE netlists. "
             "Input power is the power available from the 100 ohm differential source, taken for each tone "
             "of a two-tone run. Gain is the differential IF amplitude at 2 MHz over the differential "
             "source EMF at 403 MHz, as the mix bench prints it (if_gain_db). The IF output is given in dBV "
             "of the differential peak amplitude."),
        "",
        wrap(f"Every figure comes from the runs of ``{COMMAND}`` on commit {commit}. Each level is a copy of "
             "the cells, benches, measurement package, signoff folder and drawn core under "
             "build/plots/compression. In the copy the default amplitude of rf_source (mix bench) or of "
             f"rf_two_tone and the alterparam line of benches/iip3.sp (iip3 bench, {TONE_STEP:g} dB between "
             "its two levels) is changed. The input of each point is read back from the source EMF in the "
             f"run's data and must lie within {LEVEL_TOLERANCE:g} dB of the level set."),
        "",
        "1. Summary",
        "==========",
        "",
        "The table gives the compression point and the intercept from this sweep.",
        "",
        rst_table(["Figure", "Value", "From"], figures),
        "",
        wrap("The compression point is where the gain first lies 1 dB under that of the lowest level. "
             "Between the two runs either side of it, voltage gain is taken as a straight line in input "
             "power, as it is for a third-order characteristic. "
             "IIP3 is the figure that benches/iip3_post.py printed for the lowest two-tone run it accepted. "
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
    mix_jobs = [(level, job_in(mix_tree(level), "mix")) for level in MIX_LEVELS]
    jobs = tone_jobs + mix_jobs
    outcomes = run_pool([job for _, job in jobs])
    commands = [f"(in {job.cwd.relative_to(ROOT)}) {' '.join(job.command())}" for _, job in jobs]

    failures, missed, points, runs = [], [], [], []
    for (level, job), outcome in zip(jobs, outcomes):
        name = f"{job.bench} at {level:g} dBm"
        if outcome.missed:
            missed.append(f"{name}: {', '.join(outcome.missed)}")
        try:
            if job.bench == "mix":
                points.append(gain_point(level, job, outcome))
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
    plot(points, runs, summary, label, commit)
    write_record(points, runs, summary, failures, missed, commands, label, commit)
    print(f"{RECORD.relative_to(ROOT)} and {PLOT.relative_to(ROOT)} written, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
