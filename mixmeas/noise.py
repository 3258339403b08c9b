# ------------------------------------------------------------------------------
# noise.py: DSB noise figure, front-end referral and device grouping
# ------------------------------------------------------------------------------
import fnmatch
import math
import numbers
from dataclasses import dataclass

from .errors import MeasurementError
from .netlist import read_leaf_devices
from .rawfile import check_density

BOLTZMANN             = 1.380649e-23    # J/K
REFERENCE_TEMPERATURE = 290.0           # K
SOURCE_RESISTANCE     = 100.0           # ohm, differential
FLICKER_GENERATOR     = "1overf"


@dataclass(frozen=True)
class NoiseFigure:
    """DSB noise figure and the share of each output noise part."""

    nf_dsb_db: float
    factor: float
    output_density: float
    shares: dict


def source_density(resistance=SOURCE_RESISTANCE, temperature=REFERENCE_TEMPERATURE):
    """Open-circuit thermal noise density of the source, in V^2/Hz."""
    return 4 * BOLTZMANN * temperature * resistance


def noise_figure_dsb(parts, gain, expected=(), resistance=SOURCE_RESISTANCE):
    """DSB noise figure from output noise densities (V^2/Hz) and the EMF-to-IF voltage gain."""
    if not parts:
        raise MeasurementError("no output noise parts given")
    missing = [name for name in expected if name not in parts]
    if missing:
        raise MeasurementError(f"missing noise part {', '.join(missing)}")
    for name, density in parts.items():
        check_density(f"noise part {name}", density)
    if not isinstance(gain, numbers.Real) or not math.isfinite(gain) or gain <= 0:
        raise MeasurementError(f"conversion gain {gain!r} must be finite and above zero")

    total = float(sum(parts.values()))
    if total <= 0:
        raise MeasurementError("total output noise is zero")

    # Both sidebands fold onto the IF, so the source contributes twice
    factor = total / (2 * gain ** 2 * source_density(resistance))
    return NoiseFigure(
        nf_dsb_db=10 * math.log10(factor),
        factor=factor,
        output_density=total,
        shares={name: density / total for name, density in parts.items()},
    )


# ------------------------------------------------------------------------------
# Referral of the front end
# ------------------------------------------------------------------------------
def referral_factor(load_output, load_port):
    """Ratio of the loads' own density at the IF output to that at the core's ports."""
    check_density("load density at the output", load_output)
    check_density("load density at the ports", load_port)
    if load_output <= 0 or load_port <= 0:
        raise MeasurementError(
            f"load densities {load_output!r} and {load_port!r} V^2/Hz must be above zero to refer the front end"
        )
    return load_output / load_port


def refer_sidebands(port_parts, factors):
    """Front-end parts at the IF output from their port densities at each sideband."""
    if not port_parts:
        raise MeasurementError("no sideband given for the front end")
    if set(port_parts) != set(factors):
        raise MeasurementError(
            f"sidebands {sorted(port_parts)} and referral factors {sorted(factors)} do not match"
        )
    names = list(next(iter(port_parts.values())))
    for frequency, parts in port_parts.items():
        if set(parts) != set(names):
            raise MeasurementError(f"front-end parts at {frequency / 1e6:.6g} MHz differ from the other sideband")
        for name, density in parts.items():
            check_density(f"front-end part {name} at {frequency / 1e6:.6g} MHz", density)
        factor = factors[frequency]
        if not isinstance(factor, numbers.Real) or not math.isfinite(factor) or factor <= 0:
            raise MeasurementError(f"referral factor {factor!r} at {frequency / 1e6:.6g} MHz must be above zero")

    # White front-end noise keeps its total output density when the quad chops
    # it, so the sidebands are averaged rather than added.
    count = len(port_parts)
    return {
        name: sum(factors[frequency] * parts[name] for frequency, parts in port_parts.items()) / count
        for name in names
    }


def refer_front_end(output_parts, port_parts, names):
    """Referral factor of each sideband and the named front-end parts at the IF output.

    The loads are noise currents from the IF ports to vdd, where the front-end
    current enters, so their own ratio carries a port density at a sideband to
    the output at the IF.
    """
    factors = {frequency: referral_factor(output_parts["loads"], parts["loads"])
               for frequency, parts in port_parts.items()}
    front = refer_sidebands({frequency: {name: parts[name] for name in names}
                             for frequency, parts in port_parts.items()}, factors)
    return factors, front

# ------------------------------------------------------------------------------
# Device grouping
# ------------------------------------------------------------------------------
def group_devices(devices, groups):
    """Sum device densities into named groups of name patterns, each device in exactly one group."""
    if not devices:
        raise MeasurementError("no noise devices given")
    members = {name: [] for name in groups}
    stray = []
    for device in devices:
        owners = [name for name, patterns in groups.items()
                  if any(fnmatch.fnmatchcase(device, pattern) for pattern in patterns)]
        if not owners:
            stray.append(device)
        elif len(owners) > 1:
            raise MeasurementError(f"noise device {device} falls in groups {', '.join(owners)}")
        else:
            members[owners[0]].append(device)
    if stray:
        raise MeasurementError(f"noise devices in no group: {', '.join(sorted(stray))}")
    empty = [name for name, found in members.items() if not found]
    if empty:
        raise MeasurementError(f"no noise device in group {', '.join(empty)}")

    sums = {}
    for name, found in members.items():
        for device in found:
            check_density(f"noise device {device}", devices[device])
        sums[name] = float(sum(devices[device] for device in found))
    return sums


def flicker_density(run, patterns):
    """Summed flicker generators of the devices that match the patterns."""
    chosen = [device for device in run.devices
              if any(fnmatch.fnmatchcase(device, pattern) for pattern in patterns)]
    if not chosen:
        raise MeasurementError(f"{run.path}: no device matches {', '.join(patterns)}")
    lacking = [device for device in chosen if FLICKER_GENERATOR not in run.generators.get(device, {})]
    if lacking:
        raise MeasurementError(f"{run.path}: no flicker generator for {', '.join(lacking)}")
    return float(sum(run.generators[device][FLICKER_GENERATOR] for device in chosen))


# ------------------------------------------------------------------------------
# Held runs of the noise benches
# ------------------------------------------------------------------------------
ISOLATION          = 1e-9               # of the run's total
THERMAL_RATIO_BAND = (0.95, 1.05)

# Each noise bench holds these apart from the mixer it measures: its mixing
# path (xmix) and the kit and ideal resistor that check the poly noise
RESISTOR_CHECK = {
    "kit_resistor":   ("xrln.*",),
    "ideal_resistor": ("rideal",),
    "resistor_copy":  ("xrl.*",),
}
ISOLATED = {
    "mixing_path":    ("xmix.*",),
    "resistor_check": sum(RESISTOR_CHECK.values(), ()),
}


def with_cell(groups, roles, cell_roles, instances):
    """Groups with a cell's devices added by role, under each of its instances."""
    return {name: patterns + tuple(f"{instance}.{element}.*" for instance in instances
                                   for role in cell_roles.get(name, ()) for element in roles[role])
            for name, patterns in groups.items()}


def with_core(groups, roles, core_roles, core="xdut.xcore"):
    """Groups with the core's devices added by role."""
    return with_cell(groups, roles, core_roles, (core,))


def bias_groups(quad_group):
    """Noise groups of bias_gen's roles. The lo_bias replica and its feed go
    with the quad, whose gates they bias, under the name quad_group."""
    return {
        "front_bias":     ("tail_line", "rf_feed", "rf_replica"),
        "back_bias":      ("sink_line",),
        quad_group:       ("lo_feed", "lo_replica"),
        "bias_reference": ("reference", "feed_sink", "feed_diode", "dummies"),
        "power_down":     ("power_down",),
    }


def with_leaves(groups, netlist, leaves):
    """Groups with every leaf's devices added by role, read from the run's netlist.

    leaves maps a cell to its instances and to the roles that each group takes.
    """
    for cell, (instances, cell_roles) in leaves.items():
        groups = with_cell(groups, read_leaf_devices(netlist, cell), cell_roles, instances)
    return groups


def held_parts(run, groups):
    """Grouped parts of a held run, refused if an isolated part reaches its output."""
    parts = group_devices(run.devices, groups)
    for name in ISOLATED:
        if parts[name] > ISOLATION * run.total:
            raise MeasurementError(f"{run.path}: {name} adds {parts[name]:.3e} V^2/Hz to the held output")
    return parts


def thermal_ratio(run, groups):
    """Kit resistor density over that of an ideal resistor of the same value."""
    groups = {name: patterns for name, patterns in groups.items() if name != "resistor_check"}
    parts = group_devices(run.devices, {**groups, **RESISTOR_CHECK})
    kit, ideal = parts.pop("kit_resistor"), parts.pop("ideal_resistor")
    rest = sum(parts.values())
    if rest > ISOLATION * run.total:
        raise MeasurementError(f"{run.path}: the rest of the circuit adds {rest:.3e} V^2/Hz to the resistor check")
    if ideal <= 0:
        raise MeasurementError(f"{run.path}: the ideal resistor makes no noise")
    return kit / ideal


def thermal_ratio_note(ratio, band=THERMAL_RATIO_BAND):
    """What a kit resistor's noise outside the band does to the noise figure, or None."""
    low, high = band
    if ratio < low:
        return (f"res_high_po makes {ratio:.3f} of its thermal noise in .noise, "
                "so the poly resistors are too quiet and nf_dsb_db is optimistic")
    if ratio > high:
        return f"res_high_po makes {ratio:.3f} of its thermal noise in .noise, so nf_dsb_db is pessimistic"
    return None


def nanovolts(density):
    """Root of a density in V^2/Hz, in nV/rtHz."""
    return math.sqrt(density) * 1e9
