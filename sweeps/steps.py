# ------------------------------------------------------------------------------
# steps.py: time step and tolerance of the long benches
# ------------------------------------------------------------------------------
import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from sweeps.runs import ROOT, WORKERS, Job, Unreadable, circuit_commit, rst_table, run_one, wrap

BUILD   = ROOT / "build" / "sweeps" / "steps"
CORNERS = ("tt", "slow_cold")
SAMPLES = 8                 # mismatch samples a setting, the first of the bench's fixed seeds
MIXER   = "signoff/mixer.toml"
IQ      = "signoff/mixer_iq.toml"


@dataclass(frozen=True)
class Study:
    bench:     str
    config:    str
    parameter: str
    settings:  tuple        # finest first
    figures:   dict         # least of each: the move allowed to the coarsest setting kept
    corners:   tuple = CORNERS
    samples:   int | None = None
    unit:      str = "dB"   # of every figure's allowance
    variable:  bool = False # an entry of the configuration's [vars], not a deck parameter


STEP_METHOD = ("Each bench named below was run through ``signoff sim`` at each setting of its maximum time "
               "step (tmax), relative tolerance or settling time before the window, with the netlists that "
               "the configurations name and every other setting at its deck's value. "
               f"A mismatch bench ran its first {SAMPLES} fixed-seed samples at each setting, and "
               "its figure is the worst image rejection of those samples.")


@dataclass(frozen=True)
class StudySet:
    command: str
    record:  Path
    title:   str
    studies: dict
    method:  str = STEP_METHOD


# The IIP3, IIP2 and mismatch benches: 0.1 dB, and 0.5 dB for image rejection
LONG = StudySet("make steps", ROOT / "doc" / "steps.rst", "Step and tolerance of long benches", {
    "iip3":        Study("iip3", MIXER, "tmax", ("5p", "10p", "20p"), {"iip3_dbm": 0.1}),
    "hg_iip3":     Study("hg_iip3", MIXER, "tmax", ("5p", "10p", "20p"), {"iip3_dbm": 0.1}),
    "iip2":        Study("iip2", MIXER, "tmax", ("5p", "10p", "20p"),
                         {"iip2_dbm": 0.1, "iip3_lower_dbm": 0.1, "iip3_upper_dbm": 0.1}),
    "iq_iip3":     Study("iq_iip3", IQ, "tmax", ("5p", "10p", "20p"), {"iip3_dbm": 0.1}),
    "iq_mismatch": Study("iq_mismatch", IQ, "tolerance", ("1e-5", "1e-4"), {"irr_db": 0.5},
                         corners=("tt",), samples=SAMPLES),
})

# Every other transient that a row reads, with the same allowances. A gain, a
# level or a purity in dB may move 0.1 dB, and the wake-up time 20 ns, a
# hundredth of the figure.
TRANSIENTS = StudySet("make steps-transients", ROOT / "doc" / "steps_transients.rst",
                      "Step and tolerance of the other transients", {
    "mix":                   Study("mix", MIXER, "tolerance", ("1e-5", "1e-4"),
                                   {"if_gain_db": 0.1, "if_purity_db": 0.1, "lo_leakage_dbv": 0.1}),
    "hg_mix":                Study("hg_mix", MIXER, "tolerance", ("1e-5", "1e-4"), {"gain_step_db": 0.1}),
    "iip3 tolerance":        Study("iip3", MIXER, "tolerance", ("1e-5", "1e-4"), {"iip3_dbm": 0.1}),
    "hg_iip3 tolerance":     Study("hg_iip3", MIXER, "tolerance", ("1e-5", "1e-4"), {"iip3_dbm": 0.1}),
    "wakeup":                Study("wakeup", MIXER, "tmax", ("25p", "50p", "100p"), {"wakeup_us": 0.02},
                                   unit="us"),
    "iq_mix":                Study("iq_mix", IQ, "tolerance", ("1e-5", "1e-4"),
                                   {"if_gain_db": 0.1, "irr_db": 0.5}),
    "iq_hg_mix":             Study("iq_hg_mix", IQ, "tolerance", ("1e-5", "1e-4"), {"gain_step_db": 0.1}),
    "iq_iip3 tolerance":     Study("iq_iip3", IQ, "tolerance", ("1e-5", "1e-4"), {"iip3_dbm": 0.1}),
    "iq_wakeup":             Study("iq_wakeup", IQ, "tmax", ("25p", "50p", "100p"), {"wakeup_us": 0.02},
                                   unit="us"),
    "iq_mismatch tmax":      Study("iq_mismatch", IQ, "tmax", ("25p", "50p"), {"irr_db": 0.5},
                                   corners=("tt",), samples=SAMPLES),
})

# The mismatch bench's settling time before its one-period window, with the
# allowance of its image rejection
SETTLING = StudySet("make steps-settling", ROOT / "doc" / "steps_settling.rst",
                    "Settling time of the mismatch bench", {
    "iq_mismatch settle": Study("iq_mismatch", IQ, "settle", ("500n", "250n", "125n"), {"irr_db": 0.5},
                                corners=("tt",), samples=SAMPLES),
})

# Every bench that a row of either top level reads without mismatch, on
# Magic's netlists finger by finger and with the parallel fingers merged. The
# mix bench's purity at slow_cold lies 0.1 dB from its converged value at
# reltol 1e-5 on either netlist, so its tolerance is compared here as well.
NETLIST_METHOD = ("Each bench named below was run through ``signoff sim`` on both netlists of every drawn "
                  "block that its configuration can name through its netlists entry: magic, the netlists "
                  "that Magic extracts, one instance a finger, and merged, the same netlists with each group "
                  "of parallel fingers as one instance (layout/merge_fingers.py). Every deck setting is its "
                  "deck's own. The benches of the mismatch rows are left out, because merged fingers draw "
                  "their mismatch as one instance and no sample can be paired with one of the other netlists. "
                  "The mix bench was also run at each relative tolerance on the merged netlists.")


def merged(bench, config, figures, unit="dB"):
    return Study(bench, config, "netlists", ("magic", "merged"), figures, unit=unit, variable=True)


NETLISTS = StudySet("make steps-netlists", ROOT / "doc" / "steps_netlists.rst", "Netlists of the drawn blocks", {
    "mix":          merged("mix", MIXER, {"if_gain_db": 0.1, "if_purity_db": 0.1, "lo_leakage_dbv": 0.1}),
    "mix tolerance": Study("mix", MIXER, "tolerance", ("1e-7", "1e-6", "1e-5"),
                           {"if_gain_db": 0.1, "if_purity_db": 0.1, "lo_leakage_dbv": 0.1}),
    "iip3":         merged("iip3", MIXER, {"iip3_dbm": 0.1}),
    "iip2":         merged("iip2", MIXER, {"iip2_dbm": 0.1, "iip3_lower_dbm": 0.1, "iip3_upper_dbm": 0.1}),
    "current":      merged("current", MIXER, {"idd_ua": 2}, unit="uA"),
    "tails":        merged("tails", MIXER, {"tail_error_pct": 0.2}, unit="percentage points"),
    "headroom":     merged("headroom", MIXER, {"rf_sat_margin_mv": 2}, unit="mV"),
    "noise":        merged("noise", MIXER, {"nf_dsb_db": 0.1}),
    "powerdown":    merged("powerdown", MIXER, {"idd_na": 0.1}, unit="nA"),
    "wakeup":       merged("wakeup", MIXER, {"wakeup_us": 0.02}, unit="us"),
    "hg_mix":       merged("hg_mix", MIXER, {"gain_step_db": 0.1}),
    "hg_iip3":      merged("hg_iip3", MIXER, {"iip3_dbm": 0.1}),
    "hg_noise":     merged("hg_noise", MIXER, {"nf_dsb_db": 0.1}),
    "model":        merged("model", MIXER, {"gain_error_db": 0.1}),
    "hg_model":     merged("hg_model", MIXER, {"hg_gain_error_db": 0.1}),
    "iq_mix":       merged("iq_mix", IQ, {"if_gain_db": 0.1, "irr_db": 0.5}),
    "iq_iip3":      merged("iq_iip3", IQ, {"iip3_dbm": 0.1}),
    "iq_current":   merged("iq_current", IQ, {"idd_ua": 2}, unit="uA"),
    "iq_headroom":  merged("iq_headroom", IQ, {"rf_sat_margin_mv": 2}, unit="mV"),
    "iq_noise":     merged("iq_noise", IQ, {"nf_dsb_db": 0.1}),
    "iq_powerdown": merged("iq_powerdown", IQ, {"idd_na": 0.1}, unit="nA"),
    "iq_wakeup":    merged("iq_wakeup", IQ, {"wakeup_us": 0.02}, unit="us"),
    "iq_hg_mix":    merged("iq_hg_mix", IQ, {"gain_step_db": 0.1}),
}, method=NETLIST_METHOD)

SETS = {"long": LONG, "transients": TRANSIENTS, "settling": SETTLING, "netlists": NETLISTS}


def jobs(studies):
    """Every setting of every study at its corners, the slowest settings first, by study name."""
    found = []
    for name, study in studies.items():
        for corner in study.corners:
            for index, setting in enumerate(study.settings):
                folder = BUILD / f"{name.replace(' ', '_')}_{corner}_{setting}"
                assignment = f"{study.parameter}={setting}"
                job = Job(study.bench, corner, study.config, folder,
                          core="mixer_iq_core" if study.config == IQ else "mixer_core",
                          at="" if study.variable else assignment,
                          define=assignment if study.variable else "", samples=study.samples)
                found.append((index, name, setting, job))
    return [(name, setting, job) for _, name, setting, job in sorted(found, key=lambda item: item[0])]


def moves(results, studies, name, corner):
    """Each setting's move of each figure from the finest setting, in the figure's unit."""
    study = studies[name]
    finest = results[(name, corner, study.settings[0])]
    return {setting: {figure: abs(results[(name, corner, setting)].least(figure) - finest.least(figure))
                      for figure in study.figures}
            for setting in study.settings}


def largest(move):
    return max(move.values())


def chosen(results, studies, name):
    """The coarsest setting whose figures move less than allowed at every corner."""
    study = studies[name]
    kept = study.settings[0]
    for setting in study.settings[1:]:
        if all(moves(results, studies, name, corner)[setting][figure] < allowed
               for corner in study.corners for figure, allowed in study.figures.items()):
            kept = setting
        else:
            break
    return kept


def settings_words(study):
    return f"on each of its {study.parameter}" if study.variable else f"at each {study.parameter}"


def finest_words(study):
    return f"the {study.settings[0]} {study.parameter}" if study.variable else "the finest setting"


def write_record(chosen_set, results, seconds, commit):
    studies = chosen_set.studies
    record = chosen_set.record.relative_to(ROOT)
    rule = "=" * len(chosen_set.title)
    text = [
        ".. " + "-" * 76,
        f".. {record.name}  {chosen_set.title.lower()} (generated by sweeps/steps.py)",
        ".. " + "-" * 76,
        "",
        rule,
        chosen_set.title,
        rule,
        "",
        wrap(f"Written by ``{chosen_set.command}`` on commit {commit}. {chosen_set.method} A setting is kept when every "
             "figure moves by less than its allowance from the finest setting at every corner, and "
             "no coarser setting is tried once one is refused. "
             "Run times are wall times with up to eight runs side by side."),
        "",
    ]
    for number, (name, study) in enumerate(studies.items(), start=1):
        title = f"{number}. {name}"
        allowances = ", ".join(f"{figure} {allowed} {study.unit}" for figure, allowed in study.figures.items())
        rows = []
        for corner in study.corners:
            move = moves(results, studies, name, corner)
            for setting in study.settings:
                outcome = results[(name, corner, setting)]
                rows.append([corner, setting, *(f"{outcome.least(figure):.3f}" for figure in study.figures),
                             f"{largest(move[setting]):.3f}", f"{seconds[(name, corner, setting)]:.0f}"])
        text += [title, "=" * len(title), "",
                 wrap(f"The figures of the {study.bench} bench of {study.config} {settings_words(study)}, "
                      f"and the largest move of any figure from {finest_words(study)}. "
                      f"Allowed: {allowances}. {chosen(results, studies, name)} is kept."),
                 "",
                 rst_table(["Corner", study.parameter, *study.figures, "Move", "Time (s)"], rows),
                 ""]
    chosen_set.record.write_text("\n".join(text))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="step and tolerance comparison of the long benches")
    parser.add_argument("--set", choices=sorted(SETS), default="long", help="which studies, and their record")
    parser.add_argument("--workers", type=int, default=WORKERS, help="signoff sim runs at a time")
    options = parser.parse_args(arguments)
    chosen_set = SETS[options.set]
    studies = chosen_set.studies
    commit = circuit_commit()
    seconds = {}

    def work(item):
        name, setting, job = item
        key = (name, job.corner, setting)
        started = time.monotonic()
        outcome = run_one(job)
        seconds[key] = time.monotonic() - started
        print(f"{name} {job.corner} {setting}: {'failed' if outcome.failed else 'done'}", flush=True)
        return key, outcome

    with ThreadPoolExecutor(max_workers=options.workers) as pool:
        results = dict(pool.map(work, jobs(studies)))
    failed = [f"{' '.join(key)}: {outcome.failure}" for key, outcome in results.items() if outcome.failed]
    if failed:
        print("steps: runs failed:\n  " + "\n  ".join(failed), file=sys.stderr)
        return 1
    try:
        write_record(chosen_set, results, seconds, commit)
    except Unreadable as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1
    for name, study in studies.items():
        print(f"{name}: {study.parameter} = {chosen(results, studies, name)}")
    print(f"{chosen_set.record.relative_to(ROOT)} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
