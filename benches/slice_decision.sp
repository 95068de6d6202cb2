Tutrix drawn slice: clock to Q at 10 mV overdrive, slices at taps 1 and 15
* Q is decided high, low, high, low on the evaluation edges at 1, 6, 11 and 16 ns.
* The third and fourth edges give the rising and falling delays, each after the opposite decision.
.param od = 10m

vdd vdd 0 {vdd}

* ladder, the slices carrying segments 1 and 15 and kit resistors the rest
vrefn refn_source 0 dc 0.8
rrefn refn_source tap0 5
vrefp refp_source 0 dc 1.4
rrefp refp_source tap16 5
xr2 tap2 tap1 0 sky130_fd_pr__res_high_po_2p85 l=3.14
xr3 tap3 tap2 0 sky130_fd_pr__res_high_po_2p85 l=3.14
xr4 tap4 tap3 0 sky130_fd_pr__res_high_po_2p85 l=3.14
xr5 tap5 tap4 0 sky130_fd_pr__res_high_po_2p85 l=3.14
xr6 tap6 tap5 0 sky130_fd_pr__res_high_po_2p85 l=3.14
xr7 tap7 tap6 0 sky130_fd_pr__res_high_po_2p85 l=3.14
xr8 tap8 tap7 0 sky130_fd_pr__res_high_po_2p85 l=3.14
xr9 tap9 tap8 0 sky130_fd_pr__res_high_po_2p85 l=3.14
xr10 tap10 tap9 0 sky130_fd_pr__res_high_po_2p85 l=3.14
xr11 tap11 tap10 0 sky130_fd_pr__res_high_po_2p85 l=3.14
xr12 tap12 tap11 0 sky130_fd_pr__res_high_po_2p85 l=3.14
xr13 tap13 tap12 0 sky130_fd_pr__res_high_po_2p85 l=3.14
xr14 tap14 tap13 0 sky130_fd_pr__res_high_po_2p85 l=3.14
xr16 tap16 tap15 0 sky130_fd_pr__res_high_po_2p85 l=3.14

* bias: 10 uA into the 2/0.5 um diode that tutrix_bias holds
ibias vdd vbn dc 10u
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1

* clock with 50 ps edges, rising at 1 ns and every 5 ns, after PDB has reset Q to 0
vclk clk_source 0 pulse(0 {vdd} 0.95n 50p 50p 2.45n 5n)
rclk clk_source clk 100
vpdb pdb_source 0 pwl(0 0 0.3n 0 0.35n {vdd})
rpdb pdb_source pdb 100
vbyp byp 0 dc 0

* each input is a level, set to its tap after the operating point, plus the overdrive pattern
vlevel1 level1 0 dc 0.8375
vstep1 vin1_source level1 pwl(0 {od} 4.5n {od} 4.55n {-od} 9.5n {-od} 9.55n {od} 14.5n {od} 14.55n {-od})
rin1 vin1_source vin1 100
vlevel15 level15 0 dc 1.3625
vstep15 vin15_source level15 pwl(0 {od} 4.5n {od} 4.55n {-od} 9.5n {-od} 9.55n {od} 14.5n {od} 14.55n {-od})
rin15 vin15_source vin15 100

xslice1 vdd 0 vin1 tap0 tap1 vbn byp pdb clk q1 tutrix_slice
xslice15 vdd 0 vin15 tap14 tap15 vbn byp pdb clk q15 tutrix_slice

* the register's D input and its wire
cq1 q1 0 2f
cq15 q15 0 2f

.save v(vdd) v(clk) v(q1) v(q15) v(tap1) v(tap15)

.control
set num_threads=1
op
let tap1 = v(tap1)
let tap15 = v(tap15)
alter vlevel1 dc = $&tap1
alter vlevel15 dc = $&tap15
destroy all
tran 10p 18.5n 0 10p
let half = 0.5 * v(vdd)[0]
foreach slice 1 15
  meas tran rise$slice trig v(clk) val=half rise=1 td=10.5n targ v(q$slice) val=half rise=1 td=10.5n
  meas tran fall$slice trig v(clk) val=half rise=1 td=15.5n targ v(q$slice) val=half fall=1 td=15.5n
end
* decisions at the end of each evaluation phase: high, low, high, low
let wrong = 0
foreach slice 1 15
  meas tran e1 find v(q$slice) at=3.4n
  meas tran e2 find v(q$slice) at=8.4n
  meas tran e3 find v(q$slice) at=13.4n
  meas tran e4 find v(q$slice) at=18.4n
  let wrong = wrong + (e1 lt half) + (e2 gt half) + (e3 lt half) + (e4 gt half)
end
let rise1_ns = 1e9 * rise1
let fall1_ns = 1e9 * fall1
let rise15_ns = 1e9 * rise15
let fall15_ns = 1e9 * fall15
let delay_ns = rise1_ns
foreach delay fall1_ns rise15_ns fall15_ns
  if $delay gt delay_ns
    let delay_ns = $delay
  end
end
let wrong_decisions = wrong
print rise1_ns fall1_ns rise15_ns fall15_ns delay_ns wrong_decisions
.endc
.end
