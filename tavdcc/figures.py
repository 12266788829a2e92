import os
import sys
from pathlib import Path

from .spectrum import MeasurementError


def report(compute):
    """Run a bench's measurement in its run folder and print its figures as 'name = value'."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = compute(folder)
    except MeasurementError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
    print_figures(figures)


def print_figures(figures):
    """Each figure as 'name = value', the form the sign-off reads."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
