Tutrix reference start-up, BIASOK and reference switch
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tpd = 20n
.param tramp = 10u
.param tpulse = 300n
.param tfast = 50n
.param tstop = 10.4u

* Case a: PD falls with the supply steady
va vdda 0 {vdd}
vaff vdda_ff 0 {vdd}
vpda pda_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd+50p} 0)
rpda pda_src pda 100
xa vdda 0 pda vbna oka tutrix_bias
xokffa 0 0 oka 0 0 vdda_ff vdda_ff qa sky130_fd_sc_hd__dfrtp_1
vmona tailmona 0 0.5
xta0 tailmona vbna 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xta1 taila vbna 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xta2 taila vbna 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xta3 taila vbna 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xta4 taila vbna 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xta5 taila vbna 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xta6 taila vbna 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xta7 taila vbna 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xta8 taila vbna 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xta9 taila vbna 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xta10 taila vbna 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xta11 taila vbna 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xta12 taila vbna 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xta13 taila vbna 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xta14 taila vbna 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vtaila taila 0 0.5

* Case b: supply ramp with PD held low
vb vddb 0 pwl(0 0 {tramp} {vdd})
vbff vddb_ff 0 pwl(0 0 {tramp} {vdd})
rpdb pdb 0 100
xb vddb 0 pdb vbnb okb tutrix_bias
xokffb 0 0 okb 0 0 vddb_ff vddb_ff qb sky130_fd_sc_hd__dfrtp_1
vmonb tailmonb 0 0.5
xtb0 tailmonb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtb1 tailb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtb2 tailb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtb3 tailb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtb4 tailb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtb5 tailb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtb6 tailb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtb7 tailb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtb8 tailb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtb9 tailb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtb10 tailb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtb11 tailb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtb12 tailb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtb13 tailb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtb14 tailb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vtailb tailb 0 pwl(0 0 {tramp} 0.5)

* Case c: a 3 ns PD pulse while running
vc vddc 0 {vdd}
vcff vddc_ff 0 {vdd}
vpdc pdc_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd+50p} 0 {tpulse} 0 {tpulse+50p} {vdd} {tpulse+3n} {vdd} {tpulse+3.05n} 0)
rpdc pdc_src pdc 100
xc vddc 0 pdc vbnc okc tutrix_bias
xokffc 0 0 okc 0 0 vddc_ff vddc_ff qc sky130_fd_sc_hd__dfrtp_1
vmonc tailmonc 0 0.5
xtc0 tailmonc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtc1 tailc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtc2 tailc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtc3 tailc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtc4 tailc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtc5 tailc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtc6 tailc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtc7 tailc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtc8 tailc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtc9 tailc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtc10 tailc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtc11 tailc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtc12 tailc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtc13 tailc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtc14 tailc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vtailc tailc 0 0.5

* Case d: fast supply ramp with PD held low
ve vdde 0 pwl(0 0 {tfast} 1.5)
veff vdde_ff 0 pwl(0 0 {tfast} 1.5)
rpde pde 0 100
xe vdde 0 pde vbne oke tutrix_bias
xokffe 0 0 oke 0 0 vdde_ff vdde_ff qe sky130_fd_sc_hd__dfrtp_1
vmone tailmone 0 0.5
xte0 tailmone vbne 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xte1 taile vbne 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xte2 taile vbne 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xte3 taile vbne 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xte4 taile vbne 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xte5 taile vbne 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xte6 taile vbne 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xte7 taile vbne 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xte8 taile vbne 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xte9 taile vbne 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xte10 taile vbne 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xte11 taile vbne 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xte12 taile vbne 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xte13 taile vbne 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xte14 taile vbne 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vtaile taile 0 pwl(0 0 {tfast} 0.5)

* Power-down leakage of the reference and the reference switch
vl vddl 0 {vdd}
vlff vddl_ff 0 {vdd}
rpdl vddl_ff pdl 100
xl vddl 0 pdl vbnl okl tutrix_bias
xokffl 0 0 okl 0 0 vddl_ff vddl_ff ql sky130_fd_sc_hd__dfrtp_1
xtl0 taill vbnl 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vtaill taill 0 0.5
vrefpl refpl 0 1.4
xsl vddl 0 refpl topl pdl tutrix_refswitch
xladl topl refnl 0 sky130_fd_pr__res_high_po W=1 L=24
vrefnl refnl 0 0.8

* BIASOK trip point, with VBN swept slowly from outside
vm vddm 0 {vdd}
rpdm pdm 0 100
vbnm vbnm 0 pwl(0 0.3 1u 0.3 9u 1.0)
xm vddm 0 pdm vbnm okm tutrix_bias
vmonm tailmonm 0 0.5
xtm0 tailmonm vbnm 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Reference switch on, with the ladder current flowing
vs vdds 0 {vdd}
rpds pds 0 100
vrefps refps 0 1.4
xss vdds 0 refps tops pds tutrix_refswitch
xlads tops refns 0 sky130_fd_pr__res_high_po W=1 L=24
vrefns refns 0 0.8

.save i(vmona) i(vmonb) i(vmonc) i(vmonm) v(oka) v(okc) v(okm) v(pda) v(pdc) v(vddb) i(vmone) v(oke) v(vdde) i(va) i(vl) i(vrefpl) i(vrefps) v(refps) v(tops)
.tran 0.1n {tstop} 0 1n

.control
set num_threads=1
run

let tpd = 20n
let tpulse = 300n
let tramp = 10u
let supply = v(vddb)[length(v(vddb)) - 1]

* Case a: final current, BIASOK and settling
meas tran ia_end avg i(vmona) from=10.36u to=10.4u
let ia = -i(vmona) / 10
let ia_fin = -ia_end / 10
let outside_a = abs(ia - ia_fin) gt 0.02 * ia_fin
let settle_a = vecmax(time * outside_a) - tpd
meas tran tok_a when v(oka)=0.9 rise=1
let biasok = tok_a - tpd
let settle_after_ok = settle_a + tpd - tok_a

* Case b: settling from VDD at 90 %
meas tran ib_end avg i(vmonb) from=10.36u to=10.4u
let ib = -i(vmonb) / 10
let ib_fin = -ib_end / 10
let outside_b = abs(ib - ib_fin) gt 0.02 * ib_fin
let settle_b = vecmax(time * outside_b) - 0.9 * tramp
let settle_b = (settle_b + abs(settle_b)) / 2

* Case c: BIASOK across a short PD pulse
meas tran ic_end avg i(vmonc) from=250n to=290n
let ic = -i(vmonc) / 10
let ic_fin = -ic_end / 10
let late_ok = (time gt tpulse) * (v(okc) gt 0.5 * supply) * (ic lt 0.5 * ic_fin)
let during = (time gt tpulse + 0.5n) * (time lt tpulse + 3n) * (v(okc) gt 0.5 * supply)
let glitch = (vecmax(late_ok) + vecmax(during)) gt 0

* Case d: BIASOK high while the fast ramp leaves the reference below half its current
meas tran ie_end avg i(vmone) from=10.36u to=10.4u
let ie = -i(vmone) / 10
let ie_fin = -ie_end / 10
let early = (v(oke) gt 0.5 * v(vdde)) * (ie lt 0.5 * ie_fin)
let points = length(time)
let step = time[1, points - 1] - time[0, points - 2]
let early_s = mean(step * early[1, points - 1]) * (points - 1)

* Reference current over the tail current at which BIASOK rises
let half = 0.5 * supply
meas tran itrip find i(vmonm) when v(okm)=half rise=1

* Power-down leakage and switch resistance
meas tran leak_vdd avg i(vl) from=10.3u to=10.4u
meas tran leak_ref avg i(vrefpl) from=10.3u to=10.4u
meas tran bias_i avg i(va) from=10.3u to=10.4u
meas tran switch_i avg i(vrefps) from=10.3u to=10.4u
meas tran switch_top avg v(tops) from=10.3u to=10.4u

let settle_ns = 1e9 * (settle_a * (settle_a ge settle_b) + settle_b * (settle_b gt settle_a))
let biasok_ns = 1e9 * biasok
let settle_after_ok_ns = 1e9 * settle_after_ok
let iref_ua = 1e6 * ia_fin
let bias_uw = -1e6 * bias_i * supply
let pd_leak_na = -1e9 * (leak_vdd + leak_ref)
let refswitch_ohm = (1.4 - switch_top) / (-switch_i)
let biasok_glitch = glitch
let biasok_margin = ia_end / itrip
let early_biasok_ns = 1e9 * early_s
let settle_a_ns = 1e9 * settle_a
let settle_b_ns = 1e9 * settle_b
print settle_ns biasok_ns settle_after_ok_ns iref_ua bias_uw pd_leak_na refswitch_ohm biasok_glitch biasok_margin early_biasok_ns settle_a_ns settle_b_ns
.endc
.end
