* Tutrix: supply ramp with PD low, two PD wakes, a BYP round trip
.include $ROOT/benches/fixture.spice
.include $ROOT/build/backend/tutrix_backend.spice

* supply ramps in 50 ns with PD low and the clock running
vvdd vdd_src 0 pwl(0 0 50n {vdd})

* PD pulses of 20 ns, waking at 220 ns and 400 ns
vpd pd_src 0 pwl(0 0 200n 0 200.05n {vdd} 220n {vdd} 220.05n 0 380n 0 380.05n {vdd} 400n {vdd} 400.05n 0)

* bypass from 560 ns to 620 ns
vbyp byp_src 0 pwl(0 0 560n 0 560.05n {vdd} 620n {vdd} 620.05n 0)

* mid-code inputs: code 5 until the second power-down, then code 10
vvin vin_src 0 pwl(0 1.00625 385n 1.00625 390n 1.19375)

.tran 0.1n 700n 0 0.1n
.control
save v(VIN) v(CLK) v(PD) v(D0) v(D1) v(D2) v(D3) v(READY) v(xdut.clkd) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15) v(BYP)
run
set wr_singlescale
set wr_vecnames
option numdgt=16
wrdata wake.dat v(VIN) v(CLK) v(PD) v(D0) v(D1) v(D2) v(D3) v(READY) v(xdut.clkd) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15) v(BYP)
.endc
.end
