# Power-down current of 39 uA at ff

## Cause

The pd bench at ff (1.98 V, 125 C) gave 38.9 uA against the specification's 20 uA. Each block was then run alone in its power-down state at the same corner. One slice drew 2.3 uA, the clock block 4.0 uA, and the reference, the refswitch and the back end 0.06, 0.15 and 0.15 uA. In a slice, the preamplifier's load headers stay on in power-down, so VDD reaches the tail through both loads and the input pair, and the tail device (20/0.5 um) leaks through its off state with VBN at ground.

## Fix

The core gives the slices BYPX = BYPQ or PD (one or2 cell) instead of BYPQ. Power-down then puts every preamplifier in its bypass state, with both headers and the tail switch off. The same lone-slice run with BYP high gave 0.83 uA, most of it the post-amplifier's off PMOS devices.

## Run

Lone-block runs in build/work_pd/ (not part of CI), then `signoff sim signoff/tutrix.toml pd --corner ff`.
