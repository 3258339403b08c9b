#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# report.py: model against the transistors at tt, and the model records
# ------------------------------------------------------------------------------
import json
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.parameters import ModelError, parse_printed  # noqa: E402
from sweeps.runs import ROOT, Job, circuit_commit, rst_table, run_pool, wrap  # noqa: E402

WORKERS = 2                         # signoff sim runs at a time

BUILD   = ROOT / "build" / "model_report"
RECORD  = ROOT / "doc" / "model.rst"
PLOT    = ROOT / "doc" / "model_degeneration.png"
COMMAND = "make model-report"
CORNER  = "tt"
CORNERS = ("tt", "slow_cold", "fast_hot", "ss_hot_low")   # of the high-gain table
TRUNCATED = re.compile(r" and \d+ more$")

JOBS = [("records", "sweeps/model.toml"), ("model", "signoff/mixer.toml"), ("noise", "signoff/mixer.toml"),
        ("offset", "signoff/mixer.toml"), ("iip3", "signoff/mixer.toml")]
MODEL_BENCHES = ("model", "hg_model")

# Noise parts of the noise bench and the model's names for them
NOISE_PARTS = [("source", "source"), ("rf_pair", "rf_pair"), ("degeneration", "degeneration"),
               ("tails", "tails"), ("loads", "loads"), ("followers", "followers"), ("sinks", "sinks"),
               ("quad", None), ("rf_coupling", None)]


class ReportError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def figures_of(outcome):
    if outcome.failed:
        raise ReportError(f"{outcome.bench} at {outcome.corner} failed: {outcome.failure}")
    return {name: values[0] for name, values in outcome.figures.items()}


def model_figures(outcome, folder):
    """Every figure of a model run, read from its command log.

    signoff's summary line shows the first 30 figures and then 'and N more',
    which the pool cannot parse, so the figures are taken from the log. Only
    that failure is let through, and it means the bench printed its figures.
    """
    if outcome.failed and not TRUNCATED.search(outcome.failure):
        raise ReportError(f"{outcome.bench} at {outcome.corner} failed: {outcome.failure}")
    log = Path(folder) / "spec" / outcome.bench / outcome.corner / "command.log"
    try:
        return parse_printed(log.read_text())
    except OSError as error:
        raise ReportError(f"{log}: {error.strerror}") from None
    except ModelError as error:
        raise ReportError(f"{log}: {error}") from None


def merged(default, high_gain):
    """The two model benches' figures of one corner, with the transistors' gain step."""
    figures = {**default, **high_gain}
    figures["transistor_gain_step_db"] = high_gain["transistor_hg_gain_db"] - default["transistor_gain_db"]
    return figures


def offset_of(log):
    """Three sigma about the mean, from the row's two ends, and the sample sigma."""
    text = log.read_text()
    row = re.search(r"^row offset, [^:]+: (\S+) mV .* (\d+) values from (\S+) to (\S+)$", text, re.M)
    sigma = re.search(r"^offset \S+ mismatch: offset_mv=\S+\(sigma ([0-9.eE+-]+)\)", text, re.M)
    if not row or not sigma:
        raise ReportError(f"{log}: no offset row or sigma printed")
    return (float(row[4]) - float(row[3])) / 2, float(sigma[1])


def records_of():
    path = BUILD / "records" / "spec" / "records" / CORNER / "records.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------
def plot(records, model, iip3):
    points = records["degeneration"]
    axis = [point["degeneration"] for point in points]
    design = next(point for point in points if point["scale"] == 1.0)

    figure, axes = plt.subplots(1, 2, figsize=(8, 2.8), dpi=90)
    axes[0].plot(axis, [point["gain_db"] for point in points], marker="o", markersize=3, label="model")
    slipped = records["rs_slip"]["slipped"]
    axes[0].plot([design["degeneration"], slipped["degeneration"]],
                 [model["transistor_gain_db"], slipped["transistor_gain_db"]], "s", label="transistors")
    axes[0].plot([slipped["degeneration"]], [slipped["model_gain_db"]], "o", color="C0", markersize=3)
    axes[0].plot([model["degeneration_hg"]], [model["model_hg_gain_db"]], "^", color="C0", label="model, hg high")
    axes[0].plot([model["degeneration_hg"]], [model["transistor_hg_gain_db"]], "^", color="C1",
                 label="transistors, hg high")
    axes[0].set_ylabel("Conversion gain (dB)")
    axes[1].plot(axis, [point["iip3_dbm"] for point in points], marker="o", markersize=3,
                 label="model, transconductor")
    axes[1].plot([design["degeneration"]], [iip3["iip3_dbm"]], "s", label="transistors")
    axes[1].set_ylabel("IIP3 (dBm)")
    for axes_one in axes:
        axes_one.axvline(design["degeneration"], color="black", linestyle=":", linewidth=0.8)
        axes_one.set_xlabel("D at tt")
        axes_one.grid(alpha=0.3)
        axes_one.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOT, dpi=90, metadata={"Description": f"Generated by model/report.py ({COMMAND})"})
    plt.close(figure)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
def high_gain_rows(corners):
    """One row a corner of the model bench's high-gain figures."""
    return [[corner, f"{model['switch_ohm']:.1f}", f"{model['rs_hg_ohm']:.1f}", f"{model['degeneration_hg']:.3f}",
             f"{model['model_hg_gain_db']:.2f}", f"{model['transistor_hg_gain_db']:.2f}",
             f"{model['hg_gain_error_db']:+.2f}", f"{model['model_gain_step_db']:.2f}",
             f"{model['transistor_gain_step_db']:.2f}"]
            for corner, model in corners.items()]


def switching_moves(points):
    """Switching efficiency moved by the drive level alone, and by the switch at Gm_hg, in dB."""
    found = {(point["switch"], point["drive"]): point["switching_db"] for point in points}
    try:
        return (found[("off", "Gm_hg")] - found[("off", "Gm")], found[("on", "Gm_hg")] - found[("off", "Gm_hg")])
    except KeyError as error:
        raise ReportError(f"records: no switching point {error}") from None


def write_record(records, model, noise, offset, iip3, commit, corners):
    offset_3sigma, offset_sigma = offset
    parameters = [[name, f"{item['value']:.4g}", item["unit"], item["source"]]
                  for name, item in records["parameters"].items()]

    noise_rows = []
    for bench_name, model_name in NOISE_PARTS:
        measured = noise[f"{bench_name}_nv_rthz"]
        modelled = model.get(f"model_{model_name}_nv_rthz") if model_name else None
        noise_rows.append([bench_name, f"{measured:.2f}", "not modelled" if modelled is None else f"{modelled:.2f}"])
    noise_rows.append(["output, total", f"{noise['output_nv_rthz']:.2f}", f"{model['model_output_nv_rthz']:.2f}"])
    noise_rows.append(["DSB noise figure (dB)", f"{noise['nf_dsb_db']:.2f}", f"{model['model_nf_dsb_db']:.2f}"])

    summary = [
        ["conversion gain (dB)", f"{model['transistor_gain_db']:.2f}", f"{model['model_gain_db']:.2f}",
         f"{model['gain_error_db']:+.2f}"],
        ["conversion gain, hg high (dB)", f"{model['transistor_hg_gain_db']:.2f}",
         f"{model['model_hg_gain_db']:.2f}", f"{model['hg_gain_error_db']:+.2f}"],
        ["gain step of hg (dB)", f"{model['transistor_gain_step_db']:.2f}", f"{model['model_gain_step_db']:.2f}",
         f"{model['model_gain_step_db'] - model['transistor_gain_step_db']:+.2f}"],
        ["DSB noise figure (dB)", f"{noise['nf_dsb_db']:.2f}", f"{model['model_nf_dsb_db']:.2f}",
         f"{model['model_nf_dsb_db'] - noise['nf_dsb_db']:+.2f}"],
        ["offset, 3 sigma (mV)", f"{offset_3sigma:.2f}", f"{model['model_offset_3sigma_mv']:.2f}",
         f"{model['model_offset_3sigma_mv'] - offset_3sigma:+.2f}"],
        ["IIP3 (dBm)", f"{iip3['iip3_dbm']:.2f}",
         f"{next(p for p in records['degeneration'] if p['scale'] == 1.0)['iip3_dbm']:.2f}",
         "transconductor alone"],
    ]
    degeneration_rows = [[f"{point['rs_ohm']:.0f}", f"{point['degeneration']:.2f}", f"{point['gain_db']:.2f}",
                          f"{point['iip3_dbm']:.2f}"] for point in records["degeneration"]]
    lo_rows = [[f"{point['swing_v']:g}", f"{point['switching_db']:.2f}", f"{point['gain_db']:.2f}"]
               for point in records["lo_amplitude"]]
    band_rows = [[f"{point['rf_mhz']:g}", f"{point['gain_db']:.3f}"] for point in records["band"]]
    switching_rows = [[point["switch"], point["drive"], f"{point['drive_ms']:.3f}", f"{point['switching_db']:.3f}"]
                      for point in records["switching"]]
    by_drive, by_switch = switching_moves(records["switching"])
    slip = records["rs_slip"]
    slip_rows = [[label, f"{point['rs_ohm']:.0f}", f"{point['degeneration']:.2f}", f"{point['transconductor_ms']:.3f}",
                  f"{point['switching_db']:.2f}", f"{point['model_gain_db']:.2f}", f"{point['transistor_gain_db']:.2f}",
                  f"{point['gain_error_db']:+.2f}"]
                 for label, point in (("as drawn", slip["design"]), (f"RS x {slip['scale']:g}", slip["slipped"]))]
    moved = {key: slip["slipped"][key] - slip["design"][key]
             for key in ("model_gain_db", "transistor_gain_db", "switching_db")}
    moved["gm_db"] = 20 * math.log10(slip["slipped"]["transconductor_ms"] / slip["design"]["transconductor_ms"])

    text = [
        ".. " + "-" * 76,
        ".. model.rst  written by model/report.py",
        ".. " + "-" * 76,
        "",
        "=" * 35,
        "403 MHz Gilbert Mixer: Model",
        "=" * 35,
        "",
        wrap("The model (model/equations.py) gives the conversion gain as G = (2/pi) RL Gm times the "
             "quad's switching efficiency, the follower gain and the RF coupling transfer, the "
             "output offset from the load pair and the follower pair with its sinks, and the output noise "
             "from the parts that the noise bench lists. Its parameters come from short block runs at the "
             "corner (model/decks), on the extracted core and the other blocks' netlists."),
        "",
        wrap(f"Every figure here comes from the runs of ``{COMMAND}`` at {CORNER} on the circuit of commit "
             f"{commit}: the records bench of sweeps/model.toml, and the model, noise, offset and iip3 "
             "benches of signoff/mixer.toml, each once through ``signoff sim`` with the extracted core. "
             f"The model bench also runs at {', '.join(CORNERS[1:])} for the high-gain mode. "
             "The transistor figures are those of the benches, the model figures those of the model."),
        "",
        "1. Model against the transistors",
        "================================",
        "",
        "The table compares the model with the benches at tt.",
        "",
        rst_table(["Figure", "Transistors", "Model", "Model less transistors"], summary),
        "",
        wrap("The model takes the quad as two copies of its drain_p pair, and its IIP3 is that of the "
             "transconductor alone, so the quad's and the followers' distortion are left out. The offset "
             f"bench gives a sample sigma of {offset_sigma:.2f} mV over its 40 samples."),
        "",
        wrap("The quad's switching efficiency comes from a commutation run in which a bench current at "
             "the model's Gm drives the drains of the drain_p pair and its mirror image, with the extracted "
             "wiring and the transconductor in place at its bias. gm, gmb, gds and RS therefore reach the "
             "gain only through Gm = 1 / (1/gm + (1 + (gmb + gds)/gm) RS/2). The body of the RF pair is on "
             "vss and its drain is held by the quad, so a source that moves with the signal drives gmb and "
             "gds against gm."),
        "",
        "The noise parts at the output, in nV/rtHz, are these.",
        "",
        rst_table(["Part", "Noise bench", "Model"], noise_rows),
        "",
        "2. High-gain mode",
        "=================",
        "",
        wrap("With hg high the switch between the RF pair's sources is one more resistance in parallel "
             "with the part of RS that it shorts, here the whole of RS. R_hg = RS || R_switch therefore "
             "takes the place of RS in D and Gm. R_switch is the small-signal channel resistance of every "
             "hg_switch device of the netlist, with the gate at the supply, the body on vss and both "
             "channel ends at the held source level (model/decks/switch.sp). The transistor gain with hg "
             "high is that of the mix bench with hg driven high through its mode pins."),
        "",
        wrap("The model and the transistors with hg high are compared at each corner in the table below, "
             "with the gain step of each."),
        "",
        rst_table(["Corner", "R_switch (ohm)", "R_hg (ohm)", "D_hg", "Model (dB)", "Transistors (dB)",
                   "Model less transistors", "Step, model (dB)", "Step, transistors (dB)"],
                  high_gain_rows(corners)),
        "",
        wrap("The quad's switching efficiency in the high-gain mode comes from its own commutation run, "
             "with the switch on and the drive at Gm_hg. The runs at tt with the switch off and on, each at "
             "the drive of either mode, give these efficiencies."),
        "",
        rst_table(["Switch", "Drive", "Drive (mS)", "Switching (dB)"], switching_rows),
        "",
        wrap(f"The drive level alone moves the switching efficiency by {by_drive:+.4f} dB. The switch moves "
             f"it by {by_switch:+.4f} dB, because a shorted RS lowers the RF pair's output resistance, which "
             "loads the drain nodes."),
        "",
        "3. Parameters",
        "=============",
        "",
        "The parameters of the model at tt are these, each with the block run that gives it.",
        "",
        rst_table(["Name", "Value", "Unit", "Source"], parameters),
        "",
        "4. Records",
        "==========",
        "",
        wrap("Gain and transconductor IIP3 against D come from the model with RS drawn at other lengths, "
             "the other parameters held. Each point's RS and linearity come from its own block run."),
        "",
        rst_table(["RS (ohm)", "D", "Gain (dB)", "IIP3 (dBm)"], degeneration_rows),
        "",
        ".. figure:: model_degeneration.png",
        "",
        "   Model gain and transconductor IIP3 against D at tt, with the transistor",
        "   figures at the design point and, for the gain, with RS three times longer",
        "   and with hg high.",
        "",
        wrap(f"The same runs were repeated on a copy of the corner's netlist in which only the length of "
             f"the degeneration resistor is {slip['scale']:g} times the drawn one, through the model and "
             "through the mix bench. The table gives both points."),
        "",
        rst_table(["Netlist", "RS (ohm)", "D", "Gm (mS)", "Switching (dB)", "Model (dB)", "Transistors (dB)",
                   "Model less transistors"], slip_rows),
        "",
        wrap(f"With RS {slip['scale']:g} times longer the transistor gain moves by "
             f"{moved['transistor_gain_db']:+.2f} dB and the model gain by {moved['model_gain_db']:+.2f} dB. Of "
             f"the model's change, {moved['gm_db']:+.2f} dB comes through Gm and {moved['switching_db']:+.2f} dB "
             "through the switching efficiency, whose drain nodes are loaded by the RF pair's output "
             "resistance, which rises with RS."),
        "",
        wrap("Gain against the LO amplitude (EMF amplitude a side) takes the switching efficiency from "
             "a commutation run at each amplitude."),
        "",
        rst_table(["LO (V a side)", "Switching (dB)", "Gain (dB)"], lo_rows),
        "",
        wrap("Gain across the band holds the LO 2 MHz below the RF, so only the RF coupling transfer "
             "changes."),
        "",
        rst_table(["RF (MHz)", "Gain (dB)"], band_rows),
        "",
    ]
    RECORD.write_text("\n".join(text))


def main():
    commit = circuit_commit()
    jobs = [Job(bench, CORNER, config, BUILD / bench) for bench, config in JOBS]
    jobs += [Job("model", corner, "signoff/mixer.toml", BUILD / f"model_{corner}") for corner in CORNERS[1:]]
    jobs += [Job("hg_model", corner, "signoff/mixer.toml", BUILD / f"hg_model_{corner}") for corner in CORNERS]
    outcomes = {(job.bench, job.corner): outcome for job, outcome in zip(jobs, run_pool(jobs, workers=WORKERS))}
    folders = {(job.bench, job.corner): job.out for job in jobs}
    try:
        corners = {corner: merged(*(model_figures(outcomes[(bench, corner)], folders[(bench, corner)])
                                    for bench in MODEL_BENCHES))
                   for corner in CORNERS}
        model = corners[CORNER]
        noise = figures_of(outcomes[("noise", CORNER)])
        iip3 = figures_of(outcomes[("iip3", CORNER)])
        figures_of(outcomes[("records", CORNER)])
        offset = offset_of(BUILD / "offset.log")
        records = records_of()
        plot(records, model, iip3)
        write_record(records, model, noise, offset, iip3, commit, corners)
    except ReportError as error:
        print(f"model-report: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"model-report: no figure or record {error}", file=sys.stderr)
        return 1
    print(f"{RECORD.relative_to(ROOT)} and {PLOT.relative_to(ROOT)} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
