"""Post script of the bypass round trip: READY-high words that are wrong, and the READY-low words
left after the last wrong word that follows each BYP change."""

import sys

import numpy as np

from tutrix import measure, post
from tutrix.records import read_columns
from tutrix.wake import WORD_COLUMNS, bad_words, words

COLUMNS = WORD_COLUMNS + ("byp",)


def read_mode(path):
    return read_columns(path, COLUMNS)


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
    columns = read_mode(directory / "mode.dat")
    deciding, ready, wrong = words(columns, vdd)
    bad, ready_words = bad_words(ready, wrong)
    changes = mode_changes(columns, deciding, ready, wrong, vdd)
    yield "ready_words", ready_words
    yield "bad_ready_codes", bad
    for index, (recovery, margin) in enumerate(changes, start=1):
        yield f"byp_{index}_recovery_words", recovery
        yield f"byp_{index}_margin_words", margin
    yield "byp_recovery_words", max(recovery for recovery, _ in changes)
    yield "byp_margin_words", min(margin for _, margin in changes)


def main():
    return post.run("mode", figures)


if __name__ == "__main__":
    sys.exit(main())
