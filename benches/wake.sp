* Tutrix: two wakes from PD at fixed supply, raw thermometer and ladder taps probed
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/tutrix_backend_cosim.spice

vvdd vdd_src 0 {vdd}

* PD high from the start, waking at 5 ns, and again after a 10 ns pulse at 170 ns
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 170n 0 170.05n {vdd} 180n {vdd} 180.05n 0)
vbyp byp_src 0 0

* mid-code inputs: code 5 for the first wake, code 10 for the second
vvin vin_src 0 pwl(0 1.00625 172n 1.00625 177n 1.19375)

.tran 0.1n 355n 0 0.5n
.control
save v(VIN) v(CLK) v(PD) v(D0) v(D1) v(D2) v(D3) v(READY) v(xdut.clkd) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15) v(xdut.xcore.tap1) v(xdut.xcore.tap2) v(xdut.xcore.tap3) v(xdut.xcore.tap4) v(xdut.xcore.tap5) v(xdut.xcore.tap6) v(xdut.xcore.tap7) v(xdut.xcore.tap8) v(xdut.xcore.tap9) v(xdut.xcore.tap10) v(xdut.xcore.tap11) v(xdut.xcore.tap12) v(xdut.xcore.tap13) v(xdut.xcore.tap14) v(xdut.xcore.tap15)
run
set wr_singlescale
set wr_vecnames
option numdgt=16
wrdata wake.dat v(VIN) v(CLK) v(PD) v(D0) v(D1) v(D2) v(D3) v(READY) v(xdut.clkd) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15) v(xdut.xcore.tap1) v(xdut.xcore.tap2) v(xdut.xcore.tap3) v(xdut.xcore.tap4) v(xdut.xcore.tap5) v(xdut.xcore.tap6) v(xdut.xcore.tap7) v(xdut.xcore.tap8) v(xdut.xcore.tap9) v(xdut.xcore.tap10) v(xdut.xcore.tap11) v(xdut.xcore.tap12) v(xdut.xcore.tap13) v(xdut.xcore.tap14) v(xdut.xcore.tap15)
.endc
.end
