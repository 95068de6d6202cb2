# Detector read high, unbiased, while BIASOK rose early on a fast supply ramp

## Cause

The supply bench ramps VDD from 0 to 1.5 V in 50 ns with PD low. At tt the reference did not start during the ramp, yet BIASOK rose with VDD from about 25 ns. BIASOK is the NOR of SENSE and PD, and SENSE is pulled up by a 0.42/10 um PMOS that needed about 50 ns to charge it, so SENSE still sat near 0 V while VDD climbed. A high BIASOK also switches off the start-up injection, so VBN stayed near 45 mV until SENSE had charged and BIASOK fell again at about 82 ns. The reference then started and BIASOK rose for good at about 118 ns.

In that window the back end left reset at 48 ns and went back into it at 84 ns. The detector's preamplifier had no tail current, both of its outputs sat at VDD, and the latch decided on its own asymmetry. With 1.06 V of divider output against a 1.09 V tap, VOK read high at 9 of the 11 CLKD edges from 48 to 102 ns. A low word at 62 ns cleared the WAKE count, and the count had reached 4 when the reset came back, so no word came out with READY high. Nothing in the detector bounds this, though: the reset was out for 7 CLKD edges, and the count needs 12.

## Fix

Not fixed in the detector. Its decision is only valid once its preamplifier is biased, as every slice's is, and the fault is BIASOK rising before the reference carries current. The reference's current detector should hold BIASOK low until SENSE has been pulled down by the mirrored current, for example by presetting SENSE to VDD while the supply comes up. The supply bench keeps the case: it counts every READY-high word decided below 1.52 V (row supply_low_words), so a longer early window at another corner would fail CI.

## Run

The tt deck of `signoff sim signoff/tutrix.toml supply --corner tt`, cut to 160 ns and rerun with `ngspice -b` on one thread with VOK, BIASOK, SENSE, VBN and the back end's reset and wake-done flag saved, on 2026-12-25 (389 s of CPU).
