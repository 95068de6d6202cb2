# Model: the taps' response to VIN is not one pole a tap

## Cause

The model first gave each tap its own first-order high-pass from VIN, with a time constant and coupling read from an AC run of the 15 slices on their ladder at 93.75 MHz. The model bench stopped at tt because the middle taps lag VIN (tap 8: 0.048 - j0.005), which no single high-pass does. Every tap couples to VIN through its own input pair, and the ladder spreads each one's charge to its neighbours, so the middle taps see the sum of all fifteen through a distributed RC line.

## Fix

The model holds the ladder as that line: a node per tap with its own capacitance to ground, a coupling capacitance to VIN and a segment to either neighbour, with the references at the ends, stepped by an implicit Euler solve. The bench fits the two capacitances, for each mode, to the fifteen complex responses; the segment comes from the ladder current. At tt the fit gives 1.5 pF a tap and 67 fF of coupling with the preamplifiers on (31 fF in bypass) and matches the responses to 8%. The bench fails if the fit is worse than 15%.

## Run

`signoff sim signoff/tutrix.toml model --corner tt --samples 0`, 2026-12-25, before and after.
