* Tutrix: supply held below the detector's trip, stepped to the corner's supply, then a dip while converting
.include $ROOT/benches/fixture.spice
.include $ROOT/build/backend/tutrix_backend.spice

* The back end stays gates here, because its RTL neither slows nor loses state at a low supply.
* VDD rises to 1.50 V in 50 ns with PD low and holds there, below every trip point, until it
* steps to the corner's supply at 210 ns. The hold outlasts the reference's start-up and a WAKE
* count, so READY would rise in it if the detector read high. From 290 ns VDD falls to 1.3 V in
* 30 ns, slowly enough for the divider to follow, and it returns at 380 ns.
vvdd vdd_src 0 pwl(0 0 50n 1.5 210n 1.5 211n {vdd} 290n {vdd} 320n 1.3 380n 1.3 385n {vdd})
vpd pd_src 0 0
vbyp byp_src 0 0

* mid-code inputs: code 5, then code 10 from the middle of the dip
vvin vin_src 0 pwl(0 1.00625 350n 1.00625 355n 1.19375)

.tran 0.1n 470n 0 0.5n
.control
save v(VDD) v(VIN) v(CLK) v(D0) v(D1) v(D2) v(D3) v(READY) v(xdut.clkd) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15)
run
set wr_singlescale
set wr_vecnames
option numdgt=16
wrdata supply.dat v(VDD) v(VIN) v(CLK) v(D0) v(D1) v(D2) v(D3) v(READY) v(xdut.clkd) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7) v(xdut.t8) v(xdut.t9) v(xdut.t10) v(xdut.t11) v(xdut.t12) v(xdut.t13) v(xdut.t14) v(xdut.t15)
.endc
.end
