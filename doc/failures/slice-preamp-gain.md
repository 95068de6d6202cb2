# Slice: preamplifier gain below 5 with the first sizing

## Cause
The first preamplifier had a 12/1.25 um nfet_01v8_lvt pair and 20 um long res_high_po loads (about 7.9 kOhm with the header). At 50 uA a side the pair ran at a gm/Id of only 10 /V, so the gain was 3.7 at tt, under the gain of 5 that the offset budget assumes, before any corner was tried.

## Fix
The pair became 20/0.8 um in four fingers (16 um2 a device, so the offset budget still holds) and the loads 31 um long at 1 um wide. The shorter, wider pair reaches a gm/Id of about 14.5 /V. The larger drop across the loads still leaves the outputs at 1.0 V or more with a 1.4 V input at ss, 1.62 V, -40 C.

## Run
An AC run of the slice with the preamplifier on and the latch in precharge, with 10 uA into the 2/0.5 um bias diode:

| Corner, input common mode | Gain before | Gain after | Bandwidth after |
|---|---|---|---|
| tt, 1.1 V | 3.7 | 7.6 | 748 MHz |
| ss 1.62 V -40 C, 0.84 V | | 8.5 | 728 MHz |
| ss 1.62 V -40 C, 1.4 V | | 9.0 | 726 MHz |
| ff 1.98 V 125 C, 0.8 V | | 6.2 | 731 MHz |

These runs used the kit's plain ss and ff sections, so the resistors were at their typical corner.

With the signed-off passive corners (resistors high at ss, low at ff) the same runs gave a gain of 9.2 to 9.9 and 617 MHz at ss, and 5.4 to 5.8 and 880 MHz at ff, over 0.8 to 1.4 V of input common mode. The ff gain is the closest to its limit.
