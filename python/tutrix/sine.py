"""Post script of the power bench: codes of the near-Nyquist sine on transistors."""

import sys

import numpy as np

from tutrix import measure, post
from tutrix.ramp import LSB, VREFN
from tutrix.records import read_columns

COLUMNS = ("time", "vin", "clk", "d0", "d1", "d2", "d3", "ready", "tap8")

# 32 words, a whole number of sine cycles, taken on the falling CLK edges in this window
WINDOW = (122e-9, 281e-9)
WORDS = 32
TAP8 = VREFN + 8 * LSB


def read_sine(path):
    return read_columns(path, COLUMNS)


def window_codes(columns, vdd, window):
    time = columns["time"]
    falling = measure.clock_edges(time, columns["clk"], vdd, rising=False)
    captures = falling[(falling >= window[0]) & (falling <= window[1])]
    if captures.size != WORDS:
        raise measure.MeasurementError(f"{captures.size} falling CLK edges in the window from "
                                       f"{window[0] * 1e9:.0f} ns, expected {WORDS}")
    if not np.all(measure.logic_levels(time, columns["ready"], captures, vdd)):
        raise measure.MeasurementError(f"READY is low inside the sine window from {window[0] * 1e9:.0f} ns")
    return measure.sample_words(time, [columns[f"d{bit}"] for bit in range(4)], captures, vdd)


def sine_figures(columns, vdd, span=WINDOW):
    time = columns["time"]
    codes = window_codes(columns, vdd, span)
    window = (time >= span[0]) & (time <= span[1])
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
