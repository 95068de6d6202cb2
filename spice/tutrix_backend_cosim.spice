* tutrix_backend as its RTL in Icarus, through bridges at half the supply

.subckt tutrix_backend VDD VSS CLK PD BIASOK BYP T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VOK D0 D1 D2 D3 READY BYPQ
abridge_in [CLK PD BIASOK BYP T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 VOK]
+ [dclk dpd dbiasok dbyp dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dvok] to_digital
* Icarus takes the inputs in the order of the module's ports, buses from the top bit
abackend [dclk dpd dbiasok dbyp dt15 dt14 dt13 dt12 dt11 dt10 dt9 dt8 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dvok]
+ [dd3 dd2 dd1 dd0 dready dbypq] backend_rtl
abridge_out [dd3 dd2 dd1 dd0 dready dbypq] [D3 D2 D1 D0 READY BYPQ] to_analog

* flip-flop pin loads of the gate netlist, about 2 fF each
cclk CLK VSS 4f
cpd PD VSS 2f
cbiasok BIASOK VSS 2f
cbyp BYP VSS 2f
ct1 T1 VSS 2f
ct2 T2 VSS 2f
ct3 T3 VSS 2f
ct4 T4 VSS 2f
ct5 T5 VSS 2f
ct6 T6 VSS 2f
ct7 T7 VSS 2f
ct8 T8 VSS 2f
ct9 T9 VSS 2f
ct10 T10 VSS 2f
ct11 T11 VSS 2f
ct12 T12 VSS 2f
ct13 T13 VSS 2f
ct14 T14 VSS 2f
ct15 T15 VSS 2f
cvok VOK VSS 2f

.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model backend_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/backend/tutrix_backend.vvp"] delay=1e-12
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=30p t_fall=30p
.ends tutrix_backend
