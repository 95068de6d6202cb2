* Tutrix: active power at 200 MS/s, near-Nyquist sine at -0.5 dBFS
.include $ROOT/benches/fixture.spice
.include $ROOT/build/backend/tutrix_backend.spice

vvdd vdd_src 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
vbyp byp_src 0 0
* 15 cycles in 32 clock periods, 0.283 V about mid-scale
vvin vin_src 0 sin(1.1 0.2832 93.75meg)

.tran 0.1n 352n 0 0.1n
.control
save i(vvdd) i(vvrefp) i(vvrefn) v(vdd_src) v(VIN) v(CLK) v(D0) v(D1) v(D2) v(D3) v(READY) v(xdut.xcore.tap8)
run
meas tran ivdd avg i(vvdd) from=190n to=350n
meas tran ivrefp avg i(vvrefp) from=190n to=350n
meas tran ivrefn avg i(vvrefn) from=190n to=350n
meas tran supply avg v(vdd_src) from=190n to=350n
let active_mw = -(ivdd*supply + ivrefp*1.4 + ivrefn*0.8)*1e3
let ladder_mw = -(ivrefp*1.4 + ivrefn*0.8)*1e3
echo "active_mw = $&active_mw"
echo "ladder_mw = $&ladder_mw"
set wr_singlescale
set wr_vecnames
option numdgt=16
wrdata sine.dat v(VIN) v(CLK) v(D0) v(D1) v(D2) v(D3) v(READY) v(xdut.xcore.tap8)
.endc
.end
