# Back-end synthesis to sky130_fd_sc_hd, run as: yosys -c flow/synth.tcl
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set netlist build/backend/tutrix_backend.v

# Low-power flow cells carry extra supply pins, and drives above 2 only add leakage to a
# block whose outputs see about 10 fF.
set avoid {}
foreach pattern {*lpflow* *probe* *_4 *_6 *_8 *_12 *_16 *clkdly* *dlygate* *dlymetal*} {
    lappend avoid -dont_use $pattern
}

# elaborate
read_liberty -lib $liberty
read_slang rtl/tutrix_backend.sv
hierarchy -check -top tutrix_backend
synth -flatten -top tutrix_backend
opt -purge

# map to kit cells
dfflibmap -liberty $liberty {*}$avoid
opt
abc -liberty $liberty -D 5000 {*}$avoid
opt_clean -purge

# ties and port buffers
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert -noinit -mapped

# write out
tee -o build/backend/tutrix_backend.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist
