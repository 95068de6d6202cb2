"""Post script of the power bench: codes of the near-Nyquist sine on transistors."""

import sys

import numpy as np

from tutrix import measure, post
from tutrix.ramp import LSB, VREFN
from tutrix.records import read_columns

COLUMNS = ("time", "vin", "clk", "d0", "d1", "d2", "d3", "ready", "tap8")

# 32 words, a whole number of sine cycles, taken on the falling CLK edges in this window
WINDOW = (192e-9, 351e-9)
WORDS = 32
TAP8 = VREFN + 8 * LSB


def read_sine(path):
    return read_columns(path, COLUMNS)


def sine_figures(columns, vdd):
    time = columns["time"]
    falling = measure.clock_edges(time, columns["clk"], vdd, rising=False)
    captures = falling[(falling >= WINDOW[0]) & (falling <= WINDOW[1])]
    if captures.size != WORDS:
        raise measure.MeasurementError(f"{captures.size} falling CLK edges in the window, expected {WORDS}")
    if not np.all(measure.logic_levels(time, columns["ready"], captures, vdd)):
        raise measure.MeasurementError("READY is low inside the sine window")
    codes = measure.sample_words(time, [columns[f"d{bit}"] for bit in range(4)], captures, vdd)

    window = (time >= WINDOW[0]) & (time <= WINDOW[1])
    tap = columns["tap8"][window]
    return [
        ("sine_sndr_db", measure.sndr_db(codes, window="rect")),
        ("sine_codes_seen", len(np.unique(codes))),
        ("tap8_peak_mv", 1e3 * float(np.max(np.abs(tap - TAP8)))),
    ]


def figures(directory, vdd):
    return sine_figures(read_sine(directory / "sine.dat"), vdd)


def main():
    return post.run("sine", figures)


if __name__ == "__main__":
    sys.exit(main())
