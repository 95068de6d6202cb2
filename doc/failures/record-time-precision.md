# Waveform records with repeated time stamps

## Cause

The whole-converter benches wrote their records with `option numdgt=7`, eight significant digits. Near 225 ns, after the tap capacitors were added, the wake bench at ff took steps well under a femtosecond at a breakpoint, and three rows of its record printed the same time, 2.2500000e-07. The record reader rejects a time that does not increase, so the wake rows had no value in the clean-clone run of `make test` on commit 910e564; every other bench of that run gave its figures.

## Fix

The ramp, bypass, wake and power benches now write `option numdgt=16`, seventeen significant digits, which prints every distinct double-precision time apart. The reader still fails a record whose time does not increase, since that now means a garbled file.

## Run

`signoff sim signoff/tutrix.toml wake --corner ff` after the change, then the clean-clone `.ci/run`.
