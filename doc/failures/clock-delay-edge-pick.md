# CLKD delay measured on the wrong edge at ss

## Cause

The clock bench first searched for the first CLKL fall and the first CLKD rise after 40 ns. At ss the CLKD delay is 1.2 ns, so the CLKD rise that follows the CLKL fall at 38.8 ns came at 40.05 ns and was paired with the next CLKL fall at 43.8 ns. The bench printed clkd_delay_ns = -3.8.

## Fix

Both searches now start at 41.5 ns, after the CLK rise at 41 ns and before the next CLKL fall. Any CLKD delay below about 2 ns is then paired with its own CLKL edge.

## Run

`signoff sim signoff/tutrix.toml clock --corner ss`, in build/signoff/tutrix.sim.clock/.
