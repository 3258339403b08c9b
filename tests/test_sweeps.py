# ------------------------------------------------------------------------------
# test_sweeps.py: signoff output parsing and sweep arithmetic
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from sweeps import crossings, degeneration
from sweeps.runs import Job, Outcome, Unreadable, config_cells, netlist_of, parse_figures, read_outcome, rst_table

MIX_OUTPUT = """\
mix tt: if_gain_db=7.2468, if_purity_db=90.725, gate_mean_mv=-0.0056102
row function_tt, met on the schematic: 7.24684 dB (at least 2) at tt
row function, met on the schematic: 90.7247 dB (at least 30) at tt
row conversion_gain, met on the schematic: 7.24684 dB (at least 2) at tt
Not a sign-off. Schematic of lo_coupling, bias_gen, rf_coupling, mixer_core, mixer_loads and 1 more; runs in x/spec
"""

MISSED_OUTPUT = """\
headroom tt: rf_sat_margin_mv=12.5..174.54
row rf_headroom, missed on the schematic: 12.5 mV (at least 50) at tt; 2 values from 12.5 to 174.54, 1 outside
Not a sign-off. Schematic of bias_gen, rf_coupling, mixer_core, mixer_loads, if_follower; runs in x/spec
"""

IQ_STEP_OUTPUT = """\
iq_hg_mix ss_cold_low: if_gain_db=6.9912..6.9977, hg_gain_db=9.6025..9.6093, gain_step_db=2.6113..2.6116
row iq_hg_gain, met on the schematic: 2.6113 dB (at least 1.5) at ss_cold_low; 2 values from 2.6113 to 2.6116
Not a sign-off. Schematic of iq_lo_coupling, bias_gen, rf_coupling, iq_gate_bias, iq_loads and 1 more; runs in x/spec
"""

POWERDOWN_OUTPUT = """\
powerdown ss_cold_low: idd=-2.4494e-10, idd_na=0.24494, iref_mv=215.77, out_mv=1496.7
row powerdown_current, met on the schematic: 0.24494 nA (at most 1000) at ss_cold_low
Not a sign-off. Schematic of lo_coupling, bias_gen, rf_coupling, mixer_loads, if_follower; runs in x/spec
"""

FAILED_OUTPUT = """\
bad tt: ngspice: Error: RHS "v(nonexistent)" invalid, Error: &x: no such variable. and 1 more; see x/run.log
Not a sign-off. Configured netlists; runs in x/spec
"""


# ------------------------------------------------------------------------------
# Figure lines
# ------------------------------------------------------------------------------
def test_known_line():
    figures = parse_figures("if_gain_db=7.2468, if_purity_db=90.725, gate_mean_mv=-0.0056102")
    assert figures == {"if_gain_db": (7.2468, 7.2468), "if_purity_db": (90.725, 90.725),
                       "gate_mean_mv": (-0.0056102, -0.0056102)}


def test_range_and_exponent():
    figures = parse_figures("rf_sat_margin_mv=12.5..174.54, tail_error_pct=-6.3434..-5.4908, idd_ua=2.77e+02")
    assert figures["rf_sat_margin_mv"] == (12.5, 174.54)
    assert figures["tail_error_pct"] == (-6.3434, -5.4908)
    assert figures["idd_ua"] == (277.0, 277.0)


def test_counted_figures_are_left_out():
    figures = parse_figures("nf_dsb_db=23.898..23.905, i_gain_db=7.4958, q_gain_db=7.489..7.5 and 28 more")
    assert figures["nf_dsb_db"] == (23.898, 23.905)
    assert figures["q_gain_db"] == (7.489, 7.5)
    assert len(figures) == 3


@pytest.mark.parametrize("text", [
    "",
    "and 28 more",
    "if_gain_db=7.2, and 28 more",
    "ngspice: Error: RHS invalid and 1 more",
    "if_gain_db=",
    "if_gain_db=nan",
    "if_gain_db=inf",
    "if_gain_db=7.2, and more",
    "if_gain_db=7.2,if_purity_db=90",
    "if_gain_db=7.2, if_gain_db=7.3",
    "no line 'name = number' was printed",
])
def test_garbled_line_raises(text):
    with pytest.raises(Unreadable):
        parse_figures(text)


# ------------------------------------------------------------------------------
# Whole runs
# ------------------------------------------------------------------------------
def test_known_run():
    outcome = read_outcome(MIX_OUTPUT, "mix", "tt", 0)
    assert not outcome.failed
    assert outcome.least("if_gain_db") == 7.2468
    assert outcome.missed == []
    assert outcome.netlist == "schematic"


def test_missed_row_keeps_figures():
    outcome = read_outcome(MISSED_OUTPUT, "headroom", "tt", 1)
    assert not outcome.failed
    assert outcome.missed == ["rf_headroom"]
    assert (outcome.least("rf_sat_margin_mv"), outcome.greatest("rf_sat_margin_mv")) == (12.5, 174.54)


def test_failed_run_has_reason_and_no_figure():
    outcome = read_outcome(FAILED_OUTPUT, "bad", "tt", 1)
    assert outcome.failed
    assert "ngspice: Error" in outcome.failure
    assert outcome.figures == {}
    with pytest.raises(Unreadable):
        outcome.least("x_mv")


@pytest.mark.parametrize("output, bench, status", [
    ("empty tt: no line 'name = number' was printed\n", "empty", 0),
    ("SIGNOFF ERROR: there is no corner nocorner; there are tt, slow_cold, fast_hot\n", "tails", 2),
    ("", "mix", 0),
    (MIX_OUTPUT, "mix", 1),
    (MIX_OUTPUT, "mix", -9),
    (MIX_OUTPUT, "tails", 0),
])
def test_run_without_figures_fails(output, bench, status):
    outcome = read_outcome(output, bench, "tt", status)
    assert outcome.failed
    assert outcome.failure
    assert outcome.figures == {}


def test_mode_runs_keep_figures():
    step = read_outcome(IQ_STEP_OUTPUT, "iq_hg_mix", "ss_cold_low", 0, "mixer_iq_core")
    current = read_outcome(POWERDOWN_OUTPUT, "powerdown", "ss_cold_low", 0)
    assert step.values("gain_step_db") == (2.6113, 2.6116)
    assert step.netlist is None
    assert current.least("idd_na") == 0.24494
    assert current.figures["idd"] == (-2.4494e-10, -2.4494e-10)
    assert current.netlist == "extracted core"


@pytest.mark.parametrize("output, bench", [
    (IQ_STEP_OUTPUT.replace("2.6113..2.6116", "2.6113..nan"), "iq_hg_mix"),
    (IQ_STEP_OUTPUT.replace("iq_hg_mix ss_cold_low: ", "iq_hg_mix ss_cold_low:"), "iq_hg_mix"),
    (POWERDOWN_OUTPUT.replace("out_mv=1496.7", "idd_na=0.3"), "powerdown"),
    (POWERDOWN_OUTPUT.splitlines()[1] + "\n", "powerdown"),
    ("wakeup ss_cold_low: wakeup_us=1.1\nwakeup ss_cold_low: wakeup_us=1.2\n", "wakeup"),
    ("wakeup_post: the last 0.5 us drifts by 3 mV\n", "wakeup"),
])
def test_garbled_mode_run_fails(output, bench):
    outcome = read_outcome(output, bench, "ss_cold_low", 0)
    assert outcome.failed
    assert outcome.figures == {}


def test_missing_figure_raises():
    outcome = read_outcome(MIX_OUTPUT, "mix", "tt", 0)
    with pytest.raises(Unreadable):
        outcome.least("iip3_dbm")


@pytest.mark.parametrize("line, netlist", [
    ("Not a sign-off. Schematic of bias_gen, rf_coupling, mixer_core, mixer_loads, if_follower; runs in x", "schematic"),
    ("Not a sign-off. Schematic of bias_gen, rf_coupling, mixer_loads, if_follower; runs in x", "extracted core"),
    ("Not a sign-off. Schematic of lo_coupling, bias_gen, rf_coupling, mixer_loads, if_follower and 1 more; runs in x",
     None),
    ("Not a sign-off. Configured netlists; runs in x", "extracted core"),
    ("mix tt: if_gain_db=7.2", None),
])
def test_netlist_said(line, netlist):
    assert netlist_of(line) == netlist


MIXER_IQ_CELLS = ("mixer_iq_core", "iq_loads", "if_follower", "bias_gen", "rf_coupling", "iq_lo_coupling",
                  "iq_gate_bias")


@pytest.mark.parametrize("named, drawn, netlist", [
    ("iq_lo_coupling, bias_gen, rf_coupling, iq_gate_bias, iq_loads and 1 more", ("mixer_iq_core",),
     "extracted core"),
    ("iq_lo_coupling, bias_gen, rf_coupling, iq_gate_bias, iq_loads and 2 more", ("mixer_iq_core",), "schematic"),
    ("iq_lo_coupling, bias_gen, rf_coupling, iq_gate_bias and 1 more", ("mixer_iq_core", "iq_loads", "if_follower"),
     None),
    ("iq_lo_coupling, bias_gen, rf_coupling, iq_gate_bias and 1 more", ("mixer_iq_core", "iq_loads"),
     "extracted core"),
    ("iq_lo_coupling, bias_gen, rf_coupling, iq_gate_bias, iq_loads and 1 more", ("iq_loads",), None),
])
def test_counted_cells_read_from_the_configuration(named, drawn, netlist):
    line = f"Not a sign-off. Schematic of {named}; runs in x"
    assert netlist_of(line, "mixer_iq_core", MIXER_IQ_CELLS, drawn) == netlist
    assert netlist_of(line, "mixer_iq_core") is None


def test_configuration_cells_and_layouts():
    cells, drawn = config_cells("signoff/mixer_iq.toml")
    assert set(cells) == set(MIXER_IQ_CELLS)
    assert "mixer_iq_core" in drawn
    assert set(drawn) <= set(cells)
    assert config_cells("signoff/no_such.toml") == ((), ())


def test_table_refuses_empty_cell():
    assert rst_table(["Corner", "Gain"], [["tt", "7.25"]]).splitlines()[1].split() == ["Corner", "Gain"]
    with pytest.raises(ValueError):
        rst_table(["Corner", "Gain"], [["tt", ""]])


# ------------------------------------------------------------------------------
# Crossing marks
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("bench, name, value, missed, flag", [
    ("mix", "if_gain_db", 7.25, [], ""),
    ("mix", "if_gain_db", 2.9, [], "close"),
    ("mix", "if_gain_db", 1.5, ["conversion_gain", "function_tt"], "miss"),
    ("headroom", "rf_sat_margin_mv", 71.0, [], ""),
    ("headroom", "rf_sat_margin_mv", 65.0, [], "close"),
    ("headroom", "rf_sat_margin_mv", 42.5, ["rf_headroom"], "miss"),
    ("tails", "tail_error_pct", -16.0, ["tail_current"], "miss"),
    ("tails", "tail_error_pct", -14.5, [], ""),
])
def test_crossing_mark(bench, name, value, missed, flag):
    outcome = Outcome(bench, "ss_hot_low", figures={name: (value, value)}, missed=missed)
    assert crossings.mark(outcome, name, crossings.rows_by_figure()) == flag


@pytest.mark.parametrize("bench, name, value, missed, flag", [
    ("mix", "lo_leakage_dbv", -95.0, [], ""),
    ("mix", "lo_leakage_dbv", -85.0, [], "close"),
    ("mix", "lo_leakage_dbv", -75.0, ["lo_leakage"], "miss"),
    ("mix", "load_ripple_mv", 40.0, [], ""),
    ("iq_mix", "if_gain_db", 5.1, [], ""),
    ("iq_mix", "if_gain_db", 2.6, [], "close"),
    ("iq_mix", "if_gain_db", 1.4, ["iq_gain"], "miss"),
    ("iq_mix", "irr_db", 52.0, [], ""),
    ("iq_mix", "irr_db", 35.0, ["iq_image_rejection"], "miss"),
    ("iq_headroom", "rf_sat_margin_mv", 120.0, [], ""),
    ("iq_headroom", "rf_sat_margin_mv", 62.0, [], "close"),
    ("iq_headroom", "rf_sat_margin_mv", 41.0, ["iq_rf_headroom"], "miss"),
])
def test_new_crossing_marks(bench, name, value, missed, flag):
    outcome = Outcome(bench, "ff_hot_low", figures={name: (value, value)}, missed=missed)
    assert crossings.mark(outcome, name, crossings.rows_by_figure()) == flag


@pytest.mark.parametrize("bench, name, value, missed, flag", [
    ("powerdown", "idd_na", 1.5, [], ""),
    ("powerdown", "idd_na", 480.0, [], ""),
    ("powerdown", "idd_na", 650.0, [], "close"),
    ("powerdown", "idd_na", 1300.0, ["powerdown_current"], "miss"),
    ("wakeup", "wakeup_us", 1.1, [], ""),
    ("wakeup", "wakeup_us", 2.6, [], "close"),
    ("wakeup", "wakeup_us", 3.4, ["wakeup_time"], "miss"),
    ("hg_mix", "gain_step_db", 2.0, [], ""),
    ("hg_mix", "gain_step_db", 1.65, [], "close"),
    ("hg_mix", "gain_step_db", 1.3, ["hg_gain"], "miss"),
    ("iq_powerdown", "idd_na", 2.0, [], ""),
    ("iq_powerdown", "idd_na", 520.0, [], "close"),
    ("iq_powerdown", "idd_na", 1100.0, ["iq_powerdown_current"], "miss"),
    ("iq_wakeup", "wakeup_us", 1.2, [], ""),
    ("iq_wakeup", "wakeup_us", 2.9, [], "close"),
    ("iq_wakeup", "wakeup_us", 3.1, ["iq_wakeup_time"], "miss"),
    ("iq_hg_mix", "gain_step_db", 2.6, [], ""),
    ("iq_hg_mix", "gain_step_db", 1.6, [], "close"),
    ("iq_hg_mix", "gain_step_db", 1.4, ["iq_hg_gain"], "miss"),
])
def test_mode_crossing_marks(bench, name, value, missed, flag):
    outcome = Outcome(bench, "fs_hot", figures={name: (value, value)}, missed=missed)
    assert crossings.mark(outcome, name, crossings.rows_by_figure()) == flag


def test_close_uses_the_end_of_a_range_nearest_the_limit():
    rows = crossings.rows_by_figure()
    gain = Outcome("iq_mix", "tt", figures={"if_gain_db": (2.5, 6.0)})
    leakage = Outcome("mix", "tt", figures={"lo_leakage_dbv": (-120.0, -88.0)})
    step = Outcome("iq_hg_mix", "tt", figures={"gain_step_db": (1.6, 2.6)})
    assert crossings.mark(gain, "if_gain_db", rows) == "close"
    assert crossings.mark(leakage, "lo_leakage_dbv", rows) == "close"
    assert crossings.mark(step, "gain_step_db", rows) == "close"


def test_every_mode_row_has_a_margin():
    rows = crossings.rows_by_figure()
    watched = {row_name for table in ("modes", "iq_modes") for bench, name in crossings.TABLES[table]
               for row_name, _ in rows.get(f"{bench}.{name}", [])}
    assert watched == {"powerdown_current", "wakeup_time", "hg_gain",
                       "iq_powerdown_current", "iq_wakeup_time", "iq_hg_gain"}
    assert watched <= set(crossings.CLOSE)


def test_tables_name_only_run_benches():
    run = {bench for part in crossings.PARTS.values() for bench in part.benches}
    assert {bench for table in crossings.TABLES.values() for bench, _ in table} == run


def test_failed_crossing_is_not_a_number():
    outcome = Outcome("mix", "ss_hot_low", failure="ngspice: Error")
    assert crossings.shown(outcome, "if_gain_db", crossings.rows_by_figure()) == "failed"


# ------------------------------------------------------------------------------
# Degeneration copies and points
# ------------------------------------------------------------------------------
def test_length_changed_once(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\nXRS   rs_top 0 0 sky130_fd_pr__res_high_po w=2.85 l=3.9\n"
                    "XRS2  a 0 0 sky130_fd_pr__res_high_po w=2.85 l=3.9\n")
    degeneration.set_length(deck, "2.85", "3.9", 6.2)
    assert deck.read_text().splitlines()[1].endswith("w=2.85 l=6.2")
    assert deck.read_text().splitlines()[2].endswith("w=2.85 l=3.9")


@pytest.mark.parametrize("text", [
    "* deck\n",
    "* deck\nXRS a 0 0 sky130_fd_pr__res_high_po w=0.35 l=3.9\n",
    "* deck\nXRS a 0 0 sky130_fd_pr__res_high_po w=2.85 l=3.9\nXRS b 0 0 sky130_fd_pr__res_high_po w=2.85 l=3.9\n",
])
def test_length_change_needs_one_match(tmp_path, text):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    with pytest.raises(SystemExit):
        degeneration.set_length(deck, "2.85", "3.9", 6.2)


def point_results(gain_fast_hot):
    results = {}
    for corner, gain, intercept in [("tt", 7.2, -4.0), ("slow_cold", 6.1, -3.5), ("fast_hot", gain_fast_hot, -4.6)]:
        results[(3.9, "mix", corner)] = Outcome("mix", corner, figures={"if_gain_db": (gain, gain)})
        results[(3.9, "iip3", corner)] = Outcome("iip3", corner, figures={"iip3_dbm": (intercept, intercept)})
    results[(3.9, "noise", "tt")] = Outcome("noise", "tt", figures={"nf_dsb_db": (18.5, 18.5)})
    results[(3.9, "oppoint", "tt")] = Outcome("oppoint", "tt", figures={"degeneration": (1.35, 1.35)})
    return results


def test_point_worst_corner():
    point = degeneration.summary(point_results(5.1), 3.9)
    assert (point["gain"], point["gain_corner"]) == (5.1, "fast_hot")
    assert (point["iip3"], point["iip3_corner"]) == (-4.6, "fast_hot")
    assert point["meets"]
    assert not degeneration.summary(point_results(3.9), 3.9)["meets"]


def test_point_with_failed_run_is_not_judged():
    results = point_results(5.1)
    results[(3.9, "mix", "fast_hot")] = Outcome("mix", "fast_hot", failure="ngspice: Error")
    point = degeneration.summary(results, 3.9)
    assert not point["complete"]
    assert not point["meets"]
    assert "gain" not in point


# ------------------------------------------------------------------------------
# Crossing worsts, corners and jobs
# ------------------------------------------------------------------------------
def worst_results():
    mix = {"tt": (7.0, -98.0), "ss_cold": (5.4, -91.0)}
    results = {("mix", corner): Outcome("mix", corner, figures={"if_gain_db": (gain, gain),
                                                                 "lo_leakage_dbv": (leakage, leakage)})
               for corner, (gain, leakage) in mix.items()}
    results[("mix", "ff_hot")] = Outcome("mix", "ff_hot", failure="ngspice: Error")
    results[("iq_mix", "tt")] = Outcome("iq_mix", "tt", figures={"if_gain_db": (4.2, 4.6)})
    results[("iq_mix", "ss_cold")] = Outcome("iq_mix", "ss_cold", figures={"if_gain_db": (3.1, 3.9)})
    return results


@pytest.mark.parametrize("names", [["tt", "ss_cold", "ff_hot"], ["ff_hot", "ss_cold", "tt"]])
def test_worst_in_both_orders(names):
    results = worst_results()
    assert crossings.worst(results, names, "mix", "if_gain_db") == (5.4, "ss_cold")
    assert crossings.worst(results, names, "mix", "lo_leakage_dbv", highest=True) == (-91.0, "ss_cold")
    assert crossings.worst(results, names, "iq_mix", "if_gain_db") == (3.1, "ss_cold")


def mode_results():
    values = {"tt": (0.08, 0.99, (2.63, 2.64)), "ss_cold_low": (0.24, 1.12, (2.61, 2.62)),
              "ff_hot_low": (140.0, 2.31, (1.72, 1.95))}
    results = {}
    for corner, (current, wakeup, step) in values.items():
        results[("iq_powerdown", corner)] = Outcome("iq_powerdown", corner, figures={"idd_na": (current, current)})
        results[("iq_wakeup", corner)] = Outcome("iq_wakeup", corner, figures={"wakeup_us": (wakeup, wakeup)})
        results[("iq_hg_mix", corner)] = Outcome("iq_hg_mix", corner, figures={"gain_step_db": step})
    results[("iq_wakeup", "sf_hot")] = Outcome("iq_wakeup", "sf_hot", failure="wakeup_post: drifts")
    return results


@pytest.mark.parametrize("names", [["tt", "ss_cold_low", "ff_hot_low", "sf_hot"],
                                   ["sf_hot", "ff_hot_low", "ss_cold_low", "tt"]])
def test_mode_worst_and_targets_in_both_orders(names):
    results = mode_results()
    assert crossings.worst(results, names, "iq_powerdown", "idd_na", highest=True) == (140.0, "ff_hot_low")
    assert crossings.worst(results, names, "iq_wakeup", "wakeup_us", highest=True) == (2.31, "ff_hot_low")
    assert crossings.worst(results, names, "iq_hg_mix", "gain_step_db") == (1.72, "ff_hot_low")
    assert crossings.beyond(results, names, "iq_powerdown", "idd_na", 100.0, highest=True) == ["ff_hot_low"]
    assert crossings.beyond(results, names, "iq_wakeup", "wakeup_us", 2.0, highest=True) == ["ff_hot_low"]
    assert crossings.beyond(results, names, "iq_hg_mix", "gain_step_db", 1.8) == ["ff_hot_low"]
    assert crossings.beyond(results, names, "iq_hg_mix", "gain_step_db", 1.7) == []


def test_target_is_not_met_where_nothing_was_printed():
    results = mode_results()
    names = ["tt", "ss_cold_low", "sf_hot"]
    said = crossings.target_words(results, names, "iq_wakeup.wakeup_us", 2.0, "us",
                                  "The wake-up lies", "The wake-up meets", highest=True)
    assert said == "The wake-up meets the 2 us target wherever it was printed, but sf_hot gave no figure."
    said = crossings.target_words(results, ["tt", "ss_cold_low"], "iq_wakeup.wakeup_us", 2.0, "us",
                                  "The wake-up lies", "The wake-up meets", highest=True)
    assert said == "The wake-up meets the 2 us target at every corner."
    said = crossings.target_words(results, ["ff_hot_low", "sf_hot", "fs_cold"], "iq_hg_mix.gain_step_db", 1.8, "dB",
                                  "A channel lies", "Both channels meet")
    assert said == "A channel lies under the 1.8 dB target at ff_hot_low, and sf_hot and fs_cold gave no figure."


def test_worst_skips_failed_and_missing_runs():
    results = worst_results()
    assert crossings.worst(results, ["ff_hot"], "mix", "if_gain_db") is None
    assert crossings.worst(results, ["tt", "ff_hot"], "mix", "if_purity_db") is None
    assert crossings.worst(results, ["ff_hot"], "iq_mix", "if_gain_db") is None


def test_committed_crossings_agree():
    mixer = crossings.corners(crossings.PARTS["mixer"].config)
    iq = crossings.corners(crossings.PARTS["iq"].config)
    crossings.same_crossings(mixer[1], iq[1])
    assert len(mixer[1]) == 11
    assert crossings.settings_only(mixer[0]) == crossings.settings_only(iq[0])


@pytest.mark.parametrize("change", ["drop", "temperature", "order"])
def test_differing_crossings_stop(change):
    first = crossings.corners(crossings.PARTS["mixer"].config)[1]
    second = [dict(corner) for corner in first]
    if change == "drop":
        second.pop()
    elif change == "temperature":
        second[0]["temp"] = 27
    else:
        second.reverse()
    with pytest.raises(SystemExit):
        crossings.same_crossings(first, second)


def test_jobs_cover_both_parts():
    corner_sets = {key: crossings.corners(part.config) for key, part in crossings.PARTS.items()}
    jobs = crossings.jobs_of(corner_sets)
    assert len(jobs) == 7 * 15 + 5 * 15
    assert len({(job.bench, job.corner) for job in jobs}) == len(jobs)
    assert [job.bench for job in jobs[:90]] == [bench for bench in crossings.FIRST for _ in range(15)]
    assert crossings.FIRST[:2] == ("iq_hg_mix", "iq_wakeup")
    iq = [job for job in jobs if job.bench.startswith("iq_")]
    assert {(job.config, job.core) for job in iq} == {("sweeps/crossings_iq.toml", "mixer_iq_core")}
    assert not any(job.schematic for job in jobs)


@pytest.mark.parametrize("line, netlist", [
    ("Not a sign-off. Schematic of bias_gen, rf_coupling, iq_loads, if_follower; runs in x", "extracted core"),
    ("Not a sign-off. Schematic of bias_gen, rf_coupling, mixer_iq_core, iq_loads, if_follower; runs in x",
     "schematic"),
    ("Not a sign-off. Schematic of bias_gen, rf_coupling, mixer_core, iq_loads, if_follower; runs in x",
     "extracted core"),
])
def test_iq_netlist_said(line, netlist):
    assert netlist_of(line, "mixer_iq_core") == netlist


def test_iq_run_keeps_channel_range():
    output = ("iq_mix tt: if_gain_db=4.61..4.72, irr_db=51.3, gain_i_db=4.61, gain_q_db=4.72\n"
              "row iq_gain, met on the schematic: 4.61 dB (at least 2) at tt\n"
              "Not a sign-off. Schematic of bias_gen, rf_coupling, iq_loads, if_follower; runs in x\n")
    outcome = read_outcome(output, "iq_mix", "tt", 0, "mixer_iq_core")
    assert outcome.values("if_gain_db") == (4.61, 4.72)
    assert outcome.netlist == "extracted core"


# ------------------------------------------------------------------------------
# Crossing record
# ------------------------------------------------------------------------------
def record_results(corner_names, value):
    results = {}
    for key, part in crossings.PARTS.items():
        for bench in part.benches:
            names = {name for table in crossings.TABLES.values() for column_bench, name in table
                     if column_bench == bench}
            for corner in corner_names:
                results[(bench, corner)] = Outcome(bench, corner, figures={name: value(bench, name, corner)
                                                                           for name in names},
                                                   netlist="extracted core")
    return results


def test_record_marks_and_summaries(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RECORD", tmp_path / "crossings.rst")
    corner_sets = {key: crossings.corners(part.config) for key, part in crossings.PARTS.items()}
    corner_names = [corner["name"] for corner in sum(corner_sets["mixer"], [])]

    special = {
        ("iq_mix", "if_gain_db", "fs_hot"):            (2.7, 3.3),
        ("mix", "lo_leakage_dbv", "sf_cold"):          (-86.0, -86.0),
        ("powerdown", "idd_na", "ss_hot_high"):        (240.0, 240.0),
        ("wakeup", "wakeup_us", "ss_cold_high"):       (2.6, 2.6),
        ("iq_hg_mix", "gain_step_db", "ff_hot_low"):   (1.65, 2.4),
    }
    usual = {"lo_leakage_dbv": -105.0, "idd_na": 1.5, "wakeup_us": 1.1, "gain_step_db": 2.5}

    def value(bench, name, corner):
        if (bench, name, corner) in special:
            return special[(bench, name, corner)]
        return (usual.get(name, 100.0),) * 2

    results = record_results(corner_names, value)
    results[("iq_headroom", "tt")] = Outcome("iq_headroom", "tt", failure="ngspice: Error: timestep too small")
    results[("iq_wakeup", "sf_hot")] = Outcome("iq_wakeup", "sf_hot", failure="wakeup_post: the run still drifts")
    crossings.write_record(results, corner_sets, "abc1234")
    text = (tmp_path / "crossings.rst").read_text()
    prose = " ".join(text.split())

    assert "- fs_hot: iq_mix.if_gain_db = 2.7 to 3.3 (close)" in text
    assert "- sf_cold: mix.lo_leakage_dbv = -86 (close)" in text
    assert "The lowest channel gain is 2.70 dB, at fs_hot" in prose
    assert "A channel lies under the 4 dB target at fs_hot." in prose
    assert "The highest LO leakage is -86.0 dBV, at sf_cold" in prose
    assert "- iq_headroom at tt: ngspice: Error: timestep too small" in text
    assert "2 of the 180 runs gave no figure" in prose

    assert "- ss_cold_high: wakeup.wakeup_us = 2.6 (close)" in text
    assert "- ff_hot_low: iq_hg_mix.gain_step_db = 1.65 to 2.4 (close)" in text
    assert "ss_hot_high: powerdown.idd_na" not in text
    assert "The highest power-down current is 240 nA, at ss_hot_high" in prose
    assert "The current lies over the 100 nA target at ss_hot_high." in prose
    assert "The longest wake-up is 2.60 us, at ss_cold_high, against the wakeup_time row's 3 us." in prose
    assert "The wake-up lies over the 2 us target at ss_cold_high." in prose
    assert "The step meets the 1.8 dB target at every corner." in prose
    assert "The smallest gain step is 1.65 dB, at ff_hot_low, against the iq_hg_gain row's 1.5 dB." in prose
    assert "A channel lies under the 1.8 dB target at ff_hot_low." in prose
    assert "2 us target wherever it was printed, but sf_hot gave no figure." in prose
    assert "within 0.5 us of the iq_wakeup_time row (3 us)" in prose
    for heading in ["6. Power-down, wake-up and high gain", "6.1 Single mixer", "6.2 I/Q pair",
                    "7. Misses and close cases", "8. Failed runs"]:
        assert f"\n{heading}\n" in text
    assert "the extracted core for mixer_core and the extracted core for mixer_iq_core" in prose


@pytest.mark.parametrize("run", [("iq_mix", "sf_hot"), ("powerdown", "fs_cold"), ("iq_hg_mix", "tt")])
def test_record_needs_every_run(tmp_path, monkeypatch, run):
    monkeypatch.setattr(crossings, "RECORD", tmp_path / "crossings.rst")
    corner_sets = {key: crossings.corners(part.config) for key, part in crossings.PARTS.items()}
    corner_names = [corner["name"] for corner in sum(corner_sets["mixer"], [])]
    results = record_results(corner_names, lambda bench, name, corner: (100.0, 100.0))
    del results[run]
    with pytest.raises(KeyError):
        crossings.write_record(results, corner_sets, "abc1234")
    assert not (tmp_path / "crossings.rst").exists()


# ------------------------------------------------------------------------------
# Settings and samples
# ------------------------------------------------------------------------------
SAMPLED = """\
iq_mismatch tt tolerance=0.0001 mismatch: irr_db=48.113..58.306(sigma 7.21), gate_mean_mv=-1.7733..0.06621(sigma 1.06)
row iq_image_rejection_mismatch, met on the schematic: 48.113 dB (at least 30) at tt tolerance=0.0001 sample 1
"""


def test_sampled_line_with_a_setting_is_read():
    outcome = read_outcome(SAMPLED, "iq_mismatch", "tt", 0)
    assert outcome.least("irr_db") == 48.113
    assert outcome.greatest("irr_db") == 58.306
    assert outcome.least("gate_mean_mv") == -1.7733


def test_setting_of_another_corner_is_not_read():
    outcome = read_outcome(SAMPLED, "iq_mismatch", "t", 0)
    assert outcome.failed


def test_job_passes_setting_and_samples():
    job = Job("iq_mismatch", "tt", "signoff/mixer_iq.toml", Path("x"), at="tolerance=1e-4", samples=8)
    words = job.command()
    assert words[words.index("--at") + 1] == "tolerance=1e-4"
    assert words[words.index("--samples") + 1] == "8"
    assert "--at" not in Job("mix", "tt", "signoff/mixer.toml", Path("x")).command()
