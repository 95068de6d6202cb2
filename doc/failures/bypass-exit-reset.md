# Leaving bypass reset the back end

## Cause

When BYP falls, the fifteen preamplifier tails switch on together. Their switches sit below the tail
devices on VBN, and the charge they pull through the tail gates drops VBN from about 0.75 V to about
0.54 V for a few nanoseconds (entering bypass kicks it up by about 250 mV instead). The BIASOK monitor
mirrors VBN; with the dip its SENSE node rose, and the minimum-length pull-down M19 from SENSE took
BIASOK to ground. Low BIASOK is part of the back end's asynchronous reset, so leaving bypass cleared
the wake-done flag and READY stayed low for a whole WAKE count. In the clean-clone run of commit
910e564 the wake bench's record showed READY falling at 631 ns at tt and not rising again before the
record ended at 700 ns.

## Fix

M19 in tutrix_bias is now 0.42/8 um instead of 0.42/0.15 um. The long device cannot discharge BIASOK
during a dip of a few nanoseconds, and PD still clears BIASOK at once through M20 (the startup
bench's PD-pulse case below). A short deck of the bias cell,
fifteen preamplifiers and their latches with BYP falling at 200 ns (run while finding the cause and
not kept) gave a lowest BIASOK of 6.5 mV at tt before the change and 1.794, 1.615 and 1.970 V at tt,
ss and ff after it.

The start-up figures stay inside their rows (settle_ns, biasok_ns, settle_after_ok_ns in ns; limits
100, 50, 55), from `signoff sim signoff/tutrix.toml startup --corner C -j 1`:

| Corner | settle | BIASOK | settle after BIASOK | PD-pulse glitches |
|---|---|---|---|---|
| tt | 65.6 | 23.1 | 42.5 | 0 |
| ss | 79.5 | 37.9 | 41.6 | 0 |
| ff | 56.0 | 15.1 | 40.9 | 0 |

The dip itself is still there: it is what the MODE count covers after BYP changes. A capacitor on
VBN or dummy switches on the tail gates would make it smaller, and neither was tried here. How fast
the long M19 clears BIASOK when the reference stops without PD (a supply drop) was not simulated.

## Check

The wake bench now toggles BYP both ways (high at 560 ns, low at 620 ns) and reports, for each
change, the words from the change to the last wrong word and the READY-low words left after it. The
project's row mode_margin asks for at least 2 such words at every corner. From
`signoff sim signoff/tutrix.toml wake --corner C -j 1` after the fix:

| Corner | entering bypass: recovery / margin | leaving bypass: recovery / margin | ready_ns | bad_ready_codes |
|---|---|---|---|---|
| tt | 5 / 4 | 2 / 7 | 101.3 | 0 |
| ss | 7 / 2 | 0 / 8 | 117.0 | 0 |
| ff | 3 / 6 | 2 / 7 | 91.1 | 0 |

Entering bypass at ss is the slowest case, and with MODE = 8 it leaves the 2-word margin the row asks
for.
