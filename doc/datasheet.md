# Tutrix datasheet

Tutrix converts VIN between VREFN and VREFP into a 4-bit code at up to 200 MS/s. It is a flash
converter: fifteen comparators decide together on every rising CLK edge, and a small back end turns
their thermometer word into binary. The comparators can run with or without their preamplifiers (BYP),
and the whole macro powers down with PD and wakes without help from the system.

The macro holds no feedback amplifier: the preamplifiers are open-loop, resistively loaded pairs,
and the only loop is the reference's beta multiplier, whose loop gain is given below.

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

## Timing

The comparators decide on the rising CLK edge n. CLKD, the back end's clock, is CLK inverted and
delayed by 0.5 to 1.5 ns, so its next rising edge registers the thermometer word about 3.3 ns after
edge n, and the one after that puts the word on D with READY. The user captures D and READY on the
falling CLK edge that follows edge n + 2. The setup and hold of D and READY about that edge are the
rows output_setup and output_hold in the table of characteristics, at every corner.

```
CLK    ___/‾‾‾‾‾\_____/‾‾‾‾‾\_____/‾‾‾‾‾\_____/‾‾‾‾‾\_____/‾‾‾
          n           n+1         n+2         n+3
CLKD   ‾‾‾‾‾\_____/‾‾‾‾‾\_____/‾‾‾‾‾\_____/‾‾‾‾‾\_____/‾‾‾‾‾\_
                  ^ thermometer of word n registered
D,READY========================X== word n =X==================
                                        ^ word n captured
```

## Operation

Each comparator is a slice of its own: a resistively loaded preamplifier, a dynamic latch and an
inverter post-amplifier into a NAND SR latch, with the ladder segment below its tap. The latch takes the
preamplifier's outputs on four input devices that work in their linear region, two a side in the
schematic, and the drawn slice places them as a crossed common-centroid quad with dummies. That
crossing, like the input pair's quad, is part of the layout and not of the schematic's wiring.

On each rising edge of CLK every comparator latches its decision. The back end runs on CLKD, a copy
of CLK that the macro inverts and delays by 0.5 to 1.5 ns, so it registers the thermometer word about
3.3 ns after the sampling edge. One cycle later the bubble-corrected, encoded word appears on D
together with READY. A word sampled on rising edge n is therefore valid on D at the falling edge that
follows rising edge n + 2, and the user captures D and READY on that falling edge. The ramp bench
checks setup and hold of D and READY to the falling edge at every corner (rows output_setup and
output_hold).

READY is low whenever a word may be wrong. That covers power-down, the wake-up count after PD falls
or after the supply comes up, a supply below the detector's trip point, and a MODE count of 12 words
after every change of BYP.

| Control | D[3:0] | READY | Analog |
|---|---|---|---|
| PD high, or reference not running | 0 | 0 | clocks stopped, reference and ladder off, preamplifiers in bypass, SR latches at 0 |
| PD low | codes | high 12 CLKD cycles after the reference is running and the reset is released | reference, ladder and preamplifiers running |
| BYP changes | codes | low for the next 12 words | tails and bypass gates switch |

## Power-down and wake-up

PD stops the comparator clock at the first gate after the CLK pin, opens the PMOS switch between VREFP
and the ladder, turns the reference off, puts every preamplifier in its bypass state with its load
headers and tail off, and resets the SR latches and the back end. The back end stays in reset while
BIASOK, a copy of the reference current against a weak pull-up, is low. PD also forces BIASOK low at
once, so a short PD pulse restarts the whole wake-up. Once BIASOK is high and the reset has passed
its two-stage synchroniser, a WAKE count of 12 cycles raises READY.

BIASOK only says that the reference carries current, which it does well below the lowest supply of
1.62 V. A supply detector therefore watches VDD. A res_high_po divider, off in power-down, brings VDD
down to about 0.71 of its value, and a sixteenth slice compares that with tap 8 (1.1 V) on every clock,
so READY is allowed only while VDD is above about 1.55 V. The trip point is set by matched resistors
and the references, not by a threshold voltage. The supply bit is registered with the thermometer word,
READY for each word needs that word's own bit, and a low bit also restarts the WAKE count, so READY
returns only a full WAKE count after the supply has come back.

| Supply event | READY |
|---|---|
| VDD ramps up with PD low | low until VDD is above the trip point, then high a WAKE count later |
| VDD dips below the trip point while converting | low from the first word decided in the dip |
| VDD returns | high a full WAKE count later |

VDD must be up before VREFP, VREFN or VIN is driven above it, because the wells of the PMOS switch
between VREFP and the ladder and of the preamplifiers' PMOS bypass gates, which sit on VIN and the
taps, are tied to VDD, and their source-to-well junctions would otherwise conduct into the VDD rail.

## Bypass

With BYP high the preamplifier tails and their load headers are off and transmission gates connect
VIN and the tap straight to the latch inputs. This saves the preamplifier current (about 100 uA a
slice) when the precision of the latch alone is enough. Each load has its own header, so in bypass
the two outputs float apart and the loads never bridge VIN to the tap.

A change of BYP in either direction does not restart the wake-up: the back end holds READY low for the
MODE count of 12 words and keeps converting. Entering bypass is the slow direction. The preamplifier
outputs lose some charge as the tails and headers switch, the bypass gates draw it back from the taps,
and the ladder takes several words to recover. On the drawn core the last wrong word came 6, 8 and 5
words after BYP rose at tt, ss and ff, so the count leaves 7, 5 and 8 READY-low words after it
(`signoff sim signoff/tutrix.toml mode --corner C`, 2026-12-26, row mode_margin). BYPX is driven by a
buf_8 so that it swings the sixteen slices in about 1.3 ns, since a slow edge lets the outputs collapse
while the headers are off and the tails still run.

On the -0.5 dBFS sine at 200 MS/s the macro draws 3.94 mW with the preamplifiers on and 1.59 mW in
bypass, 40.2% of it, at tt (the power bench in the clean-clone run of commit 09cf4b8, rows active_power
and bypass_power_share). The supply detector's slice keeps its preamplifier on in bypass, and the reference,
ladder, clock and back end run on, so bypass cannot save more than about two thirds.

Bypass trades precision for power. The latch alone has a larger and less even offset than the slice
with its preamplifier, and at the top of the range it also has a systematic one.

| Figure, extracted slice | tt | ss | ff |
|---|---|---|---|
| offset sigma at tap 1, bypassed (mV) | 4.79 | 7.02 | 4.83 |
| offset sigma at tap 15, bypassed (mV) | 6.41 | 6.63 | 6.65 |
| offset range at tap 15, bypassed (mV) | 0.0 to 27.5 | -1.7 to 27.5 | -0.3 to 25.8 |

These come from `make datasheet-slice` (30 fixed-seed samples a corner, 2026-12-25, with the
schematic reference); with the preamplifiers on, the same slices hold 1.7 to 2.0 mV of sigma on the
drawn reference in the run of commit 09cf4b8 (rows slice_offset_sigma and offset_sigma_top).

## Linear-region input devices

The latch's four input devices must work as voltage-controlled resistors when the latch decides. A
deck of the latch alone, inputs 2 mV apart about 1.25 V through the preamplifier's 10 kohm, reads each
device's drain-source voltage and saturation voltage when the outputs have split by 0.18 V
(`make datasheet-slice`, latch_region, 2026-12-25, schematic).

| Corner | split reached after the clock edge (ps) | largest vds (V) | least vdsat (V) | saturated until (ps) |
|---|---|---|---|---|
| tt | 198 | 0.044 | 0.260 | 121 |
| ss | 256 | 0.011 | 0.234 | 131 |
| ff | 171 | 0.113 | 0.309 | 119 |

The devices are saturated only while the tail turns on, and linear from well before the decision at
every corner.

## Reference

The reference is a beta multiplier with a start-up kick, a cascoded PMOS mirror and a current
detector that raises BIASOK. After PD falls the kick drives the current well past its final value
until BIASOK rises, and the current then settles within 2%. A beta multiplier is a positive-feedback
loop, so its small-signal loop gain at the operating point must stay below one. We break the loop at
the gate of M1 for AC only (1 GH to VP for the operating point, 1 F to the AC source) in a copy of the
cell, and read the gain back at VP.

| Corner | BIASOK after PD falls (ns) | settled within 2% after BIASOK (ns) | settled after PD falls (ns) | reference current (uA) | loop gain at 1 kHz |
|---|---|---|---|---|---|
| tt | 26.1 | 45.4 | 71.5 | 10.17 | 0.574 |
| ss | 45.7 | 47.8 | 93.5 | 8.51 | 0.528 |
| ff | 15.9 | 34.6 | 50.5 | 14.04 | 0.622 |

The start-up figures are the drawn reference's, from the startup bench in the clean-clone run of
commit 09cf4b8 (rows bias_ok_time, bias_settle_after_ok and bias_startup). Its wiring capacitance
makes it slower than the schematic was (note "Drawn reference: BIASOK up to 6.9 ns later than on the
schematic"). The loop gain comes from the schematic, because its bench breaks the loop at M1's gate by
name: `signoff sim characterize/datasheet.toml bias_loop --corner tt,ss,ff --schematic`
(2026-12-26), and the same bench with `--corner ff --at vdd=1.62` and `--corner ss --at vdd=1.98`,
which gave 0.621 and 0.528. It only falls with frequency. `make datasheet-analog` runs all of them.

## Other analog figures

These figures are held by no row. Each names its run. The runs of 2026-12-25 came from the extracted
slice with the other blocks from their schematics, unless they say schematic.

**Power-down current.** With PD high and the clock running the drawn core and the back end's gates
draw 0.051 uA at tt, 0.028 uA at ss and 17.78 uA at ff, nearly all from VDD and, at ff, leakage at
125 C (`signoff sim signoff/tutrix.toml pd --corner tt,ss`, 2026-12-26, and row powerdown_current in
the clean-clone run of commit 09cf4b8).

**Kickback at VIN.** With VIN's source a quarter LSB above tap 8 behind 100 ohm, the pin moves
away from its source by up to 11.8 mV (0.32 LSB) with the preamplifiers on and 16.4 mV (0.44 LSB) in
bypass, at tt. With the preamplifiers on the pin dips about 0.3 ns after each rising CLK edge. In
bypass the peaks come about 0.5 ns after each falling edge, as the latches reset, and reach the pin
through the bypass gates. Before every sampling edge the pin is back within 0.13 mV of its source.
Entering bypass pulls the pin 32.7 mV for one cycle, which falls inside the MODE count with READY low.
Leaving bypass and the ss and ff corners were not run (`signoff sim characterize/datasheet.toml
vin_kickback --corner tt`).

**Comparator noise.** ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise is an estimate of the preamplifier's share from .noise: the preamplifier
schematic with the latch in reset as its load and VBN from the reference, output noise integrated
from 1 kHz to 200 MHz (the noise bandwidth of the 2.5 ns evaluation phase) and divided by the gain.
The latch's own noise is not included.

| Corner | input-referred noise at 0.8, 1.1 and 1.4 V common mode (uV rms) |
|---|---|
| tt | 142, 139, 138 |
| ss | 119, 117, 116 |
| ff | 170, 167, 167 |

Even integrated to 10 GHz it stays under 470 uV, 5% of a quarter LSB. The poly load resistors give 6
to 8% of the output noise power (`signoff sim characterize/datasheet.toml preamp_noise --corner
tt,ss,ff`, schematic).

**Bypass.** The bypass power and its share, and the bypassed offsets, are in the Bypass section
above (power bench and `make datasheet-slice`).

## Model

The real-number model (model/tutrix_model.sv) wraps the back end's own RTL and runs in Verilator.
Each of its 15 comparators sees VIN through a first-order preamplifier pole, compares it with its
tap plus its own offset on the rising latch clock, and drives its T bit one decision delay later, a
delay that grows as ln(2 mV / overdrive) below 2 mV. The back end registers T on CLKD as on the chip.
The ladder is an RC line whose taps VIN drives through the input pairs' gate capacitance, a 16th
comparator against tap 8 gives the supply bit, BIASOK follows PD after the reference's delay, and the
power follows the mode.

The model bench takes every parameter from block runs at the same corner and sample. The 15 extracted
slices on their ladder with mismatch off give the systematic offsets (a bisection on all 15 at once)
and, from an AC run, the taps' response to VIN, to which the bench fits the RC line. One slice at
tap 8 gives the decision delays at 20 and 2 mV and its supply current, with the preamplifier on and
bypassed. The schematic preamplifier with the latch as its load gives gain and bandwidth, the clock
bench's own deck gives the CLKD delay, and the reference alone gives the BIASOK time. In a mismatch sample, 4 slices at
tap 1 and 4 at tap 15 give the spread, and 1000 offset draws of systematic offset plus a normal draw
of that spread each run a slow ramp through the model. The agreement bench runs the same block
runs at tt, then a staircase through every transition, 3.5 mV a word, on the model and on the whole
converter on transistors (row model_agreement). A transition is resolved to one word on both, so a
difference under 0.09 LSB reads as zero.

<!-- model: written by scripts/results.py -->
From the same run of `make test` on commit 09cf4b8 (2026-12-26): the power bench on transistors and the model bench at tt, each with an ideal 4-bit quantizer on the VIN of the same words.

| Near Nyquist, -0.5 dBFS, tt | Transistors | Model | Ideal quantizer |
|---|---|---|---|
| SNDR of the power bench's 32 words at 93.75 MHz (dB) | 23.9484 | 25.3589 | 27.1365 |
| SNDR of 1024 words at 93.55 MHz (dB) | not run | 25.0302 | 25.8887 |
| worst excursion of tap 8 from its level (mV) | 10.9121 | 13.8648 | |

The model's parameters and figures at each corner, from the block runs of the same run (mismatch off, and two fixed-seed mismatch samples for the spread and yield):

| Figure | tt | ss | ff |
|---|---|---|---|
| preamplifier gain, least over 0.8 to 1.4 V (schematic) | 6.4055 | 6.8078 | 6.2158 |
| preamplifier bandwidth, least (MHz, schematic) | 922.25 | 770.17 | 1077.10 |
| worst systematic offset of the 15 slices on their ladder, mismatch off (mV, extracted) | 1.6556 | 2.2506 | 1.4556 |
| offset shift on entering bypass, slice at tap 8 (mV, extracted) | 1.3750 | 2.3437 | -2.4638 |
| decision delay at 2 mV, preamplifier on (ns, extracted) | 0.4753 | 0.7544 | 0.3648 |
| decision delay at 2 mV, bypassed (ns, extracted) | 0.5973 | 1.0846 | 0.4629 |
| CLKD delay after CLKL falls (ns, extracted) | 0.9200 | 1.4283 | 0.7063 |
| BIASOK after PD falls (ns, extracted) | 31.825 | 57.209 | 18.786 |
| VIN-to-tap coupling a tap, preamplifier on (fF, extracted, fitted) | 49.817 | 51.174 | 49.563 |
| VIN-to-tap coupling a tap, bypassed (fF, extracted, fitted) | 23.255 | 23.597 | 29.559 |
| error of the ladder's RC-line fit (%) | 1.85 | 8.07 | 1.74 |
| analog power, preamplifiers on, back end left out (mW) | 3.5366 | 2.5488 | 5.2364 |
| analog power, bypassed, back end left out (mW) | 1.0666 | 0.8240 | 1.4703 |
| READY after PD falls (ns, model) | 116.1500 | 141.8000 | 100.9000 |
| SNDR, 1024 words near Nyquist (dB, model) | 25.0302 | 25.0312 | 24.9328 |
| worst DNL with the systematic offsets alone (LSB, model) | 0.0133 | 0.0133 | 0.0133 |
| offset sigma of the sample's 8 mismatched slices (mV, extracted) | 1.8061 and 2.4604 | 1.7491 and 2.3631 | 1.8651 and 2.5485 |
| share of 1000 draws with every DNL within 0.5 LSB (%, model) | 100.00 and 100.00 | 100.00 and 100.00 | 100.00 and 100.00 |
| median of the draws' worst DNL (LSB, model) | 0.1200 and 0.1733 | 0.1200 and 0.1733 | 0.1467 and 0.1733 |
<!-- end of model -->

The model lacks the latch's kickback into VIN and the taps through the clock, the back end's power,
and the 100 ohm source's drop. Its SNDR beside the ideal quantizer's shows what the comparators and
the taps' motion cost near Nyquist, and beside the transistors' what the model leaves out. In the run
of commit 09cf4b8 the 32 words gave 27.1 dB on the ideal quantizer, 25.4 dB on the model and 23.9 dB on
the drawn core's transistors, so the taps' motion and the comparators' offsets and pole explain about
1.8 dB of the 3.2 dB loss and the rest lies in what the model lacks. The model's 32 words take the power bench's
sampling phases one record (160 ns) later, so that READY is high there at every corner.

## Characteristics

<!-- results: written by scripts/results.py -->
Every figure below comes from one run of `make test` on commit 09cf4b8 (2026-12-26), whose verdict was SIGNOFF PASS. Every analog block is drawn, and every bench simulates the extraction of each analog block that it holds. "On the schematic" marks a row whose bench also holds the back end's standard cells from the kit's netlists, or the preamplifier and latch that the model's preamplifier run takes from their schematics. Rows that are not met stand in signoff/pending with their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole ADC on transistors, ramp at typical: codes never seen | at most 0 | 0 | codes | tt | 0 | 0 | met |
| Whole ADC on transistors, ramp: code steps against the ramp's direction | at most 0 | 0 | steps | tt | 0 | 0 | met |
| Extracted slice: delay to resolve 2 mV beyond its own offset, from the clock edge | at most 2.2 | 0.8287 | ns | ss | 0.395 | 0.8287 | met on the schematic |
| Extracted slice: untrimmed input offset, sigma of fixed-seed mismatch samples | at most 4 | 1.9708 | mV | ff, sigma of 30 samples | 1.8454 | 1.9708 | met on the schematic |
| Whole ADC on transistors, ramp at every corner: codes never seen | at most 0 | 0 | codes | tt | 0 | 0 | met |
| Whole ADC on transistors, ramp at every corner: worst transition from ideal | at most 0.5 | 0.3416 | LSB | ss | 0.3352 | 0.3416 | met |
| Model: share of 1000 offset draws from the extracted spread with every DNL within 0.5 LSB | at least 90 | 100 | % | tt sample 1 | 100 | 100 | met on the schematic |
| Transistors: READY rise after PD falls | at most 150 | 136.78 | ns | ss | 100.93 | 136.78 | met |
| Transistors: output words with READY high that differ from the input's code | at most 0 | 0 | words | tt | 0 | 0 | met |
| Transistors: active power at 200 MS/s, ladder included | at most 5.5 | 3.9388 | mW | tt | 3.9388 | 3.9388 | met on the schematic |
| Transistors: supply current in power-down with the clock running | at most 20 | 17.776 | uA | ff | 17.776 | 17.776 | met on the schematic |
| Transistors: reference current settled after PD falls or the supply ramps | at most 100 | 93.5 | ns | ss | 50.5 | 93.5 | met on the schematic |
| Model against transistors: worst difference of the 15 transition levels at typical | at most 0.25 | 0.1879 | LSB | tt | 0.1879 | 0.1879 | met on the schematic |
| Back end: failures of the self-checking bench around the model | at most 0 | 0 | failures | tt | 0 | 0 | met |
| Back end: outputs still unknown after reset, in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| Back end through the stock OpenROAD flow: routing violations | at most 0 | 0 | violations | tt | 0 | 0 | met |
| Back end through the stock OpenROAD flow: worst setup slack, slow and fast, 5% derate | at least 0 | 0.3513 | ns | tt | 0.3513 | 0.3513 | met |
| Back end through the stock OpenROAD flow: worst hold slack, slow and fast, 5% derate | at least 0 | 0.1606 | ns | tt | 0.1606 | 0.1606 | met |
| Model: SNDR for a -0.5 dBFS sine near Nyquist | at least 24 | 24.933 | dB | ff | 24.933 | 25.031 | met on the schematic (stretch) |
| Transistors, BYP high: codes never seen on the typical ramp | at most 0 | 0 | codes | tt | 0 | 0 | met (stretch) |
| Extracted clock: CLKD rising after CLKL falls, the thermometer register's sampling point | at least 0.5, at most 1.5 | 1.4283 | ns | ss | 0.70625 | 1.4283 | met |
| Extracted reference: BIASOK rising after PD falls | at most 50 | 45.737 | ns | ss | 15.883 | 45.737 | met on the schematic |
| Extracted reference: reference current within 2% of final, from BIASOK rising | at most 55 | 47.763 | ns | ss | 34.617 | 47.763 | met on the schematic |
| Extracted reference: BIASOK still high after a 3 ns PD pulse | at most 0 | 0 | events | tt | 0 | 0 | met on the schematic |
| Transistors: D and READY stable before the falling CLK edge that captures them | at least 1 | 3.2014 | ns | ss | 3.2014 | 4.0567 | met |
| Transistors: D and READY held after the falling CLK edge that captures them | at least 0.5 | 0.9383 | ns | ff | 0.9383 | 1.773 | met |
| Transistors, BYP high: worst ladder tap error at DC | at most 3.75 | 2.6902 | mV | tt | 2.6902 | 2.6902 | met |
| Transistors, -0.5 dBFS sine at 93.75 MHz: worst excursion of the middle tap from its ideal level | at most 18.75 | 10.912 | mV | tt | 10.912 | 10.912 | met on the schematic |
| Transistors: SNDR of 32 words of a -0.5 dBFS sine at 93.75 MHz | at least 24 | 23.948 | dB | tt | 23.948 | 23.948 | missed on the schematic (stretch) |
| Schematic: preamplifier gain with the latch as its load, least over 0.8 to 1.4 V of input common mode | at least 5 | 6.2158 | V/V | ff | 6.2158 | 6.8078 | met on the schematic |
| Schematic: preamplifier bandwidth with the latch as its load, least over 0.8 to 1.4 V of input common mode | at least 500 | 770.17 | MHz | ss | 770.17 | 1077.1 | met on the schematic |
| Transistors: READY-low words left after the last wrong word that follows a BYP change, both ways | at least 2 | 5 | words | ss | 5 | 8 | met |
| Extracted slice at tap 15: untrimmed input offset, sigma of fixed-seed mismatch samples | at most 4 | 1.7956 | mV | ff, sigma of 30 samples | 1.6735 | 1.7956 | met on the schematic |
| Transistors: active power with BYP high as a share of the power with the preamplifiers on, 200 MS/s | at most 50 | 40.243 | % | tt | 40.243 | 40.243 | met on the schematic |
| Transistors: output words with READY high that differ from the input's code, across a BYP round trip | at most 0 | 0 | words | tt | 0 | 0 | met |
| Transistors: worst ladder tap distance from its settled level at the first READY-high word after PD falls | at most 0.1 | 0.0293 | LSB | ff | 0.013 | 0.0293 | met |
| Supply detector on the extracted slice: trip point, mean and three sigma of fixed-seed mismatch samples, below the supply range | at most 1.62 | 1.5703 | V | ss, 3sigma of 10 samples | 1.5429 | 1.5703 | met on the schematic |
| Supply detector on the extracted slice: trip point, mean and three sigma of fixed-seed mismatch samples, above the supply of the low-supply ramp | at least 1.52 | 1.5429 | V | ss, 3sigma of 10 samples | 1.5429 | 1.5703 | met on the schematic |
| Extracted reference: reference current settled after PD falls or the supply ramps, fast and hot at the lowest supply | at most 100 | 56.5 | ns | ff vdd=1.62 | 56.5 | 56.5 | met on the schematic |
| Transistors: READY rise after the supply steps from 1.5 V into range with PD low | at most 150 | 77.379 | ns | ss | 77.379 | 77.379 | met on the schematic |
| Transistors: output words with READY high that differ from the input's code, across supply steps and a dip to 1.3 V | at most 0 | 0 | words | ss | 0 | 0 | met on the schematic |
| Transistors: output words with READY high decided while VDD is below 1.52 V, the detector's lowest trip | at most 0 | 0 | words | ss | 0 | 0 | met on the schematic |
| Transistors: READY-low words after VDD returns from a dip, at least the WAKE count | at least 12 | 13 | words | ss | 13 | 13 | met on the schematic |
| Transistors at 1.52 V, the detector's lowest trip: codes never seen on a coarse ramp | at most 0 | 0 | codes | ss vdd=1.52 | 0 | 0 | met |
| Transistors at 1.52 V, the detector's lowest trip: code steps against a coarse ramp's direction | at most 0 | 0 | steps | ss vdd=1.52 | 0 | 0 | met |
| Extracted reference: BIASOK high while the reference carries less than half its current, VDD ramping from 0 to 1.5 V in 50 ns with PD low | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic |
<!-- end of results -->

## Curves

These plots are drawn by scripts/plots.py from the records of the same run of `make test` as the
table above: the ramp and the two wakes on transistors at tt, the supply steps and dip on transistors
at ss, and the model's slow ramps and long sine.

![Transfer curve at tt](ramp_tt.png)

The model's DNL and INL with the systematic offsets alone at the corner whose mismatch draws give the
largest median of the worst DNL, with the band that holds 99% of that corner's first sample of 1000
draws. In the run of commit 09cf4b8 ff gives the largest median (0.147 and 0.173 LSB in the two
samples), so the plot shows ff:

![Model DNL and INL](model_linearity.png)

The model's spectrum of 1024 words near Nyquist at tt:

![Model spectrum](model_spectrum.png)

![Wake-up at tt](wake_tt.png)

![Supply steps at ss](supply_ss.png)

The drawn slice (39.2 by 43.2 um) is drawn by scripts/layout_png.py from the GDS that `make layout`
writes (`make layout-png`). The segment is on the left edge, the preamplifier with its input quad and
interleaved loads in the middle, and the latch with its crossed quad and the post-amplifier on the
right.

![Drawn slice](slice_layout.png)

## Layout

Every analog block is drawn by a short Magic Tcl script under layout/, from the kit's device
generators and a few straight wires, and layout/tutrix_core.tcl places them into the analog core. The
core is 802.3 by 97.9 um (0.0785 mm2). Its comparator array is one row of eighteen slots on a 39.6 um
pitch. The two end slots hold unpowered dummy slices, slots 1 to 15 the converter's slices in tap
order, and slot 16 the supply detector's slice. The ladder runs from slice to slice on 2 um metal3 links
above the slices, with seg16 above the detector, and each tap's 1 pF MIM capacitor sits over its own
slice. The VIN and CLKL spines are 2 um of metal4 fed at the middle of the row from metal5 risers, and
VBN, PDB and BYPX run beside them on metal4. VDD is a 3.2 um metal5 strap across the row and VSS a
28.8 um metal5 plane above it. The reference sits at the left end, where VBN enters the array, with
the PDB inverter and the buffered BYPX gate below it. The clock sits under the middle of the CLKL
spine, the divider under the detector, and the reference switch at the top right beside seg16.

| Block | Size (um) | Area (um2) |
|---|---|---|
| tutrix_slice | 39.2 by 43.2 | 1693 |
| tutrix_bias | 42.0 by 22.5 | 945 |
| tutrix_clock | 24.0 by 16.2 | 389 |
| tutrix_refswitch | 26.8 by 11.4 | 306 |
| tutrix_divider | 39.6 by 21.3 | 843 |
| tutrix_array | 713.7 by 63.1 | 45034 |
| tutrix_core | 802.3 by 97.9 | 78545 |

The areas are signoff's area figures of each block's configuration in the clean-clone run of commit
09cf4b8 (2026-12-26), the sizes the drawn cells' bounding boxes.

The extraction is capacitance only, so the simulated core holds each spine, link and rail as one node.
The wires bench of signoff/core.toml (`make wires`) therefore takes their resistance from the drawn
GDS (length over width times the kit's sheet resistance at the corner, and the via cuts counted) with
the extracted capacitance, and the gate capacitance of the devices on each spine from the kit's oxide
thickness and overlap. The rails carry the current of the specification's 5.5 mW active power limit,
drawn evenly by the sixteen slices and fed from both ends of the row.

| Figure | Budget | tt | ss | ff |
|---|---|---|---|---|
| Elmore skew of VIN at the fifteen converter pairs (ps) | 10 | 4.13 | 4.69 | 3.58 |
| Elmore skew of CLKL at the sixteen latch tails (ps) | 10 | 0.63 | 0.71 | 0.54 |
| Wiring resistance of one ladder link (ohm) | 5 | 2.15 | 3.02 | 1.68 |
| Worst rail drop, VDD strap (mV) | 10 | 3.60 | 5.65 | 2.38 |

These come from signoff/core.toml in the clean-clone run of commit 09cf4b8 (2026-12-26). VIN's skew is
mostly its load: the fifteen input pairs hold about 2.15 pF of gate against 0.23 pF of wiring on the
spine. The VSS plane drops 0.36 to 1.25 mV.

The whole-converter figures moved as follows between the schematic core with its estimated wire
loads (the clean-clone run of commit f8b6c08, 2026-12-25) and the drawn core (the clean-clone run of
commit 09cf4b8, 2026-12-26). The other 10 whole-converter rows read the same in both runs, all of them
zero counts. Some of the moves come with other changes made alongside the drawing: the ramp's
transition is now printed as a bound (half a step added), READY waits one more word for the registered
VOK, MODE is 12 words instead of 8 and BYPX is buffered.

| Row | Limit | Schematic core | Drawn core | Unit | Where (drawn) |
|---|---|---|---|---|---|
| Whole ADC on transistors, ramp at every corner: worst transition from ideal | at most 0.5 | 0.1963 | 0.3416 | LSB | ss |
| Transistors: READY rise after PD falls | at most 150 | 121.48 | 136.78 | ns | ss |
| Transistors: active power at 200 MS/s, ladder included | at most 5.5 | 3.811 | 3.9388 | mW | tt |
| Transistors: supply current in power-down with the clock running | at most 20 | 17.672 | 17.776 | uA | ff |
| Transistors: reference current settled after PD falls or the supply ramps | at most 100 | 80.5 | 93.5 | ns | ss |
| Model against transistors: worst difference of the 15 transition levels at typical | at most 0.25 | 0.0941 | 0.1879 | LSB | tt |
| Transistors: D and READY stable before the falling CLK edge that captures them | at least 1 | 3.5102 | 3.2014 | ns | ss |
| Transistors: D and READY held after the falling CLK edge that captures them | at least 0.5 | 0.8089 | 0.9383 | ns | ff |
| Transistors, BYP high: worst ladder tap error at DC | at most 3.75 | 2.8754 | 2.6902 | mV | tt |
| Transistors, -0.5 dBFS sine at 93.75 MHz: worst excursion of the middle tap from its ideal level | at most 18.75 | 12.33 | 10.912 | mV | tt |
| Transistors: SNDR of 32 words of a -0.5 dBFS sine at 93.75 MHz | at least 24 | 24.135 | 23.948 | dB | tt |
| Transistors: READY-low words left after the last wrong word that follows a BYP change, both ways | at least 2 | 2 | 5 | words | ss |
| Transistors: active power with BYP high as a share of the power with the preamplifiers on, 200 MS/s | at most 50 | 39.301 | 40.243 | % | tt |
| Transistors: worst ladder tap distance from its settled level at the first READY-high word after PD falls | at most 0.1 | 0.0118 | 0.0293 | LSB | ff |
| Transistors: READY rise after the supply steps from 1.5 V into range with PD low | at most 150 | 72.074 | 77.379 | ns | ss |
| Transistors: READY-low words after VDD returns from a dip, at least the WAKE count | at least 12 | 12 | 13 | words | ss |

The largest moves are the wake-up (BIASOK and the reference's settling are slower on the drawn
reference, and VOK is registered) and the model's agreement with the transistors, which doubled to
0.19 LSB against its 0.25 LSB limit. The transistor sine's SNDR lost 0.19 dB and now misses its stretch row by 0.05 dB
(signoff/pending).


![Analog core](core_layout.png)
