Tutrix clock block at 200 MHz
.param tstart = 20n

vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rclk clk_src clk 100
vpd pd_src 0 pwl(0 {vdd} {tstart} {vdd} {tstart+50p} 0)
rpd pd_src pd 100
xclock vdd 0 clk pd clkl clkd tutrix_clock

* 15 latch clock inputs at 10 fF and their wire
cclkl clkl 0 180f
* about 40 flip-flop clock pins at 2 fF and their wire
cclkd clkd 0 100f

.save v(vdd) v(clk) v(clkl) v(clkd) i(vdd)
.tran 5p 61n 0 20p

.control
set num_threads=1
run
let half = 0.5 * v(vdd)[0]
meas tran tfall when v(clkl)=half fall=1 td=41.5n
meas tran trise when v(clkd)=half rise=1 td=41.5n
meas tran tclk when v(clk)=half rise=1 td=40n
meas tran tl when v(clkl)=half rise=1 td=40n
meas tran supply avg i(vdd) from=36n to=56n
let clkd_delay_ns = 1e9 * (trise - tfall)
let clkl_delay_ns = 1e9 * (tl - tclk)
let clock_mw = -1e3 * supply * v(vdd)[0]
print clkd_delay_ns clkl_delay_ns clock_mw
.endc
.end
