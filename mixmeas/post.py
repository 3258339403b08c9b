# ------------------------------------------------------------------------------
# post.py: figure printing for the bench post scripts
# ------------------------------------------------------------------------------
import sys

from .errors import MeasurementError
from .wavefile import run_folder


def report(script, measure, notes=lambda figures: ()):
    """Print each figure as 'name = value', or the error and exit status 1."""
    try:
        figures = measure(run_folder())
    except MeasurementError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1

    for line in notes(figures):
        print(f"note: {line}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
