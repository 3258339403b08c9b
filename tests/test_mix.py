# ------------------------------------------------------------------------------
# test_mix.py: conversion gain, IF purity and gate guard
# ------------------------------------------------------------------------------
import math

import pytest

from conftest import cosines
from mixmeas import MeasurementError, check_gate, gate_mean, if_gain_db, if_purity_db, mix_figures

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
