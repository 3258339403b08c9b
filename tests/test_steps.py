# ------------------------------------------------------------------------------
# test_steps.py: choice of step and tolerance from the comparison runs
# ------------------------------------------------------------------------------
import pytest

from sweeps import steps
from sweeps.runs import Outcome, Unreadable


def results(bench, figures_by_setting):
    """Outcomes of one bench at every corner, each setting's figures given."""
    study = steps.STUDIES[bench]
    found = {}
    for corner in study.corners:
        for setting, values in figures_by_setting[corner].items():
            figures = {name: (value, value) for name, value in zip(study.figures, values)}
            found[(bench, corner, setting)] = Outcome(bench, corner, figures=figures)
    return found


def test_coarsest_setting_inside_the_allowance_is_kept():
    given = results("iip3", {"tt": {"5p": [-4.57], "10p": [-4.60], "20p": [-4.65]},
                             "slow_cold": {"5p": [-5.30], "10p": [-5.31], "20p": [-5.35]}})
    assert steps.moves(given, "iip3", "tt")["20p"] == pytest.approx(0.08)
    assert steps.chosen(given, "iip3") == "20p"


@pytest.mark.parametrize("corner", ["tt", "slow_cold"])
def test_a_move_at_either_corner_refuses_the_setting(corner):
    moved = {"tt": {"5p": [-4.57], "10p": [-4.58], "20p": [-4.58]},
             "slow_cold": {"5p": [-5.30], "10p": [-5.31], "20p": [-5.31]}}
    moved[corner]["20p"] = [moved[corner]["5p"][0] - 0.15]
    assert steps.chosen(results("iip3", moved), "iip3") == "10p"


def test_a_refused_middle_setting_stops_the_search():
    given = results("iip3", {"tt": {"5p": [-4.57], "10p": [-4.80], "20p": [-4.58]},
                             "slow_cold": {"5p": [-5.30], "10p": [-5.30], "20p": [-5.30]}})
    assert steps.chosen(given, "iip3") == "5p"


def test_every_figure_of_the_bench_counts():
    given = results("iip2", {"tt": {"5p": [90.0, -5.0, -5.0], "10p": [90.0, -5.3, -5.0], "20p": [90.0, -5.3, -5.0]},
                             "slow_cold": {"5p": [90.0, -5.0, -5.0], "10p": [90.0, -5.0, -5.0],
                                           "20p": [90.0, -5.0, -5.0]}})
    assert steps.moves(given, "iip2", "tt")["10p"] == pytest.approx(0.3)
    assert steps.chosen(given, "iip2") == "5p"


def test_mismatch_allows_half_a_decibel_at_tt_alone():
    given = results("iq_mismatch", {"tt": {"1e-5": [46.01], "1e-4": [45.60]}})
    assert steps.STUDIES["iq_mismatch"].corners == ("tt",)
    assert steps.chosen(given, "iq_mismatch") == "1e-4"


def test_failed_run_is_unreadable():
    given = results("iq_mismatch", {"tt": {"1e-5": [46.01], "1e-4": [45.60]}})
    given[("iq_mismatch", "tt", "1e-4")] = Outcome("iq_mismatch", "tt", failure="ngspice error")
    with pytest.raises(Unreadable):
        steps.chosen(given, "iq_mismatch")


def test_jobs_run_the_finest_settings_first():
    planned = steps.jobs()
    settings = [job.at.split("=")[1] for job in planned]
    assert settings.index("20p") > max(index for index, setting in enumerate(settings) if setting == "5p")
    assert {job.samples for job in planned if job.bench == "iq_mismatch"} == {steps.SAMPLES}
    assert {job.core for job in planned if job.bench.startswith("iq_")} == {"mixer_iq_core"}
