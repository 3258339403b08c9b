# ------------------------------------------------------------------------------
# degeneration.py: gain, IIP3 and noise against the degeneration
# ------------------------------------------------------------------------------
import math
import re
import shutil
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from sweeps.runs import ROOT, Job, circuit_commit, config_rows, rst_table, run_pool, wrap  # noqa: E402

LENGTHS   = (0.5, 1.7, 3.9, 6.2, 8.4, 10.6)        # um of XRS, D about 1.12 to 1.80 at tt
CORNERS   = ("tt", "slow_cold", "fast_hot")
CONFIG    = "sweeps/crossings.toml"
COPIED    = ("cells", "benches", "mixmeas", "signoff")
RESISTORS = ("cells/mixer_core.spice", "benches/tails.sp", "benches/oppoint.sp")
BUILD     = ROOT / "build" / "sweeps" / "degeneration"
RECORD    = ROOT / "doc" / "degeneration.rst"
PLOT      = ROOT / "doc" / "degeneration.png"
COMMAND   = "make sweep-degeneration"

# Targets of the design, tighter than the specification's rows
GAIN_TARGET  = 4.0                                 # dB, every corner
IIP3_TARGET  = -8.0                                # dBm, every corner
NOISE_TARGET = 20.0                                # dB DSB, tt

SIZE = re.compile(r"^(XRS\s.*\bw=)([0-9.]+)(\s+l=)([0-9.]+)", re.M)


# ------------------------------------------------------------------------------
# Copies with another RS
# ------------------------------------------------------------------------------
def design_size():
    """Width and length of XRS in the project's own core."""
    found = SIZE.findall((ROOT / "cells" / "mixer_core.spice").read_text())
    if len(found) != 1:
        raise SystemExit("cells/mixer_core.spice must hold exactly one XRS")
    _, width, _, length = found[0]
    return width, length


def set_length(path, width, old, new):
    """Change the length of the one XRS of this width and length in a file."""
    text = path.read_text()
    hits = [match for match in SIZE.finditer(text) if match[2] == width and match[4] == old]
    if len(hits) != 1:
        raise SystemExit(f"{path}: {len(hits)} XRS of w={width} l={old}, expected exactly one")
    hit = hits[0]
    path.write_text(text[:hit.start(4)] + f"{new:g}" + text[hit.end(4):])


def make_point(length, width, old):
    folder = BUILD / f"l_{length:g}"
    if folder.exists():
        shutil.rmtree(folder)
    for name in COPIED:
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "sweeps").mkdir()
    shutil.copy(ROOT / CONFIG, folder / CONFIG)
    for name in RESISTORS:
        set_length(folder / name, width, old, length)
    return folder


def jobs_of(folder):
    # The cells are edited here, so a drawn core would not follow: schematic throughout
    wanted = [("iip3", corner) for corner in CORNERS] + [("noise", "tt")]
    wanted += [("mix", corner) for corner in CORNERS] + [("oppoint", corner) for corner in CORNERS]
    return [Job(bench, corner, CONFIG, folder / "runs" / f"{bench}_{corner}", folder, schematic=True)
            for bench, corner in wanted]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figure(results, length, bench, corner, name):
    """A figure's least value, or None where the run failed or did not print it."""
    outcome = results.get((length, bench, corner))
    if outcome is None or outcome.failed or name not in outcome.figures:
        return None
    return outcome.least(name)


def shown(value, digits=2):
    return "failed" if value is None else f"{value:.{digits}f}"


def summary(results, length):
    gains = {corner: figure(results, length, "mix", corner, "if_gain_db") for corner in CORNERS}
    intercepts = {corner: figure(results, length, "iip3", corner, "iip3_dbm") for corner in CORNERS}
    point = {
        "length": length,
        "degeneration": figure(results, length, "oppoint", "tt", "degeneration"),
        "noise": figure(results, length, "noise", "tt", "nf_dsb_db"),
        "complete": None not in gains.values() and None not in intercepts.values(),
    }
    if point["complete"]:
        point["gain_corner"] = min(gains, key=gains.get)
        point["iip3_corner"] = min(intercepts, key=intercepts.get)
        point["gain"] = gains[point["gain_corner"]]
        point["iip3"] = intercepts[point["iip3_corner"]]
    misses = []
    if point["complete"] and point["gain"] < GAIN_TARGET:
        misses.append("gain")
    if point["complete"] and point["iip3"] < IIP3_TARGET:
        misses.append("IIP3")
    if point["noise"] is not None and point["noise"] > NOISE_TARGET:
        misses.append("noise figure")
    point["misses"] = misses
    point["meets"] = point["complete"] and point["noise"] is not None and not misses
    return point


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------
def plot(results, design_length):
    placed = [length for length in LENGTHS if figure(results, length, "oppoint", "tt", "degeneration") is not None]
    axis = [figure(results, length, "oppoint", "tt", "degeneration") for length in placed]
    panels = [
        ("mix", "if_gain_db", "Conversion gain (dB)", CORNERS, GAIN_TARGET),
        ("iip3", "iip3_dbm", "IIP3 (dBm)", CORNERS, IIP3_TARGET),
        ("noise", "nf_dsb_db", "DSB noise figure (dB)", ("tt",), NOISE_TARGET),
    ]
    design = figure(results, design_length, "oppoint", "tt", "degeneration")

    figure_handle, axes = plt.subplots(1, 3, figsize=(9, 2.8), dpi=90)
    for axes_one, (bench, name, label, corners, target) in zip(axes, panels):
        for corner in corners:
            values = [figure(results, length, bench, corner, name) for length in placed]
            values = [math.nan if value is None else value for value in values]
            axes_one.plot(axis, values, marker="o", markersize=3, label=corner)
        axes_one.axhline(target, color="grey", linestyle="--", linewidth=0.8)
        if design is not None:
            axes_one.axvline(design, color="black", linestyle=":", linewidth=0.8)
        axes_one.set_xlabel("D at tt")
        axes_one.set_ylabel(label)
        axes_one.grid(alpha=0.3)
    axes[0].legend(fontsize=7)
    figure_handle.tight_layout()
    figure_handle.savefig(PLOT, dpi=90)
    plt.close(figure_handle)
    if PLOT.stat().st_size > 100_000:
        raise SystemExit(f"{PLOT} is {PLOT.stat().st_size} bytes, over 100 kB")


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
def choice_text(points, design_length, rows):
    complete = [point for point in points if point["complete"] and point["degeneration"] is not None
                and point["noise"] is not None]
    lines = []
    if len(complete) >= 2:
        first, last = complete[0], complete[-1]

        def change(key, unit):
            word = "rises" if last[key] > first[key] else "falls"
            return f"{word} from {first[key]:.2f} to {last[key]:.2f} {unit}"

        lines.append(
            f"From D = {first['degeneration']:.2f} to {last['degeneration']:.2f} at tt, the worst "
            f"conversion gain {change('gain', 'dB')}, the worst IIP3 {change('iip3', 'dBm')} and "
            f"the noise figure at tt {change('noise', 'dB')}.")

    gain_row, iip3_row = rows["conversion_gain"]["min"], rows["iip3"]["min"]
    rows_held = [point for point in complete if point["gain"] >= gain_row and point["iip3"] >= iip3_row]
    lines.append(
        f"The specification's rows (gain at least {gain_row:g} dB, IIP3 at least {iip3_row:g} dBm) hold at "
        f"{len(rows_held)} of the {len(complete)} points that ran in full.")

    meeting = [point for point in points if point["meets"]]
    if meeting:
        listed = ", ".join(f"{point['degeneration']:.2f}" for point in meeting)
        lines.append(
            f"The design targets (gain at least {GAIN_TARGET:g} dB and IIP3 at least {IIP3_TARGET:g} dBm at "
            f"every corner, noise figure at most {NOISE_TARGET:g} dB at tt) are all met at D = {listed}.")
        richest = max(meeting, key=lambda point: point["gain"])
        strongest = max(meeting, key=lambda point: point["iip3"])
        if richest is not strongest:
            lines.append(
                f"Among these, D = {richest['degeneration']:.2f} gives the most gain ({richest['gain']:.2f} dB "
                f"at {richest['gain_corner']}) and D = {strongest['degeneration']:.2f} the most IIP3 "
                f"({strongest['iip3']:.2f} dBm at {strongest['iip3_corner']}).")
    else:
        lines.append("No point meets every design target.")

    design = next(point for point in points if point["length"] == design_length)
    if design["complete"] and design["noise"] is not None and design["degeneration"] is not None:
        verdict = ("which meets every design target" if design["meets"]
                   else "which misses the design target for " + " and ".join(design["misses"]))
        lines.append(
            f"The design uses l = {design_length:g} um (D = {design['degeneration']:.2f} at tt). It gives "
            f"{design['gain']:.2f} dB of gain at {design['gain_corner']} "
            f"({design['gain'] - GAIN_TARGET:+.2f} dB against the target), {design['iip3']:.2f} dBm of IIP3 at "
            f"{design['iip3_corner']} ({design['iip3'] - IIP3_TARGET:+.2f} dB) and a noise figure of "
            f"{design['noise']:.2f} dB at tt ({NOISE_TARGET - design['noise']:+.2f} dB to spare), {verdict}.")
    else:
        lines.append(f"The design point (l = {design_length:g} um) did not run in full, so it is not judged here.")
    return " ".join(lines)


def write_record(results, design_length, width, commit):
    points = [summary(results, length) for length in LENGTHS]
    rows = config_rows(CONFIG)

    full = []
    for length in LENGTHS:
        for corner in CORNERS:
            label = f"{length:g} (design)" if length == design_length else f"{length:g}"
            noise = shown(figure(results, length, "noise", "tt", "nf_dsb_db")) if corner == "tt" else "not run"
            full.append([label, corner,
                         shown(figure(results, length, "oppoint", corner, "rs_ohm"), 0),
                         shown(figure(results, length, "oppoint", corner, "degeneration")),
                         shown(figure(results, length, "mix", corner, "if_gain_db")),
                         shown(figure(results, length, "iip3", corner, "iip3_dbm")),
                         noise])

    worst = []
    for point in points:
        meets = "yes" if point["meets"] else "no, " + " and ".join(point["misses"]) if point["misses"] else "no"
        worst.append([f"{point['length']:g}", shown(point["degeneration"]),
                      f"{point['gain']:.2f} ({point['gain_corner']})" if point["complete"] else "failed",
                      f"{point['iip3']:.2f} ({point['iip3_corner']})" if point["complete"] else "failed",
                      shown(point["noise"]), meets if point["complete"] else "not judged"])

    failures = [outcome for outcome in results.values() if outcome.failed]
    failure_lines = [f"- {outcome.bench} at {outcome.corner}, l = {length:g} um: {outcome.failure}"
                     for (length, _, _), outcome in results.items() if outcome.failed]

    design = design_size()
    text = [
        ".. " + "-" * 76,
        ".. degeneration.rst  written by sweeps/degeneration.py",
        ".. " + "-" * 76,
        "",
        "=" * 39,
        "403 MHz Gilbert Mixer: Degeneration",
        "=" * 39,
        "",
        wrap("The RF pair's sources are joined by one res_high_po resistor (XRS in "
             f"cells/mixer_core.spice, w = {width} um), which sets the degeneration factor "
             "(D = 1 + gm RS/2, with gm that of one RF-pair device). A higher D trades conversion gain "
             f"for IIP3. The design uses l = {design[1]} um."),
        "",
        wrap(f"Every figure here comes from the schematic, in the runs of ``{COMMAND}`` on the circuit of "
             f"commit {commit}. Each point is a copy of the cells, benches, measurement package and "
             "signoff folder, with sweeps/crossings.toml for its oppoint bench, under "
             "build/sweeps/degeneration/l_LENGTH. The length of XRS is changed there in the core and in "
             "the bench-side copies of benches/tails.sp and benches/oppoint.sp. The oppoint, mix and iip3 "
             "benches ran at tt, slow_cold and fast_hot, and the noise bench at tt. RS and D are those "
             "that benches/oppoint.sp prints at each corner."),
        "",
        "1. Results",
        "==========",
        "",
        "The table lists every run by the length of XRS in um.",
        "",
        rst_table(["l (um)", "Corner", "RS (ohm)", "D", "Gain (dB)", "IIP3 (dBm)", "NF DSB (dB)"], full),
        "",
        ".. figure:: degeneration.png",
        "",
        "   Conversion gain, IIP3 and DSB noise figure against D at tt. The dotted line",
        "   marks the design and the dashed lines the design targets.",
        "",
        "2. Choice of D",
        "==============",
        "",
        "The table gives each point's worst corner against the design targets.",
        "",
        rst_table(["l (um)", "D at tt", "Worst gain (dB)", "Worst IIP3 (dBm)", "NF at tt (dB)",
                   "Targets met"], worst),
        "",
        wrap(choice_text(points, design_length, rows)),
        "",
        "3. Failed runs",
        "==============",
        "",
    ]
    if failures:
        text += [wrap(f"{len(failures)} of the {len(results)} runs gave no figure. The reasons, as "
                      "signoff printed them, are these."), "", *failure_lines, ""]
    else:
        text += [f"Every one of the {len(results)} runs printed its figures.", ""]
    RECORD.write_text("\n".join(text))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    width, current = design_size()
    design_length = float(current)
    if design_length not in LENGTHS:
        raise SystemExit(f"the design's l = {current} um is not among the swept lengths {LENGTHS}")

    commit = circuit_commit()
    folders = {length: make_point(length, width, current) for length in LENGTHS}
    jobs = [(length, job) for length, folder in folders.items() for job in jobs_of(folder)]

    # Longest benches first, so the pool ends with the short ones
    order = {"iip3": 0, "noise": 1, "mix": 2, "oppoint": 3}
    jobs.sort(key=lambda pair: order[pair[1].bench])
    outcomes = run_pool([job for _, job in jobs])
    results = {(length, job.bench, job.corner): outcome for (length, job), outcome in zip(jobs, outcomes)}

    plot(results, design_length)
    write_record(results, design_length, width, commit)
    failed = sum(outcome.failed for outcome in outcomes)
    print(f"{RECORD.relative_to(ROOT)} and {PLOT.relative_to(ROOT)} written, {failed} of {len(outcomes)} runs failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
