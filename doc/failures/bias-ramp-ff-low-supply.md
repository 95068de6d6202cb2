# Reference drifts with the supply ramp at ff, 1.62 V and 125 C

## Cause

The startup deck was also run once outside CI at the extra corners, with the reference of attempt 2 in the note on slow settling. The PD case settles in time at all of them, but at ff with 1.62 V and 125 C the supply-ramp case stays more than 2% from its final current until 344 ns after VDD crosses 90%.

| Corner | settle after PD (ns) | settle after the ramp (ns) | biasok_ns | settle_after_ok_ns | iref_ua |
|---|---|---|---|---|---|
| ss, 1.62 V, 125 C | 68.3 | 0 | 24.9 | 43.5 | 9.80 |
| ff, 1.62 V, 125 C | 52.4 | 344 | 18.0 | 34.4 | 13.5 |
| ff, 1.98 V, -40 C | 53.6 | 0 | 15.9 | 37.7 | 10.1 |

A DC sweep at that corner shows the current moving by 3.7% for a 10% supply step, against 0.8% at tt and ss. At 1.62 V and 125 C the lvt diode M2 needs only about 0.6 V of gate-source voltage, and the cascode on the diode side (M22) is left with about 0.1 V across it, so M1 and M2 no longer see the same drain voltage. The weak-inversion loop multiplies that mirror error several times. A wider VPC bias device gives M22 more room but takes it from M1, and neither width brings the step below 3%.

## Fix

Fixed afterwards by a wider mirror and wider cascodes, as the note "Reference current followed the supply ramp at ff, 1.62 V and 125 C" describes; the separate diode-side cascode bias proposed below did not help there. At the time of this note: a mirror of 8/2 um with a 1/1 um VPC bias device brings the step to 1.95% and the ramp case to 0 ns at this corner, but the larger gate area on VP makes the PD case miss the 55 ns limit after BIASOK at tt and ff (attempt 4 in the note on slow settling). The next step is to give the diode side its own cascode bias, so that M22 stays saturated without lowering the drain voltage of M1.

## Run

The ff deck of `signoff sim signoff/tutrix.toml startup --corner ff -j 1`, run again in ngspice with `.temp 125` and `vdd = 1.62`.
