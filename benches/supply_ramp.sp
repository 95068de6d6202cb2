* Tutrix supply detector, reference and back end on a 10 us supply ramp with PD low and the clock running
.include $ROOT/build/backend/tutrix_backend.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option klu

* supply, references, clock and PD as in the whole-converter fixture
vvdd vdd_src 0 pwl(0 0 10u {vdd})
rvdd vdd_src VDD 0.5
vvrefp vrefp_src 0 1.4
rvrefp vrefp_src VREFP 2
vvrefn vrefn_src 0 0.8
rvrefn vrefn_src VREFN 2
vclk clk_src 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
rclk clk_src CLK 100
rpd PD 0 100

* reference, clock and the ladder up to the detector's tap
xbias VDD 0 PD VBN BIASOK tutrix_bias
xclock VDD 0 CLK PD CLKL CLKD tutrix_clock
xrefsw VDD 0 VREFP TOP PD tutrix_refswitch
xpdb PD 0 0 VDD VDD PDB sky130_fd_sc_hd__inv_2
xseg1 VREFN TAP1 0 tutrix_segment
xseg2 TAP1 TAP2 0 tutrix_segment
xseg3 TAP2 TAP3 0 tutrix_segment
xseg4 TAP3 TAP4 0 tutrix_segment
xseg5 TAP4 TAP5 0 tutrix_segment
xseg6 TAP5 TAP6 0 tutrix_segment
xseg7 TAP6 TAP7 0 tutrix_segment
xseg8 TAP7 TAP8 0 tutrix_segment
xseg9 TAP8 TAP9 0 tutrix_segment
xseg10 TAP9 TAP10 0 tutrix_segment
xseg11 TAP10 TAP11 0 tutrix_segment
xseg12 TAP11 TAP12 0 tutrix_segment
xseg13 TAP12 TAP13 0 tutrix_segment
xseg14 TAP13 TAP14 0 tutrix_segment
xseg15 TAP14 TAP15 0 tutrix_segment
xseg16 TAP15 TOP 0 tutrix_segment
xcdec8 TAP8 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* detector, with the core's wire loads
xdiv VDD 0 PDB VDIV tutrix_divider
cvdiv VDIV 0 3f
rtapd TAP8 TAPD 19.2
ctapd TAPD 0 16f
xs16 VDD 0 VDIV TAPD TAPD VBN PD PDB CLKL VOK tutrix_slice
cvok VOK 0 10f

* back end, with the thermometer held at code 0
xbackend VDD 0 CLKD PD BIASOK 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VOK D0 D1 D2 D3 READY BYPQ tutrix_backend
cready READY 0 10f

.tran 0.1n 10u 0 0.5n
.control
save v(VDD) v(CLK) v(READY) v(VOK) v(BIASOK)
run
set wr_singlescale
set wr_vecnames
option numdgt=16
wrdata supply_ramp.dat v(VDD) v(CLK) v(READY) v(VOK) v(BIASOK)
.endc
.end
