"""Post scripts of the supply bench and of the slow supply ramp."""

import sys

import numpy as np

from tutrix import measure, post
from tutrix.ramp import CODES, word_edges
from tutrix.records import read_columns
from tutrix.wake import words

SLICES = CODES - 1
COLUMNS = ("time", "supply", "vin", "clk", "d0", "d1", "d2", "d3", "ready", "clkd") + tuple(
    f"t{k}" for k in range(1, SLICES + 1))
LOGIC = ("d0", "d1", "d2", "d3", "ready", "clkd") + tuple(f"t{k}" for k in range(1, SLICES + 1))
RAMP_COLUMNS = ("time", "supply", "clk", "ready", "vok", "biasok")

# lowest trip point that the detector's rows allow, with its mismatch spread
SUPPLY_FLOOR = 1.52

# The macro's outputs swing to VDD, which moves here, so each is read against half of VDD at that
# instant. Below 0.5 V nothing switches, and the divisor stops there so that noise on a supply of a
# few mV cannot read as a level.
LEAST_DIVISOR = 0.5


def read_supply(path):
    return read_columns(path, COLUMNS)


def normalised(columns, vdd, logic=LOGIC):
    """Columns with every logic signal as a share of its own supply, so 0.5 is the threshold."""
    divisor = np.maximum(columns["supply"], LEAST_DIVISOR)
    levels = dict(columns)
    for name in logic:
        levels[name] = columns[name] / divisor
    levels["clk"] = columns["clk"] / vdd
    return levels


def supply_events(columns):
    """Times at which VDD steps into range, falls out of it, and returns, all at SUPPLY_FLOOR."""
    time, supply = columns["time"], columns["supply"]
    rises = measure.crossings(time, supply, SUPPLY_FLOOR, rising=True)
    falls = measure.crossings(time, supply, SUPPLY_FLOOR, rising=False)
    if rises.size == 0:
        raise measure.MeasurementError(f"VDD never rises through {SUPPLY_FLOOR} V")
    step = rises[0]
    dips = falls[falls > step]
    if dips.size == 0:
        raise measure.MeasurementError(f"VDD never dips below {SUPPLY_FLOOR} V after the step")
    returns = rises[rises > dips[0]]
    if returns.size == 0:
        raise measure.MeasurementError(f"VDD never returns above {SUPPLY_FLOOR} V after the dip")
    return step, dips[0], returns[0]


def first_rise(time, ready, after, what):
    rises = measure.crossings(time, ready, 0.5, rising=True)
    later = rises[rises > after]
    if later.size == 0:
        raise measure.MeasurementError(f"READY never rises after {what} at {after * 1e9:.1f} ns")
    return later[0]


def figures(directory, vdd):
    columns = read_supply(directory / "supply.dat")
    levels = normalised(columns, vdd)
    time = columns["time"]
    step, dip, back = supply_events(columns)

    deciding, ready, wrong = words(levels, 1.0)
    supply = measure.sample(time, columns["supply"], deciding)
    low = supply < SUPPLY_FLOOR

    after = np.flatnonzero(deciding > back)
    valid = after[ready[after]]
    if valid.size == 0:
        raise measure.MeasurementError(
            f"no READY-high word is decided after the supply returns at {back * 1e9:.1f} ns")

    yield "ready_words", int(np.count_nonzero(ready))
    yield "bad_ready_codes", int(np.count_nonzero(ready & wrong))
    yield "low_supply_words", int(np.count_nonzero(ready & low))
    yield "dip_words", int(np.count_nonzero((deciding > dip) & (deciding < back)))
    yield "ready_ns", (first_rise(time, levels["ready"], step, "the step") - step) * 1e9
    yield "return_ns", (first_rise(time, levels["ready"], back, "the supply returns") - back) * 1e9
    yield "return_words", int(np.count_nonzero(after < valid[0]))


def last_rise(time, level, name):
    """The rise after which a logic signal stays high to the end of the record."""
    rises = measure.crossings(time, level, 0.5, rising=True)
    if rises.size == 0 or level[-1] < 0.5:
        raise measure.MeasurementError(f"{name} is not high at the end of the record")
    return rises[-1]


def ramp_figures(directory, vdd):
    columns = read_columns(directory / "supply_ramp.dat", RAMP_COLUMNS)
    levels = normalised(columns, vdd, ("ready", "vok", "biasok"))
    time, supply = columns["time"], columns["supply"]

    # READY on the pins at each falling CLK edge, for the word decided three rising edges before
    captures, deciding = word_edges(time, levels["clk"], 1.0)
    ready = measure.logic_levels(time, levels["ready"], captures, 1.0)
    if not ready.any():
        raise measure.MeasurementError("no word has READY high")
    decided = measure.sample(time, supply, deciding)

    rise = first_rise(time, levels["ready"], time[0], "the record starts")
    for name in ("biasok", "vok"):
        settled = last_rise(time, levels[name], name.upper())
        yield f"{name}_vdd_v", float(measure.sample(time, supply, [settled])[0])
    yield "ready_us", rise * 1e6
    yield "ready_vdd_v", float(measure.sample(time, supply, [rise])[0])
    yield "first_word_vdd_v", float(decided[ready][0])
    yield "low_supply_words", int(np.count_nonzero(ready & (decided < SUPPLY_FLOOR)))


def main():
    if sys.argv[1:] == ["--ramp"]:
        return post.run("supply ramp", ramp_figures)
    return post.run("supply", figures)


if __name__ == "__main__":
    sys.exit(main())
