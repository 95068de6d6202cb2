# Tutrix

Tutrix is a 4-bit, 200 MS/s flash ADC hard macro for SKY130 (sky130A). It digitizes the phase-current
sense signal of a motor-control chip for cycle-by-cycle current limiting, powers down between PWM bursts
and wakes in a defined time. Fifteen comparator slices compare VIN with the taps of a res_high_po ladder
between VREFN (0.8 V) and VREFP (1.4 V), so one LSB is 37.5 mV. Each slice is a resistively loaded
nfet_01v8_lvt preamplifier that a transmission gate can bypass, a dynamic latch whose linear-region input
devices are cross-coupled for offset compensation, and an inverter post-amplifier into a NAND SR latch.
A SystemVerilog back end registers the thermometer word, removes bubbles, encodes it and raises READY
once the converter has woken.

```
 VREFP ─[refswitch]─┬─ seg16 ─ tap15 ─ ... ─ tap1 ─ seg1 ─ VREFN
                    │            │              │
 VIN ───────────────┼──────► slice15  ...   slice1 ──► T[15:1] ──► back end ──► D[3:0], READY
 CLK ──► clock (PD gate, tree) ──► CLKL to slices, CLKD (inverted, delayed) to back end
 PD ───► clock, bias, refswitch, slices (bypass state, SR latches cleared), back end reset
 BYP ──► back end (synchroniser) ──► BYPQ ──► slices
 bias (beta multiplier, start-up, PD) ──► VBN to the 15 tails, BIASOK to the back end
```

The datasheet is doc/datasheet.md. Design faults found before and during the design are in
doc/design_review.rst and doc/failures/.

## Results

<!-- results: written by scripts/results.py -->
<!-- end of results -->

## Sign-off

The project needs the `signoff` command that is installed on the build machines (`signoff help`). It
judges every row of the specification at the typical, slow and fast corners, and its last line is the
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
list of open items, signoff/pending, which CI prints on every run.

## Use

After a fresh clone, on a machine with the tools listed in .ci/run:

| Command | What it does |
|---|---|
| `make ramp-tt` | builds the netlists and converts a slow full-scale ramp at typical, then prints missing codes, monotonicity errors and the 15 transition levels |
| `make test` | builds everything from source, runs the Python tests, prints signoff/pending and runs `signoff run` on every configuration in signoff/ |

.ci/run installs what the build needs and calls `make test`.

## Run time

The back end's gate netlist runs at about 0.73 s of CPU per simulated ns on its own, so a full ramp
(1.53 us) with it would take about 19 minutes at one corner. The ramp and bypass benches therefore run
the back end as its RTL in Icarus through ngspice's d_cosim, and the power, pd and wake benches keep
the gate netlist, so that power and leakage count the logic. With d_cosim the ramp at tt took 10 min
47 s of CPU (`signoff sim signoff/tutrix.toml ramp --corner tt` on the first commit's tree).

CI_TIME_LINE

## Layout

| Folder | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, typed out by the scripts beside them |
| spice/ | upper levels: slice, core, macro, and the back end's RTL wrapped for ngspice |
| rtl/, flow/ | back end in SystemVerilog and its Yosys script |
| benches/ | ngspice decks of the benches |
| python/tutrix/ | measurement code and the slice searches, with tests in tests/ |
| scripts/ | gate netlist to SPICE, datasheet plots |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | datasheet, design review, failure notes |
