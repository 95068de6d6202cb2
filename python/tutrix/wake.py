"""Post script of the wake-up bench: READY delay, READY-high words that are wrong, and the
READY-low words left after the last wrong word that follows a BYP change."""

import sys

import numpy as np

from tutrix import measure, post
from tutrix.ramp import CODES, ideal_code, word_edges
from tutrix.records import read_columns

SLICES = CODES - 1
COLUMNS = ("time", "vin", "clk", "pd", "d0", "d1", "d2", "d3", "ready", "clkd") + tuple(
    f"t{k}" for k in range(1, SLICES + 1)) + ("byp",)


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


def mode_changes(columns, deciding, ready, wrong, vdd):
    """For each BYP change, (words up to the last wrong one, READY-low words after it).

    Words are counted from the first one decided after the BYP edge until READY, having fallen
    for the MODE count, is high again. The second figure is the margin that the count leaves.
    """
    time = columns["time"]
    edges = np.sort(np.concatenate([measure.crossings(time, columns["byp"], vdd / 2, rising=True),
                                    measure.crossings(time, columns["byp"], vdd / 2, rising=False)]))
    if edges.size == 0:
        raise measure.MeasurementError("BYP never changes")
    results = []
    for edge in edges:
        after = np.nonzero(deciding > edge)[0]
        low = after[~ready[after]]
        if low.size == 0:
            raise measure.MeasurementError(f"READY never falls after BYP changes at {edge * 1e9:.1f} ns")
        back = after[(after > low[0]) & ready[after]]
        if back.size == 0:
            raise measure.MeasurementError(
                f"READY never rises again after BYP changes at {edge * 1e9:.1f} ns")
        stretch = after[after < back[0]]
        failing = np.nonzero(wrong[stretch])[0]
        recovery = int(failing[-1]) + 1 if failing.size else 0
        margin = int(np.count_nonzero(~ready[stretch[recovery:]]))
        results.append((recovery, margin))
    return results


def figures(directory, vdd):
    columns = read_wake(directory / "wake.dat")
    delays = ready_delays(columns, vdd)
    deciding, ready, wrong = words(columns, vdd)
    bad, ready_words = bad_words(ready, wrong)
    changes = mode_changes(columns, deciding, ready, wrong, vdd)
    for index, delay in enumerate(delays, start=1):
        yield f"ready_{index}_ns", delay * 1e9
    yield "ready_ns", float(delays.max() * 1e9)
    yield "ready_words", ready_words
    yield "bad_ready_codes", bad
    for index, (recovery, margin) in enumerate(changes, start=1):
        yield f"byp_{index}_recovery_words", recovery
        yield f"byp_{index}_margin_words", margin
    yield "byp_recovery_words", max(recovery for recovery, _ in changes)
    yield "byp_margin_words", min(margin for _, margin in changes)


def main():
    return post.run("wake", figures)


if __name__ == "__main__":
    sys.exit(main())
