* Tutrix: active power at 200 MS/s with and without the preamplifiers, near-Nyquist sine at -0.5 dBFS
.include $ROOT/benches/fixture.spice
.include $ROOT/build/backend/tutrix_backend.spice

vvdd vdd_src 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
* bypass from 282 ns, measured over 16 words once the tails are off
vbyp byp_src 0 pwl(0 0 282n 0 282.05n {vdd})
* 15 cycles in 32 clock periods, 0.283 V about mid-scale
vvin vin_src 0 sin(1.1 0.2832 93.75meg)

.tran 0.1n 402n 0 0.5n
.control
save i(vvdd) i(vvrefp) i(vvrefn) v(vdd_src) v(VIN) v(CLK) v(D0) v(D1) v(D2) v(D3) v(READY) v(xdut.xcore.tap8)
run
meas tran ivdd avg i(vvdd) from=121n to=281n
meas tran ivrefp avg i(vvrefp) from=121n to=281n
meas tran ivrefn avg i(vvrefn) from=121n to=281n
meas tran supply avg v(vdd_src) from=121n to=281n
meas tran bvdd avg i(vvdd) from=320n to=400n
meas tran bvrefp avg i(vvrefp) from=320n to=400n
meas tran bvrefn avg i(vvrefn) from=320n to=400n
let active_mw = -(ivdd*supply + ivrefp*1.4 + ivrefn*0.8)*1e3
let ladder_mw = -(ivrefp*1.4 + ivrefn*0.8)*1e3
let bypass_mw = -(bvdd*supply + bvrefp*1.4 + bvrefn*0.8)*1e3
let bypass_share_pct = 100 * bypass_mw / active_mw
echo "active_mw = $&active_mw"
echo "ladder_mw = $&ladder_mw"
echo "bypass_mw = $&bypass_mw"
echo "bypass_share_pct = $&bypass_share_pct"
set wr_singlescale
set wr_vecnames
option numdgt=16
wrdata sine.dat v(VIN) v(CLK) v(D0) v(D1) v(D2) v(D3) v(READY) v(xdut.xcore.tap8)
.endc
.end
