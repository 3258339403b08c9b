# ------------------------------------------------------------------------------
# parameters.py: named model parameters with unit and source
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameter:
    name:   str
    value:  float
    unit:   str
    source: str

    def __post_init__(self):
        if not isinstance(self.value, (int, float)) or isinstance(self.value, bool):
            raise ModelError(f"{self.name}: {self.value!r} is not a number")
        if not math.isfinite(self.value):
            raise ModelError(f"{self.name}: {self.value} is not finite")
        if not self.unit or not self.source:
            raise ModelError(f"{self.name}: a parameter needs a unit and a source")


class Parameters:
    """The model's inputs by name; each is read with the unit it must have."""

    def __init__(self, items=()):
        self._items = {}
        for item in items:
            self.add(item)

    def add(self, item):
        if item.name in self._items:
            raise ModelError(f"{item.name} given twice")
        self._items[item.name] = item

    def value(self, name, unit, positive=True):
        if name not in self._items:
            raise ModelError(f"parameter {name} is missing")
        item = self._items[name]
        if item.unit != unit:
            raise ModelError(f"{name} is in {item.unit}, the model needs {unit}")
        if positive and item.value <= 0:
            raise ModelError(f"{name} = {item.value} {unit} must be positive")
        return float(item.value)

    def __iter__(self):
        return iter(self._items.values())

    def __contains__(self, name):
        return name in self._items


def parse_printed(text):
    """'name = number' lines of an ngspice run, refusing a garbled or repeated value."""
    figures = {}
    for line in text.splitlines():
        if " = " not in line:
            continue
        name, _, value = (part.strip() for part in line.partition(" = "))
        if not name.isidentifier():
            continue
        try:
            number = float(value)
        except ValueError:
            raise ModelError(f"{name} printed as {value!r}, not a number") from None
        if not math.isfinite(number):
            raise ModelError(f"{name} printed as {value}")
        if name in figures:
            raise ModelError(f"{name} printed twice")
        figures[name] = number
    return figures
