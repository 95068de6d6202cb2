* Tutrix: slow ramp with the preamplifiers bypassed
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/tutrix_backend_cosim.spice

vvdd vdd_src 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
vbyp byp_src 0 {vdd}
vvin vin_src 0 pwl(0 0.78 175n 0.78 495n 1.42)

.tran 0.1n 515n 0 0.5n
.control
save v(VIN) v(CLK) v(D0) v(D1) v(D2) v(D3) v(READY) v(xdut.xcore.tap1) v(xdut.xcore.tap4) v(xdut.xcore.tap8) v(xdut.xcore.tap12) v(xdut.xcore.tap15)
run
set wr_singlescale
set wr_vecnames
option numdgt=16
wrdata ramp.dat v(VIN) v(CLK) v(D0) v(D1) v(D2) v(D3) v(READY)
wrdata taps.dat v(xdut.xcore.tap1) v(xdut.xcore.tap4) v(xdut.xcore.tap8) v(xdut.xcore.tap12) v(xdut.xcore.tap15)
.endc
.end
