# Back end: Yosys saw the outputs as undriven after mapping

## Cause
The synthesis script mapped the flip-flops and gates to sky130_fd_sc_hd without reading the Liberty file as a cell library. Yosys then knew the kit cells only by name, could not tell their output pins from their inputs, and `check -assert` reported D[3:0], READY and BYPQ as used but undriven (six problems), so no netlist was written.

## Fix
The script reads the Liberty file with `read_liberty -lib` before elaboration. The check then passes with 100 cells and no problems.

## Run
`yosys -c flow/synth.tcl` on the first version of the script, which stopped with "Found 6 problems in 'check -assert'".
