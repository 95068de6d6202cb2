#!/usr/bin/env python3
"""Writes wake_two.dat, mode_two.dat, taps_offset.dat and sine_ideal.dat here (python3 make_bench_cases.py)."""

import math
from pathlib import Path

import numpy as np

from make_ramp_cases import EDGE, FIRST_RISE, LSB, OUTPUT_DELAY, PERIOD, VDD, VREFN

HERE = Path(__file__).resolve().parent

SLICES = 15
CLKD_DELAY = 0.8e-9
PD_OFFSET = 2.0e-9

# T settles after CLKD falls (0.8 ns) and before it rises again (3.3 ns), so only the
# rising CLKD edge reads the word that the register takes.
LATCH_DELAY = 1.5e-9

# the power bench's sine: 15 cycles in 32 periods, -0.5 dBFS about mid-scale
SINE_MIDDLE = 1.1
SINE_AMPLITUDE = 0.2832
SINE_FREQUENCY = 93.75e6
TAP8 = VREFN + 8 * LSB

TAPS = (1, 4, 8, 12, 15)


def rise(cycle):
    return FIRST_RISE + cycle * PERIOD


def fall(cycle):
    return rise(cycle) + PERIOD / 2


def mid_code(code):
    return VREFN + (code + 0.5) * LSB


def steps(initial, changes):
    """Breakpoints of a waveform that starts at initial and takes each (time, level) over EDGE."""
    times, values = [0.0], [initial]
    level = initial
    for time, new in sorted(changes):
        if new == level:
            continue
        times += [time - EDGE / 2, time + EDGE / 2]
        values += [level, new]
        level = new
    return times, values


def logic(changes):
    """Breakpoints of a logic signal, low at the start, from (time, 0 or 1) changes."""
    return steps(0.0, [(time, VDD * level) for time, level in changes])


def write_record(path, names, waveforms, end, functions=None, grid=()):
    """Write a wrdata-style record of piecewise-linear and analytic waveforms on one time axis."""
    functions = functions or {}
    times = [0.0, end, *grid]
    for breakpoints, _ in waveforms.values():
        times += breakpoints
    times = np.unique(np.round(np.array(times), 13))
    times = times[(times >= 0) & (times <= end)]

    columns = [times]
    for name in names[1:]:
        if name in waveforms:
            breakpoints, values = waveforms[name]
            columns.append(np.interp(times, breakpoints, values))
        else:
            columns.append(functions[name](times))

    lines = [" " + " ".join(names)]
    lines += [" " + " ".join(f"{value:.9g}" for value in row) for row in np.array(columns).T]
    Path(path).write_text("\n".join(lines) + "\n")
    return lines


# wake-up record

def wake_code(cycle):
    return (5 + 7 * cycle) % 16


def write_wake(path, cycles=72, startup_ready=4, pulses=((12, 14), (26, 28)), waits=(3, 5),
               wrong_codes=None, flipped_bits=None, byp=(46, 58), mode=6, kind="wake", tap_errors=()):
    """Two PD pulses given as (cycle PD rises in, cycle PD falls in), both 2 ns after that CLK rise.

    After each PD fall the first READY word is decided waits[j] cycles later (None: never), so
    READY rises 5 waits[j] + 6.6 ns after PD falls. wrong_codes puts another code on D for a word,
    flipped_bits inverts one raw thermometer bit of a word while D stays right.

    BYP changes 2 ns after the CLK rise of each cycle in byp. As behind a two-stage synchroniser,
    the words decided in the mode cycles from two cycles later have READY low, so the first word
    decided after a change at cycle c is word c + 1 and READY is high again from word c + 2 + mode.

    kind "wake" writes the wake bench's columns, with the fifteen ladder taps and no BYP change;
    tap_errors holds (tap, mV, first cycle, last cycle), a tap that stands that far from its level
    from the CLK rise of the first cycle to that of the last. kind "mode" writes the bypass round
    trip's columns, with BYP and no taps.
    """
    if kind == "wake":
        byp = ()
    wrong_codes = wrong_codes or {}
    flipped_bits = flipped_bits or {}
    byp_changes = [(rise(cycle) + PD_OFFSET, index % 2 == 0) for index, cycle in enumerate(byp)]
    mode_words = {cycle + 2 + step for cycle in byp for step in range(mode)}

    pd_changes = []
    for start, end in pulses:
        pd_changes += [(rise(start) + PD_OFFSET, 1), (rise(end) + PD_OFFSET, 0)]
    resets = [time for time, level in pd_changes if level == 1]

    def powered(time):
        level = 0
        for change, new in sorted(pd_changes):
            if change <= time:
                level = new
        return level == 0

    # first READY word of each awake stretch
    firsts = [startup_ready] + [None if wait is None else end + wait
                                for (_, end), wait in zip(pulses, waits)]

    def valid(cycle):
        if not powered(rise(cycle)):
            return False
        stretch = sum(1 for _, end in pulses if rise(end) + PD_OFFSET < rise(cycle))
        if cycle in mode_words:
            return False
        return firsts[stretch] is not None and cycle >= firsts[stretch]

    clock, clkd, vin = [], [], []
    thermometer = {k: [] for k in range(1, SLICES + 1)}
    outputs = {name: [] for name in ("D0", "D1", "D2", "D3", "READY")}
    registered = {}

    for cycle in range(cycles):
        clock += [(rise(cycle), 1), (fall(cycle), 0)]
        vin.append((fall(cycle - 1), mid_code(wake_code(cycle))))

        evaluated = powered(rise(cycle))
        if evaluated:
            code = wake_code(cycle)
            for k in range(1, SLICES + 1):
                bit = int(k <= code) ^ int(flipped_bits.get(cycle) == k)
                thermometer[k].append((rise(cycle) + LATCH_DELAY, bit))

        if not powered(fall(cycle)):
            continue
        strobe = fall(cycle) + CLKD_DELAY
        clkd += [(strobe, 1), (rise(cycle + 1) + CLKD_DELAY, 0)]
        registered[cycle] = wake_code(cycle) if evaluated else 0

        # D and READY take the previous strobe's word
        if cycle - 1 in registered:
            word = cycle - 1
            code = wrong_codes.get(word, registered[word])
            levels = [(code >> bit) & 1 for bit in range(4)] + [int(valid(word))]
            for name, level in zip(outputs, levels):
                outputs[name].append((rise(cycle) + OUTPUT_DELAY, level))

    # PD clears the latches and every register at once
    for reset in resets:
        for changes in list(thermometer.values()) + list(outputs.values()):
            changes.append((reset, 0))

    names = ["time", "v(VIN)", "v(CLK)", "v(PD)", "v(D0)", "v(D1)", "v(D2)", "v(D3)", "v(READY)",
             "v(xdut.clkd)"] + [f"v(xdut.t{k})" for k in range(1, SLICES + 1)]
    waveforms = {
        "v(VIN)": steps(mid_code(wake_code(0)), vin[1:]),
        "v(CLK)": logic(clock),
        "v(PD)": logic(pd_changes),
        "v(xdut.clkd)": logic(clkd),
    }
    if kind == "wake":
        names += [f"v(xdut.xcore.tap{k})" for k in range(1, SLICES + 1)]
        for k in range(1, SLICES + 1):
            changes = []
            for tap, millivolts, first, last in tap_errors:
                if tap == k:
                    changes += [(rise(first), VREFN + k * LSB + 1e-3 * millivolts),
                                (rise(last), VREFN + k * LSB)]
            waveforms[f"v(xdut.xcore.tap{k})"] = steps(VREFN + k * LSB, changes)
    else:
        names.append("v(BYP)")
        waveforms["v(BYP)"] = logic(byp_changes)
    for name, changes in outputs.items():
        waveforms[f"v({name})"] = logic(changes)
    for k, changes in thermometer.items():
        waveforms[f"v(xdut.t{k})"] = logic(changes)

    return write_record(path, names, waveforms, end=rise(cycles) - PERIOD / 4)


# reference taps at DC

def write_taps(path, errors_mv, end=300e-9):
    """Taps at VREFN + k LSB plus errors_mv (one per tap) from 130 to 170 ns, with a 1 mV ripple.

    The taps sit 12 mV high before the window and 8 mV low after it, so a wrong window shows.
    """
    times = np.arange(0.5e-9, end, 1e-9)

    def tap(k, error_mv):
        def waveform(time):
            offset = np.where(time < 130e-9, 12.0, np.where(time > 170e-9, -8.0, error_mv))
            ripple = np.sin(2 * np.pi * time / PERIOD)
            return VREFN + k * LSB + 1e-3 * (offset + ripple)
        return waveform

    names = ["time"] + [f"v(xdut.xcore.tap{k})" for k in TAPS]
    functions = {name: tap(k, error) for name, k, error in zip(names[1:], TAPS, errors_mv)}
    return write_record(path, names, {}, end=times[-1], functions=functions, grid=times)


# near-Nyquist sine

def sine_vin(time):
    return SINE_MIDDLE + SINE_AMPLITUDE * np.sin(2 * np.pi * SINE_FREQUENCY * np.asarray(time))


def sine_code(time):
    return int(np.clip(math.floor((float(sine_vin(time)) - VREFN) / LSB), 0, 15))


def write_sine(path, cycles=64, first_ready=10, ready_low=(), missing_pulses=(), extra_pulses=(),
               tap_bumps=((60e-9, 9.0), (150e-9, 3.0), (201e-9, -4.2), (282e-9, 7.0))):
    """A converter without errors: the word decided at CLK rise n is on D from rise n+1 + 3.6 ns.

    tap_bumps are (time, mV) spikes on TAP8, ready_low lists words shown with READY low, and
    missing_pulses and extra_pulses remove a CLK pulse or add a glitch inside one.
    """
    clock, outputs = [], {name: [] for name in ("D0", "D1", "D2", "D3", "READY")}
    for cycle in range(cycles):
        if cycle not in missing_pulses:
            clock += [(rise(cycle), 1), (fall(cycle), 0)]
        if cycle in extra_pulses:
            clock += [(rise(cycle) + 1.0e-9, 0), (rise(cycle) + 1.5e-9, 1)]

        word = cycle - 1
        if word >= 0:
            code = sine_code(rise(word))
            ready = int(word >= first_ready and word not in ready_low)
            levels = [(code >> bit) & 1 for bit in range(4)] + [ready]
            for name, level in zip(outputs, levels):
                outputs[name].append((rise(cycle) + OUTPUT_DELAY, level))

    bump_times, bump_values = [0.0], [TAP8]
    for time, millivolts in sorted(tap_bumps):
        bump_times += [time - 0.5e-9, time, time + 0.5e-9]
        bump_values += [TAP8, TAP8 + 1e-3 * millivolts, TAP8]
    end = rise(cycles - 1) + PERIOD / 4
    bump_times.append(max(end, bump_times[-1]) + 1e-9)
    bump_values.append(TAP8)

    names = ["time", "v(VIN)", "v(CLK)", "v(D0)", "v(D1)", "v(D2)", "v(D3)", "v(READY)",
             "v(xdut.xcore.tap8)"]
    waveforms = {"v(CLK)": logic(clock), "v(xdut.xcore.tap8)": (bump_times, bump_values)}
    for name, changes in outputs.items():
        waveforms[f"v({name})"] = logic(changes)

    grid = np.arange(0.0, end, 1e-9)
    return write_record(path, names, waveforms, end=end, functions={"v(VIN)": sine_vin}, grid=grid)


def main():
    write_wake(HERE / "wake_two.dat")
    write_wake(HERE / "mode_two.dat", pulses=(), waits=(), kind="mode")
    write_taps(HERE / "taps_offset.dat", errors_mv=(0.3, 1.5, -0.6, -2.5, 0.9))
    write_sine(HERE / "sine_ideal.dat")


if __name__ == "__main__":
    main()
