# Back end: the gate netlist is too slow for a 10-minute transistor ramp

## Cause
The synthesised back end has 100 cells and 1,382 transistors, of which the 34 dfrtp_1 flip-flops hold 952. In ngspice at tt it makes 7,378 circuit equations and costs about 0.73 s of CPU per simulated ns at 50 ps maximum step (183.5 s for 250 ns, 20,945 iterations). That is about 6.3 us per transistor and iteration, more than twice the usual figure for a sky130 MOSFET, because the kit cells carry many internal nodes. The ramp benches run 1.53 us, so the back end alone would take about 19 minutes, against 10 minutes for the whole converter.

## Fix
We keep the gate netlist for the power, pd and wake benches, where the logic's current and reset behaviour matter. For the ramp, bypass and agreement benches the same RTL can run as d_cosim in Icarus, and `make cosim` builds build/backend/tutrix_backend.vvp for that. The ramp, bypass and agreement decks still include the gate netlist until they are moved to d_cosim.

## Run
build/work_backend/tb.sp, a 250 ns deck at tt with the gate netlist alone (reset, wake-up, a code ramp with one bubble and a BYP change), run with `ngspice -b` on one thread.
