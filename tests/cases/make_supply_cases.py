#!/usr/bin/env python3
"""Writes supply_steps.dat, supply_ramp.dat and ramp_low.dat here (python3 make_supply_cases.py)."""

from pathlib import Path

import numpy as np

from make_bench_cases import CLKD_DELAY, LATCH_DELAY, SLICES, fall, logic, mid_code, rise, steps, write_record
from make_ramp_cases import LSB, OUTPUT_DELAY, PERIOD, VDD, VREFN

HERE = Path(__file__).resolve().parent

# VDD rises to a hold below the trip, steps into range, dips to 1.3 V and returns
SUPPLY = ((0.0, 0.0), (50e-9, 1.5), (150e-9, 1.5), (151.5e-9, VDD), (230e-9, VDD), (255e-9, 1.3),
          (310e-9, 1.3), (335e-9, VDD))

# a ramp to VDD in 600 ns, for the slow ramp's post script
RAMP = ((0.0, 0.0), (600e-9, VDD))

TRIP = 1.554
WAKE = 12

# Clocks and comparators run above RUNNING. The reset is released for the words decided two
# cycles after the supply first reaches BIASOK, as behind the reset synchroniser.
RUNNING = 0.8
BIASOK = 1.2
SYNCHRONISER = 2


def supply_at(time, points=SUPPLY):
    times, levels = zip(*points)
    return np.interp(time, times, levels)


def supply_code(cycle, change):
    return 5 if cycle < change else 10


def converter(cycles, points, trip=TRIP, wake=WAKE, clears=True, change=56, wrong_codes=None,
              flipped_bits=None):
    """Logic changes, as (time, 0 or 1), of a converter whose detector reads VDD above trip at each
    deciding edge, behind the back end.

    A low supply bit clears the WAKE count and, with clears, the wake-done flag too; the word's
    READY is wake-done and its own bit. The input is code 5 until cycle change, then code 10.
    wrong_codes puts another code on D for a word, flipped_bits inverts one raw thermometer bit.
    """
    wrong_codes = wrong_codes or {}
    flipped_bits = flipped_bits or {}
    powered = [cycle for cycle in range(cycles) if supply_at(rise(cycle), points) >= BIASOK]
    released = powered[0] + SYNCHRONISER if powered else cycles

    changes = {name: [] for name in ("CLK", "CLKD", "VOK", "BIASOK", "D0", "D1", "D2", "D3", "READY")}
    changes.update({f"T{k}": [] for k in range(1, SLICES + 1)})
    if powered:
        changes["BIASOK"].append((rise(powered[0]), 1))
    vin = []
    count, done = 0, False

    for cycle in range(cycles):
        changes["CLK"] += [(rise(cycle), 1), (fall(cycle), 0)]
        vin.append((fall(cycle - 1), mid_code(supply_code(cycle, change))))
        if supply_at(rise(cycle), points) < RUNNING:
            continue

        code = supply_code(cycle, change)
        good = bool(supply_at(rise(cycle), points) > trip)
        decided = rise(cycle) + LATCH_DELAY
        for k in range(1, SLICES + 1):
            changes[f"T{k}"].append((decided, int(k <= code) ^ int(flipped_bits.get(cycle) == k)))
        changes["VOK"].append((decided, int(good)))
        changes["CLKD"] += [(fall(cycle) + CLKD_DELAY, 1), (rise(cycle + 1) + CLKD_DELAY, 0)]
        if cycle < released:
            continue

        # back end at the strobe that takes this word
        valid = done and good
        if not good:
            count = 0
            done = done and not clears
        elif not done:
            if count == wake - 1:
                done = True
            else:
                count += 1

        shown = wrong_codes.get(cycle, code)
        levels = [(shown >> bit) & 1 for bit in range(4)] + [int(valid)]
        for name, level in zip(("D0", "D1", "D2", "D3", "READY"), levels):
            changes[name].append((rise(cycle + 1) + OUTPUT_DELAY, level))

    return changes, steps(mid_code(supply_code(0, change)), vin[1:])


def write_on_supply(path, cycles, points, names, changes, waveforms):
    """A record whose named logic signals swing to the supply at each instant, CLK to VDD."""
    shares = {name: logic(changes[node]) for name, node in names.items()}

    def on_supply(breakpoints):
        times, values = breakpoints
        return lambda time: np.interp(time, times, np.array(values) / VDD) * supply_at(time, points)

    functions = {name: on_supply(breakpoints) for name, breakpoints in shares.items()}
    grid = [time for times, _ in shares.values() for time in times] + [time for time, _ in points]
    columns = ["time", "v(VDD)"] + list(waveforms) + ["v(CLK)"] + list(names)
    waveforms = dict(waveforms, **{"v(VDD)": tuple(zip(*points)), "v(CLK)": logic(changes["CLK"])})
    return write_record(path, columns, waveforms, end=rise(cycles) - PERIOD / 4, functions=functions, grid=grid)


def write_supply(path, cycles=90, points=SUPPLY, **options):
    """The supply bench's record, with VIN, CLK, D, READY, CLKD and the raw thermometer."""
    changes, vin = converter(cycles, points, **options)
    names = {f"v({name})": name for name in ("D0", "D1", "D2", "D3", "READY")}
    names["v(xdut.clkd)"] = "CLKD"
    names.update({f"v(xdut.t{k})": f"T{k}" for k in range(1, SLICES + 1)})
    return write_on_supply(path, cycles, points, names, changes, {"v(VIN)": vin})


def write_supply_ramp(path, cycles=140, points=RAMP, **options):
    """The slow ramp's record, with CLK, READY, VOK and BIASOK."""
    changes, _ = converter(cycles, points, **options)
    names = {"v(READY)": "READY", "v(vok)": "VOK", "v(biasok)": "BIASOK"}
    return write_on_supply(path, cycles, points, names, changes, {})


# the low-supply ramp: PD falls at 5 ns, VIN waits at 0.78 V until 65 ns, then climbs 3.2 mV/ns
LOW_RAMP = ((0.0, 0.78), (65e-9, 0.78), (265e-9, 1.42))


def write_low_ramp(path, cycles=55, pd_falls=(5e-9,), shown=None):
    """An ideal converter on the low-supply ramp with READY low throughout; shown overrides the
    code on D of a word (decided at that cycle's CLK rise)."""
    shown = shown or {}
    times, levels = zip(*LOW_RAMP)
    clock, outputs = [], {name: [] for name in ("D0", "D1", "D2", "D3")}
    for cycle in range(cycles):
        clock += [(rise(cycle), 1), (fall(cycle), 0)]
        vin = float(np.interp(rise(cycle), times, levels))
        code = shown.get(cycle, int(np.clip(np.floor((vin - VREFN) / LSB), 0, 15)))
        for name, bit in zip(outputs, range(4)):
            outputs[name].append((rise(cycle + 1) + OUTPUT_DELAY, (code >> bit) & 1))

    names = ["time", "v(VIN)", "v(CLK)", "v(PD)", "v(D0)", "v(D1)", "v(D2)", "v(D3)", "v(READY)"]
    waveforms = {"v(VIN)": (times, levels), "v(CLK)": logic(clock), "v(READY)": logic([]),
                 "v(PD)": steps(VDD, [(time, 0.0) for time in pd_falls])}
    for name, changes in outputs.items():
        waveforms[f"v({name})"] = logic(changes)
    return write_record(path, names, waveforms, end=rise(cycles) - PERIOD / 4)


def main():
    write_supply(HERE / "supply_steps.dat")
    write_supply_ramp(HERE / "supply_ramp.dat")
    write_low_ramp(HERE / "ramp_low.dat")


if __name__ == "__main__":
    main()
