# ------------------------------------------------------------------------------
# rawfile.py: reader for ngspice ASCII raw files of .noise runs
# ------------------------------------------------------------------------------
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

from .errors import MeasurementError
from .wavefile import read_lines

FREQUENCY_TOLERANCE = 1e-6      # relative
SUM_TOLERANCE       = 1e-6      # relative, device totals against the spectrum
DENSITY_TYPE        = "voltage^2-density"


@dataclass(frozen=True)
class NoiseRun:
    """Output noise densities of one single-frequency .noise run, in V^2/Hz."""

    path: Path
    frequency: float
    total: float
    devices: dict
    generators: dict


def read_noise_run(path, frequency):
    """Read an ASCII raw file of a one-point .noise run with per-device densities."""
    path = Path(path)
    vectors, found = _read_raw(path)
    if not math.isclose(found, frequency, rel_tol=FREQUENCY_TOLERANCE):
        raise MeasurementError(f"{path}: noise run is at {found / 1e6:.6g} MHz, not {frequency / 1e6:.6g} MHz")
    if "onoise_spectrum" not in vectors:
        raise MeasurementError(f"{path}: no onoise_spectrum")
    total = vectors["onoise_spectrum"]
    check_density(f"{path}: onoise_spectrum", total)

    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    known = set(names)
    devices, generators = {}, {}
    for name in names:
        parent = _parent(name, known)
        value = vectors[name]
        check_density(f"{path}: {name}", value)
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


def check_density(label, density):
    """Refuse a noise density that is not a finite, non-negative number."""
    if not isinstance(density, numbers.Real) or isinstance(density, bool):
        raise MeasurementError(f"{label} is not a number ({density!r})")
    if not math.isfinite(density) or density < 0:
        raise MeasurementError(f"{label} is {density} V^2/Hz, not finite and non-negative")


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------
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
