# Low-supply ramp: READY never rose below the detector's trip

## Cause

The ramp that shows the converter still converting at the detector's lowest trip first ran at ss, -40 C and 1.52 V with the whole-converter ramp's post script, which keeps only words with READY high and fails when there are none. With mismatch the trip can lie as low as 1.54 V, but the bench's detector has no mismatch and trips at about 1.554 V. At 1.52 V it therefore held READY low for the whole record, as it must, and the post script stopped with "no word has READY high". The run could not show anything about the converter at that supply.

## Fix

The low-supply ramp has a post script of its own (`tutrix.lowramp`), which takes every word decided from 60 ns after PD falls, once BIASOK is up and the ladder has charged, whatever READY says, and prints missing codes and backward steps. It also prints the number of READY-high words, which is 0 below the trip. The ramp was cut to about two and a half words a code, starting at 65 ns, to keep the run near 5 CPU-minutes.

## Run

`signoff sim signoff/tutrix.toml ramp_low --corner ss --at vdd=1.52`, on 2026-12-25, before and after. After the change it gave 40 words, no missing code and no backward step in 294 s of CPU.
