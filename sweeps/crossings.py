# ------------------------------------------------------------------------------
# crossings.py: block and mode benches at the crossings
# ------------------------------------------------------------------------------
import sys
import tomllib
from dataclasses import dataclass

from sweeps.runs import ROOT, Job, circuit_commit, config_rows, rst_table, run_pool, wrap

BUILD   = ROOT / "build" / "sweeps" / "crossings"
RECORD  = ROOT / "doc" / "crossings.rst"
COMMAND = "make crossings"


@dataclass(frozen=True)
class Part:
    config:    str
    benches:   tuple
    core:      str
    schematic: tuple = ()


PARTS = {
    "mixer": Part("sweeps/crossings.toml",
                  ("mix", "tails", "headroom", "oppoint", "powerdown", "wakeup", "hg_mix"),
                  "mixer_core"),
    "iq":    Part("sweeps/crossings_iq.toml",
                  ("iq_mix", "iq_headroom", "iq_powerdown", "iq_wakeup", "iq_hg_mix"),
                  "mixer_iq_core"),
}

# Transients go first, longest first, so that the short runs fill the pool's tail
FIRST = ("iq_hg_mix", "iq_wakeup", "hg_mix", "iq_mix", "wakeup", "mix")

# Margins inside a row's limit that mark a figure as close
CLOSE = {
    "conversion_gain":      1.0,                   # dB
    "rf_headroom":          20.0,                  # mV
    "lo_leakage":           10.0,                  # dB
    "iq_gain":              1.0,                   # dB
    "iq_rf_headroom":       20.0,                  # mV
    "powerdown_current":    500.0,                 # nA
    "wakeup_time":          0.5,                   # us
    "hg_gain":              0.2,                   # dB
    "iq_powerdown_current": 500.0,                 # nA
    "iq_wakeup_time":       0.5,                   # us
    "iq_hg_gain":           0.2,                   # dB
}

# Project targets inside the rows
GAIN_TARGET      = 4.0                             # dB, each channel
POWERDOWN_TARGET = 100.0                           # nA
WAKEUP_TARGET    = 2.0                             # us
STEP_TARGET      = 1.8                             # dB, each channel

# Figure columns of each table, by bench
TABLES = {
    "signal":    [("mix", "if_gain_db"), ("mix", "if_purity_db"), ("mix", "gate_mean_mv"),
                  ("mix", "lo_leakage_dbv"), ("mix", "load_ripple_mv"),
                  ("tails", "tail_error_pct"), ("headroom", "rf_sat_margin_mv")],
    "pair":      [("oppoint", "rf_gm_ms"), ("oppoint", "rf_gmid"), ("oppoint", "degeneration"),
                  ("oppoint", "rs_ohm"), ("oppoint", "tail_drain_mv"), ("oppoint", "tail_margin_mv")],
    "feeds":     [("oppoint", "feed_rf_margin_mv"), ("oppoint", "feed_lo_margin_mv"), ("oppoint", "feed_lo_ua"),
                  ("oppoint", "rf_bias_mv"), ("oppoint", "lo_bias_mv"), ("oppoint", "if_mv"),
                  ("oppoint", "out_mv"), ("oppoint", "sink_margin_mv")],
    "iq":        [("iq_mix", "if_gain_db"), ("iq_mix", "irr_db"), ("iq_mix", "gain_error_pct"),
                  ("iq_mix", "phase_error_deg"), ("iq_headroom", "rf_sat_margin_mv")],
    "iq_drive":  [("iq_mix", "gain_i_db"), ("iq_mix", "gain_q_db"), ("iq_mix", "if_purity_db"),
                  ("iq_mix", "gate_mean_mv"), ("iq_mix", "gate_i_lo_mv"), ("iq_mix", "gate_q_lo_mv"),
                  ("iq_mix", "sink_bias_settling_mv")],
    "modes":     [("powerdown", "idd_na"), ("wakeup", "wakeup_us"), ("wakeup", "current_us"),
                  ("wakeup", "output_us"), ("hg_mix", "if_gain_db"), ("hg_mix", "hg_gain_db"),
                  ("hg_mix", "gain_step_db"), ("hg_mix", "if_purity_db"), ("hg_mix", "hg_purity_db")],
    "levels":    [("powerdown", "iref_mv"), ("powerdown", "tail_bias_mv"), ("powerdown", "sink_bias_mv"),
                  ("powerdown", "rf_bias_mv"), ("powerdown", "lo_bias_mv"), ("powerdown", "out_mv"),
                  ("wakeup", "idd_ua"), ("wakeup", "out_p_mv"), ("wakeup", "out_n_mv")],
    "iq_modes":  [("iq_powerdown", "idd_na"), ("iq_wakeup", "wakeup_us"), ("iq_wakeup", "current_us"),
                  ("iq_wakeup", "output_us"), ("iq_hg_mix", "if_gain_db"), ("iq_hg_mix", "hg_gain_db"),
                  ("iq_hg_mix", "gain_step_db")],
    "iq_levels": [("iq_powerdown", "iref_mv"), ("iq_powerdown", "tail_bias_mv"),
                  ("iq_powerdown", "sink_bias_mv"), ("iq_powerdown", "rf_bias_mv"),
                  ("iq_powerdown", "lo_bias_mv"), ("iq_powerdown", "quad_bias_mv"), ("iq_powerdown", "out_mv"),
                  ("iq_wakeup", "idd_ua"), ("iq_wakeup", "out_i_p_mv"), ("iq_wakeup", "out_i_n_mv"),
                  ("iq_wakeup", "out_q_p_mv"), ("iq_wakeup", "out_q_n_mv")],
}


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
def corners(config=PARTS["mixer"].config):
    """Included corners (locked, or the project's own) first, then this file's crossings."""
    settings = tomllib.loads((ROOT / config).read_text())
    included, pending = [], [settings.get("include", [])]
    while pending:
        include = pending.pop()
        for path in [include] if isinstance(include, str) else include:
            loaded = tomllib.loads((ROOT / path).read_text())
            kind = "locked" if path.endswith(".limits.toml") else "project"
            included += [dict(corner, kind=kind) for corner in loaded.get("corner", [])]
            pending.append(loaded.get("include", []))
    order = {"locked": 0, "project": 1}
    included.sort(key=lambda corner: order[corner["kind"]])
    return included, [dict(corner, kind="crossing") for corner in settings.get("corner", [])]


def settings_only(corner_list):
    return [{key: value for key, value in corner.items() if key != "kind"} for corner in corner_list]


def same_crossings(first, second):
    """Stop when two configurations list different crossings, so that each part runs at the same ones."""
    if settings_only(first) != settings_only(second):
        names = [[corner.get("name", "?") for corner in crossing] for crossing in (first, second)]
        raise SystemExit(f"the crossings differ between {PARTS['mixer'].config} ({', '.join(names[0])}) "
                         f"and {PARTS['iq'].config} ({', '.join(names[1])})")


def passives(corner):
    if "res" not in corner and "cap" not in corner:
        return "nominal"
    return f"res {corner.get('res', 'nominal')}, cap {corner.get('cap', 'nominal')}"


# ------------------------------------------------------------------------------
# Marks
# ------------------------------------------------------------------------------
def rows_by_figure(configs=None):
    found = {}
    for config in configs or [part.config for part in PARTS.values()]:
        for name, row in config_rows(config).items():
            entry = (name, row)
            if entry not in found.setdefault(row["figure"], []):
                found[row["figure"]].append(entry)
    return found


def mark(outcome, name, rows):
    """'miss' where signoff missed a row on this figure, 'close' near a watched row, else ''."""
    watched = rows.get(f"{outcome.bench}.{name}", [])
    if any(row_name in outcome.missed for row_name, _ in watched):
        return "miss"
    for row_name, row in watched:
        if row_name not in CLOSE:
            continue
        if "min" in row and outcome.least(name) < row["min"] + CLOSE[row_name]:
            return "close"
        if "max" in row and outcome.greatest(name) > row["max"] - CLOSE[row_name]:
            return "close"
    return ""


def shown(outcome, name, rows):
    if outcome.failed:
        return "failed"
    if name not in outcome.figures:
        return "not printed"
    least, greatest = outcome.values(name)
    text = f"{least:.4g}" if f"{least:.4g}" == f"{greatest:.4g}" else f"{least:.4g} to {greatest:.4g}"
    flag = mark(outcome, name, rows)
    return f"{text} ({flag})" if flag else text


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
def columns(results):
    """Each table's columns, with any figure that no table names added to the last of its bench."""
    tables = {key: list(value) for key, value in TABLES.items()}
    named = {column for value in tables.values() for column in value}
    for outcome in results.values():
        for name in outcome.figures:
            if (outcome.bench, name) not in named:
                last = [key for key, value in tables.items() if any(bench == outcome.bench for bench, _ in value)][-1]
                tables[last].append((outcome.bench, name))
                named.add((outcome.bench, name))
    return tables


def netlist_words(results, part):
    said = {outcome.netlist for outcome in results.values()
            if outcome.bench in part.benches and outcome.bench not in part.schematic and not outcome.failed}
    said.discard(None)
    if said == {"schematic"}:
        return "the schematic"
    if said == {"extracted core"}:
        return "the extracted core"
    if "extracted core" in said:
        return "partly the extracted core, partly the schematic"
    return "netlists that signoff did not name"


def worst(results, names, bench, name, highest=False):
    """Lowest least value and its corner, or the highest greatest value, over the runs that printed it."""
    found = [(results[(bench, corner)].greatest(name) if highest else results[(bench, corner)].least(name), corner)
             for corner in names
             if (bench, corner) in results and not results[(bench, corner)].failed
             and name in results[(bench, corner)].figures]
    if not found:
        return None
    return max(found) if highest else min(found)


def limit(rows, figure, row_name, key):
    return next(row for name, row in rows[figure] if name == row_name)[key]


def printed(results, bench, name, corner):
    outcome = results.get((bench, corner))
    return outcome is not None and not outcome.failed and name in outcome.figures


def beyond(results, names, bench, name, target, highest=False):
    """Corners whose greatest value lies over a target, or whose least lies under it."""
    if highest:
        return [corner for corner in names if printed(results, bench, name, corner)
                and results[(bench, corner)].greatest(name) > target]
    return [corner for corner in names if printed(results, bench, name, corner)
            and results[(bench, corner)].least(name) < target]


def target_words(results, names, figure, target, unit, lies, meets, highest=False):
    """Where a figure misses a project target, or that it meets it wherever it was printed."""
    bench, name = figure.split(".")
    missed = beyond(results, names, bench, name, target, highest)
    silent = [corner for corner in names if not printed(results, bench, name, corner)]
    side = "over" if highest else "under"
    if missed:
        unknown = f", and {listed(silent)} gave no figure" if silent else ""
        return f"{lies} {side} the {target:g} {unit} target at {listed(missed)}{unknown}."
    if silent:
        return (f"{meets} the {target:g} {unit} target wherever it was printed, but "
                f"{listed(silent)} gave no figure.")
    return f"{meets} the {target:g} {unit} target at every corner."


def listed(words):
    return " and ".join([", ".join(words[:-1]), words[-1]] if len(words) > 1 else words)


def close_words(rows, row_names):
    """'within M of the ROW row (L)' for each row, joined into one clause."""
    words = []
    for row_name in row_names:
        row = next(row for entries in rows.values() for name, row in entries if name == row_name)
        bound = row["max"] if "max" in row else row["min"]
        words.append(f"within {CLOSE[row_name]:g} {row['unit']} of the {row_name} row ({bound:g} {row['unit']})")
    return ", ".join(words[:-1]) + " or " + words[-1] if len(words) > 1 else words[0]


def corner_table(corner_list):
    return rst_table(["Corner", "Kind", "Process", "Supply", "Temperature", "Passives"],
                     [[corner["name"], corner["kind"], corner["process"], f"{corner['vdd']:g}",
                       f"{corner['temp']:g}", passives(corner)] for corner in corner_list])


def mixer_summary(results, names, rows):
    gain = worst(results, names, "mix", "if_gain_db")
    margin = worst(results, names, "headroom", "rf_sat_margin_mv")
    leakage = worst(results, names, "mix", "lo_leakage_dbv", highest=True)
    said = []
    if gain:
        said.append(f"The lowest conversion gain is {gain[0]:.2f} dB, at {gain[1]}, against the row's "
                    f"{limit(rows, 'mix.if_gain_db', 'conversion_gain', 'min'):g} dB.")
    if margin:
        said.append(f"The lowest RF pair saturation margin is {margin[0]:.1f} mV, at {margin[1]}, against the "
                    f"row's {limit(rows, 'headroom.rf_sat_margin_mv', 'rf_headroom', 'min'):g} mV.")
    if leakage:
        said.append(f"The highest LO leakage is {leakage[0]:.1f} dBV, at {leakage[1]}, against the row's "
                    f"{limit(rows, 'mix.lo_leakage_dbv', 'lo_leakage', 'max'):g} dBV.")
    return said


def iq_summary(results, names, rows):
    gain = worst(results, names, "iq_mix", "if_gain_db")
    rejection = worst(results, names, "iq_mix", "irr_db")
    margin = worst(results, names, "iq_headroom", "rf_sat_margin_mv")
    said = []
    if gain:
        target = target_words(results, names, "iq_mix.if_gain_db", GAIN_TARGET, "dB",
                              "A channel lies", "Both channels meet")
        said.append(f"The lowest channel gain is {gain[0]:.2f} dB, at {gain[1]}, against the iq_gain row's "
                    f"{limit(rows, 'iq_mix.if_gain_db', 'iq_gain', 'min'):g} dB. {target}")
    if rejection:
        said.append(f"The lowest image rejection is {rejection[0]:.1f} dB, at {rejection[1]}, against the row's "
                    f"{limit(rows, 'iq_mix.irr_db', 'iq_image_rejection', 'min'):g} dB.")
    if margin:
        said.append(f"The lowest RF pair saturation margin is {margin[0]:.1f} mV, at {margin[1]}, against the "
                    f"row's {limit(rows, 'iq_headroom.rf_sat_margin_mv', 'iq_rf_headroom', 'min'):g} mV.")
    return said


def modes_summary(results, names, rows, prefix=""):
    """Worst power-down current, wake-up time and gain step of either top against rows and targets."""
    current = worst(results, names, f"{prefix}powerdown", "idd_na", highest=True)
    wakeup = worst(results, names, f"{prefix}wakeup", "wakeup_us", highest=True)
    step = worst(results, names, f"{prefix}hg_mix", "gain_step_db")
    channels = ("A channel lies", "Both channels meet") if prefix else ("The step lies", "The step meets")
    said = []
    if current:
        row = limit(rows, f"{prefix}powerdown.idd_na", f"{prefix}powerdown_current", "max")
        said.append(f"The highest power-down current is {current[0]:.3g} nA, at {current[1]}, against the "
                    f"{prefix}powerdown_current row's {row:g} nA. "
                    + target_words(results, names, f"{prefix}powerdown.idd_na", POWERDOWN_TARGET, "nA",
                                   "The current lies", "The current meets", highest=True))
    if wakeup:
        row = limit(rows, f"{prefix}wakeup.wakeup_us", f"{prefix}wakeup_time", "max")
        said.append(f"The longest wake-up is {wakeup[0]:.2f} us, at {wakeup[1]}, against the "
                    f"{prefix}wakeup_time row's {row:g} us. "
                    + target_words(results, names, f"{prefix}wakeup.wakeup_us", WAKEUP_TARGET, "us",
                                   "The wake-up lies", "The wake-up meets", highest=True))
    if step:
        row = limit(rows, f"{prefix}hg_mix.gain_step_db", f"{prefix}hg_gain", "min")
        said.append(f"The smallest gain step is {step[0]:.2f} dB, at {step[1]}, against the "
                    f"{prefix}hg_gain row's {row:g} dB. "
                    + target_words(results, names, f"{prefix}hg_mix.gain_step_db", STEP_TARGET, "dB", *channels))
    return said


def write_record(results, corner_sets, commit):
    rows = rows_by_figure()
    tables = columns(results)
    names = {key: [corner["name"] for corner in included + crossing]
             for key, (included, crossing) in corner_sets.items()}
    mixer_corners = sum(corner_sets["mixer"], [])
    iq_corners = sum(corner_sets["iq"], [])

    def table(key, part):
        headers = ["Corner"] + [name for _, name in tables[key]]
        return rst_table(headers, [[corner] + [shown(results[(bench, corner)], name, rows)
                                               for bench, name in tables[key]] for corner in names[part]])

    def paragraph(text):
        return [wrap(text), ""] if text else []

    marked = []
    for (bench, corner), outcome in results.items():
        if outcome.failed:
            continue
        for name in outcome.figures:
            missed = [row for row, _ in rows.get(f"{bench}.{name}", []) if row in outcome.missed]
            if mark(outcome, name, rows):
                rows_said = f", missed {', '.join(missed)}" * bool(missed)
                marked.append(f"- {corner}: {bench}.{name} = {shown(outcome, name, rows)}{rows_said}")
    failures = [f"- {bench} at {corner}: {outcome.failure}" for (bench, corner), outcome in results.items()
                if outcome.failed]

    if settings_only(iq_corners) == settings_only(mixer_corners):
        own = [corner["name"] for corner in corner_sets["iq"][0]]
        iq_corner_words = [wrap(f"The I/Q pair runs at the same corners, with {listed(own)} held by "
                                "signoff/mixer_iq.toml as corners of its own."), ""]
    else:
        iq_corner_words = ["The I/Q pair runs at these corners.", "", corner_table(iq_corners), ""]

    text = [
        ".. " + "-" * 76,
        ".. crossings.rst  written by sweeps/crossings.py",
        ".. " + "-" * 76,
        "",
        "=" * 35,
        "403 MHz Gilbert Mixer: Crossings",
        "=" * 35,
        "",
        wrap("The crossings cover what the three locked corners leave out, each at the lowest supply. "
             "They pair ss and ff with -20 C and 85 C, with resistors and capacitors both low and "
             "both high, and the skewed sf and fs corners with both temperatures and nominal passives. "
             "The shortest bench of each block and the benches of the power-down and high-gain modes run "
             "at every crossing and, for comparison, at the corners "
             "of signoff/mixer.toml (the three locked ones and those of the project's own) and of "
             "signoff/mixer_iq.toml, which CI holds every row at. For the single mixer, the mix bench covers the "
             "signal path, the tails bench the bias block and the tail sinks, the headroom bench the RF "
             "pair's saturation margin at the LO crossing, and benches/oppoint.sp the operating points of "
             "the RF pair and the replica feeds. For the I/Q pair, the iq_mix bench covers both channels, "
             "the image rejection, the LO swing at each quad's gates and the settling of sink_bias, and "
             "the iq_headroom bench the RF pair's saturation margin at each quad's crossing."),
        "",
        wrap("The modes run on both tops. The powerdown bench gives the supply current with en low, the "
             "wakeup bench the time from en rising until the supply current, the output levels, the bias "
             "lines and the IF gain of each 0.5 us window have settled with the RF on, and the hg_mix bench the conversion gain with hg low and with hg high, side by side "
             "in one run. The I/Q pair runs the same benches as iq_powerdown, iq_wakeup and iq_hg_mix."),
        "",
        wrap(f"The figures come from the runs of ``{COMMAND}`` on the circuit of commit {commit}, with "
             f"{netlist_words(results, PARTS['mixer'])} for mixer_core and "
             f"{netlist_words(results, PARTS['iq'])} for mixer_iq_core, and every other block from its "
             "extraction too, with the parallel fingers of each block merged into one instance "
             "(layout/merge_fingers.py). The oppoint bench reads its devices' levels from copies outside the circuit, "
             "so it runs on the extractions as the other benches do. Each run's log is under "
             "build/sweeps/crossings."),
        "",
        "1. Corners",
        "==========",
        "",
        "The corners of the single mixer are these (supply in V, temperature in C).",
        "",
        corner_table(mixer_corners),
        "",
        *iq_corner_words,
        "2. Signal path, tails and headroom",
        "==================================",
        "",
        wrap("The table gives each figure of the single mixer at each corner. A figure marked miss failed "
             "a row of signoff/mixer.toml or its limits. One marked close lies within "
             f"{CLOSE['conversion_gain']:g} dB of the gain row "
             f"({limit(rows, 'mix.if_gain_db', 'conversion_gain', 'min'):g} dB), within "
             f"{CLOSE['rf_headroom']:g} mV of the rf_headroom row "
             f"({limit(rows, 'headroom.rf_sat_margin_mv', 'rf_headroom', 'min'):g} mV) or within "
             f"{CLOSE['lo_leakage']:g} dB of the lo_leakage row "
             f"({limit(rows, 'mix.lo_leakage_dbv', 'lo_leakage', 'max'):g} dBV). Where a bench prints a "
             "figure twice, its range is given."),
        "",
        table("signal", "mixer"),
        "",
        *paragraph(" ".join(mixer_summary(results, names["mixer"], rows))),
        "3. RF pair and tails",
        "====================",
        "",
        wrap("The RF pair's operating point and the tail drain at each corner are these, with both quad "
             "gates at lo_bias."),
        "",
        table("pair", "mixer"),
        "",
        "4. Replica feeds",
        "================",
        "",
        wrap("The table lists the margins of the PMOS feeds of the rf_bias and lo_bias replicas, the "
             "lo_bias feed current, both gate biases, the IF and output levels and the follower sink "
             "margin."),
        "",
        table("feeds", "mixer"),
        "",
        "5. I/Q pair",
        "===========",
        "",
        "5.1 Channels, image rejection and headroom",
        "------------------------------------------",
        "",
        wrap("The table gives the I/Q pair's figures at each corner. The gain is the range over both "
             "channels, the image rejection is taken after an ideal quadrature combiner without mismatch, "
             "and the RF pair margin is the range over both sides at both quads' crossings. A figure marked "
             "miss failed a row of signoff/mixer_iq.toml. One marked close lies within "
             f"{CLOSE['iq_gain']:g} dB of the iq_gain row "
             f"({limit(rows, 'iq_mix.if_gain_db', 'iq_gain', 'min'):g} dB) or within "
             f"{CLOSE['iq_rf_headroom']:g} mV of the iq_rf_headroom row "
             f"({limit(rows, 'iq_headroom.rf_sat_margin_mv', 'iq_rf_headroom', 'min'):g} mV)."),
        "",
        table("iq", "iq"),
        "",
        *paragraph(" ".join(iq_summary(results, names["iq"], rows))),
        "5.2 Channels and LO drive",
        "-------------------------",
        "",
        wrap("The table lists the gain of each channel, the IF purity and quad gate mean over both "
             "channels, the LO fundamental at each quad's gates (differential, peak) and the drift of "
             "sink_bias over the measured window."),
        "",
        table("iq_drive", "iq"),
        "",
        "6. Power-down, wake-up and high gain",
        "====================================",
        "",
        "6.1 Single mixer",
        "----------------",
        "",
        wrap("The table gives the supply current with en low (the 10 uA reference apart), the wake-up time "
             "with the settling times of the supply current and of the output levels, the gain with hg "
             "low and with hg high, the step between them and the IF purity in each mode. A figure marked "
             "close lies " + close_words(rows, ["powerdown_current", "wakeup_time", "hg_gain"]) + "."),
        "",
        table("modes", "mixer"),
        "",
        *paragraph(" ".join(modes_summary(results, names["mixer"], rows))),
        wrap("The bias lines and the output level out_p with en low come from the powerdown bench, and the "
             "settled supply current and output levels after wake-up from the wakeup bench."),
        "",
        table("levels", "mixer"),
        "",
        "6.2 I/Q pair",
        "------------",
        "",
        wrap("The table gives the same figures for the I/Q pair, with the gains and the step as the range "
             "over both channels. A figure marked close lies "
             + close_words(rows, ["iq_powerdown_current", "iq_wakeup_time", "iq_hg_gain"]) + "."),
        "",
        table("iq_modes", "iq"),
        "",
        *paragraph(" ".join(modes_summary(results, names["iq"], rows, prefix="iq_"))),
        wrap("The bias lines, quad_bias and the output level out_i_p with en low come from the "
             "iq_powerdown bench, and the settled supply current and the four output levels after wake-up "
             "from the iq_wakeup bench."),
        "",
        table("iq_levels", "iq"),
        "",
        "7. Misses and close cases",
        "=========================",
        "",
    ]
    if marked:
        text += ["These figures missed a row or came close to one.", "", *marked, ""]
    else:
        text += ["No figure missed a row or came close to one.", ""]
    text += ["8. Failed runs", "==============", ""]
    if failures:
        text += [f"{len(failures)} of the {len(results)} runs gave no figure, for these reasons.", "", *failures, ""]
    else:
        text += [f"Every one of the {len(results)} runs printed its figures.", ""]
    RECORD.write_text("\n".join(text))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def jobs_of(corner_sets):
    jobs = []
    for key, part in PARTS.items():
        included, crossing = corner_sets[key]
        jobs += [Job(bench, corner["name"], part.config, BUILD / f"{bench}_{corner['name']}",
                     schematic=bench in part.schematic, core=part.core)
                 for bench in part.benches for corner in included + crossing]
    return sorted(jobs, key=lambda job: FIRST.index(job.bench) if job.bench in FIRST else len(FIRST))


def main():
    corner_sets = {key: corners(part.config) for key, part in PARTS.items()}
    same_crossings(corner_sets["mixer"][1], corner_sets["iq"][1])
    commit = circuit_commit()
    jobs = jobs_of(corner_sets)
    outcomes = run_pool(jobs)
    results = {(job.bench, job.corner): outcome for job, outcome in zip(jobs, outcomes)}

    write_record(results, corner_sets, commit)
    failed = sum(outcome.failed for outcome in outcomes)
    print(f"{RECORD.relative_to(ROOT)} written, {failed} of {len(outcomes)} runs failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
