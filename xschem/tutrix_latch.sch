v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharge} -380 -470 0 0 0.2 0.2 {}
T {regenerative pair} 500 -250 0 0 0.2 0.2 {}
T {equalization} 240 -470 0 0 0.2 0.2 {}
T {linear-region inputs, crossed as a quad} -380 -150 0 0 0.2 0.2 {}
T {clocked tail} 300 40 0 0 0.2 0.2 {}
N -400 -520 -220 -520 {}
N -220 -520 0 -520 {}
N 0 -520 200 -520 {}
N 200 -520 400 -520 {}
N 400 -520 620 -520 {}
N -400 80 200 80 {}
N -220 -520 -220 -450 {}
N -220 -420 -180 -420 {}
N 620 -520 620 -450 {}
N 580 -420 620 -420 {}
N 0 -520 0 -450 {}
N 400 -520 400 -450 {}
N -40 -420 0 -420 {}
N 400 -420 440 -420 {}
N -40 -240 0 -240 {}
N 400 -240 440 -240 {}
N 0 -390 0 -370 {}
N 0 -370 0 -300 {}
N 0 -300 0 -270 {}
N 400 -390 400 -370 {}
N 400 -370 400 -330 {}
N 400 -330 400 -270 {}
N 40 -420 40 -330 {}
N 40 -330 40 -240 {}
N 360 -420 360 -300 {}
N 360 -300 360 -240 {}
N 40 -330 400 -330 {}
N 0 -300 360 -300 {}
N -220 -390 -220 -370 {}
N 620 -390 620 -370 {}
N -400 -370 -220 -370 {}
N -220 -370 0 -370 {}
N 400 -370 620 -370 {}
N 620 -370 800 -370 {}
N 200 -520 200 -490 {}
N 130 -490 170 -490 {}
N 230 -490 270 -490 {}
N 200 -450 200 -430 {}
N 0 -210 0 -170 {}
N -100 -170 -100 -130 {}
N -100 -170 0 -170 {}
N 0 -170 100 -170 {}
N 100 -170 100 -130 {}
N 400 -210 400 -170 {}
N 300 -170 300 -130 {}
N 300 -170 400 -170 {}
N 400 -170 500 -170 {}
N 500 -170 500 -130 {}
N -400 -100 -140 -100 {}
N 540 -100 800 -100 {}
N -100 -100 -60 -100 {}
N 60 -100 100 -100 {}
N 300 -100 340 -100 {}
N 460 -100 500 -100 {}
N -100 -70 -100 -40 {}
N -100 -40 100 -40 {}
N 100 -40 200 -40 {}
N 200 -40 240 -40 {}
N 240 -40 300 -40 {}
N 300 -40 500 -40 {}
N 500 -70 500 -40 {}
N 100 -70 100 -40 {}
N 300 -70 300 -40 {}
N 200 -40 200 -10 {}
N 200 50 200 80 {}
N -400 20 160 20 {}
N 200 20 240 20 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 -100 0 0 {name=M1 W=2 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -120 -100 0 0 {name=M2 W=2 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 -100 0 1 {name=M3 W=2 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 -100 0 1 {name=M4 W=2 L=0.3 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 20 -240 0 1 {name=M5 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 380 -240 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 20 -420 0 1 {name=M9 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 380 -420 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -240 -420 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 -420 0 1 {name=M8 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -470 3 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 180 20 0 0 {name=M11 W=4 L=0.15 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -420 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -420 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -260 -420 0 0 {name=l3 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 660 -420 0 1 {name=l4 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -40 -420 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -420 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -40 -240 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -240 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 130 -490 0 0 {name=l9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 270 -490 0 1 {name=l10 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 200 -430 0 1 {name=l11 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 140 -100 0 1 {name=l12 sig_type=std_logic lab=INN}
C {lab_pin.sym} 260 -100 0 0 {name=l13 sig_type=std_logic lab=INP}
C {lab_pin.sym} -60 -100 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -100 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 -100 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 240 -40 0 0 {name=l18 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 240 20 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {iopin.sym} -400 -520 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 80 0 1 {name=p2 lab=VSS}
C {ipin.sym} -400 20 0 0 {name=p3 lab=CLK}
C {ipin.sym} 800 -100 0 1 {name=p4 lab=INP}
C {ipin.sym} -400 -100 0 0 {name=p5 lab=INN}
C {opin.sym} -400 -370 0 1 {name=p6 lab=OUTP}
C {opin.sym} 800 -370 0 0 {name=p7 lab=OUTN}
