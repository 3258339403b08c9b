# ------------------------------------------------------------------------------
# test_mix.py: conversion gain, IF purity and gate guard
# ------------------------------------------------------------------------------
import math

import pytest

from conftest import cosines
from mixmeas import (MeasurementError, check_gate, gate_mean, if_gain_db, if_purity_db, lo_leakage_dbv,
                     load_ripple_mv, mix_figures)

EMF     = 0.01      # V, RF peak
LO      = 0.4       # V, gate swing at 401 MHz


def mix_columns(gain=2.2, spurs=(), offset=0.0):
    """Output IF tone at gain times the EMF, LO feedthrough and a gate offset."""
    return {
        "out":  lambda time: cosines(time, [(gain * EMF, 2e6, 0.3), (0.5, 401e6), *spurs]) + 0.05,
        "emf":  lambda time: cosines(time, [(EMF, 403e6, -1.1), (0.3 * EMF, 404e6)]),
        "gate": lambda time: cosines(time, [(LO, 401e6)]) + offset,
    }


# ------------------------------------------------------------------------------
# Conversion gain
# ------------------------------------------------------------------------------
def test_if_gain_of_known_pair(waves):
    wave = waves(mix_columns(gain=2.2))
    assert if_gain_db(wave) == pytest.approx(6.8485, abs=0.005)


def test_if_gain_below_unity_is_negative(waves):
    wave = waves(mix_columns(gain=0.5))
    assert if_gain_db(wave) == pytest.approx(-6.0206, abs=0.005)


def test_if_gain_refuses_silent_output(waves):
    columns = mix_columns()
    columns["out"] = lambda time: 0 * time
    with pytest.raises(MeasurementError, match="zero amplitude"):
        if_gain_db(waves(columns))


# ------------------------------------------------------------------------------
# IF purity
# ------------------------------------------------------------------------------
def test_if_purity_with_one_spur(waves):
    wave = waves(mix_columns(gain=2.2, spurs=[(2.2 * EMF / 100, 6e6)]))
    assert if_purity_db(wave) == pytest.approx(40.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(1e-4, 4e-4), (4e-4, 1e-4)])
def test_if_purity_set_by_larger_spur(waves, first, second):
    wave = waves(mix_columns(gain=2.2, spurs=[(first, 4e6), (second, 10e6)]))
    expected = 20 * math.log10(2.2 * EMF / max(first, second))
    assert if_purity_db(wave) == pytest.approx(expected, abs=0.01)


def test_if_purity_band_edges(waves):
    # 50 MHz is in the band, while 51 MHz, DC and the LO are not
    wave = waves(mix_columns(spurs=[(1e-3, 50e6), (5e-3, 51e6)]))
    assert if_purity_db(wave) == pytest.approx(20 * math.log10(2.2 * EMF / 1e-3), abs=0.01)


# ------------------------------------------------------------------------------
# Gate guard
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [11e-3, -11e-3])
def test_gate_refuses_unsettled_mean(waves, offset):
    wave = waves(mix_columns(offset=offset))
    with pytest.raises(MeasurementError, match="gate mean"):
        check_gate(wave)
    with pytest.raises(MeasurementError, match="gate mean"):
        mix_figures(wave)


@pytest.mark.parametrize("offset", [9e-3, -9e-3])
def test_gate_accepts_settled_mean(waves, offset):
    wave = waves(mix_columns(offset=offset))
    assert gate_mean(wave) == pytest.approx(offset, abs=1e-6)
    assert check_gate(wave) == pytest.approx(offset, abs=1e-6)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def test_mix_figures(waves):
    wave = waves(mix_columns(gain=2.2, spurs=[(2.2 * EMF / 1000, 6e6)], offset=-4e-3))
    figures = mix_figures(wave)
    assert set(figures) == {"if_gain_db", "if_purity_db", "gate_mean_mv"}
    assert figures["if_gain_db"] == pytest.approx(6.8485, abs=0.005)
    assert figures["if_purity_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["gate_mean_mv"] == pytest.approx(-4.0, abs=1e-3)


# ------------------------------------------------------------------------------
# LO leakage and load ripple
# ------------------------------------------------------------------------------
def test_lo_leakage_reads_the_lo_tone(waves):
    # mix_columns puts 0.5 V of 401 MHz on the output
    assert lo_leakage_dbv(waves(mix_columns())) == pytest.approx(-6.0206, abs=0.005)


def test_lo_leakage_follows_the_tone(waves):
    columns = mix_columns()
    columns["out"] = lambda time: cosines(time, [(0.02, 2e6), (1e-4, 401e6, 0.7)])
    assert lo_leakage_dbv(waves(columns)) == pytest.approx(-80.0, abs=0.01)


def load_columns(ripple_p, ripple_n):
    """Load nodes with a large IF swing, DC and ripple of the given peak at 401 and 802 MHz."""
    return {
        "load_p": lambda time: cosines(time, [(0.2, 2e6), (ripple_p, 401e6)]) + 1.3,
        "load_n": lambda time: cosines(time, [(0.2, 2e6, math.pi), (ripple_n, 802e6)]) + 1.3,
    }


@pytest.mark.parametrize("ripple_p, ripple_n", [(2e-3, 5e-3), (5e-3, 2e-3)])
def test_load_ripple_takes_the_worse_node(waves, ripple_p, ripple_n):
    wave = waves(load_columns(ripple_p, ripple_n))
    assert load_ripple_mv(wave) == pytest.approx(2e3 * max(ripple_p, ripple_n), rel=1e-3)


def test_load_ripple_ignores_the_if(waves):
    # wrdata keeps nine digits, about 10 nV at 1.3 V
    assert load_ripple_mv(waves(load_columns(0.0, 0.0))) == pytest.approx(0.0, abs=1e-3)


def test_load_ripple_needs_both_nodes(waves):
    columns = load_columns(2e-3, 2e-3)
    del columns["load_n"]
    with pytest.raises(MeasurementError, match="load_n"):
        load_ripple_mv(waves(columns))
