# Whole-converter benches: a looser charge tolerance moved comparator decisions

## Cause
To bring CI's CPU time down, the whole-converter fixture was given `.option klu chgtol=1e-13 trtol=10`.
On the typical ramp it halved the time points (259 against 604 CPU-s for an 890 ns ramp), and every
transition stayed within 0.01 mV of the run with the default tolerances. The BYP round trip at ss told
another story: with the preamplifiers bypassed, the slice at tap 11 called a mid-code input 18.75 mV
below its tap high for six words in a row, and the bench counted three wrong words with READY high.
With the default tolerances the same deck decided every one of those words correctly. The slice's own
offset search showed why. With a 100 ps step limit its trip point moved by up to 8 mV when chgtol went
from its default of 1e-14 to 2e-14 C or more, or when reltol went from 1e-3 to 2e-3, because a node that
holds a few fC then has no truncation-error control at all. trtol had no effect on the step count, since
the clock's 50 ps edges and the back end's events set the steps through breakpoints.

## Fix
The fixture keeps the default tolerances and only takes KLU (`.option klu`), which factors the matrix
in a fifth of the time with the same results. The ramp benches were shortened instead (10 mV a word,
PD falling at 5 ns), and the slice benches keep their 10 ps step limit.

## Run
Decks left by `signoff sim signoff/tutrix.toml ramp --corner tt` and `... mode --corner ss`, edited by
hand in their .option lines and rerun with `ngspice -b` on one thread, and the offset search's deck
from `signoff sim signoff/tutrix.toml offset --corner tt`, sample 1, rerun with each setting, on
25 December 2026. None of these runs is part of CI.
