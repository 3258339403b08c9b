# ------------------------------------------------------------------------------
# test_steps.py: choice of step and tolerance from the comparison runs
# ------------------------------------------------------------------------------
import re
import tomllib

import pytest

from sweeps import steps
from sweeps.runs import Outcome, Unreadable


LONG = steps.LONG.studies


def results(name, figures_by_setting, studies=LONG):
    """Outcomes of one study at every corner, each setting's figures given."""
    study = studies[name]
    found = {}
    for corner in study.corners:
        for setting, values in figures_by_setting[corner].items():
            figures = {figure: (value, value) for figure, value in zip(study.figures, values)}
            found[(name, corner, setting)] = Outcome(study.bench, corner, figures=figures)
    return found


def test_coarsest_setting_inside_the_allowance_is_kept():
    given = results("iip3", {"tt": {"5p": [-4.57], "10p": [-4.60], "20p": [-4.65]},
                             "slow_cold": {"5p": [-5.30], "10p": [-5.31], "20p": [-5.35]}})
    assert steps.largest(steps.moves(given, LONG, "iip3", "tt")["20p"]) == pytest.approx(0.08)
    assert steps.chosen(given, LONG, "iip3") == "20p"


@pytest.mark.parametrize("corner", ["tt", "slow_cold"])
def test_a_move_at_either_corner_refuses_the_setting(corner):
    moved = {"tt": {"5p": [-4.57], "10p": [-4.58], "20p": [-4.58]},
             "slow_cold": {"5p": [-5.30], "10p": [-5.31], "20p": [-5.31]}}
    moved[corner]["20p"] = [moved[corner]["5p"][0] - 0.15]
    assert steps.chosen(results("iip3", moved), LONG, "iip3") == "10p"


def test_a_refused_middle_setting_stops_the_search():
    given = results("iip3", {"tt": {"5p": [-4.57], "10p": [-4.80], "20p": [-4.58]},
                             "slow_cold": {"5p": [-5.30], "10p": [-5.30], "20p": [-5.30]}})
    assert steps.chosen(given, LONG, "iip3") == "5p"


def test_every_figure_of_the_bench_counts():
    given = results("iip2", {"tt": {"5p": [90.0, -5.0, -5.0], "10p": [90.0, -5.3, -5.0], "20p": [90.0, -5.3, -5.0]},
                             "slow_cold": {"5p": [90.0, -5.0, -5.0], "10p": [90.0, -5.0, -5.0],
                                           "20p": [90.0, -5.0, -5.0]}})
    assert steps.largest(steps.moves(given, LONG, "iip2", "tt")["10p"]) == pytest.approx(0.3)
    assert steps.chosen(given, LONG, "iip2") == "5p"


def test_mismatch_allows_half_a_decibel_at_tt_alone():
    given = results("iq_mismatch", {"tt": {"1e-5": [46.01], "1e-4": [45.60]}})
    assert LONG["iq_mismatch"].corners == ("tt",)
    assert steps.chosen(given, LONG, "iq_mismatch") == "1e-4"


def test_failed_run_is_unreadable():
    given = results("iq_mismatch", {"tt": {"1e-5": [46.01], "1e-4": [45.60]}})
    given[("iq_mismatch", "tt", "1e-4")] = Outcome("iq_mismatch", "tt", failure="ngspice error")
    with pytest.raises(Unreadable):
        steps.chosen(given, LONG, "iq_mismatch")


def test_jobs_run_the_finest_settings_first():
    planned = [job for _, _, job in steps.jobs(LONG)]
    settings = [job.at.split("=")[1] for job in planned]
    assert settings.index("20p") > max(index for index, setting in enumerate(settings) if setting == "5p")
    assert {job.samples for job in planned if job.bench == "iq_mismatch"} == {steps.SAMPLES}
    assert {job.core for job in planned if job.bench.startswith("iq_")} == {"mixer_iq_core"}


TRANSIENTS = steps.TRANSIENTS.studies


def test_each_figure_has_its_own_allowance():
    # the image rejection may move 0.5 dB, the gain only 0.1 dB
    given = results("iq_mix", {"tt": {"1e-5": [7.49, 68.0], "1e-4": [7.48, 68.4]},
                               "slow_cold": {"1e-5": [6.10, 67.0], "1e-4": [6.10, 67.1]}}, TRANSIENTS)
    assert steps.chosen(given, TRANSIENTS, "iq_mix") == "1e-4"
    given[("iq_mix", "slow_cold", "1e-4")] = results(
        "iq_mix", {"tt": {}, "slow_cold": {"1e-4": [6.25, 67.0]}}, TRANSIENTS)[("iq_mix", "slow_cold", "1e-4")]
    assert steps.chosen(given, TRANSIENTS, "iq_mix") == "1e-5"


def test_two_studies_of_one_bench_keep_their_own_folders():
    planned = steps.jobs(TRANSIENTS)
    folders = [job.out for _, _, job in planned]
    assert len(set(folders)) == len(folders)
    benches = {job.bench for name, _, job in planned if name == "iip3 tolerance"}
    assert benches == {"iip3"}


def test_every_study_names_a_bench_of_its_configuration():
    for studies in (LONG, TRANSIENTS, steps.SETTLING.studies, steps.NETLISTS.studies):
        for study in studies.values():
            benches = tomllib.loads((steps.ROOT / study.config).read_text())["bench"]
            assert study.bench in {bench["name"] for bench in benches}


def deck_text(path):
    """A deck with the bench files that it includes, as the simulator reads it."""
    text = (steps.ROOT / path).read_text()
    for included in re.findall(r"^\.include\s+(benches/\S+)", text, flags=re.M):
        text += deck_text(included)
    return text


def test_every_study_sets_a_parameter_that_its_deck_uses():
    # a parameter that the deck never reads would leave every setting equal
    for studies in (LONG, TRANSIENTS, steps.SETTLING.studies, steps.NETLISTS.studies):
        for study in (study for study in studies.values() if not study.variable):
            benches = tomllib.loads((steps.ROOT / study.config).read_text())["bench"]
            deck = deck_text(next(bench["deck"] for bench in benches if bench["name"] == study.bench))
            assert re.search(rf"^\.param\s+{study.parameter}\s*=", deck, flags=re.M), study
            assert re.search(rf"\$&{study.parameter}\b", deck), study


def test_netlist_studies_set_the_variable_that_names_the_netlists():
    # each setting must be a folder that the configuration's extracted path reaches
    for study in (study for study in steps.NETLISTS.studies.values() if study.variable):
        settings = tomllib.loads((steps.ROOT / study.config).read_text())
        assert study.variable and study.parameter in settings["vars"], study
        assert f"${study.parameter}/" in settings["library"]["extracted"], study
        assert settings["vars"][study.parameter] == study.settings[-1], study


def test_netlist_jobs_define_the_variable_and_leave_the_deck_alone():
    planned = steps.jobs(steps.NETLISTS.studies)
    defined = [job for _, _, job in planned if job.define]
    assert {job.define for job in defined} == {"netlists=magic", "netlists=merged"}
    assert all(not job.at and "-D" in job.command() for job in defined)
    assert {job.at for _, _, job in planned if not job.define} == {"tolerance=1e-7", "tolerance=1e-6",
                                                                    "tolerance=1e-5"}
