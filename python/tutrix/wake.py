"""Post script of the wake-up bench: READY delay and READY-high words that are wrong."""

import os
import sys
from pathlib import Path

import numpy as np

from tutrix import measure
from tutrix.ramp import CODES, LATENCY_EDGES, LSB, VREFN, format_figure
from tutrix.records import RecordError, read_record

SLICES = CODES - 1
COLUMNS = ("time", "vin", "clk", "pd", "d0", "d1", "d2", "d3", "ready", "clkd") + tuple(
    f"t{k}" for k in range(1, SLICES + 1))


def read_wake(path):
    record = read_record(path, min_rows=10)
    if len(record.names) != len(COLUMNS):
        raise RecordError(f"{path}: {len(record.names)} columns, expected {len(COLUMNS)}")
    return {name: record.column(position) for position, name in enumerate(COLUMNS)}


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
    rising = measure.clock_edges(time, columns["clk"], vdd, rising=True)
    falling = measure.clock_edges(time, columns["clk"], vdd, rising=False)
    strobes = measure.clock_edges(time, columns["clkd"], vdd, rising=True)

    earlier = np.searchsorted(rising, falling, side="left")
    usable = earlier >= LATENCY_EDGES
    captures = falling[usable]
    deciding = rising[earlier[usable] - LATENCY_EDGES]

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


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"wake: SIGNOFF_DIR and a numeric SIGNOFF_VDD are needed ({error})", file=sys.stderr)
        return 1

    try:
        columns = read_wake(directory / "wake.dat")
        delays = ready_delays(columns, vdd)
        bad, ready_words = bad_words(columns, vdd)
    except (RecordError, measure.MeasurementError) as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1

    for index, delay in enumerate(delays, start=1):
        print(format_figure(f"ready_{index}_ns", delay * 1e9))
    print(format_figure("ready_ns", float(delays.max() * 1e9)))
    print(format_figure("ready_words", ready_words))
    print(format_figure("bad_ready_codes", bad))
    return 0


if __name__ == "__main__":
    sys.exit(main())
