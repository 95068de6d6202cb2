* Tutrix: active power at 200 MS/s with a full-scale sine
.include $ROOT/benches/fixture.spice
.include $ROOT/build/backend/tutrix_backend.spice

vvdd vdd_src 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
vbyp byp_src 0 0
* 0.3 V amplitude about 1.1 V, 13 cycles in 64 clock periods
vvin vin_src 0 sin(1.1 0.3 40.625meg)

.tran 0.1n 520n 0 0.1n
.control
save i(vvdd) i(vvrefp) i(vvrefn) v(vdd_src) v(READY)
run
meas tran ivdd avg i(vvdd) from=200n to=520n
meas tran ivrefp avg i(vvrefp) from=200n to=520n
meas tran ivrefn avg i(vvrefn) from=200n to=520n
meas tran ready_at find v(READY) at=200n
meas tran supply avg v(vdd_src) from=200n to=520n
let active_mw = -(ivdd*supply + ivrefp*1.4 + ivrefn*0.8)*1e3
let ladder_mw = -(ivrefp*1.4 + ivrefn*0.8)*1e3
echo "active_mw = $&active_mw"
echo "ladder_mw = $&ladder_mw"
.endc
.end
