v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {own header per load, so the} -330 -650 0 0 0.2 0.2 {}
T {outputs never join in bypass} -330 -630 0 0 0.2 0.2 {}
T {10.4 kohm in two halves,} -330 -530 0 0 0.2 0.2 {}
T {1.41 um wide for 1 mV of offset} -330 -510 0 0 0.2 0.2 {}
T {halves for the interdigitated layout,} -330 -450 0 0 0.2 0.2 {}
T {second head's 255 ohm off the length} -330 -430 0 0 0.2 0.2 {}
T {16 um2 each for 2 mV of pair offset} -330 -260 0 0 0.2 0.2 {}
T {ten times the bias diode, 100 uA} -330 -140 0 0 0.2 0.2 {}
T {tail switch, about 10 mV at 100 uA} -330 -60 0 0 0.2 0.2 {}
T {bypass gates, lvt for 1.1 V} 1040 -600 0 0 0.2 0.2 {}
T {at ss and 1.62 V} 1040 -580 0 0 0.2 0.2 {}
N -360 -680 20 -680 {}
N 20 -680 300 -680 {}
N 300 -680 480 -680 {}
N -360 0 160 0 {}
N 160 0 480 0 {}
N 20 -680 20 -630 {}
N 300 -680 300 -630 {}
N 20 -600 60 -600 {}
N 260 -600 300 -600 {}
N -360 -600 -20 -600 {}
N 340 -600 380 -600 {}
N 20 -570 20 -530 {}
N 20 -470 20 -450 {}
N 300 -570 300 -530 {}
N 300 -470 300 -450 {}
N 20 -390 20 -350 {}
N 20 -350 20 -310 {}
N 300 -390 300 -350 {}
N 300 -350 300 -310 {}
N -40 -350 20 -350 {}
N 300 -350 360 -350 {}
N -360 -280 -20 -280 {}
N 340 -280 380 -280 {}
N 20 -280 60 -280 {}
N 260 -280 300 -280 {}
N 20 -250 20 -220 {}
N 20 -220 160 -220 {}
N 160 -220 300 -220 {}
N 300 -250 300 -220 {}
N 160 -220 160 -190 {}
N 160 -130 160 -100 {}
N 160 -40 160 0 {}
N -360 -160 120 -160 {}
N 160 -160 200 -160 {}
N 120 -70 160 -70 {}
N 480 -120 480 -95 {}
N 480 -95 480 -70 {}
N 520 -150 520 -95 {}
N 520 -95 520 -40 {}
N 480 -10 480 0 {}
N 480 -680 480 -180 {}
N 200 -70 480 -70 {}
N 520 -95 560 -95 {}
N 420 -95 480 -95 {}
N 440 -150 480 -150 {}
N 440 -40 480 -40 {}
N 660 -580 720 -580 {}
N 720 -580 940 -580 {}
N 940 -580 940 -550 {}
N 720 -580 720 -550 {}
N 720 -490 720 -460 {}
N 720 -460 940 -460 {}
N 940 -490 940 -460 {}
N 940 -460 1080 -460 {}
N 720 -520 760 -520 {}
N 900 -520 940 -520 {}
N 660 -380 720 -380 {}
N 720 -380 940 -380 {}
N 940 -380 940 -350 {}
N 720 -380 720 -350 {}
N 720 -290 720 -260 {}
N 720 -260 940 -260 {}
N 940 -290 940 -260 {}
N 940 -260 1080 -260 {}
N 720 -320 760 -320 {}
N 900 -320 940 -320 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -280 0 0 {name=M1 W=20 L=0.8 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -280 0 1 {name=M2 W=20 L=0.8 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 -160 0 0 {name=M3 W=20 L=0.5 nf=4 mult=1 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 -70 0 1 {name=M4 W=10 L=0.15 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 20 -500 0 0 {name=R1A L=21.52 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 20 -420 0 0 {name=R1B L=21.52 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -500 0 1 {name=R2A L=21.52 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -420 0 1 {name=R2B L=21.52 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M5 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 320 -600 0 1 {name=M6 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -520 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -520 0 1 {name=M8 W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -320 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -320 0 1 {name=M10 W=2 L=0.35 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -150 0 1 {name=M11 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -40 0 1 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 -600 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -600 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -600 0 1 {name=l3 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 0 -500 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -420 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -500 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -420 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 -350 0 0 {name=l8 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 360 -350 0 1 {name=l9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 380 -280 0 1 {name=l10 sig_type=std_logic lab=REF}
C {lab_pin.sym} 60 -280 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -280 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -160 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -70 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 -95 0 1 {name=l15 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 420 -95 0 0 {name=l16 sig_type=std_logic lab=BYPB}
C {lab_pin.sym} 440 -150 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -40 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -580 0 0 {name=l19 sig_type=std_logic lab=IN}
C {lab_pin.sym} 680 -520 0 0 {name=l20 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 980 -520 0 1 {name=l21 sig_type=std_logic lab=BYPB}
C {lab_pin.sym} 760 -520 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -520 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -380 0 0 {name=l24 sig_type=std_logic lab=REF}
C {lab_pin.sym} 680 -320 0 0 {name=l25 sig_type=std_logic lab=BYP}
C {lab_pin.sym} 980 -320 0 1 {name=l26 sig_type=std_logic lab=BYPB}
C {lab_pin.sym} 760 -320 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 -320 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {iopin.sym} -360 -680 0 1 {name=p1 lab=VDD}
C {iopin.sym} -360 0 0 1 {name=p2 lab=VSS}
C {ipin.sym} -360 -280 0 0 {name=p3 lab=IN}
C {ipin.sym} -360 -230 0 0 {name=p4 lab=REF}
C {ipin.sym} -360 -160 0 0 {name=p5 lab=VBN}
C {ipin.sym} -360 -600 0 0 {name=p6 lab=BYP}
C {opin.sym} 1080 -460 0 0 {name=p7 lab=OUTP}
C {opin.sym} 1080 -260 0 0 {name=p8 lab=OUTN}
