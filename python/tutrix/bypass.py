"""Post script of the bypass bench: the ramp's figures and the taps' error at DC."""

import os
import sys
from pathlib import Path

import numpy as np

from tutrix import measure
from tutrix.ramp import LSB, VREFN, format_figure, measure_ramp
from tutrix.records import RecordError, read_record

TAPS = (1, 4, 8, 12, 15)

# VIN is parked below the scale over this window, after the reference has settled
DC_WINDOW = (180e-9, 215e-9)


def tap_error_mv(path):
    """Worst distance of the probed taps from VREFN + k LSB, averaged over the DC window."""
    record = read_record(path, min_rows=10)
    if len(record.names) != len(TAPS) + 1:
        raise RecordError(f"{path}: {len(record.names)} columns, expected {len(TAPS) + 1}")
    time = record.time
    window = (time >= DC_WINDOW[0]) & (time <= DC_WINDOW[1])
    if time[0] > DC_WINDOW[0] or time[-1] < DC_WINDOW[1] or np.count_nonzero(window) < 2:
        raise RecordError(f"{path}: the record does not cover {DC_WINDOW[0] * 1e9:.0f} to "
                          f"{DC_WINDOW[1] * 1e9:.0f} ns")
    errors = [np.mean(record.column(position)[window]) - (VREFN + tap * LSB)
              for position, tap in enumerate(TAPS, start=1)]
    return 1e3 * float(np.max(np.abs(errors)))


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"bypass: SIGNOFF_DIR and a numeric SIGNOFF_VDD are needed ({error})", file=sys.stderr)
        return 1

    try:
        tap_error = tap_error_mv(directory / "taps.dat")
        figures, levels = measure_ramp(directory / "ramp.dat", vdd)
        worst = measure.worst_transition_lsb(levels, VREFN, LSB)
    except (RecordError, measure.MeasurementError) as error:
        print(f"bypass: {error}", file=sys.stderr)
        return 1

    print(format_figure("tap_error_mv", tap_error))
    for name, value in figures:
        print(format_figure(name, value))
    print(format_figure("worst_transition_lsb", worst))
    return 0


if __name__ == "__main__":
    sys.exit(main())
