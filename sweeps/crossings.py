# ------------------------------------------------------------------------------
# crossings.py: shortest bench of each block at the crossings
# ------------------------------------------------------------------------------
import sys
import tomllib

from sweeps.runs import ROOT, Job, circuit_commit, config_rows, rst_table, run_pool, wrap

CONFIG  = "sweeps/crossings.toml"
BENCHES = ("mix", "tails", "headroom", "oppoint")
BUILD   = ROOT / "build" / "sweeps" / "crossings"
RECORD  = ROOT / "doc" / "crossings.rst"
COMMAND = "make crossings"

# Margins above a row's least value that mark a figure as close
CLOSE = {
    "conversion_gain": 1.0,                        # dB
    "rf_headroom":     20.0,                       # mV
}

# Figure columns of each table, by bench
TABLES = {
    "signal": [("mix", "if_gain_db"), ("mix", "if_purity_db"), ("mix", "gate_mean_mv"),
               ("tails", "tail_error_pct"), ("headroom", "rf_sat_margin_mv")],
    "pair":   [("oppoint", "rf_gm_ms"), ("oppoint", "rf_gmid"), ("oppoint", "degeneration"),
               ("oppoint", "rs_ohm"), ("oppoint", "tail_drain_mv"), ("oppoint", "tail_margin_mv")],
    "feeds":  [("oppoint", "feed_rf_margin_mv"), ("oppoint", "feed_lo_margin_mv"), ("oppoint", "feed_lo_ua"),
               ("oppoint", "rf_bias_mv"), ("oppoint", "lo_bias_mv"), ("oppoint", "if_mv"),
               ("oppoint", "out_mv"), ("oppoint", "sink_margin_mv")],
}


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
def corners():
    """Included corners (locked, or the project's own) first, then this file's crossings."""
    settings = tomllib.loads((ROOT / CONFIG).read_text())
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


def passives(corner):
    if "res" not in corner and "cap" not in corner:
        return "nominal"
    return f"res {corner.get('res', 'nominal')}, cap {corner.get('cap', 'nominal')}"


# ------------------------------------------------------------------------------
# Marks
# ------------------------------------------------------------------------------
def rows_by_figure():
    found = {}
    for name, row in config_rows(CONFIG).items():
        found.setdefault(row["figure"], []).append((name, row))
    return found


def mark(outcome, name, rows):
    """'miss' where signoff missed a row on this figure, 'close' near a watched row, else ''."""
    watched = rows.get(f"{outcome.bench}.{name}", [])
    if any(row_name in outcome.missed for row_name, _ in watched):
        return "miss"
    for row_name, row in watched:
        if row_name in CLOSE and "min" in row and outcome.least(name) < row["min"] + CLOSE[row_name]:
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


def netlist_words(results):
    said = {outcome.netlist for outcome in results.values() if outcome.bench != "oppoint" and not outcome.failed}
    said.discard(None)
    if said == {"schematic"}:
        return "the schematic"
    if said == {"extracted core"}:
        return "the extracted core"
    if "extracted core" in said:
        return "partly the extracted core, partly the schematic"
    return "netlists that signoff did not name"


def worst(results, names, bench, name):
    found = [(results[(bench, corner)].least(name), corner) for corner in names
             if not results[(bench, corner)].failed and name in results[(bench, corner)].figures]
    return min(found) if found else None


def write_record(results, included, crossing, commit):
    rows = rows_by_figure()
    tables = columns(results)
    names = [corner["name"] for corner in included + crossing]

    def table(key):
        headers = ["Corner"] + [name for _, name in tables[key]]
        return rst_table(headers, [[corner] + [shown(results[(bench, corner)], name, rows)
                                               for bench, name in tables[key]] for corner in names])

    corner_rows = [[corner["name"], corner["kind"], corner["process"],
                    f"{corner['vdd']:g}", f"{corner['temp']:g}", passives(corner)] for corner in included + crossing]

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

    gain = worst(results, names, "mix", "if_gain_db")
    margin = worst(results, names, "headroom", "rf_sat_margin_mv")
    gain_row = next(row for name, row in rows["mix.if_gain_db"] if name == "conversion_gain")["min"]
    headroom_row = next(row for name, row in rows["headroom.rf_sat_margin_mv"] if name == "rf_headroom")["min"]
    summary = []
    if gain:
        summary.append(f"The lowest conversion gain is {gain[0]:.2f} dB, at {gain[1]}, against the row's "
                       f"{gain_row:g} dB.")
    if margin:
        summary.append(f"The lowest RF pair saturation margin is {margin[0]:.1f} mV, at {margin[1]}, "
                       f"against the row's {headroom_row:g} mV.")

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
             "The shortest bench of each block runs at every crossing and, for comparison, at the corners "
             "of signoff/mixer.toml: the three locked ones and those of the project's own, which CI holds "
             "every row at. The mix bench covers the signal path, the tails bench the bias block "
             "and the tail sinks, the headroom bench the RF pair's saturation margin at the LO crossing, "
             "and benches/oppoint.sp the operating points of the RF pair and the replica feeds."),
        "",
        wrap(f"The figures come from the runs of ``{COMMAND}`` on the circuit of commit {commit}, with "
             f"{netlist_words(results)} for mixer_core. The oppoint bench reads devices by name, so it "
             "always runs on the schematic. Each run's log is under build/sweeps/crossings."),
        "",
        "1. Corners",
        "==========",
        "",
        "The corners are these (supply in V, temperature in C).",
        "",
        rst_table(["Corner", "Kind", "Process", "Supply", "Temperature", "Passives"], corner_rows),
        "",
        "2. Signal path, tails and headroom",
        "==================================",
        "",
        wrap("The table gives each figure at each corner. A figure marked miss failed a row of "
             f"signoff/mixer.toml or its limits. One marked close lies within {CLOSE['conversion_gain']:g} dB "
             f"of the gain row ({gain_row:g} dB) or within {CLOSE['rf_headroom']:g} mV of the rf_headroom "
             f"row ({headroom_row:g} mV). Where a bench prints a figure twice, its range is given."),
        "",
        table("signal"),
        "",
        *[wrap(" ".join(summary)), ""] * bool(summary),
        "3. RF pair and tails",
        "====================",
        "",
        wrap("The RF pair's operating point and the tail drain at each corner are these, with both quad "
             "gates at lo_bias."),
        "",
        table("pair"),
        "",
        "4. Replica feeds",
        "================",
        "",
        wrap("The table lists the margins of the PMOS feeds of the rf_bias and lo_bias replicas, the "
             "lo_bias feed current, both gate biases, the IF and output levels and the follower sink "
             "margin."),
        "",
        table("feeds"),
        "",
        "5. Misses and close cases",
        "=========================",
        "",
    ]
    if marked:
        text += ["These figures missed a row or came close to one.", "", *marked, ""]
    else:
        text += ["No figure missed a row or came close to one.", ""]
    text += ["6. Failed runs", "==============", ""]
    if failures:
        text += [f"{len(failures)} of the {len(results)} runs gave no figure, for these reasons.", "", *failures, ""]
    else:
        text += [f"Every one of the {len(results)} runs printed its figures.", ""]
    RECORD.write_text("\n".join(text))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    included, crossing = corners()
    commit = circuit_commit()
    names = [corner["name"] for corner in included + crossing]
    jobs = [Job(bench, corner, CONFIG, BUILD / f"{bench}_{corner}", schematic=bench == "oppoint")
            for bench in BENCHES for corner in names]
    outcomes = run_pool(jobs)
    results = {(job.bench, job.corner): outcome for job, outcome in zip(jobs, outcomes)}

    write_record(results, included, crossing, commit)
    failed = sum(outcome.failed for outcome in outcomes)
    print(f"{RECORD.relative_to(ROOT)} written, {failed} of {len(outcomes)} runs failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
