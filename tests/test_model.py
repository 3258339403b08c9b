# ------------------------------------------------------------------------------
# test_model.py: arithmetic of the mixer model
# ------------------------------------------------------------------------------
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.equations import (
    BOLTZMANN,
    T0,
    conversion_gain,
    degeneration,
    gain_of,
    harmonics,
    high_gain_of,
    noise_figure_dsb,
    noise_of,
    offset_of,
    parallel,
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
        "switch":            (1000.0, "ohm"),
        "switching_hg":      (1.0, "1"),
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
# High-gain mode
# ------------------------------------------------------------------------------
def test_parallel_known_answers():
    assert parallel(300.0, 600.0) == pytest.approx(200.0)
    assert parallel(600.0, 300.0) == pytest.approx(200.0)
    assert parallel(587.4, 45.45) == pytest.approx(1 / (1 / 587.4 + 1 / 45.45))
    assert parallel(100.0, 100.0, 100.0) == pytest.approx(100.0 / 3)


@pytest.mark.parametrize("resistances", [(), (100.0, 0.0), (100.0, -50.0)])
def test_parallel_refuses_a_missing_or_non_positive_resistance(resistances):
    with pytest.raises(ModelError, match="cannot be put in parallel"):
        parallel(*resistances)


def test_high_gain_known_answer():
    # RS 1000 || switch 1000 = 500 ohm, D_hg = 1 + 1 mS x 250 ohm, 1/Gm from 1500 to 1250 ohm
    figures = high_gain_of(design())
    assert figures["rs_hg_ohm"] == pytest.approx(500.0)
    assert figures["switch_ohm"] == pytest.approx(1000.0)
    assert figures["degeneration_hg"] == pytest.approx(1.25)
    assert figures["transconductor_hg_ms"] == pytest.approx(0.8)
    assert figures["model_hg_gain_db"] == pytest.approx(20 * math.log10(2 / math.pi * 6000 / 1250), abs=1e-9)
    assert figures["model_gain_step_db"] == pytest.approx(20 * math.log10(1500 / 1250), abs=1e-9)


def test_degeneration_with_hg_from_gm_and_resistances():
    # 600 || 200 = 150 ohm, D_hg = 1 + 2 mS x 75 ohm; a stiffer switch lowers D further
    figures = high_gain_of(design(rf_gm=(2e-3, "S"), rs=(600.0, "ohm"), switch=(200.0, "ohm")))
    assert figures["rs_hg_ohm"] == pytest.approx(150.0)
    assert figures["degeneration_hg"] == pytest.approx(1.15)
    stiffer = high_gain_of(design(rf_gm=(2e-3, "S"), rs=(600.0, "ohm"), switch=(100.0, "ohm")))
    assert stiffer["degeneration_hg"] == pytest.approx(1 + 2e-3 * (600 / 7) / 2)
    assert stiffer["model_gain_step_db"] > figures["model_gain_step_db"]


def test_gain_step_takes_the_switching_of_each_mode():
    # The step is the Gm ratio times the ratio of switching efficiencies, hg high over hg low
    figures = high_gain_of(design(switching=(0.9, "1"), switching_hg=(0.45, "1")))
    assert figures["switching_hg_db"] == pytest.approx(20 * math.log10(0.45), abs=1e-9)
    assert figures["model_gain_step_db"] == pytest.approx(20 * math.log10(1500 / 1250 * 0.5), abs=1e-9)
    assert figures["model_gain_step_db"] < 0
    raised = high_gain_of(design(switching=(0.45, "1"), switching_hg=(0.9, "1")))
    assert raised["model_gain_step_db"] == pytest.approx(20 * math.log10(1500 / 1250 * 2), abs=1e-9)


def test_gain_step_includes_body_and_output_conductance():
    # 1/Gm = 1000 + 1.3 RS/2: 1650 ohm with hg low, 1325 ohm with RS at 500 ohm
    figures = high_gain_of(design(rf_gmb=(2e-4, "S"), rf_gds=(1e-4, "S")))
    assert figures["model_gain_step_db"] == pytest.approx(20 * math.log10(1650 / 1325), abs=1e-9)


@pytest.mark.parametrize("name", ["switch", "switching_hg"])
def test_high_gain_needs_its_parameters(name):
    with pytest.raises(ModelError, match=f"{name} is missing"):
        high_gain_of(Parameters(item for item in design() if item.name != name))


def test_high_gain_refuses_a_wrong_unit_or_sign():
    with pytest.raises(ModelError, match="needs ohm"):
        high_gain_of(design(switch=(0.045, "kohm")))
    with pytest.raises(ModelError, match="must be positive"):
        high_gain_of(design(switch=(-45.0, "ohm")))
    with pytest.raises(ModelError, match="above 1"):
        high_gain_of(design(switching_hg=(1.1, "1")))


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


# ------------------------------------------------------------------------------
# High-gain switch and mix decks
# ------------------------------------------------------------------------------
class FakeSpice:
    """Stands in for ngspice: keeps each deck it is given and prints set text."""

    def __init__(self, printed):
        self.printed = printed
        self.decks = []

    def __call__(self, words, cwd, **options):
        self.decks.append((Path(cwd) / words[-1]).read_text())
        return subprocess.CompletedProcess(words, 0, self.printed, "")


def blocks_on(tmp_path, netlist):
    from model.blocks import Blocks
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "netlist.spice").write_text(netlist)
    return Blocks(tmp_path / "run", tmp_path / "header.spice", tmp_path / "netlist.spice")


def test_switch_lines_take_every_switch_device_by_role():
    from model.blocks import core_devices, switch_lines
    from test_netlist import EXTRACTED
    second = EXTRACTED.replace("C0 drain_p", "X9 src_p hg src_n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15\nC0 drain_p")
    lines = switch_lines(core_devices(second))
    assert lines == ["x8 end_n gate end_p 0 sky130_fd_pr__nfet_01v8 ad=0.6 pd=5 as=0.6 ps=5 w=4 l=0.15",
                     "x9 end_p gate end_n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15"]


def test_netlist_without_a_switch_is_refused():
    from model.blocks import core_devices, switch_lines
    from test_netlist import EXTRACTED
    without = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("X8 "))
    with pytest.raises(ModelError, match="no hg_switch device"):
        switch_lines(core_devices(without))


def test_switch_off_the_sources_is_refused():
    from model.blocks import core_devices, switch_lines
    from test_netlist import EXTRACTED
    moved = EXTRACTED.replace("X8 src_n hg src_p", "X8 src_n hg drain_p")
    with pytest.raises(ModelError, match="not across src_p and src_n"):
        switch_lines(core_devices(moved))


def test_switch_deck_biases_the_copies_and_reads_the_resistance(tmp_path, monkeypatch):
    from test_netlist import EXTRACTED
    spice = FakeSpice("switch_ohm = 45.5\n")
    monkeypatch.setattr("model.blocks.subprocess.run", spice)
    assert blocks_on(tmp_path, EXTRACTED).switch(0.2317) == pytest.approx(45.5)
    deck = spice.decks[0]
    assert "x8 end_n gate end_p 0 sky130_fd_pr__nfet_01v8" in deck
    assert "Vsrc  src_mid 0 0.231700" in deck
    assert "Vgate gate 0 {vdd}" in deck


@pytest.mark.parametrize("printed, message", [
    ("", "printed no switch_ohm"),
    ("switch_ohm = nan\n", "nan"),
    ("switch_ohm = \n", "not a number"),
    ("switch_ohm = -45.5\n", "channel resistance of -45.5"),
])
def test_switch_deck_that_printed_no_resistance_is_refused(tmp_path, monkeypatch, printed, message):
    from test_netlist import EXTRACTED
    monkeypatch.setattr("model.blocks.subprocess.run", FakeSpice(printed))
    with pytest.raises(ModelError, match=message):
        blocks_on(tmp_path, EXTRACTED).switch(0.2317)


@pytest.mark.parametrize("high_gain, gate", [(False, "Vhg   hg 0 0\n"), (True, "Vhg   hg 0 {vdd}\n")])
def test_commutation_sets_the_switch_gate_by_mode(tmp_path, monkeypatch, high_gain, gate):
    from model.blocks import ROOT
    spice = FakeSpice("commutation_done = 1\n")
    monkeypatch.setattr("model.blocks.subprocess.run", spice)
    blocks = blocks_on(tmp_path, (ROOT / "cells" / "mixer_core.spice").read_text())
    core = {"if_mv": 1292.5, "tail_bias_mv": 644.0, "rfg_mv": 1049.9, "lo_bias_mv": 1293.2}
    with pytest.raises(ModelError, match="commutation.dat"):
        blocks.commutation(core, 1e-3, [(1, 0.5, 0.0)], 401e6, high_gain=high_gain)
    assert gate in spice.decks[0]
    assert ["xsw", "src_p", "hg", "src_n", "vss"] in [line.split()[:5] for line in spice.decks[0].splitlines()]


def test_mix_deck_with_hg_high():
    from model.bench import high_gain_deck
    from model.blocks import ROOT
    plain = (ROOT / "benches" / "mix.sp").read_text()
    deck = high_gain_deck(plain)
    assert deck.count("Xmode en hg mode_pins high_gain=1\n") == 1
    assert deck.replace(" high_gain=1", "") == plain
    assert high_gain_deck("Xmode en hg mode_pins run=1\n") == "Xmode en hg mode_pins run=1 high_gain=1\n"


@pytest.mark.parametrize("text", ["* no mode pins\n", "Xmode en hg mode_pins high_gain=0\n",
                                  "Xmode en hg mode_pins\nXmode en hg mode_pins\n"])
def test_mix_deck_without_a_single_mode_line_is_refused(text):
    from model.bench import high_gain_deck
    with pytest.raises(ModelError, match="no single"):
        high_gain_deck(text)


def test_transistor_gain_with_hg_high_runs_its_own_deck(tmp_path, monkeypatch):
    from model.bench import transistor_gain
    from test_netlist import EXTRACTED
    spice = FakeSpice("")
    monkeypatch.setattr("model.blocks.subprocess.run", spice)
    blocks = blocks_on(tmp_path, EXTRACTED)
    for high_gain in (False, True):
        with pytest.raises(ModelError, match="mix"):
            transistor_gain(blocks, high_gain=high_gain)
    plain, high = spice.decks
    assert "Xmode en hg mode_pins\n" in plain and "high_gain=1" not in plain
    assert "Xmode en hg mode_pins high_gain=1\n" in high
    assert (tmp_path / "run" / "mix" / "mix.sp").is_file() and (tmp_path / "run" / "mix_hg" / "mix.sp").is_file()


# ------------------------------------------------------------------------------
# High-gain records
# ------------------------------------------------------------------------------
class FakeQuad:
    """Commutation runs that answer by switch state and drive."""

    def __init__(self, answers):
        self.answers = answers
        self.runs = []

    def commutation(self, core, drive, lo_harmonics, lo_frequency, name="commutation", high_gain=False):
        self.runs.append((round(drive * 1e3, 6), high_gain, name))
        return self.answers[(round(drive * 1e3, 6), high_gain)]


def test_switching_by_mode_runs_the_crossed_pairs_only():
    from model.records import switching_by_mode
    lo = {f"lo_{kind}_{harmonic}": value for harmonic in (1, 3, 5, 7, 9)
          for kind, value in (("transfer", 1.0), ("phase", 0.0))}
    # Gm = 1/1500 with RS 1000 ohm, Gm_hg = 1/1250 with the 1000 ohm switch across it
    low, high = round(1e3 / 1500, 6), round(1e3 / 1250, 6)
    quad = FakeQuad({(high, False): 0.8, (low, True): 0.4})
    points = switching_by_mode(quad, {}, lo, design(switching=(0.9, "1"), switching_hg=(0.5, "1")))
    assert sorted((drive, high_gain) for drive, high_gain, _ in quad.runs) == [(low, True), (high, False)]
    found = {(point["switch"], point["drive"]): point for point in points}
    assert found[("off", "Gm")]["switching_db"] == pytest.approx(20 * math.log10(0.9))
    assert found[("off", "Gm_hg")]["switching_db"] == pytest.approx(20 * math.log10(0.8))
    assert found[("on", "Gm")]["switching_db"] == pytest.approx(20 * math.log10(0.4))
    assert found[("on", "Gm_hg")]["switching_db"] == pytest.approx(20 * math.log10(0.5))
    assert found[("on", "Gm_hg")]["drive_ms"] == pytest.approx(0.8)
    assert found[("off", "Gm")]["drive_ms"] == pytest.approx(1 / 1.5)


def test_switching_moves_known_answer():
    from model.report import switching_moves
    points = [{"switch": "off", "drive": "Gm", "switching_db": -0.42},
              {"switch": "off", "drive": "Gm_hg", "switching_db": -0.40},
              {"switch": "on", "drive": "Gm", "switching_db": -0.60},
              {"switch": "on", "drive": "Gm_hg", "switching_db": -0.55}]
    assert switching_moves(points) == pytest.approx((0.02, -0.15))
    assert switching_moves(points[::-1]) == pytest.approx((0.02, -0.15))


def test_switching_moves_needs_every_point():
    from model.report import ReportError, switching_moves
    points = [{"switch": "off", "drive": "Gm", "switching_db": -0.42},
              {"switch": "on", "drive": "Gm_hg", "switching_db": -0.55}]
    with pytest.raises(ReportError, match="no switching point"):
        switching_moves(points)


def test_high_gain_rows_by_corner():
    from model.report import high_gain_rows
    figures = {"switch_ohm": 45.45, "rs_hg_ohm": 42.19, "degeneration_hg": 1.0252, "model_hg_gain_db": 10.249,
               "transistor_hg_gain_db": 9.824, "hg_gain_error_db": 0.425, "model_gain_step_db": 2.686,
               "transistor_gain_step_db": 2.577}
    rows = high_gain_rows({"tt": figures, "fast_hot": {**figures, "hg_gain_error_db": -0.5}})
    assert rows[0] == ["tt", "45.5", "42.2", "1.025", "10.25", "9.82", "+0.42", "2.69", "2.58"]
    assert rows[1][0] == "fast_hot" and rows[1][6] == "-0.50"
    with pytest.raises(KeyError):
        high_gain_rows({"tt": {name: value for name, value in figures.items() if name != "switch_ohm"}})


def model_log(folder, corner, text):
    log = folder / "spec" / "model" / corner / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_model_figures_from_the_command_log(tmp_path):
    from model.report import model_figures
    from sweeps.runs import Outcome
    model_log(tmp_path, "fast_hot", "parameter rs: 518.8 ohm, from passives\nmodel_hg_gain_db = 8.544\n"
                                    "hg_gain_error_db = -0.6\n")
    shown = Outcome("model", "fast_hot", figures={"model_hg_gain_db": (8.544, 8.544)})
    cut = Outcome("model", "fast_hot", failure="rf_gm_ms=1.1363, switch_ohm=44.19 and 2 more")
    for outcome in (shown, cut):
        assert model_figures(outcome, tmp_path) == {"model_hg_gain_db": 8.544, "hg_gain_error_db": -0.6}


def test_model_figures_refuse_a_failed_run_or_a_bad_log(tmp_path):
    from model.report import ReportError, model_figures
    from sweeps.runs import Outcome
    with pytest.raises(ReportError, match="failed: model: no hg_switch"):
        model_figures(Outcome("model", "tt", failure="model: no hg_switch device in mixer_core"), tmp_path)
    with pytest.raises(ReportError, match="command.log"):
        model_figures(Outcome("model", "tt", figures={"x": (1.0, 1.0)}), tmp_path)
    model_log(tmp_path, "tt", "hg_gain_error_db = nan\n")
    with pytest.raises(ReportError, match="nan"):
        model_figures(Outcome("model", "tt", figures={"x": (1.0, 1.0)}), tmp_path)


# ------------------------------------------------------------------------------
# Follower runs on a drawn follower
# ------------------------------------------------------------------------------
LEAVES = (Path(__file__).resolve().parent / "cases" / "leaves_extracted.spice").read_text()


def test_follower_deck_sums_the_gm_of_every_finger(tmp_path, monkeypatch):
    from test_netlist import EXTRACTED
    spice = FakeSpice("follower_transfer = 0.9\nfollower_gm_ms = 1.1\nsink_gm_ms = 0.4\nout_mv = 640\n"
                      "sink_bias_mv = 700\n")
    monkeypatch.setattr("model.blocks.subprocess.run", spice)
    blocks_on(tmp_path, EXTRACTED + LEAVES).follower(1.295)
    deck = spice.decks[0]
    followers = " + ".join(f"@m.xfolp.x{finger}.msky130_fd_pr__nfet_01v8[gm]" for finger in range(8))
    sinks = " + ".join(f"@m.xfolp.x{finger}.msky130_fd_pr__nfet_01v8[gm]" for finger in range(9, 18))
    assert f"let follower_gm_ms = 1000 * ({followers})" in deck
    assert f"let sink_gm_ms = 1000 * ({sinks})" in deck


def test_noise_factor_decks_copy_every_follower_finger(tmp_path, monkeypatch):
    from test_netlist import EXTRACTED
    kinds = ("rf", "tail", "follower", "sink")
    spice = FakeSpice("".join(f"gm_{kind} = 1e-3\ninput_{kind} = 1e-17\n" for kind in kinds))
    monkeypatch.setattr("model.blocks.subprocess.run", spice)
    core = {"if_mv": 1295, "drain_mv": 600, "rfg_mv": 1050, "src_mv": 215, "tail_bias_mv": 700}
    blocks_on(tmp_path, EXTRACTED + LEAVES).noise_factors(core, {"out_mv": 640, "sink_bias_mv": 700}, 1.8, 300)
    lines = spice.decks[0].splitlines()
    followers = [line for line in lines if line.startswith("xnfollower_")]
    sinks = [line for line in lines if line.startswith("xnsink_")]
    assert len(followers) == 8 and len(sinks) == 9
    assert all(line.split()[1:5] in (["d_follower", "g_follower", "s_follower", "s_follower"],
                                     ["s_follower", "g_follower", "d_follower", "s_follower"])
               for line in followers)
    assert all("w=5 l=0.5" in line for line in followers)
    assert all(line.split()[1:5] in (["d_sink", "g_sink", "s_sink", "s_sink"], ["s_sink", "g_sink", "d_sink", "s_sink"])
               for line in sinks)
    assert ("let gm_follower = " + " + ".join(f"@m.xnfollower_{finger}.msky130_fd_pr__nfet_01v8[gm]"
                                              for finger in range(8))) in lines
    assert [line for line in lines if line.startswith("xnrf ")]
