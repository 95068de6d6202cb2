* Tutrix: kickback at the VIN pin through the 100 ohm source, preamplifiers on and in bypass
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/tutrix_backend_cosim.spice

vvdd vdd_src 0 {vdd}
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)

* The comparators clock from PD falling with their preamplifiers on, and BYPQ stays low until
* the reset is released. The preamplifier window therefore begins once the reference has
* settled (about 70 ns at tt), to keep the run near 250 ns.
vbyp byp_src 0 pwl(0 0 150n 0 150.05n {vdd})

* a quarter LSB above tap 8
vvin vin_src 0 1.109375

.tran 0.1n 240n 0 0.5n
.control
save v(VIN) v(vin_src) v(vdd_src) v(READY) v(xdut.bypq)
run
let half = 0.5 * v(vdd_src)[0]
let kick = abs(v(VIN) - v(vin_src))

* about 15 cycles a mode: preamplifiers on up to BYPQ rising, bypass from 2 cycles after it,
* and the change itself in between
meas tran bypq_rise when v(xdut.bypq)=half rise=1
meas tran ready_rise when v(READY)=half rise=1
let bypass_start = bypq_rise + 10n
meas tran kick_on max kick from=80n to=bypq_rise
meas tran kick_bypass max kick from=bypass_start to=240n
meas tran kick_change max kick from=bypq_rise to=bypass_start

* the last 5 cycles of each window, to show that the peak is steady
let on_late = bypq_rise - 25n
meas tran kick_on_late max kick from=on_late to=bypq_rise
meas tran kick_bypass_late max kick from=215n to=240n

* the pin's error 50 ps before each rising CLK edge, when the comparators sample
let edge_on = 0
let edge_bypass = 0
let edge = 82.5n
while edge lt 240n
  let sample_at = edge - 50p
  meas tran edge_error find kick at=sample_at
  if edge lt bypq_rise
    let edge_on = edge_on + (edge_error - edge_on) * (edge_error gt edge_on)
  end
  if edge gt bypass_start
    let edge_bypass = edge_bypass + (edge_error - edge_bypass) * (edge_error gt edge_bypass)
  end
  let edge = edge + 5n
end

let kick_on_mv = 1e3 * kick_on
let kick_bypass_mv = 1e3 * kick_bypass
let kick_change_mv = 1e3 * kick_change
let kick_on_late_mv = 1e3 * kick_on_late
let kick_bypass_late_mv = 1e3 * kick_bypass_late
let edge_on_mv = 1e3 * edge_on
let edge_bypass_mv = 1e3 * edge_bypass
let bypq_delay_ns = 1e9 * bypq_rise - 150
let ready_ns = 1e9 * ready_rise - 5
echo "kick_on_mv = $&kick_on_mv"
echo "kick_bypass_mv = $&kick_bypass_mv"
echo "kick_change_mv = $&kick_change_mv"
echo "kick_on_late_mv = $&kick_on_late_mv"
echo "kick_bypass_late_mv = $&kick_bypass_late_mv"
echo "edge_on_mv = $&edge_on_mv"
echo "edge_bypass_mv = $&edge_bypass_mv"
echo "bypq_delay_ns = $&bypq_delay_ns"
echo "ready_ns = $&ready_ns"
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata vin_kickback.txt v(VIN) v(vin_src)
.endc
.end
