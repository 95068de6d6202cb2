# Tap error taken from part of its window

## Cause

The bypass post script averaged each tap over 180 to 215 ns and only checked that two samples fell in that window. A taps record that ended at 200 ns was accepted, and the error was averaged over the part of the window it held. tests/test_bypass.py showed it with a record cut at 200 ns.

## Fix

The record must now start before the window and end after it, or the script exits non-zero without printing a figure. It also prints nothing until both records have been read.

## Run

`python3 -m pytest -q tests/test_bypass.py`.
