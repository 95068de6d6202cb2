* Tutrix: coarse ramp at a low supply, for every code and monotonic steps
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/tutrix_backend_cosim.spice

vvdd vdd_src 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
vbyp byp_src 0 0

* below the scale until BIASOK is up and the ladder charged, then about two and a half words a code
vvin vin_src 0 pwl(0 0.78 65n 0.78 265n 1.42)

.tran 0.1n 276n 0 0.5n
.control
save v(VIN) v(CLK) v(PD) v(D0) v(D1) v(D2) v(D3) v(READY)
run
set wr_singlescale
set wr_vecnames
option numdgt=16
wrdata ramp_low.dat v(VIN) v(CLK) v(PD) v(D0) v(D1) v(D2) v(D3) v(READY)
.endc
.end
