# Detector read high, unbiased, while BIASOK rose early on a fast supply ramp

## Cause

The supply bench ramps VDD from 0 to 1.5 V in 50 ns with PD low. At tt the reference did not start during the ramp, yet BIASOK rose with VDD from about 25 ns. BIASOK is the NOR of SENSE and PD, and SENSE is pulled up by a 0.42/10 um PMOS that needed about 50 ns to charge it, so SENSE still sat near 0 V while VDD climbed. A high BIASOK also switches off the start-up injection, so VBN stayed near 45 mV until SENSE had charged and BIASOK fell again at about 82 ns. The reference then started and BIASOK rose for good at about 118 ns.

In that window the back end left reset at 48 ns and went back into it at 84 ns. The detector's preamplifier had no tail current, both of its outputs sat at VDD, and the latch decided on its own asymmetry. With 1.06 V of divider output against a 1.09 V tap, VOK read high at 9 of the 11 CLKD edges from 48 to 102 ns. A low word at 62 ns cleared the WAKE count, and the count had reached 4 when the reset came back, so no word came out with READY high. Nothing in the detector bounds this, though: the reset was out for 7 CLKD edges, and the count needs 12.

## Fix

The reference's current detector now holds BIASOK low on a fast ramp until M8 carries the mirrored current. Two kit MIM capacitors were added, and the detector's pull-up and copy were made three times as strong.

| Part | Device | Before | After (W/L in um) |
|---|---|---|---|
| SENSE to VDD | C1 | none | cap_mim_m3_1, 7 x 7 (about 100 fF) |
| BIASOK to VSS | C2 | none | cap_mim_m3_1, 3 x 3 (about 18 fF) |
| Pull-up on SENSE | M7 | 0.42/10 | 1.26/10, 3 fingers |
| Detector copy of the reference | M8 | 1/0.5 | 3/0.5, 3 fingers |
| SENSE preset in power-down | M14 | 0.42/0.15 | 1/0.15 |

C1 carries SENSE up with VDD, so M18 stays off and SENSE can only fall once M8 conducts. It has to outweigh the gate of M19 (0.42/8, about 28 fF once its channel forms). At ff and 125 C that gate inverts early, and with 50 fF SENSE sagged to 0.66 of VDD and BIASOK still rose. Below about 0.5 V nothing drives BIASOK at all, and the junctions and overlaps on it carried it up with VDD. C2 holds it down there. With both, BIASOK stayed below about a quarter of VDD until the current passed half its final value at ss and ff.

C1 also slows the fall of SENSE after PD. With the old M7 and M8 it cost about 0.14 ns of biasok_ns per fF at ss (47.1 ns with a 6 x 6 capacitor), so M7 and M8 now have three fingers each of the old widths. Their ratio, and with it biasok_margin, stays close to what it was. The price is M7's current, which raises the reference's supply power at tt from 62.1 to 66.1 uW. M14 was widened because it must now charge C1 within the 3 ns PD pulse. With the 0.42 um preset an 8 x 8 capacitor failed that case at ss (biasok_glitch 1), and at 1 um it passed.

| Where | settle_ns | biasok_ns | settle_after_ok_ns | biasok_margin | early_biasok_ns |
|---|---|---|---|---|---|
| tt, before | 62.5 | 22.1 | 40.4 | 3.20 | 80.5 |
| tt, after | 64.5 | 23.8 | 40.7 | 3.13 | 0 |
| ss, before | 77.5 | 37.1 | 40.4 | 3.16 | 88.5 |
| ss, after | 80.5 | 40.7 | 39.8 | 3.14 | 0 |
| ff, before | 48.5 | 14.0 | 34.5 | 5.18 | 76.5 |
| ff, after | 50.5 | 14.9 | 35.6 | 4.82 | 0 |
| ff, 1.62 V, before | 53.5 | 18.9 | 34.6 | 8.22 | 76.5 |
| ff, 1.62 V, after | 54.5 | 20.0 | 34.5 | 7.61 | 0 |
| ss_rlow, before | 63.2 | 32.1 | 31.1 | not run | not run |
| ss_rlow, after | 64.5 | 34.0 | 30.4 | 4.83 | 0 |
| ff_rhigh, before | 59.3 | 15.8 | 43.4 | 3.33 | not run |
| ff_rhigh, after | 61.5 | 17.3 | 44.2 | 3.08 | 0 |

The startup bench now has a case for this fault. VDD ramps from 0 to 1.5 V in 50 ns with PD low, and early_biasok_ns adds up the time in which BIASOK is above half of VDD while the reference current is below half its final value. The row bias_ramp_early holds it at 0 at every corner and at both passives crossings. The old reference gave 76 to 89 ns.

With the reference running, a supply step only kicks SENSE up by part of the step. That stays well below the NOR's trip near VDD minus one PMOS threshold, and M8 pulls it back. The supply bench at ss, whose steps are 0.12 V up, 0.32 V down into the dip and 0.32 V back, gave the same figures as before: READY 72.1 ns after the step, no wrong or low-supply READY-high words, 17 words decided in the dip, and READY 73.8 ns after the return with 12 READY-low words (345 s of CPU). That bench does not save BIASOK, and tt and ff, where the steps reach 0.48 and 0.68 V, were not rerun.

## Run

Cause: the tt deck of `signoff sim signoff/tutrix.toml supply --corner tt`, cut to 160 ns and rerun with `ngspice -b` on one thread with VOK, BIASOK, SENSE, VBN and the back end's reset and wake-done flag saved, on 2026-12-25 (389 s of CPU).

Fix: `signoff sim signoff/tutrix.toml startup --corner tt`, and the same at ss and ff, and `signoff run signoff/crossings.toml`, on 2026-12-25 with the present reference. The "before" rows are the same commands with the present startup bench on the reference just before this change, the one of the note "Reference current followed the supply ramp at ff, 1.62 V and 125 C" (working tree based on commit 39423c1), except ss_rlow and ff_rhigh, which come from the section "Reference, reference switch and clock" of "Crossing corners". The capacitor sizes were chosen on a cut-down copy of the startup deck (cases a, c and the fast ramp, 600 ns) run with `ngspice -b` outside CI on the same day. The supply figures come from `signoff sim signoff/tutrix.toml supply --corner ss -j 1`, also on 2026-12-25.
