* Tutrix: supply current in power-down with the clock running
.include $ROOT/benches/fixture.spice
.include $ROOT/build/backend/tutrix_backend.spice

* PD is high from the first instant, so no active phase comes before it
vvdd vdd_src 0 {vdd}
vpd pd_src 0 {vdd}
vbyp byp_src 0 0
vvin vin_src 0 1.1

.tran 0.1n 80n 0 1n
.control
save i(vvdd) i(vvrefp)
run
meas tran ivdd avg i(vvdd) from=40n to=80n
meas tran ivrefp avg i(vvrefp) from=40n to=80n
let supply_ua = -(ivdd + ivrefp)*1e6
let vdd_ua = -ivdd*1e6
let vrefp_ua = -ivrefp*1e6
echo "supply_ua = $&supply_ua"
echo "vdd_ua = $&vdd_ua"
echo "vrefp_ua = $&vrefp_ua"
.endc
.end
