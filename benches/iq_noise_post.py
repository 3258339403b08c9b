#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# iq_noise_post.py: DSB noise figure of each channel from held runs
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mixmeas.errors import MeasurementError  # noqa: E402
from mixmeas.iq import CHANNELS, IQ_COLUMNS, channel, report_pairs  # noqa: E402
from mixmeas.iqnetlist import read_iq_core_devices  # noqa: E402
from mixmeas.mix import check_gate, if_gain_db  # noqa: E402
from mixmeas.noise import (  # noqa: E402
    ISOLATED,
    bias_groups,
    flicker_density,
    held_parts,
    nanovolts,
    noise_figure_dsb,
    refer_front_end,
    thermal_ratio,
    thermal_ratio_note,
    with_core,
    with_leaves,
)
from mixmeas.rawfile import read_noise_run  # noqa: E402
from mixmeas.wavefile import read_wave  # noqa: E402

IF_FREQUENCY       = 2e6                    # Hz
SIDEBANDS          = (403e6, 399e6)         # Hz
OTHER              = {"i": "q", "q": "i"}

# While mixing, the I and Q devices that conduct on a side form a pair that
# splits the side current, so their flicker reaches the IF unlike the single
# quad's. A channel's own quad device passes its flicker only in its own half
# period: four devices at (1/2)^2 each against the two that the held run keeps
# on. The other quad's flicker is chopped to the LO by the own quad's switching.
OWN_QUAD_FLICKER_SHARE   = 0.5
OTHER_QUAD_FLICKER_SHARE = 0.0

# ------------------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------------------
# The core's and the leaves' own devices join these groups by role, read from
# the run's netlist, because a drawn cell numbers its devices.
CORE = "xdut.xcore"
CORE_ROLES = {
    "rf_pair":      ("rf_pair",),
    "degeneration": ("degeneration", "hg_switch"),
    "tails":        ("tails", "dummies"),
    "quads":        ("quad_i", "quad_q"),
}

# Read at the channel's core ports at both sidebands and referred to its output
FRONT_END = {
    "source":         ("rrfp", "rrfn"),
    "rf_coupling":    ("xdut.xrfin.*",),
    "rf_pair":        (),
    "degeneration":   (),
    "tails":          (),
    "front_bias":     (),
}


def back_end(name):
    """Groups read at one channel's output. The other channel's back end stays apart."""
    return {
        "loads":          (),
        "followers":      (),
        "sinks":          (),
        "back_bias":      (),
        "quads":          (),
        "bias_reference": (),
        "power_down":     (),
        "other_channel":  (f"xdut.xfol{OTHER[name]}[pn].*",),
    }


def leaf_roles(name):
    """Roles that each group of one channel takes from the leaves."""
    other = OTHER[name]
    return {
        "bias_gen":     (("xdut.xbias",), bias_groups("quads")),
        "iq_gate_bias": (("xdut.xqbias",), {"quads": ("divider", "mirror", "follower", "power_down", "dummies")}),
        "iq_loads":     (("xdut.xload",), {
            "loads":          (f"load_{name}_p", f"load_{name}_n", "dummies"),
            "other_channel":  (f"load_{other}_p", f"load_{other}_n"),
        }),
        "if_follower":  ((f"xdut.xfol{name}p", f"xdut.xfol{name}n"), {
            "followers":      ("follower",),
            "sinks":          ("sink", "dummies"),
        }),
    }


# Outside the mixer's noise
NEXT_STAGE = {"next_stage": ("xnxi.*", "xnxq.*"), "mode_pins": ("xmode.*",)}


def quad_patterns(roles, name):
    """Name patterns of one quad's devices in the core."""
    return tuple(f"{CORE}.{element}.*" for element in roles[f"quad_{name}"])


def channel_figures(folder, name, roles, wave):
    netlist = folder / "cells.spice"
    front_end, back = (with_leaves(with_core(groups, roles, CORE_ROLES), netlist, leaf_roles(name))
                       for groups in (FRONT_END, back_end(name)))
    groups = {**front_end, **back, **NEXT_STAGE, **ISOLATED}

    output = read_noise_run(folder / f"noise_{name}_if.raw", IF_FREQUENCY)
    ports = {frequency: read_noise_run(folder / f"noise_{name}_port_{frequency / 1e6:.0f}.raw", frequency)
             for frequency in SIDEBANDS}

    single = channel(wave, name)
    check_gate(single)
    gain_db = if_gain_db(single)

    output_parts = held_parts(output, groups)
    port_parts = {frequency: held_parts(run, groups) for frequency, run in ports.items()}
    factors, front = refer_front_end(output_parts, port_parts, FRONT_END)
    rear = {part: output_parts[part] for part in back}

    held = {**front, **rear}
    gain = 10 ** (gain_db / 20)
    held_nf = noise_figure_dsb(held, gain, expected=[*FRONT_END, *back])
    source_alone = noise_figure_dsb({"source": front["source"]}, gain)

    flicker = {quad: flicker_density(output, quad_patterns(roles, quad)) for quad in CHANNELS}
    removed = ((1 - OWN_QUAD_FLICKER_SHARE) * flicker[name]
               + (1 - OTHER_QUAD_FLICKER_SHARE) * flicker[OTHER[name]])
    if removed > held["quads"]:
        raise MeasurementError(f"quad flicker {removed:.3e} V^2/Hz exceeds the quads' held part {held['quads']:.3e}")
    parts = {**held, "quads": held["quads"] - removed}
    nf = noise_figure_dsb(parts, gain, expected=[*FRONT_END, *back])

    values = [("gain_db", gain_db)]
    values += [(f"referral_{frequency / 1e6:.0f}", factor) for frequency, factor in factors.items()]
    values += [(f"{part}_nv_rthz", nanovolts(density)) for part, density in parts.items()]
    values += [
        ("front_end_nv_rthz", nanovolts(sum(front.values()))),
        ("back_end_nv_rthz", nanovolts(sum(parts[part] for part in back))),
        ("output_nv_rthz", nanovolts(nf.output_density)),
        # Moved to 401 MHz by the quads, so it is listed apart
        ("transconductor_flicker_2mhz_nv_rthz",
         nanovolts(flicker_density(output, front_end["rf_pair"] + front_end["tails"]))),
        ("next_stage_nv_rthz", nanovolts(output_parts["next_stage"])),
        ("held_quads_nv_rthz", nanovolts(held["quads"])),
        ("own_quad_flicker_held_nv_rthz", nanovolts(flicker[name])),
        ("other_quad_flicker_held_nv_rthz", nanovolts(flicker[OTHER[name]])),
        ("source_alone_nf_db", source_alone.nf_dsb_db),
        ("held_nf_dsb_db", held_nf.nf_dsb_db),
        ("nf_dsb_db", nf.nf_dsb_db),
    ]
    return values, groups


def measure(folder):
    roles = read_iq_core_devices(folder / "cells.spice")
    wave = read_wave(folder / "noise_gain.dat", IQ_COLUMNS)
    channels, groups = {}, None
    for name in CHANNELS:
        channels[name], groups = channel_figures(folder, name, roles, wave)

    ratio = thermal_ratio(read_noise_run(folder / "noise_resistor.raw", IF_FREQUENCY), groups)
    pairs = [("nf_dsb_db", dict(channels[name])["nf_dsb_db"]) for name in CHANNELS]
    for name in CHANNELS:
        pairs += [(f"{name}_{figure}", value) for figure, value in channels[name]]
    pairs.append(("resistor_noise_ratio", ratio))
    return pairs


def notes(pairs):
    values = dict(pairs)
    resistors = thermal_ratio_note(values["resistor_noise_ratio"])
    if resistors:
        yield resistors
    for name in CHANNELS:
        alone = values[f"{name}_source_alone_nf_db"]
        if alone < 0:
            yield (f"the source alone gives {alone:.2f} dB in the {name.upper()} channel, where no DSB mixer goes "
                   "below 0 dB, so the transient gain holds a conversion path that the held runs miss and "
                   "nf_dsb_db is optimistic")


if __name__ == "__main__":
    sys.exit(report_pairs("iq_noise_post", measure, notes))
