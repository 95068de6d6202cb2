# Ladder taps pushed 3 LSB by a near-Nyquist input

## Cause

The preamplifier pairs are large for their offset (20/0.8 um lvt devices), so each has about 140 fF of gate capacitance. When VIN slews, the pair's common source follows it and the REF-side gate capacitance pushes charge into the tap. With a -0.5 dBFS sine at 93.75 MHz (0.18 V/ns at mid-scale) the power bench showed tap 8 up to 113 mV (3 LSB) from its ideal level, and 32 words of that sine on transistors gave an SNDR of 20.8 dB. The 500 ohm ladder alone can't hold the taps against that current, and the model's fixed taps would never show it.

## Fix

Each tap carries a 1 pF MIM capacitor (cap_mim_m3_1, 22 x 22 um) to VSS. The same bench then showed tap 8 within 10.6 mV of its level and an SNDR of 24.2 dB. The ladder still settles during wake-up, since its slowest time constant is about 12 ns. The project's rows tap_kickback and sine_sndr_transistors keep the case.

## Run

`signoff sim signoff/tutrix.toml power --corner tt`, before and after the capacitors.

## Bypass tap error

Before the capacitors, the bypass bench found the worst tap 4.5 mV from its level at tt against the project's 3.75 mV row. The taps bowed mid-ladder only while the latches clocked; a static operating point of a slice in bypass draws under 0.1 nA from its tap, so the latches' kickback through the bypass gates was the cause. The same 1 pF per tap holds it: `signoff sim signoff/tutrix.toml bypass --corner tt` after the capacitors gave 3.04 mV, with 0 missing codes and a worst transition of 0.20 LSB.
