"""Frame shared by the bench post scripts: the run's folder, its supply, and printed figures."""

import os
import sys
from pathlib import Path

import numpy as np

from tutrix.measure import MeasurementError
from tutrix.records import RecordError


def format_figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {value}"
    return f"{name} = {value:.4f}"


def run(name, figures):
    """Print every (name, value) that figures(directory, vdd) yields; 1 on any failure.

    Figures already printed stay printed when a later one fails, and the status is still 1.
    """
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"{name}: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except ValueError:
        print(f"{name}: SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']!r} is not a number", file=sys.stderr)
        return 1

    try:
        for figure, value in figures(directory, vdd):
            print(format_figure(figure, value))
    except (RecordError, MeasurementError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
