"""Post script of the low-supply ramp: every code and monotonic steps, whatever READY says.

Below the detector's trip READY stays low by design, so the words are taken from 60 ns after PD
falls, once BIASOK is up (50 ns at most) and the ladder has charged, to the record's end."""

import sys

from tutrix import measure, post
from tutrix.ramp import CODES, word_edges
from tutrix.records import read_columns

COLUMNS = ("time", "vin", "clk", "pd", "d0", "d1", "d2", "d3", "ready")
SETTLED = 60e-9


def figures(directory, vdd):
    columns = read_columns(directory / "ramp_low.dat", COLUMNS)
    time = columns["time"]
    wakes = measure.crossings(time, columns["pd"], vdd / 2, rising=False)
    if wakes.size != 1:
        raise measure.MeasurementError(f"PD falls {wakes.size} times, not once")

    captures, deciding = word_edges(time, columns["clk"], vdd)
    kept = deciding >= wakes[0] + SETTLED
    captures, deciding = captures[kept], deciding[kept]
    if captures.size == 0:
        raise measure.MeasurementError(f"no word is decided {SETTLED * 1e9:.0f} ns after PD falls")
    codes = measure.sample_words(time, [columns[f"d{bit}"] for bit in range(4)], captures, vdd)
    ready = measure.logic_levels(time, columns["ready"], captures, vdd)
    if codes[0] != 0:
        vin = measure.sample(time, columns["vin"], deciding[:1])[0]
        raise measure.MeasurementError(f"the first word is code {codes[0]}, not 0, at VIN = {vin:.4f} V")

    yield "words", int(codes.size)
    yield "ready_words", int(ready.sum())
    yield "missing_codes", len(measure.missing_codes(codes, CODES))
    yield "monotonic_errors", measure.monotonic_errors(codes)


def main():
    return post.run("ramp_low", figures)


if __name__ == "__main__":
    sys.exit(main())
