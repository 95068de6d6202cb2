# Model: Verilator stopped at time zero on level-sensitive event controls

## Cause

The first model gated and delayed its clocks with `always @(clk or pd)` and `always @(clkl or pd)`, each forking a delayed assignment. Verilator 5.046 stopped every run at time zero with "Active region did not converge". Taking out either block alone did not help, and taking out both did, so the scheduler saw the two level-sensitive controls as a loop through the forked writes.

## Fix

Every event control in the model and its benches names its edges (`posedge clk or negedge clk or posedge pd or negedge pd`). The runs then went through.

## Run

`verilator --binary` of model/tutrix_model.sv and model/tutrix_model_bench.sv with the back-end RTL, then a sine run of the bench, on 2026-12-25, before and after.
