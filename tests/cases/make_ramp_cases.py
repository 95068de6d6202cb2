#!/usr/bin/env python3
"""Writes the synthetic ramp records in this folder (python3 tests/cases/make_ramp_cases.py)."""

from pathlib import Path

VDD = 1.8
PERIOD = 5e-9
FIRST_RISE = 2.5e-9
EDGE = 50e-12
OUTPUT_DELAY = 3.6e-9
STEP = 0.005
START = 0.78
VREFN = 0.8
LSB = 0.0375

HERE = Path(__file__).resolve().parent


def ideal(k):
    return VREFN + k * LSB


# Odd transitions of the ideal ladder fall midway between ramp points, even ones on a point,
# so the even thresholds move up by half a step to keep every answer exact.
def clean_thresholds():
    levels = {k: ideal(k) + (STEP / 2 if k % 2 == 0 else 0) for k in range(1, 16)}
    levels[6] = 1.0375
    levels[11] = 1.1975
    return levels


def glitch_thresholds():
    levels = {k: ideal(k) + (STEP / 2 if k % 2 == 0 else 0) for k in range(1, 16)}
    levels[9] = levels[10]
    return levels


def code_of(vin, thresholds):
    return sum(1 for level in thresholds.values() if vin >= level - 1e-12)


def write_case(name, cycles, hold, first_ready, thresholds, overrides=None):
    overrides = overrides or {}
    vin = [START + STEP * max(0, n - hold) for n in range(cycles)]
    codes = [overrides.get(n, code_of(v, thresholds)) for n, v in enumerate(vin)]

    def vin_at(t):
        position = (t - FIRST_RISE) / PERIOD
        if position <= 0:
            return vin[0]
        if position >= cycles - 1:
            return vin[-1]
        n = int(position)
        return vin[n] + (vin[n + 1] - vin[n]) * (position - n)

    def outputs(word):
        if word < 0:
            return [0, 0, 0, 0, 0]
        code = codes[word]
        return [(code >> bit) & 1 for bit in range(4)] + [int(word >= first_ready)]

    rows = [(0.0, 0.0, [0] * 5)]
    for n in range(cycles):
        rise = FIRST_RISE + n * PERIOD
        fall = rise + PERIOD / 2
        change = rise + OUTPUT_DELAY
        old, new = outputs(n - 2), outputs(n - 1)
        rows += [
            (rise - EDGE / 2, 0.0, old),
            (rise, VDD / 2, old),
            (rise + EDGE / 2, VDD, old),
            (fall - EDGE / 2, VDD, old),
            (fall + EDGE / 2, 0.0, old),
            (change - EDGE / 2, 0.0, old),
            (change + EDGE / 2, 0.0, new),
        ]

    lines = [" time v(VIN) v(CLK) v(D0) v(D1) v(D2) v(D3) v(READY)"]
    for time, clock, levels in rows:
        values = [time, vin_at(time), clock] + [VDD * level for level in levels]
        lines.append(" " + " ".join(f"{value: .7e}" for value in values))
    (HERE / name).write_text("\n".join(lines) + "\n")
    return lines


def main():
    write_case("ramp_clean.dat", cycles=170, hold=40, first_ready=30,
               thresholds=clean_thresholds())

    # code 9 is never reached, and one word inside code 5 reads 4
    glitch_cycles = 170
    inside_five = 40 + round((0.9875 + 0.02 - START) / STEP)
    write_case("ramp_glitch.dat", cycles=glitch_cycles, hold=40, first_ready=30,
               thresholds=glitch_thresholds(), overrides={inside_five: 4})

    # the ramp leaves 0.78 V at once, so READY rises while VIN is already at code 3
    write_case("ramp_wake.dat", cycles=132, hold=0, first_ready=30,
               thresholds=clean_thresholds())

    # a run cut short inside a line
    lines = write_case("ramp_garbled.dat", cycles=60, hold=10, first_ready=5,
                       thresholds=clean_thresholds())
    cut = len(lines) // 2
    text = "\n".join(lines[:cut]) + "\n" + lines[cut][:40] + "\n"
    (HERE / "ramp_garbled.dat").write_text(text)


if __name__ == "__main__":
    main()
