# Reference current followed the supply ramp at ff, 1.62 V and 125 C

## Cause

This is the case left open in the note "Reference drifts with the supply ramp at ff, 1.62 V and 125 C". At that crossing the supply-ramp case of the startup bench stayed more than 2% away from its final current until 349 ns after VDD crossed 90% (R1 already at res_high_po_1p41). A DC sweep of the cell alone, PD low and one 20/0.5 tail on VBN, moved the current by 3.6% between 1.458 and 1.62 V there.

The diode-side cascode M22 was not the cause, although it had only 0.1 V across it. Its drain is VP and its source follows VDD, so its drain-source voltage does not move with the supply whether it is saturated or not. The supply reaches the current through the two cascodes whose drains sit at fixed voltages, M21 on NG (0.77 V) and M25 on VBN (0.73 V). The bias device M23 (0.5/1 lvt) runs in strong inversion and put VPC 1.19 V below VDD at this corner, while the lvt cascodes need only about 0.57 V. M1 and M5 therefore took 0.62 V, and M21 was left with 0.23 V at 1.62 V and 0.15 V at 1.458 V, in triode. The drain of M1 then moved by 80 mV over the step, and M1 and M2 no longer matched.

A second limit sits in the mirror itself. A 4/1 lvt device at this corner, biased as M1, has an Early voltage of only about 0.45 V with 0.26 V across it, rising to 2.7 V at 0.5 V. So no single VPC suited the old sizes: a wider M23 gave the cascodes room but pushed M1 and M5 into their knee, and the step grew at every corner (2.8% at tt with M23 at 2/1).

A separate cascode bias for the diode side alone, tried as an ideal source at VPC plus 0.1, 0.2 and 0.3 V, left M21 where it was. The step at this corner only fell to 3.3, 2.7 and 0.75%, while the current at tt rose by 5, 14 and 28% and the step at ss turned to -4.6%, because M1 and M2 then sit at different drain voltages and the loop multiplies that mismatch by about 1.1 to 1.3.

## Fix

The mirror is wider, so its overdrive is lower and it is saturated with less voltage, and the cascodes are wide enough to stay saturated on about 0.25 V.

| Part | Devices | Before | After (W/L in um) |
|---|---|---|---|
| PMOS mirror | M1, M2, M5 | 4/1 lvt | 8/1 lvt |
| PMOS cascodes | M21, M22, M25 | 4/0.5 lvt | 16/0.5 lvt, 2 fingers |
| Cascode bias | M23 | 0.5/1 lvt | 1.5/1 lvt |
| VBN boost copy | M27 | 16/1 lvt | 16/0.5 lvt, 2 fingers |

At ff, 125 C and 1.458 V, M1 now has 0.45 V and M21 0.24 V, and the drain of M1 moves by 15 mV over the step. M22 still has less than 0.1 V at ff, which only shifts the current by a fixed amount. At ss M1 has 0.25 V, and the current there moves by 0.99% for the same step. The same DC sweep now moves the current by 0.72 to 1.03% for a 10% supply step at every corner and crossing.

| Corner | tt | ss | ff | ff, 1.62 V | ss, 125 C | ff, -40 C | ss, 1.98 V | ss, R low | ff, R high |
|---|---|---|---|---|---|---|---|---|---|
| Before (%) | 0.71 | 0.78 | 1.12 | 3.58 | 1.79 | 0.60 | 0.62 | 1.04 | 0.88 |
| After (%) | 0.77 | 0.99 | 0.91 | 1.03 | 0.88 | 0.72 | 0.83 | 0.97 | 0.90 |

M27 was a fourfold copy of the old mirror. Kept at 16/1 it became a twofold copy, and BIASOK at ss slipped to 46.5 ns. At 16/0.5 it is four times M5 again with half the gate area, and VP carries 32 um2 of gate against 28 before.

## Crossings

The startup bench also ran at each crossing of "Crossing corners" (section "Reference, reference switch and clock"), with the commands listed there. "Before" is the reference of commit 39423c1, "after" the mended one, and each cell gives both. The switch is unchanged, so refswitch_ohm has one value. The passives crossings "before" ran on a copy of the tree that holds the old reference. These figures predate the SENSE capacitor of the note "Detector read high, unbiased, while BIASOK rose early on a fast supply ramp".

| Where | settle_ns | biasok_ns | settle_after_ok_ns | biasok_glitch | iref_ua | refswitch_ohm | Result |
|---|---|---|---|---|---|---|---|
| tt | 65.7, 62.5 | 23.1, 22.1 | 42.6, 40.3 | 0, 0 | 9.92, 9.96 | 39.0 | pass |
| ss | 78.6, 77.6 | 38.0, 37.3 | 40.6, 40.4 | 0, 0 | 8.32, 8.34 | 46.3 | pass |
| ff | 56.0, 48.8 | 15.1, 14.0 | 40.9, 34.8 | 0, 0 | 13.97, 13.32 | 32.8 | pass |
| ss, 125 C | 76.3, 72.3 | 28.1, 26.9 | 48.2, 45.4 | 0, 0 | 9.74, 9.66 | 39.5 | pass |
| ff, 1.62 V | 349, 53.1 | 20.1, 18.9 | 36.3, 34.2 | 0, 0 | 13.58, 13.09 | 31.5 | failed before (supply ramp), pass after |
| ff, -40 C | 56.7, 53.4 | 18.2, 17.6 | 38.5, 35.8 | 0, 0 | 10.11, 10.18 | 37.6 | pass |
| ss, 1.98 V | 70.0, 67.3 | 25.8, 25.0 | 44.1, 42.3 | 0, 0 | 8.42, 8.48 | 52.2 | pass |
| ss_rlow | 64.5, 63.2 | 32.3, 32.1 | 32.3, 31.1 | 0, 0 | 12.32, 12.35 | 46.4 | pass |
| ff_rhigh | 67.6, 59.3 | 17.7, 15.8 | 49.9, 43.4 | 0, 0 | 8.96, 8.57 | 32.8 | pass |

The mend raised the power-down leakage of the reference and switch at ff from 204 to 218 nA (pd_leak_na) and the reference's supply power at tt from 61.5 to 62.1 uW (bias_uw).

## Attempts

Figures are settle_ns, biasok_ns and settle_after_ok_ns of the startup bench, and the DC step at ff, 1.62 V.

| # | Change from the old reference | tt | ss | ff, 1.62 V | Result |
|---|---|---|---|---|---|
| 1 | M23 at 1/1, 2/1 or 4/1 | not run | not run | DC step 3.0, 3.8, 5.3% | worse at every corner |
| 2 | M1, M2, M5 as pfet_01v8 | not run | not run | DC step 3.7%, 5.5% at ss | VP too low for M28 at ss |
| 3 | mirror 8/1, cascodes 16/1, M23 1/1, M27 16/1 | 69 / 28 / 41 | 87 / 46 / 40 | 59 / 23 / 36, DC 0.9% | BIASOK at ss close to 50 ns |
| 4 | mirror 8/1, cascodes 16/0.5, M23 1.5/1, M27 16/1 | 70 / 28 / 42 | 88 / 47 / 41 | 59 / 23 / 36, DC 1.0% | BIASOK at ss close to 50 ns |
| 5 | as 4, M27 16/0.5 | 62 / 22 / 40 | 78 / 37 / 40 | 53 / 19 / 34, DC 1.0% | met, adopted |

Attempts 1 to 4 ran outside signoff on an edited copy of the cell netlist (single-finger devices) with signoff's models and the startup deck. Attempt 5 ran through signoff as committed.

## Run

`signoff sim signoff/tutrix.toml startup --corner ff --at temp=125 --at vdd=1.62` on 2026-12-25, before and after the change, and the same at tt and ss. The DC sweeps were a separate deck around the cell (VDD from 0.9 to 1.0 of the corner supply), run outside CI on the same day.
