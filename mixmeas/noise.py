# ------------------------------------------------------------------------------
# noise.py: DSB noise figure, front-end referral and noise files
# ------------------------------------------------------------------------------
import fnmatch
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

from .errors import MeasurementError
from .wavefile import read_lines

BOLTZMANN             = 1.380649e-23    # J/K
REFERENCE_TEMPERATURE = 290.0           # K
SOURCE_RESISTANCE     = 100.0           # ohm, differential
FREQUENCY_TOLERANCE   = 1e-6            # relative
SUM_TOLERANCE         = 1e-6            # relative, device totals against the spectrum
FLICKER_GENERATOR     = "1overf"
DENSITY_TYPE          = "voltage^2-density"


@dataclass(frozen=True)
class NoiseFigure:
    """DSB noise figure and the share of each output noise part."""

    nf_dsb_db: float
    factor: float
    output_density: float
    shares: dict


@dataclass(frozen=True)
class NoiseRun:
    """Output noise densities of one single-frequency .noise run, in V^2/Hz."""

    path: Path
    frequency: float
    total: float
    devices: dict
    generators: dict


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
        _check_density(f"noise part {name}", density)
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
    _check_density("load density at the output", load_output)
    _check_density("load density at the ports", load_port)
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
            _check_density(f"front-end part {name} at {frequency / 1e6:.6g} MHz", density)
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
            _check_density(f"noise device {device}", devices[device])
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
# ngspice noise files
# ------------------------------------------------------------------------------
def read_noise_run(path, frequency):
    """Read an ASCII raw file of a one-point .noise run with per-device densities."""
    path = Path(path)
    vectors, found = _read_raw(path)
    if not math.isclose(found, frequency, rel_tol=FREQUENCY_TOLERANCE):
        raise MeasurementError(f"{path}: noise run is at {found / 1e6:.6g} MHz, not {frequency / 1e6:.6g} MHz")
    if "onoise_spectrum" not in vectors:
        raise MeasurementError(f"{path}: no onoise_spectrum")
    total = vectors["onoise_spectrum"]
    _check_density(f"{path}: onoise_spectrum", total)

    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    known = set(names)
    devices, generators = {}, {}
    for name in names:
        parent = _parent(name, known)
        value = vectors[name]
        _check_density(f"{path}: {name}", value)
        if parent is None:
            devices[element_path(name)] = value
        else:
            generators.setdefault(element_path(parent), {})[name[len(parent) + 1:]] = value
    if not devices:
        raise MeasurementError(f"{path}: no per-device noise, so the run lacks a points-per-summary argument")

    added = sum(devices.values())
    if not math.isclose(added, total, rel_tol=SUM_TOLERANCE, abs_tol=0.0):
        raise MeasurementError(f"{path}: device densities add to {added:.6e} V^2/Hz, the spectrum is {total:.6e}")
    for device, parts in generators.items():
        if not math.isclose(sum(parts.values()), devices[device], rel_tol=SUM_TOLERANCE, abs_tol=1e-300):
            raise MeasurementError(f"{path}: generators of {device} do not add to its density")
    return NoiseRun(path=path, frequency=found, total=total, devices=devices, generators=generators)


def element_path(vector):
    """Flattened element name of a noise vector, without the type letter ngspice puts first."""
    rest = vector[len("onoise") + 1:]
    head, dot, tail = rest.partition(".")
    if dot and len(head) == 1:
        return tail
    return rest


def _parent(name, known):
    # A generator is its device's vector name plus "." or "_" and the generator
    for index in range(len(name) - 1, len("onoise"), -1):
        if name[index] in "._" and name[:index] in known:
            return name[:index]
    return None


def _read_raw(path):
    lines = read_lines(path, MeasurementError)
    header = {}
    for number, line in enumerate(lines):
        if line in ("Variables:", "Values:"):
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasurementError(f"{path}:{number + 1}: unparsed header line '{line}'")
        header[key.strip()] = value.strip()
    else:
        raise MeasurementError(f"{path}: no Variables section")

    if not header.get("Plotname", "").startswith("Noise Spectral Density"):
        raise MeasurementError(f"{path}: not a noise density plot ({header.get('Plotname', 'no plot name')})")
    if header.get("Flags") != "real":
        raise MeasurementError(f"{path}: flags '{header.get('Flags')}', expected real values in ASCII")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: no variable or point count") from None
    if points != 1:
        raise MeasurementError(f"{path}: {points} points, expected one frequency a run")

    start = number + 1
    if lines[number] != "Variables:" or "Values:" not in lines[start:]:
        raise MeasurementError(f"{path}: no Values section after the variables")
    middle = lines.index("Values:", start)
    names, kinds = [], {}
    for line in lines[start:middle]:
        fields = line.split()
        if len(fields) != 3 or fields[0] != str(len(names)):
            raise MeasurementError(f"{path}: unparsed variable line '{line.strip()}'")
        names.append(fields[1])
        kinds[fields[1]] = fields[2]
    if len(names) != count or len(set(names)) != count:
        raise MeasurementError(f"{path}: {len(names)} distinct variables listed, header says {count}")
    if not names or names[0] != "frequency":
        raise MeasurementError(f"{path}: first variable must be frequency")
    wrong = [name for name in names if name.startswith("onoise") and kinds[name] != DENSITY_TYPE]
    if wrong:
        raise MeasurementError(f"{path}: {wrong[0]} is {kinds[wrong[0]]}, expected {DENSITY_TYPE} (set sqrnoise)")

    fields = " ".join(lines[middle + 1:]).split()
    if len(fields) != count + 1 or fields[0] != "0":
        raise MeasurementError(f"{path}: {len(fields) - 1} values for {count} variables")
    values = []
    for name, field in zip(names, fields[1:]):
        try:
            values.append(float(field))
        except ValueError:
            raise MeasurementError(f"{path}: non-numeric value '{field}' for {name}") from None
    vectors = dict(zip(names, values))
    strange = [name for name in names
               if name not in ("frequency", "inoise_spectrum") and not name.startswith("onoise")]
    if strange:
        raise MeasurementError(f"{path}: unexpected vector {strange[0]}")
    frequency = vectors.pop("frequency")
    if not math.isfinite(frequency) or frequency <= 0:
        raise MeasurementError(f"{path}: frequency {frequency} Hz")
    return vectors, frequency


def _check_density(label, density):
    if not isinstance(density, numbers.Real) or isinstance(density, bool):
        raise MeasurementError(f"{label} is not a number ({density!r})")
    if not math.isfinite(density) or density < 0:
        raise MeasurementError(f"{label} is {density} V^2/Hz, not finite and non-negative")
