#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench.py: model against transistor conversion gain at one corner
# ------------------------------------------------------------------------------
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mixmeas import MIX_COLUMNS, MeasurementError, mix_figures, read_wave  # noqa: E402
from model.blocks import ROOT, Blocks, run  # noqa: E402
from model.equations import (  # noqa: E402
    gain_of, harmonics, high_gain_of, noise_of, offset_of, parallel, transconductance, trapezoid,
)
from model.parameters import ModelError, Parameter, Parameters  # noqa: E402

# LO drive of the benches (benches/stimulus.spice, lo_drive)
LO_FREQUENCY = 401e6           # Hz
LO_EDGE      = 150e-12         # s
LO_SWING     = 0.8             # V, differential EMF amplitude


# ------------------------------------------------------------------------------
# Parameters from the block runs
# ------------------------------------------------------------------------------
def lo_harmonics(lo, swing=LO_SWING):
    """Odd harmonics of the LO at the quad gates, as amplitude and sine phase."""
    _, drive = trapezoid(swing, 1 / LO_FREQUENCY, LO_EDGE)
    transfers = [lo[f"lo_transfer_{harmonic}"] for harmonic in (1, 3, 5, 7, 9)]
    phases = [lo[f"lo_phase_{harmonic}"] for harmonic in (1, 3, 5, 7, 9)]
    return harmonics(drive, transfers, phases)


def mean_of_sides(core, name):
    """Mean of a held-core figure printed in mS for each side, in S."""
    return (core[f"{name}_p_ms"] + core[f"{name}_n_ms"]) / 2 * 1e-3


def measure(blocks, vdd, temperature, high_gain=True):
    """Every model parameter of the corner, each from its block run, and the held core's levels.

    The switch and the commutation with it on are run only for the high-gain mode.
    """
    core = blocks.core()
    if_volts = core["if_mv"] / 1000
    passives = blocks.passives(if_volts)
    follower = blocks.follower(if_volts)
    lo = blocks.lo_path()
    gm, gmb, gds = (mean_of_sides(core, f"rf_{name}") for name in ("gm", "gmb", "gds"))
    drive = transconductance(gm, passives["rs_ohm"], gmb, gds)
    switching = blocks.commutation(core, drive, lo_harmonics(lo), LO_FREQUENCY)

    # High-gain mode
    # The quad is rerun with the switch on, because shorting RS lowers the RF
    # pair's output resistance at the drains. In the commutation runs of
    # model/records.py at tt, the switch moved the switching efficiency by
    # -0.14 dB and the drive level alone by under 0.001 dB, on the schematic
    # and the extracted core alike. The other blocks stay at hg low, since a
    # core_op run with hg high moved rf_transfer by -0.01 dB (tt, schematic).
    modes = []
    if high_gain:
        switch = blocks.switch(core["src_mv"] / 1000)
        drive_hg = transconductance(gm, parallel(passives["rs_ohm"], switch), gmb, gds)
        switching_hg = blocks.commutation(core, drive_hg, lo_harmonics(lo), LO_FREQUENCY, name="commutation_hg",
                                          high_gain=True)
        modes = [
            Parameter("switch", switch, "ohm",
                      "switch: every hg_switch device, gate at the supply, both ends at the held source level"),
            Parameter("switching_hg", switching_hg, "1",
                      "commutation_hg: as switching, switch on and the drive at Gm_hg"),
        ]
    factors = blocks.noise_factors(core, follower, vdd, temperature)
    loads, buffers = blocks.offset(if_volts, follower["sink_bias_mv"] / 1000)

    return core, lo, Parameters([
        Parameter("rf_gm", gm, "S", "core_op: RF pair fingers of one side, quad held, mean of both sides"),
        Parameter("rf_gmb", gmb, "S", "core_op: as rf_gm, body transconductance"),
        Parameter("rf_gds", gds, "S", "core_op: as rf_gm, output conductance"),
        Parameter("rs", passives["rs_ohm"], "ohm", "passives: the drawn RS alone with 1 V across it"),
        Parameter("rl", passives["rl_ohm"], "ohm", "passives: one load resistor at the held IF level"),
        Parameter("switching", switching, "1",
                  "commutation: IF current over (2/pi) times a drain drive at Gm, drain_p pair mirrored, LO from lo_path"),
        *modes,
        Parameter("rf_transfer", core["rf_transfer"], "1", "core_op: gate over source EMF at 403 MHz, held core as load"),
        Parameter("follower_transfer", follower["follower_transfer"], "1",
                  "follower: output over input at 2 MHz into the next stage"),
        Parameter("side_current", (core["rf_id_p_ua"] + core["rf_id_n_ua"]) / 2 * 1e-6, "A",
                  "core_op: RF pair current of one side, quad held"),
        Parameter("tail_gm", (core["tail_gm_p_ms"] + core["tail_gm_n_ms"]) / 2 * 1e-3, "S",
                  "core_op: tail fingers of one side"),
        Parameter("follower_gm", follower["follower_gm_ms"] * 1e-3, "S", "follower: XMF at its operating point"),
        Parameter("sink_gm", follower["sink_gm_ms"] * 1e-3, "S", "follower: XMS at its operating point"),
        Parameter("gamma_rf", factors["rf"], "1", "noise_factors: an RF pair device at 403 MHz"),
        Parameter("gamma_tail", factors["tail"], "1", "noise_factors: a tail device at 403 MHz"),
        Parameter("gamma_follower", factors["follower"], "1", "noise_factors: XMF at 2 MHz, flicker included"),
        Parameter("gamma_sink", factors["sink"], "1", "noise_factors: XMS at 2 MHz, flicker included"),
        Parameter("load_mismatch", float(np.std(loads, ddof=1)), "1",
                  f"offset: dR/R of {len(loads)} load pairs, one mismatch draw each"),
        Parameter("buffer_sigma", float(np.std(buffers, ddof=1)), "V",
                  f"offset: output difference of {len(buffers)} follower pairs with sinks"),
        Parameter("temperature", temperature, "K", "the corner's temperature"),
    ])


# ------------------------------------------------------------------------------
# Transistor gain
# ------------------------------------------------------------------------------
def high_gain_deck(text):
    """The mix deck with its mode pins driving hg high."""
    text, count = re.subn(r"^(Xmode\s+en\s+hg\s+mode_pins)((?:[ \t]+(?!high_gain)\w+=\S+)*)[ \t]*$",
                          r"\1\2 high_gain=1", text, flags=re.M | re.I)
    if count != 1:
        raise ModelError("mix.sp: no single 'Xmode en hg mode_pins' line to drive hg high")
    return text


def transistor_gain(blocks, high_gain=False):
    """The mix bench on the whole circuit, with this corner's header and netlist."""
    deck = (ROOT / "benches" / "mix.sp").read_text()
    deck = re.sub(r"^\.include\s+(\S+)", lambda match: f".include {ROOT / match[1]}", deck, flags=re.M)
    if high_gain:
        deck = high_gain_deck(deck)
    title, _, rest = deck.partition("\n")
    text = "\n".join([title, f".include {blocks.header}", f".include {blocks.netlist}", rest])
    folder = blocks.folder / ("mix_hg" if high_gain else "mix")
    run("mix.sp", text, folder, [])
    try:
        return mix_figures(read_wave(folder / "mix.dat", MIX_COLUMNS))["if_gain_db"]
    except MeasurementError as error:
        raise ModelError(f"mix: {error}") from None


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set; the model bench runs under signoff")
    return value


def corner():
    """The run's blocks, supply and temperature (K), from the environment signoff sets."""
    folder = Path(environment("SIGNOFF_DIR"))
    blocks = Blocks(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
    vdd = number(environment("SIGNOFF_VDD"), "SIGNOFF_VDD")
    temperature = number(environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP") + 273.15
    return blocks, vdd, temperature


def main(arguments=None):
    parser = argparse.ArgumentParser(description="model against transistor gain at one corner")
    parser.add_argument("--high-gain", action="store_true", help="compare the gain with hg high")
    high_gain = parser.parse_args(arguments).high_gain
    try:
        blocks, vdd, temperature = corner()
        _, _, parameters = measure(blocks, vdd, temperature, high_gain)
        gain = gain_of(parameters)
        if high_gain:
            figures = high_gain_of(parameters)
            transistor = transistor_gain(blocks, high_gain=True)
            figures |= {"transistor_hg_gain_db": transistor,
                        "hg_gain_error_db":      figures["model_hg_gain_db"] - transistor}
        else:
            transistor = transistor_gain(blocks)
            figures = {**gain, **noise_of(parameters, 10 ** (gain["model_gain_db"] / 20)), **offset_of(parameters),
                       "transistor_gain_db": transistor,
                       "gain_error_db":      gain["model_gain_db"] - transistor}
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for item in parameters:
        print(f"parameter {item.name}: {item.value:.6g} {item.unit}, from {item.source}", file=sys.stderr)
    print(f"rf_gm_ms = {parameters.value('rf_gm', 'S') * 1e3:.6g}")
    print(f"rs_ohm = {parameters.value('rs', 'ohm'):.6g}")
    print(f"rl_ohm = {parameters.value('rl', 'ohm'):.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def number(text, name):
    try:
        return float(text)
    except ValueError:
        raise ModelError(f"{name} = {text!r} is not a number") from None


if __name__ == "__main__":
    sys.exit(main())
