* Tutrix reference start-up after PD falls: reference current and BIASOK as a record for a plot
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tpd = 20n

* the start-up bench's case a: PD falls with the supply steady, fifteen tails on VBN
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

.save i(vmona) v(oka) v(pda)
.tran 0.5n 300n 0 1n

.control
set num_threads=1
run

* the monitor tail is ten times the reference diode
let iref_ua = -1e6 * i(vmona) / 10
let biasok_v = v(oka)
let pd_v = v(pda)
meas tran tok when v(oka)=0.9 rise=1
let biasok_ns = 1e9 * tok - 20
meas tran iref_end_ua find iref_ua at=300n
echo "biasok_ns = $&biasok_ns"

* a 0.5 ns grid keeps the record small
linearize iref_ua biasok_v pd_v
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata startup_wave.txt iref_ua biasok_v pd_v
.endc
.end
