"""Post script of the wake-up bench: READY delay and READY-high words that are wrong."""

import sys

import numpy as np

from tutrix import measure, post
from tutrix.ramp import CODES, LSB, VREFN, word_edges
from tutrix.records import read_columns

SLICES = CODES - 1
COLUMNS = ("time", "vin", "clk", "pd", "d0", "d1", "d2", "d3", "ready", "clkd") + tuple(
    f"t{k}" for k in range(1, SLICES + 1))


def read_wake(path):
    return read_columns(path, COLUMNS)


def input_code(vin):
    return np.clip(np.floor((vin - VREFN) / LSB), 0, CODES - 1).astype(int)


def ready_delays(columns, vdd):
    """READY rising after each PD fall, in seconds."""
    time = columns["time"]
    wakes = measure.crossings(time, columns["pd"], vdd / 2, rising=False)
    rises = measure.crossings(time, columns["ready"], vdd / 2, rising=True)
    if wakes.size == 0:
        raise measure.MeasurementError("PD never falls")
    delays = []
    for wake in wakes:
        later = rises[rises > wake]
        if later.size == 0:
            raise measure.MeasurementError(f"READY never rises after PD falls at {wake * 1e9:.1f} ns")
        delays.append(later[0] - wake)
    return np.array(delays)


def bad_words(columns, vdd):
    """READY-high words whose code, or raw thermometer, differs from the input's."""
    time = columns["time"]
    captures, deciding = word_edges(time, columns["clk"], vdd)
    strobes = measure.clock_edges(time, columns["clkd"], vdd, rising=True)

    # the thermometer register takes each word on the first CLKD edge after its decision
    taken = np.searchsorted(strobes, deciding, side="right")
    inside = taken < strobes.size
    captures, deciding, taken = captures[inside], deciding[inside], taken[inside]
    registers = strobes[taken]

    ready = measure.logic_levels(time, columns["ready"], captures, vdd)
    codes = measure.sample_words(time, [columns[f"d{bit}"] for bit in range(4)], captures, vdd)
    expected = input_code(measure.sample(time, columns["vin"], deciding))
    thermometer = np.array([measure.logic_levels(time, columns[f"t{k}"], registers, vdd)
                            for k in range(1, SLICES + 1)]).T
    settled = np.arange(1, SLICES + 1)[None, :] <= expected[:, None]

    wrong = (codes != expected) | np.any(thermometer != settled, axis=1)
    return int(np.count_nonzero(wrong & ready)), int(np.count_nonzero(ready))


def figures(directory, vdd):
    columns = read_wake(directory / "wake.dat")
    delays = ready_delays(columns, vdd)
    bad, ready_words = bad_words(columns, vdd)
    for index, delay in enumerate(delays, start=1):
        yield f"ready_{index}_ns", delay * 1e9
    yield "ready_ns", float(delays.max() * 1e9)
    yield "ready_words", ready_words
    yield "bad_ready_codes", bad


def main():
    return post.run("wake", figures)


if __name__ == "__main__":
    sys.exit(main())
