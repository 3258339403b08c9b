# ------------------------------------------------------------------------------
# test_model.py: arithmetic of the mixer model
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model.equations import (
    BOLTZMANN,
    T0,
    conversion_gain,
    degeneration,
    gain_of,
    harmonics,
    noise_figure_dsb,
    noise_of,
    offset_of,
    transconductance,
    trapezoid,
)
from model.parameters import ModelError, Parameter, Parameters, parse_printed


def design(**changes):
    values = {
        "rf_gm":             (1e-3, "S"),
        "rf_gmb":            (0.0, "S"),
        "rf_gds":            (0.0, "S"),
        "rs":                (1000.0, "ohm"),
        "rl":                (6000.0, "ohm"),
        "switching":         (1.0, "1"),
        "rf_transfer":       (1.0, "1"),
        "follower_transfer": (1.0, "1"),
        "side_current":      (80e-6, "A"),
        "tail_gm":           (1e-3, "S"),
        "follower_gm":       (1e-3, "S"),
        "sink_gm":           (1e-3, "S"),
        "gamma_rf":          (1.0, "1"),
        "gamma_tail":        (1.0, "1"),
        "gamma_follower":    (1.0, "1"),
        "gamma_sink":        (1.0, "1"),
        "load_mismatch":     (0.01, "1"),
        "buffer_sigma":      (3e-3, "V"),
        "temperature":       (T0, "K"),
    }
    values.update(changes)
    return Parameters(Parameter(name, value, unit, "test") for name, (value, unit) in values.items())


# ------------------------------------------------------------------------------
# Gain
# ------------------------------------------------------------------------------
def test_degeneration_and_transconductance():
    assert degeneration(1e-3, 1000) == pytest.approx(1.5)
    # 1 / (1/gm + RS/2) = 1 / (1000 + 500)
    assert transconductance(1e-3, 1000) == pytest.approx(1 / 1500)
    assert transconductance(1e-3, 2000) < transconductance(1e-3, 1000)


def test_body_and_output_conductance_add_to_the_degeneration():
    # 1 / (1/gm + (1 + (gmb + gds)/gm) RS/2) = 1 / (1000 + 1.3 x 500)
    assert transconductance(1e-3, 1000, 2e-4, 1e-4) == pytest.approx(1 / 1650)
    assert transconductance(1e-3, 1000, 2e-4, 0.0) == pytest.approx(1 / 1600)
    assert transconductance(1e-3, 1000, 0.0, 1e-4) == pytest.approx(1 / 1550)
    figures = gain_of(design(rf_gmb=(2e-4, "S"), rf_gds=(1e-4, "S")))
    assert figures["transconductor_ms"] == pytest.approx(1e3 / 1650)
    assert figures["model_gain_db"] == pytest.approx(20 * math.log10(2 / math.pi * 6000 / 1650), abs=1e-9)
    assert figures["degeneration"] == pytest.approx(1.5)


def test_gain_moves_with_rs_and_gm_through_the_equation():
    # RS three times longer: 1500 ohm against 3500 ohm in 1/Gm
    plain = gain_of(design())["model_gain_db"]
    assert gain_of(design(rs=(3000.0, "ohm")))["model_gain_db"] - plain == pytest.approx(
        20 * math.log10(1500 / 2500), abs=1e-9)
    assert gain_of(design(rf_gm=(2e-3, "S")))["model_gain_db"] - plain == pytest.approx(
        20 * math.log10(1500 / 1000), abs=1e-9)


def test_negative_conductance_is_refused():
    with pytest.raises(ModelError, match="cannot be negative"):
        gain_of(design(rf_gmb=(-1e-5, "S")))
    with pytest.raises(ModelError, match="cannot be negative"):
        noise_of(design(rf_gds=(-1e-5, "S")), 1.0)
    with pytest.raises(ModelError, match="rf_gds is missing"):
        gain_of(Parameters(item for item in design() if item.name != "rf_gds"))


def test_conversion_gain_known_answer():
    # (2/pi) 6000 / 1500 = 2.5465, 8.119 dB
    assert conversion_gain(1e-3, 1000, 6000, 1, 1, 1) == pytest.approx(8 / math.pi, rel=1e-9)
    figures = gain_of(design())
    assert figures["model_gain_db"] == pytest.approx(20 * math.log10(8 / math.pi), abs=1e-9)
    assert figures["degeneration"] == pytest.approx(1.5)


def test_losses_lower_the_gain_in_decibels():
    figures = gain_of(design(switching=(0.5, "1"), follower_transfer=(0.8, "1")))
    assert figures["switching_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert figures["model_gain_db"] == pytest.approx(
        20 * math.log10(8 / math.pi * 0.5 * 0.8), abs=1e-9)


# ------------------------------------------------------------------------------
# LO harmonics
# ------------------------------------------------------------------------------
def test_square_drive_harmonics():
    # A sharp square of amplitude A has odd harmonics 4A/(n pi)
    _, wave = trapezoid(0.8, 1.0, 1e-9, points=4096)
    found = harmonics(wave, [1.0] * 3, [0.0] * 3)
    for harmonic, amplitude, _ in found:
        assert amplitude == pytest.approx(4 * 0.8 / (harmonic * math.pi), rel=2e-3)


def test_path_gain_and_phase_are_applied():
    _, wave = trapezoid(0.8, 1.0, 0.05)
    plain = harmonics(wave, [1.0], [0.0])[0]
    through = harmonics(wave, [0.5], [30.0])[0]
    assert through[1] == pytest.approx(plain[1] / 2)
    assert through[2] - plain[2] == pytest.approx(30.0)


def test_trapezoid_starts_at_its_mean():
    time, wave = trapezoid(0.4, 2.5e-9, 150e-12)
    assert wave[0] == 0.0
    assert wave.max() == pytest.approx(0.4)
    assert np.mean(wave) == pytest.approx(0.0, abs=1e-12)


# ------------------------------------------------------------------------------
# Noise and offset
# ------------------------------------------------------------------------------
def test_noiseless_commutator_gives_pi_squared_over_eight():
    # Only the source: F = (RL Gm)^2 / (2 ((2/pi) RL Gm)^2) = pi^2 / 8
    parts = {"source": 4 * BOLTZMANN * T0 * 100 * (6000 / 1500) ** 2}
    gain = 8 / math.pi
    assert noise_figure_dsb(parts, gain) == pytest.approx(10 * math.log10(math.pi ** 2 / 8), abs=1e-9)


def test_noise_parts_known_answers():
    figures = noise_of(design(), 8 / math.pi)
    through = 6000 / 1500
    kt4 = 4 * BOLTZMANN * T0
    assert figures["model_rf_pair_nv_rthz"] == pytest.approx(math.sqrt(2 * kt4 / 1e-3) * through * 1e9)
    assert figures["model_degeneration_nv_rthz"] == pytest.approx(math.sqrt(kt4 * 1000) * through * 1e9)
    assert figures["model_tails_nv_rthz"] == pytest.approx(math.sqrt(2 * kt4 * 1e-3 * 500 ** 2) * through * 1e9)
    assert figures["model_loads_nv_rthz"] == pytest.approx(math.sqrt(2 * kt4 * 6000) * 1e9)
    # each sink sees 1/gm_f in parallel with 5 kohm
    assert figures["model_sinks_nv_rthz"] == pytest.approx(math.sqrt(2 * kt4 * 1e-3) / (1e-3 + 2e-4) * 1e9)


def test_source_noise_scaled_by_body_and_output_conductance():
    # (gm + gmb + gds)/gm = 1.3, so RS and tail noise at the gates rise by 1.69 in power
    plain = noise_of(design(), 8 / math.pi)
    loaded = noise_of(design(rf_gmb=(2e-4, "S"), rf_gds=(1e-4, "S")), 8 / math.pi)
    through = 1500 / 1650
    assert loaded["model_degeneration_nv_rthz"] == pytest.approx(plain["model_degeneration_nv_rthz"] * 1.3 * through)
    assert loaded["model_tails_nv_rthz"] == pytest.approx(plain["model_tails_nv_rthz"] * 1.3 * through)
    assert loaded["model_rf_pair_nv_rthz"] == pytest.approx(plain["model_rf_pair_nv_rthz"] * through)
    assert loaded["model_loads_nv_rthz"] == pytest.approx(plain["model_loads_nv_rthz"])


def test_offset_known_answer():
    # load: 80 uA x 6 kohm x 1 % = 4.8 mV; with 3 mV of buffer, 5.66 mV sigma
    assert offset_of(design())["model_offset_3sigma_mv"] == pytest.approx(3 * math.hypot(4.8, 3.0))


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------
def test_missing_parameter_is_refused():
    parameters = Parameters(item for item in design() if item.name != "rs")
    with pytest.raises(ModelError, match="rs is missing"):
        gain_of(parameters)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "1.2", True])
def test_garbled_parameter_is_refused(value):
    with pytest.raises(ModelError):
        Parameter("rs", value, "ohm", "test")


def test_wrong_unit_and_sign_are_refused():
    with pytest.raises(ModelError, match="needs ohm"):
        gain_of(design(rs=(1.0, "kohm")))
    with pytest.raises(ModelError, match="must be positive"):
        gain_of(design(rf_gm=(-1e-3, "S")))
    with pytest.raises(ModelError, match="above 1"):
        gain_of(design(rf_transfer=(1.2, "1")))


def test_parameter_given_twice_is_refused():
    with pytest.raises(ModelError, match="twice"):
        Parameters([Parameter("rs", 1.0, "ohm", "a"), Parameter("rs", 2.0, "ohm", "b")])


def test_printed_figures():
    text = "Doing analysis at TEMP = 27.0\nrs_ohm = 587.4\nrl_ohm = 5.9e3\n"
    assert parse_printed(text) == {"rs_ohm": 587.4, "rl_ohm": 5900.0}


@pytest.mark.parametrize("text", ["rs_ohm = nan\n", "rs_ohm = \n", "rs_ohm = 1\nrs_ohm = 2\n"])
def test_garbled_printed_figure_is_refused(text):
    with pytest.raises(ModelError):
        parse_printed(text)


# ------------------------------------------------------------------------------
# Block decks
# ------------------------------------------------------------------------------
def test_deck_marks_must_all_be_given():
    from model.blocks import fill
    with pytest.raises(ModelError, match="no value for @IF_V@"):
        fill("passives.sp", {"HEADER": "h", "NETLIST": "n", "ROOT": "r", "RS": "x"})


def test_core_sides_by_net():
    from model.blocks import core_devices, side
    from test_netlist import EXTRACTED
    devices = core_devices(EXTRACTED)
    assert [device.name for device in side(devices, "rf_pair", "rf_p")] == ["x0"]
    assert [device.name for device in side(devices, "quad", "drain_p")] == ["x4", "x5"]
    with pytest.raises(ModelError, match="no quad device on drain_n"):
        side(devices, "quad", "drain_n")


def test_switching_efficiency_known_answer():
    from model.blocks import switching_efficiency
    assert switching_efficiency(2 / math.pi * 1e-6, 1e-6) == pytest.approx(1.0)
    assert switching_efficiency(1 / math.pi * 1e-6, 1e-6) == pytest.approx(0.5)
    with pytest.raises(ModelError, match="no drive"):
        switching_efficiency(1e-6, 0.0)


def test_rs_scaled_in_the_core_alone():
    from model.blocks import scale_degeneration
    from test_netlist import EXTRACTED
    other = ".subckt other a b\nX7 a b vss sky130_fd_pr__res_high_po_2p85 l=3.9\n.ends\n"
    scaled = scale_degeneration(EXTRACTED + other, 3.0)
    assert "X7 src_p src_n vss sky130_fd_pr__res_high_po_2p85 l=11.7" in scaled
    assert "X7 a b vss sky130_fd_pr__res_high_po_2p85 l=3.9" in scaled
    assert scaled.count("l=0.15") == EXTRACTED.count("l=0.15")


def test_schematic_rs_scaled():
    from model.blocks import ROOT, scale_degeneration
    scaled = scale_degeneration((ROOT / "cells" / "mixer_core.spice").read_text(), 3.0)
    line = next(line for line in scaled.splitlines() if line.startswith("XRS"))
    assert line.split()[-1] == "l=11.7"


def test_rs_without_a_length_is_refused():
    from model.blocks import scale_degeneration
    from test_netlist import EXTRACTED
    with pytest.raises(ModelError, match="no single l="):
        scale_degeneration(EXTRACTED.replace(" l=3.9", ""), 3.0)


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------
def test_intercept_of_a_cubic():
    from model.equations import intercept_amplitude
    gate = np.linspace(-0.2, 0.2, 201)
    current = 1e-3 * gate - 1e-2 * gate ** 3
    assert intercept_amplitude(gate, current) == pytest.approx(math.sqrt(4 / 3 * 0.1), rel=1e-6)


def test_expanding_transfer_is_refused():
    from model.equations import intercept_amplitude
    gate = np.linspace(-0.2, 0.2, 201)
    with pytest.raises(ModelError, match="does not compress"):
        intercept_amplitude(gate, 1e-3 * gate + 1e-2 * gate ** 3)


def test_available_power_of_the_source():
    from model.equations import available_dbm
    # 8.944 mV differential EMF is -40 dBm from 100 ohm; a 0.5 transfer halves the gate
    assert available_dbm(math.sqrt(8e-5), 1.0) == pytest.approx(-40.0, abs=1e-9)
    assert available_dbm(math.sqrt(8e-5) / 2, 0.5) == pytest.approx(-40.0, abs=1e-9)
