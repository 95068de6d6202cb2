# Model: the taps' response to VIN is not one pole a tap

## Cause

The model first gave each tap its own first-order high-pass from VIN, with a time constant and coupling read from an AC run of the 15 slices on their ladder at 93.75 MHz. The model bench stopped at tt because the middle taps lag VIN (tap 8: 0.048 - j0.005), which no single high-pass does. Every tap couples to VIN through its own input pair, and the ladder spreads each one's charge to its neighbours, so the middle taps see the sum of all fifteen through a distributed RC line.

The model then held the ladder as that line, with a coupling capacitance at every tap straight from VIN. It fitted the responses to 8% at tt, but only to 16% at ss, past the bench's 15%, because every tap's response lagged the line's by a few degrees.

## Fix

The coupling reaches the taps through the pairs' common sources, so the model now takes VIN through a pole of its own before it drives the line. The bench fits the tap capacitance, the coupling capacitance and that pole, for each mode, to the fifteen complex responses, and the segment comes from the ladder current. In the clean-clone run of commit f8b6c08 the fit gives about 1.1 pF a tap, 49 fF of coupling and a 160 to 190 ps pole with the preamplifiers on, and matches to 1.7 to 8.1%. The bench fails if the fit is worse than 15%.

## Run

`signoff sim signoff/tutrix.toml model --corner tt --samples 0` and `--corner ss`, 2026-12-25, before and after each step.
