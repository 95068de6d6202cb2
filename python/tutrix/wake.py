"""Post script of the wake-up bench: READY delay, READY-high words that are wrong, and how far the
ladder taps still are from their settled levels at the first READY-high word."""

import sys

import numpy as np

from tutrix import measure, post
from tutrix.ramp import CODES, LSB, ideal_code, word_edges
from tutrix.records import read_columns

SLICES = CODES - 1
WORD_COLUMNS = ("time", "vin", "clk", "pd", "d0", "d1", "d2", "d3", "ready", "clkd") + tuple(
    f"t{k}" for k in range(1, SLICES + 1))
COLUMNS = WORD_COLUMNS + tuple(f"tap{k}" for k in range(1, SLICES + 1))

# a tap's settled level is its mean over the last 25 ns before the next PD rise or the record's end
SETTLED_WINDOW = 25e-9


def read_wake(path):
    return read_columns(path, COLUMNS)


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


def words(columns, vdd):
    """(decision instant, READY, wrong) for every word on D.

    A word is wrong when its code, or the raw thermometer word that the register took for it,
    differs from the input's code at its decision.
    """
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
    expected = ideal_code(measure.sample(time, columns["vin"], deciding))
    thermometer = np.array([measure.logic_levels(time, columns[f"t{k}"], registers, vdd)
                            for k in range(1, SLICES + 1)]).T
    settled = np.arange(1, SLICES + 1)[None, :] <= expected[:, None]

    wrong = (codes != expected) | np.any(thermometer != settled, axis=1)
    return deciding, ready, wrong


def bad_words(ready, wrong):
    """READY-high words that are wrong, and all READY-high words."""
    return int(np.count_nonzero(wrong & ready)), int(np.count_nonzero(ready))


def tap_errors(columns, deciding, ready, vdd):
    """For each PD fall, the worst distance in LSB of any tap from its settled level at the
    decision of the first READY-high word after it."""
    time = columns["time"]
    wakes = measure.crossings(time, columns["pd"], vdd / 2, rising=False)
    sleeps = measure.crossings(time, columns["pd"], vdd / 2, rising=True)
    errors = []
    for wake in wakes:
        later = sleeps[sleeps > wake]
        end = later[0] if later.size else time[-1]
        first = np.nonzero((deciding > wake) & (deciding < end) & ready)[0]
        if first.size == 0:
            raise measure.MeasurementError(f"no READY-high word after PD falls at {wake * 1e9:.1f} ns")
        window = (time >= end - SETTLED_WINDOW) & (time < end)
        if deciding[first[0]] >= end - SETTLED_WINDOW or np.count_nonzero(window) < 2:
            raise measure.MeasurementError(
                f"the awake stretch from {wake * 1e9:.1f} ns is too short to settle the taps")
        worst = 0.0
        for k in range(1, SLICES + 1):
            tap = columns[f"tap{k}"]
            at_decision = measure.sample(time, tap, [deciding[first[0]]])[0]
            worst = max(worst, abs(at_decision - float(np.mean(tap[window]))) / LSB)
        errors.append(worst)
    return errors


def figures(directory, vdd):
    columns = read_wake(directory / "wake.dat")
    delays = ready_delays(columns, vdd)
    deciding, ready, wrong = words(columns, vdd)
    bad, ready_words = bad_words(ready, wrong)
    errors = tap_errors(columns, deciding, ready, vdd)
    for index, delay in enumerate(delays, start=1):
        yield f"ready_{index}_ns", delay * 1e9
    yield "ready_ns", float(delays.max() * 1e9)
    yield "ready_words", ready_words
    yield "bad_ready_codes", bad
    for index, error in enumerate(errors, start=1):
        yield f"tap_error_{index}_lsb", error
    yield "tap_error_lsb", max(errors)


def main():
    return post.run("wake", figures)


if __name__ == "__main__":
    sys.exit(main())
