* Tutrix latch alone: region of the linear-input devices at the decision
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
xck1 clk_src 0 0 vdd vdd clk_mid sky130_fd_sc_hd__inv_2
xck2 clk_mid 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2

* inputs 2 mV apart about 1.25 V, through the preamplifier's output resistance
vinp inp_src 0 1.251
vinn inn_src 0 1.249
rinp inp_src inp 10k
rinn inn_src inn 10k

xlatch vdd 0 clk inp inn outp outn tutrix_latch
xpost vdd 0 vdd outp outn q tutrix_postamp

.save v(vdd) v(clk) v(outp) v(outn) v(xlatch.tail)
+ @m.xlatch.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xlatch.xm1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xlatch.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xlatch.xm2.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xlatch.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xlatch.xm3.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xlatch.xm4.msky130_fd_pr__nfet_01v8[vds] @m.xlatch.xm4.msky130_fd_pr__nfet_01v8[vdsat]
.tran 1p 3.5n 0 5p

.control
run
let half = 0.5 * v(vdd)[0]
meas tran tclk when v(clk)=half rise=1
let split = v(outp) - v(outn)
meas tran tsplit when split=0.18 rise=1
let m1_vds = @m.xlatch.xm1.msky130_fd_pr__nfet_01v8[vds]
let m1_vdsat = @m.xlatch.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m2_vds = @m.xlatch.xm2.msky130_fd_pr__nfet_01v8[vds]
let m2_vdsat = @m.xlatch.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let m3_vds = @m.xlatch.xm3.msky130_fd_pr__nfet_01v8[vds]
let m3_vdsat = @m.xlatch.xm3.msky130_fd_pr__nfet_01v8[vdsat]
let m4_vds = @m.xlatch.xm4.msky130_fd_pr__nfet_01v8[vds]
let m4_vdsat = @m.xlatch.xm4.msky130_fd_pr__nfet_01v8[vdsat]
meas tran m1_vds_split find m1_vds at=tsplit
meas tran m1_vdsat_split find m1_vdsat at=tsplit
meas tran m2_vds_split find m2_vds at=tsplit
meas tran m2_vdsat_split find m2_vdsat at=tsplit
meas tran m3_vds_split find m3_vds at=tsplit
meas tran m3_vdsat_split find m3_vdsat at=tsplit
meas tran m4_vds_split find m4_vds at=tsplit
meas tran m4_vdsat_split find m4_vdsat at=tsplit

* time after the clock edge in which any input device is saturated, over the evaluation
let saturated = (m1_vds gt m1_vdsat) + (m2_vds gt m2_vdsat) + (m3_vds gt m3_vdsat) + (m4_vds gt m4_vdsat)
let window = (time gt tclk) * (time lt tsplit) * (saturated gt 0)
let worst_vds = max(max(m1_vds_split, m2_vds_split), max(m3_vds_split, m4_vds_split))
let least_vdsat = min(min(m1_vdsat_split, m2_vdsat_split), min(m3_vdsat_split, m4_vdsat_split))
let split_ps = 1e12 * (tsplit - tclk)
let saturated_ps = 1e12 * vecmax(window * time) - 1e12 * tclk
let saturated_ps = saturated_ps * (saturated_ps gt 0)
print split_ps worst_vds least_vdsat saturated_ps
print m1_vds_split m1_vdsat_split m2_vds_split m2_vdsat_split m3_vds_split m3_vdsat_split m4_vds_split m4_vdsat_split
.endc
.end
