# Slice layout: 1.3 mV of systematic offset from the latch's first wiring

## Cause
The first drawing that passed LVS moved the slice's trip point at tt to -1.29 mV at tap 1 and -1.26 mV at tap 15, against +0.34 and +0.15 mV on the schematic. The review had expected 0.3 to 1 mV from the drawn slice. Removing groups of the extracted capacitors from the netlist located it:

| Capacitors removed | Tap 1 (mV) | Tap 15 (mV) |
|---|---|---|
| none | -1.29 | -1.26 |
| all wiring | +0.45 | +0.28 |
| on the preamplifier outputs | -1.28 | -1.30 |
| on VIN and HI | -1.09 | -1.08 |
| on SN, SP and the latch tail | +1.17 | +0.89 |
| on the latch outputs | -2.88 | -2.63 |

The latch's quad had all four devices in the same orientation, so SN's line ran 4.1 um along the quad and SP's 1.4 um, the two left the quad at unrelated places, and the clock's drop ran beside SP. The latch outputs' imbalance pulled the other way, because one output ran 5.2 um to the post-amplifier and the other 11.3 um.

## Fix
The quad is mirrored about its centre, with the drains outward, SN on the outer pair and SP on the inner pair. SN and SP leave 0.985 um either side of the centre and reach the cross-coupled pair's sources by mirrored paths, and the clock drops on the centre line. Both preamplifier outputs run to the same end over the quad, so SN and SP cross them alike. The latch now sits on the post-amplifier's centre line, so each output runs 8.45 um to its inverter.

| Corner | Schematic, taps 1 and 15 (mV) | Drawn, first (mV) | Drawn, now (mV) |
|---|---|---|---|
| tt | +0.34, +0.15 | -1.29, -1.26 | +1.00, +0.66 |
| ss | -0.32, -0.42 | | -0.10, -0.22 |
| ff | +1.21, +1.10 | | +2.82, +2.46 |

The drawing still adds 0.2 to 1.6 mV, most at ff, where the latch is the most sensitive to its nodes' capacitance. This part is the same in every slice, so it moves every transition alike and adds no DNL, and the offset row takes a sigma over mismatch samples. The resolve bench's own search, which decides after several evaluations rather than on the first, put the drawn slice's trip point at +0.90 and +0.59 mV at tt, +0.35 and +0.20 mV at ss and +0.74 and +0.51 mV at ff, with delays of 0.52, 0.83 and 0.40 ns at 2 mV beyond it.

## Run
Trip points from a 12-step bisection of each slice's input level between -3 and +3 mV, one decision on the first evaluation edge per step, in the circuit of benches/slice_decision.sp. It was run by hand with ngspice on the decks that `signoff sim signoff/slice.toml decision --corner C --out DIR` (with and without `--schematic`) left, on 25 December 2026, and is not part of CI. The resolve figures come from `python3 -m tutrix.resolve` run by hand the same day, with the extracted slice in place of spice/tutrix_slice.spice and the kit sections of those decks as its header.
