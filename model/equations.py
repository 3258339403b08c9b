# ------------------------------------------------------------------------------
# equations.py: conversion gain, offset and noise of the mixer
# ------------------------------------------------------------------------------
import math

import numpy as np

from mixmeas.errors import MeasurementError
from mixmeas.iip3 import available_power_dbm
from mixmeas.noise import BOLTZMANN
from mixmeas.noise import REFERENCE_TEMPERATURE as T0
from mixmeas.noise import SOURCE_RESISTANCE as SOURCE
from mixmeas.noise import noise_figure_dsb as bench_noise_figure

from .parameters import ModelError

NEXT_STAGE = 10e3               # ohm, differential load of the followers


def decibels(ratio):
    return 20 * math.log10(ratio)


# ------------------------------------------------------------------------------
# Transconductor
# ------------------------------------------------------------------------------
def parallel(*resistances):
    """Resistances in parallel, 1 / (1/R1 + 1/R2 + ...)."""
    if not resistances or not all(resistance > 0 for resistance in resistances):
        raise ModelError(f"resistances {resistances} cannot be put in parallel")
    return 1 / sum(1 / resistance for resistance in resistances)


def degeneration(gm, rs):
    """D = 1 + gm RS/2, with gm that of one side of the RF pair."""
    return 1 + gm * rs / 2


def transconductance(gm, rs, gmb=0.0, gds=0.0):
    """Differential drain current over differential gate voltage, drains held.

    1 / (1/gm + (1 + (gmb + gds)/gm) RS/2). The body sits on vss and the
    drain is held, so a source that moves with the signal also drives gmb
    and gds against gm.
    """
    return 1 / (1 / gm + (1 + (gmb + gds) / gm) * rs / 2)


# ------------------------------------------------------------------------------
# Quad
# ------------------------------------------------------------------------------
def trapezoid(amplitude, period, edge, points=2048):
    """The LO drive's differential EMF over one period, starting at its mean."""
    time = np.arange(points) * period / points
    rise = edge / 2
    corners_t = [0, rise, period / 2 - rise, period / 2 + rise, period - rise, period]
    corners_v = [0, amplitude, amplitude, -amplitude, -amplitude, 0]
    return time, np.interp(time, corners_t, corners_v)


def harmonics(wave, transfers, phases):
    """Amplitude and sine phase (degrees) of each odd harmonic of the wave through the LO path."""
    spectrum = np.fft.rfft(wave) * 2 / len(wave)
    found = []
    for harmonic, gain, phase in zip(range(1, 2 * len(transfers), 2), transfers, phases):
        value = spectrum[harmonic] * gain * np.exp(1j * math.radians(phase))
        found.append((harmonic, abs(value), math.degrees(np.angle(value)) + 90))
    return found


# ------------------------------------------------------------------------------
# Conversion gain
# ------------------------------------------------------------------------------
def conversion_gain(gm, rs, rl, switching, rf_transfer, follower_transfer, gmb=0.0, gds=0.0):
    """Differential IF over differential source EMF.

    G = (2/pi) RL Gm, times the quad's switching efficiency, the follower
    gain and the RF coupling transfer.
    """
    return ((2 / math.pi) * rl * transconductance(gm, rs, gmb, gds) * switching * follower_transfer
            * rf_transfer)


def pair_conductances(parameters):
    """gm, gmb and gds of one side of the RF pair; gmb and gds may be zero, never negative."""
    gm = parameters.value("rf_gm", "S")
    gmb = parameters.value("rf_gmb", "S", positive=False)
    gds = parameters.value("rf_gds", "S", positive=False)
    if gmb < 0 or gds < 0:
        raise ModelError(f"rf_gmb = {gmb} S and rf_gds = {gds} S cannot be negative")
    return gm, gmb, gds


def gain_of(parameters):
    """Conversion gain and its factors from a parameter set."""
    return mode_gain(parameters, parameters.value("rs", "ohm"), parameters.value("switching", "1"))


def mode_gain(parameters, rs, switching):
    """Conversion gain and its factors with the degeneration and switching of one mode."""
    gm, gmb, gds = pair_conductances(parameters)
    rl = parameters.value("rl", "ohm")
    rf_transfer = parameters.value("rf_transfer", "1")
    follower_transfer = parameters.value("follower_transfer", "1")
    if switching > 1.0 or rf_transfer > 1.0 or follower_transfer > 1.0:
        raise ModelError("a passive or follower transfer above 1 cannot be right here")
    gain = conversion_gain(gm, rs, rl, switching, rf_transfer, follower_transfer, gmb, gds)
    return {
        "degeneration":      degeneration(gm, rs),
        "transconductor_ms": transconductance(gm, rs, gmb, gds) * 1e3,
        "core_gain_db":      decibels((2 / math.pi) * rl * transconductance(gm, rs, gmb, gds)),
        "switching_db":      decibels(switching),
        "rf_loss_db":        decibels(rf_transfer),
        "follower_db":       decibels(follower_transfer),
        "model_gain_db":     decibels(gain),
    }


def high_gain_of(parameters):
    """Conversion gain with hg high and its step over the default mode.

    The switch is one more resistance in parallel with the part of RS that
    it shorts, here the whole of RS, so R_hg = RS || R_switch takes the
    place of RS in D and Gm.
    """
    switch = parameters.value("switch", "ohm")
    rs_hg = parallel(parameters.value("rs", "ohm"), switch)
    high = mode_gain(parameters, rs_hg, parameters.value("switching_hg", "1"))
    low = gain_of(parameters)
    return {
        "switch_ohm":           switch,
        "rs_hg_ohm":            rs_hg,
        "degeneration_hg":      high["degeneration"],
        "transconductor_hg_ms": high["transconductor_ms"],
        "switching_hg_db":      high["switching_db"],
        "model_hg_gain_db":     high["model_gain_db"],
        "model_gain_step_db":   high["model_gain_db"] - low["model_gain_db"],
    }


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------
def intercept_amplitude(gate, current, span=0.15):
    """Differential gate amplitude at the third-order intercept, sqrt(4/3 a1/|a3|).

    a1 and a3 come from an odd fit, up to the fifth power, of the differential
    drain current over gate voltages within the span.
    """
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    chosen = np.abs(gate) <= span
    if chosen.sum() < 10:
        raise ModelError("too few points of the transfer within the fit span")
    design = np.column_stack([gate[chosen], gate[chosen] ** 3, gate[chosen] ** 5])
    (a1, a3, _), *_ = np.linalg.lstsq(design, current[chosen], rcond=None)
    if a1 <= 0 or a3 >= 0:
        raise ModelError(f"a transfer with a1 = {a1:.3g} and a3 = {a3:.3g} does not compress")
    return math.sqrt(4 / 3 * a1 / abs(a3))


def available_dbm(gate_amplitude, rf_transfer):
    """Power available from the 100 ohm source whose EMF gives this gate amplitude, in dBm."""
    try:
        return available_power_dbm(gate_amplitude / rf_transfer)
    except MeasurementError as error:
        raise ModelError(str(error)) from None


# ------------------------------------------------------------------------------
# Output offset
# ------------------------------------------------------------------------------
def offset_sigma(current, rl, load_mismatch, follower_transfer, buffer_sigma):
    """Sigma of the differential output offset, the two quad states averaged.

    Tail, RF pair and quad mismatch cancel in the average. What remains is
    the load pair, I RL dR/R through the followers, and the follower pair
    with its sinks. Each sigma is that of the pair's difference.
    """
    load = current * rl * load_mismatch * follower_transfer
    return math.sqrt(load ** 2 + buffer_sigma ** 2)


# ------------------------------------------------------------------------------
# Output noise
# ------------------------------------------------------------------------------
def thermal(temperature):
    return 4 * BOLTZMANN * temperature


def front_end_density(gm, rs, gamma_rf, tail_gm, gamma_tail, rf_transfer, temperature, gmb=0.0, gds=0.0):
    """Differential noise at the RF gates, V^2/Hz, by part.

    The source is taken at 290 K, as the noise figure defines it. Each RF
    device adds 4kT gamma/gm, RS its own 4kT RS, and each tail
    4kT gamma gm_t (RS/2)^2, because a tail's current reaches the output
    scaled by (D - 1)/D while the signal is scaled by gm/D. RS and tail
    noise move the sources, which gmb and gds turn into drain current as
    well, so both are scaled by ((gm + gmb + gds)/gm)^2.
    """
    kt4 = thermal(temperature)
    source_share = ((gm + gmb + gds) / gm) ** 2
    return {
        "source":       thermal(T0) * SOURCE * rf_transfer ** 2,
        "rf_pair":      2 * kt4 * gamma_rf / gm,
        "degeneration": kt4 * rs * source_share,
        "tails":        2 * kt4 * gamma_tail * tail_gm * (rs / 2) ** 2 * source_share,
    }


def back_end_density(rl, follower_transfer, follower_gm, gamma_follower, sink_gm, gamma_sink,
                     load, temperature):
    """Differential noise at the IF output, V^2/Hz, of the loads, followers and sinks.

    The sink's current sees the follower's output, 1/gm_f in parallel with
    half the next stage's differential resistance.
    """
    kt4 = thermal(temperature)
    output = 1 / (follower_gm + 2 / load)
    return {
        "loads":     2 * kt4 * rl * follower_transfer ** 2,
        "followers": 2 * kt4 * gamma_follower / follower_gm * follower_transfer ** 2,
        "sinks":     2 * kt4 * gamma_sink * sink_gm * output ** 2,
    }


def output_noise(front, back, gm, rs, rl, follower_transfer, gmb=0.0, gds=0.0):
    """Output density by part, the front end through the held quad.

    White noise of the transconductor keeps its total density when the quad
    chops it, so it reaches the output as RL Gm A_f, with no 2/pi.
    """
    through = (rl * transconductance(gm, rs, gmb, gds) * follower_transfer) ** 2
    parts = {name: density * through for name, density in front.items()}
    parts.update(back)
    return parts


def noise_figure_dsb(parts, gain):
    """F = N_out / (2 G^2 4kT 100 ohm), both sidebands counted as signal, as the noise bench takes it."""
    try:
        return bench_noise_figure(parts, gain).nf_dsb_db
    except MeasurementError as error:
        raise ModelError(str(error)) from None


def noise_of(parameters, gain):
    """Output noise by part (nV/rtHz) and the DSB noise figure for a conversion gain."""
    gm, gmb, gds = pair_conductances(parameters)
    rs = parameters.value("rs", "ohm")
    rl = parameters.value("rl", "ohm")
    follower_transfer = parameters.value("follower_transfer", "1")
    temperature = parameters.value("temperature", "K")
    front = front_end_density(gm, rs, parameters.value("gamma_rf", "1"), parameters.value("tail_gm", "S"),
                              parameters.value("gamma_tail", "1"), parameters.value("rf_transfer", "1"),
                              temperature, gmb, gds)
    back = back_end_density(rl, follower_transfer, parameters.value("follower_gm", "S"),
                            parameters.value("gamma_follower", "1"), parameters.value("sink_gm", "S"),
                            parameters.value("gamma_sink", "1"), NEXT_STAGE, temperature)
    parts = output_noise(front, back, gm, rs, rl, follower_transfer, gmb, gds)
    figures = {f"model_{name}_nv_rthz": math.sqrt(density) * 1e9 for name, density in parts.items()}
    figures["model_output_nv_rthz"] = math.sqrt(sum(parts.values())) * 1e9
    figures["model_nf_dsb_db"] = noise_figure_dsb(parts, gain)
    return figures


def offset_of(parameters):
    """Three sigma of the output offset, in mV."""
    sigma = offset_sigma(parameters.value("side_current", "A"), parameters.value("rl", "ohm"),
                         parameters.value("load_mismatch", "1"), parameters.value("follower_transfer", "1"),
                         parameters.value("buffer_sigma", "V"))
    return {"model_offset_3sigma_mv": 3 * sigma * 1e3}
