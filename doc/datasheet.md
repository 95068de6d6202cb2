# Tutrix datasheet

Tutrix converts VIN between VREFN and VREFP into a 4-bit code at up to 200 MS/s. It is a flash
converter: fifteen comparators decide together on every rising CLK edge, and a small back end turns
their thermometer word into binary. The comparators can run with or without their preamplifiers (BYP),
and the whole macro powers down with PD and wakes without help from the system.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREFP, VREFN | reference | top and bottom of the ladder, 1.4 V and 0.8 V; the ladder draws about 75 uA |
| VIN | analog input | 0.8 to 1.4 V, code k for VREFN + k x 37.5 mV <= VIN < VREFN + (k + 1) x 37.5 mV |
| CLK | input | sampling clock, up to 200 MHz, evaluation on the rising edge |
| PD | input | power-down, active high, asynchronous |
| BYP | input | preamplifier bypass, active high, asynchronous |
| D[3:0] | output | code, binary, captured by the user on the falling CLK edge |
| READY | output | high when the D word beside it is valid |

## Operation

On each rising edge of CLK every comparator latches its decision. The back end runs on CLKD, a copy
of CLK that the macro inverts and delays by 0.5 to 1.5 ns, so it registers the thermometer word about
3.3 ns after the sampling edge. One cycle later the bubble-corrected, encoded word appears on D
together with READY. A word sampled on rising edge n is therefore valid on D at the falling edge that
follows rising edge n + 2, and the user captures D and READY on that falling edge. The ramp bench
checks setup and hold of D and READY to the falling edge at every corner (rows output_setup and
output_hold).

READY is low whenever a word may be wrong. That covers power-down, the wake-up count after PD falls
or after the supply comes up, and a MODE count of 8 words after every change of BYP.

| Control | D[3:0] | READY | Analog |
|---|---|---|---|
| PD high, or reference not running | 0 | 0 | clocks stopped, reference and ladder off, preamplifiers in bypass, SR latches at 0 |
| PD low | codes | high 12 CLKD cycles after the reference is running and the reset is released | reference, ladder and preamplifiers running |
| BYP changes | codes | low for the next 8 words | tails and bypass gates switch |

## Power-down and wake-up

PD stops the comparator clock at the first gate after the CLK pin, opens the PMOS switch between VREFP
and the ladder, turns the reference off, puts every preamplifier in its bypass state with its load
headers and tail off, and resets the SR latches and the back end. The back end stays in reset while
BIASOK, a copy of the reference current against a weak pull-up, is low. PD also forces BIASOK low at
once, so a short PD pulse restarts the whole wake-up. Once BIASOK is high and the reset has passed
its two-stage synchroniser, a WAKE count of 12 cycles raises READY.

## Bypass

With BYP high the preamplifier tails and their load headers are off and transmission gates connect
VIN and the tap straight to the latch inputs. This saves the preamplifier current (about 100 uA a
slice) when the precision of the latch alone is enough. Each load has its own header, so in bypass
the two outputs float apart and the loads never bridge VIN to the tap.

A change of BYP in either direction does not restart the wake-up: the back end holds READY low for the
MODE count of 8 words and keeps converting. The slowest recovery is 7 words, on entering bypass at ss
(`signoff sim signoff/tutrix.toml wake --corner ss`, 2026-12-25), so the count leaves at least 2
READY-low words after the last wrong one at every corner (row mode_margin).

## Characteristics

<!-- results: written by scripts/results.py -->
<!-- end of results -->

## Curves

The two plots are drawn by scripts/plots.py from the ramp and wake benches at tt of the same run as
the table above.

![Transfer curve at tt](ramp_tt.png)

![Wake-up at tt](wake_tt.png)
