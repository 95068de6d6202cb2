# Model: a parameter line read as a tap

## Cause

The model's parameter file had two kinds of line, "name value" and "name tap value", told apart by how many fields `$sscanf` found with "%s %d %f". The line "segment_ohm 503.563" gave three (503 and .563), and the model stopped with "no tap 503 for segment_ohm".

## Fix

Every line now has three fields, with tap 0 for a value of the whole converter.

## Run

The model bench at tt (`signoff sim signoff/tutrix.toml model --corner tt --samples 0`, 2026-12-25).
