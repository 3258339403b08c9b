# ------------------------------------------------------------------------------
# noise.py: double-sideband noise figure from output noise parts
# ------------------------------------------------------------------------------
import math
import numbers
from dataclasses import dataclass

from .errors import MeasurementError

BOLTZMANN             = 1.380649e-23    # J/K
REFERENCE_TEMPERATURE = 290.0           # K
SOURCE_RESISTANCE     = 100.0           # ohm, differential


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
        if not isinstance(density, numbers.Real) or isinstance(density, bool):
            raise MeasurementError(f"noise part {name} is not a number ({density!r})")
        if not math.isfinite(density) or density < 0:
            raise MeasurementError(f"noise part {name} is {density} V^2/Hz, not finite and non-negative")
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
