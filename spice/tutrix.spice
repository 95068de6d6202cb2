* tutrix: converter macro, analog core and back-end gates

.subckt tutrix VDD VSS VIN VREFP VREFN CLK PD BYP D3 D2 D1 D0 READY
xcore VDD VSS VIN VREFP VREFN CLK PD BYPQ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 CLKD BIASOK VOK tutrix_core
xbackend VDD VSS CLKD PD BIASOK BYP T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VOK D0 D1 D2 D3 READY BYPQ tutrix_backend

* output routes to the macro edge
cd3 D3 VSS 5f
cd2 D2 VSS 5f
cd1 D1 VSS 5f
cd0 D0 VSS 5f
cready READY VSS 5f
.ends tutrix
