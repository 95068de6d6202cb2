* tutrix_core: ladder, fifteen comparator slices, supply detector, reference, clock

.subckt tutrix_core VDD VSS VIN VREFP VREFN CLK PD BYPQ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 CLKD BIASOK VOK

* reference and clock
xbias VDD VSS PD VBN BIASOK tutrix_bias
xclock VDD VSS CLK PD CLKL CLKD tutrix_clock
xrefsw VDD VSS VREFP TOP PD tutrix_refswitch

* slice power-down, driven once for all fifteen slices
* PD also puts every preamplifier in its bypass state, with headers and tail switch off,
* because the tail alone leaks about 2 uA a slice at ff and 125 C with VBN at ground.
xpdb PD VSS VSS VDD VDD PDB sky130_fd_sc_hd__inv_2
xbypx BYPQ PD VSS VSS VDD VDD BYPX sky130_fd_sc_hd__or2_2

* slice k joins tap k-1 to tap k and compares VIN with tap k
xs1 VDD VSS VIN1 VREFN TAP1 VBN BYPX PDB CLKL1 T1 tutrix_slice
xs2 VDD VSS VIN2 TAP1 TAP2 VBN BYPX PDB CLKL2 T2 tutrix_slice
xs3 VDD VSS VIN3 TAP2 TAP3 VBN BYPX PDB CLKL3 T3 tutrix_slice
xs4 VDD VSS VIN4 TAP3 TAP4 VBN BYPX PDB CLKL4 T4 tutrix_slice
xs5 VDD VSS VIN5 TAP4 TAP5 VBN BYPX PDB CLKL5 T5 tutrix_slice
xs6 VDD VSS VIN6 TAP5 TAP6 VBN BYPX PDB CLKL6 T6 tutrix_slice
xs7 VDD VSS VIN7 TAP6 TAP7 VBN BYPX PDB CLKL7 T7 tutrix_slice
xs8 VDD VSS VIN8 TAP7 TAP8 VBN BYPX PDB CLKL8 T8 tutrix_slice
xs9 VDD VSS VIN9 TAP8 TAP9 VBN BYPX PDB CLKL9 T9 tutrix_slice
xs10 VDD VSS VIN10 TAP9 TAP10 VBN BYPX PDB CLKL10 T10 tutrix_slice
xs11 VDD VSS VIN11 TAP10 TAP11 VBN BYPX PDB CLKL11 T11 tutrix_slice
xs12 VDD VSS VIN12 TAP11 TAP12 VBN BYPX PDB CLKL12 T12 tutrix_slice
xs13 VDD VSS VIN13 TAP12 TAP13 VBN BYPX PDB CLKL13 T13 tutrix_slice
xs14 VDD VSS VIN14 TAP13 TAP14 VBN BYPX PDB CLKL14 T14 tutrix_slice
xs15 VDD VSS VIN15 TAP14 TAP15 VBN BYPX PDB CLKL15 T15 tutrix_slice
xseg16 TAP15 TOP VSS tutrix_segment

* supply detector
* A sixteenth slice compares 12/17 of VDD with tap 8, so VOK falls below about 1.56 V. Its
* segment is shorted to the tap, and PD alone drives its BYP, so it never enters bypass.
xdiv VDD VSS PDB VDIV tutrix_divider
xs16 VDD VSS VDIV TAPD TAPD VBN PD PDB CLKL16 VOK tutrix_slice

* tap decoupling
* A near-Nyquist input pushes about 13 uA a slice into the taps through the input pairs'
* gate capacitance, which moved tap 8 by 113 mV; 1 pF of MIM on each tap holds it near 11 mV.
xcdec1 TAP1 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdec2 TAP2 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdec3 TAP3 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdec4 TAP4 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdec5 TAP5 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdec6 TAP6 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdec7 TAP7 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdec8 TAP8 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdec9 TAP9 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdec10 TAP10 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdec11 TAP11 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdec12 TAP12 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdec13 TAP13 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdec14 TAP14 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdec15 TAP15 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* estimated wire loads
* Slices sit on a 12 um pitch, so the VIN and CLKL spines are cut into
* 15 pieces of met2 (about 0.1 ohm/sq at 0.5 um, 2.4 ohm and 2 fF each).
* Both spines are fed at slice 8 to halve the spread in arrival.
rvinfeed VIN VIN8 2.4
rvin8a VIN8 VIN7 2.4
rvin7a VIN7 VIN6 2.4
rvin6a VIN6 VIN5 2.4
rvin5a VIN5 VIN4 2.4
rvin4a VIN4 VIN3 2.4
rvin3a VIN3 VIN2 2.4
rvin2a VIN2 VIN1 2.4
rvin8b VIN8 VIN9 2.4
rvin9b VIN9 VIN10 2.4
rvin10b VIN10 VIN11 2.4
rvin11b VIN11 VIN12 2.4
rvin12b VIN12 VIN13 2.4
rvin13b VIN13 VIN14 2.4
rvin14b VIN14 VIN15 2.4
cvin1 VIN1 VSS 2f
cvin2 VIN2 VSS 2f
cvin3 VIN3 VSS 2f
cvin4 VIN4 VSS 2f
cvin5 VIN5 VSS 2f
cvin6 VIN6 VSS 2f
cvin7 VIN7 VSS 2f
cvin8 VIN8 VSS 2f
cvin9 VIN9 VSS 2f
cvin10 VIN10 VSS 2f
cvin11 VIN11 VSS 2f
cvin12 VIN12 VSS 2f
cvin13 VIN13 VSS 2f
cvin14 VIN14 VSS 2f
cvin15 VIN15 VSS 2f
rclkfeed CLKL CLKL8 2.4
rclk8a CLKL8 CLKL7 2.4
rclk7a CLKL7 CLKL6 2.4
rclk6a CLKL6 CLKL5 2.4
rclk5a CLKL5 CLKL4 2.4
rclk4a CLKL4 CLKL3 2.4
rclk3a CLKL3 CLKL2 2.4
rclk2a CLKL2 CLKL1 2.4
rclk8b CLKL8 CLKL9 2.4
rclk9b CLKL9 CLKL10 2.4
rclk10b CLKL10 CLKL11 2.4
rclk11b CLKL11 CLKL12 2.4
rclk12b CLKL12 CLKL13 2.4
rclk13b CLKL13 CLKL14 2.4
rclk14b CLKL14 CLKL15 2.4
cclk1 CLKL1 VSS 2f
cclk2 CLKL2 VSS 2f
cclk3 CLKL3 VSS 2f
cclk4 CLKL4 VSS 2f
cclk5 CLKL5 VSS 2f
cclk6 CLKL6 VSS 2f
cclk7 CLKL7 VSS 2f
cclk8 CLKL8 VSS 2f
cclk9 CLKL9 VSS 2f
cclk10 CLKL10 VSS 2f
cclk11 CLKL11 VSS 2f
cclk12 CLKL12 VSS 2f
cclk13 CLKL13 VSS 2f
cclk14 CLKL14 VSS 2f
cclk15 CLKL15 VSS 2f
* The detector sits past slice 15, eight pitches from tap 8 and from the clock feed, so its tap
* line and its own clock branch are each about 96 um of met2.
rtapd TAP8 TAPD 19.2
ctapd TAPD VSS 16f
rclk16 CLKL CLKL16 19.2
cclk16 CLKL16 VSS 16f
cpd16 PD VSS 16f
cvdiv VDIV VSS 3f
* bias line, PDB and BYPX run the length of the array (180 um of met1)
cvbn VBN VSS 25f
cpdb PDB VSS 25f
cbypx BYPX VSS 25f
* thermometer lines to the back end, about 100 um each
ct1 T1 VSS 10f
ct2 T2 VSS 10f
ct3 T3 VSS 10f
ct4 T4 VSS 10f
ct5 T5 VSS 10f
ct6 T6 VSS 10f
ct7 T7 VSS 10f
ct8 T8 VSS 10f
ct9 T9 VSS 10f
ct10 T10 VSS 10f
ct11 T11 VSS 10f
ct12 T12 VSS 10f
ct13 T13 VSS 10f
ct14 T14 VSS 10f
ct15 T15 VSS 10f
cvok VOK VSS 10f
cclkd CLKD VSS 20f
.ends tutrix_core
