# Reference settles in about 270 ns instead of 100 ns

## Cause

The startup bench shows the reference current 2% inside its final value only 262 to 278 ns after PD falls (tt, ss, ff), against the 100 ns of the bias_startup row. BIASOK rises in time (34 to 51 ns), so the reference does start, but it then creeps towards its operating point with a time constant of about 50 ns.

We traced two causes. The start-up kick pulls VP well below its final value before the sense node releases it, so the current overshoots to about twice its final value. The beta multiplier then returns from above very slowly, because its loop gain is close to one near the operating point and the long-L lvt PMOS mirror (W = 16 um, L = 4 um, three devices) puts about 0.5 pF on VP.

The long PMOS L is there for a reason. With L = 1 um the current moved by about 20% per volt of supply, so in the supply-ramp case it was still more than 2% from its final value 440 ns after VDD crossed 90%. At L = 4 um the ramp case settles at tt and ff and takes 86 ns at ss.

## Attempts

| Change | Result at tt |
|---|---|
| L = 0.5 um NMOS, L = 1 um PMOS, VBN diode inside the loop | PD case 62 ns, ramp case 438 ns |
| long-L lvt PMOS, separate output branch into the VBN diode | ramp case 0 ns, PD case about 210 ns |
| kick from VP into NG instead of to ground | no overshoot, but BIASOK at 105 ns and a glitch in the PD pulse case |
| wide-swing PMOS cascodes with L = 1 um mirrors | reference stayed in its zero-current state after PD fell |

## Fix

Not fixed yet. The next step is to keep the cascoded PMOS mirror, which gives supply rejection with small gate area, and to repair its start-up by also pulling the cascode bias VPC low while START is high. A kick that ends on the core current (START senses NG) should then stop before the overshoot.

## Run

`signoff sim signoff/tutrix.toml startup --corner tt` (and ss, ff), in build/signoff/tutrix.sim.startup/.
