#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise_post.py: DSB noise figure from the held noise runs and gain
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from mixmeas import (  # noqa: E402
    MIX_COLUMNS,
    check_gate,
    flicker_density,
    if_gain_db,
    noise_figure_dsb,
    read_core_devices,
    read_noise_run,
    read_wave,
    report,
)
from mixmeas.noise import (  # noqa: E402
    ISOLATED,
    bias_groups,
    held_parts,
    nanovolts,
    refer_front_end,
    thermal_ratio,
    thermal_ratio_note,
    with_core,
    with_leaves,
)

IF_FREQUENCY       = 2e6                    # Hz
SIDEBANDS          = (403e6, 399e6)         # Hz

# ------------------------------------------------------------------------------
# Device groups
# ------------------------------------------------------------------------------
# The core's and the leaves' own devices join these groups by role, read from
# the run's netlist, because a drawn cell numbers its devices.
CORE_ROLES = {
    "rf_pair":      ("rf_pair",),
    "degeneration": ("degeneration", "hg_switch"),
    "tails":        ("tails", "dummies"),
    "quad":         ("quad",),
}
LEAF_ROLES = {
    "bias_gen":    (("xdut.xbias",), bias_groups("quad")),
    "mixer_loads": (("xdut.xload",), {"loads": ("load_p", "load_n", "dummies")}),
    "if_follower": (("xdut.xfolp", "xdut.xfoln"), {
        "followers":      ("follower",),
        "sinks":          ("sink", "dummies"),
    }),
}

# Read at the core's IF ports at both sidebands and referred to the IF output
FRONT_END = {
    "source":         ("rrfp", "rrfn"),
    "rf_coupling":    ("xdut.xrfin.*",),
    "rf_pair":        (),
    "degeneration":   (),
    "tails":          (),
    "front_bias":     (),
}

# Read at the IF output. The held quad and the bias reference, which feeds
# every line, reach the output there without conversion.
BACK_END = {
    "loads":          (),
    "followers":      (),
    "sinks":          (),
    "back_bias":      (),
    "quad":           (),
    "bias_reference": (),
    "power_down":     (),
}

# Outside the mixer's noise
NEXT_STAGE = {"next_stage": ("xnext.*",), "mode_pins": ("xmode.*",)}


def figures(folder):
    netlist = folder / "cells.spice"
    roles = read_core_devices(netlist)
    front_end, back_end = (with_leaves(with_core(groups, roles, CORE_ROLES), netlist, LEAF_ROLES)
                           for groups in (FRONT_END, BACK_END))
    groups = {**front_end, **back_end, **NEXT_STAGE, **ISOLATED}

    output = read_noise_run(folder / "noise_if.raw", IF_FREQUENCY)
    ports = {frequency: read_noise_run(folder / f"noise_port_{frequency / 1e6:.0f}.raw", frequency)
             for frequency in SIDEBANDS}
    resistor = read_noise_run(folder / "noise_resistor.raw", IF_FREQUENCY)
    wave = read_wave(folder / "noise_gain.dat", MIX_COLUMNS)

    check_gate(wave)
    gain_db = if_gain_db(wave)

    output_parts = held_parts(output, groups)
    port_parts = {frequency: held_parts(run, groups) for frequency, run in ports.items()}
    factors, front = refer_front_end(output_parts, port_parts, FRONT_END)
    back = {name: output_parts[name] for name in BACK_END}

    parts = {**front, **back}
    nf = noise_figure_dsb(parts, 10 ** (gain_db / 20), expected=[*FRONT_END, *BACK_END])
    source_alone = noise_figure_dsb({"source": front["source"]}, 10 ** (gain_db / 20))

    values = {"gain_db": gain_db}
    values.update({f"referral_{frequency / 1e6:.0f}": factor for frequency, factor in factors.items()})
    values.update({f"{name}_nv_rthz": nanovolts(density) for name, density in parts.items()})
    values["front_end_nv_rthz"] = nanovolts(sum(front.values()))
    values["back_end_nv_rthz"] = nanovolts(sum(back.values()))
    values["output_nv_rthz"] = nanovolts(nf.output_density)
    # Moved to 401 MHz by the quad, so it is listed apart
    values["transconductor_flicker_2mhz_nv_rthz"] = nanovolts(flicker_density(output, front_end["rf_pair"] + front_end["tails"]))
    values["next_stage_nv_rthz"] = nanovolts(output_parts["next_stage"])
    values["resistor_noise_ratio"] = thermal_ratio(resistor, groups)
    values["source_alone_nf_db"] = source_alone.nf_dsb_db
    values["nf_dsb_db"] = nf.nf_dsb_db
    return values


def notes(values):
    resistors = thermal_ratio_note(values["resistor_noise_ratio"])
    if resistors:
        yield resistors
    if values["source_alone_nf_db"] < 0:
        yield (f"the source alone gives {values['source_alone_nf_db']:.2f} dB, where no DSB mixer goes below 0 dB "
               "(a hard-switched quad gives 0.91 dB), so the transient gain holds a conversion path that the "
               "held runs miss and nf_dsb_db is optimistic")


if __name__ == "__main__":
    sys.exit(report("noise_post", figures, notes))
