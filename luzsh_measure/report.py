"""Prints a bench's figures as 'name = number' lines, or fails."""

import sys

from .waveform import MeasureError


def print_figures(measure, folder):
    """Exit status: 0 with the figures printed, 1 with the reason on stderr and no figure."""
    try:
        figures = measure(folder)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
