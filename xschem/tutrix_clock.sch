v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first gate after the pin, held by PD} -330 -720 0 0 0.2 0.2 {}
T {drives 15 latch clocks and wire} 900 -620 0 0 0.2 0.2 {}
T {long L sets most of the CLKD delay} 260 -250 0 0 0.2 0.2 {}
T {NOR with PD holds CLKD low} 660 -200 0 0 0.2 0.2 {}
T {drives the back-end} 1280 -220 0 0 0.2 0.2 {}
T {flip-flop clocks} 1280 -200 0 0 0.2 0.2 {}
N -400 -800 20 -800 {}
N 20 -800 220 -800 {}
N 220 -800 420 -800 {}
N 420 -800 620 -800 {}
N 620 -800 820 -800 {}
N -400 -380 20 -380 {}
N 20 -380 420 -380 {}
N 420 -380 620 -380 {}
N 620 -380 820 -380 {}
N 20 -800 20 -730 {}
N 220 -800 220 -730 {}
N 20 -670 20 -640 {}
N 20 -640 220 -640 {}
N 220 -670 220 -640 {}
N 20 -640 20 -570 {}
N 20 -510 20 -470 {}
N 20 -410 20 -380 {}
N -20 -700 -20 -640 {}
N -20 -640 -20 -540 {}
N -400 -640 -20 -640 {}
N -60 -440 -20 -440 {}
N 20 -700 60 -700 {}
N 220 -700 260 -700 {}
N 20 -540 60 -540 {}
N 20 -440 60 -440 {}
N 420 -800 420 -730 {}
N 420 -510 420 -380 {}
N 420 -670 420 -640 {}
N 420 -640 420 -570 {}
N 380 -700 380 -640 {}
N 380 -640 380 -540 {}
N 420 -700 460 -700 {}
N 420 -540 460 -540 {}
N 220 -640 380 -640 {}
N 620 -800 620 -730 {}
N 620 -510 620 -380 {}
N 620 -670 620 -640 {}
N 620 -640 620 -570 {}
N 580 -700 580 -640 {}
N 580 -640 580 -540 {}
N 620 -700 660 -700 {}
N 620 -540 660 -540 {}
N 420 -640 580 -640 {}
N 820 -800 820 -730 {}
N 820 -510 820 -380 {}
N 820 -670 820 -640 {}
N 820 -640 820 -570 {}
N 780 -700 780 -640 {}
N 780 -640 780 -540 {}
N 820 -700 860 -700 {}
N 820 -540 860 -540 {}
N 620 -640 780 -640 {}
N 820 -640 1000 -640 {}
N -360 -300 -180 -300 {}
N -180 -300 220 -300 {}
N 220 -300 420 -300 {}
N 420 -300 620 -300 {}
N 620 -300 1020 -300 {}
N 1020 -300 1220 -300 {}
N -360 140 -180 140 {}
N -180 140 220 140 {}
N 220 140 420 140 {}
N 420 140 620 140 {}
N 620 140 820 140 {}
N 820 140 1020 140 {}
N 1020 140 1220 140 {}
N -180 -300 -180 -170 {}
N -180 70 -180 140 {}
N -180 -110 -180 -60 {}
N -180 -60 -180 10 {}
N -220 -140 -220 -60 {}
N -220 -60 -220 40 {}
N -180 -140 -140 -140 {}
N -180 40 -140 40 {}
N -400 -60 -220 -60 {}
N -180 -60 -120 -60 {}
N 220 -300 220 -170 {}
N 220 70 220 140 {}
N 220 -110 220 -60 {}
N 220 -60 220 10 {}
N 180 -140 180 -60 {}
N 180 -60 180 40 {}
N 220 -140 260 -140 {}
N 220 40 260 40 {}
N 100 -60 180 -60 {}
N 420 -300 420 -170 {}
N 420 70 420 140 {}
N 420 -110 420 -60 {}
N 420 -60 420 10 {}
N 380 -140 380 -60 {}
N 380 -60 380 40 {}
N 420 -140 460 -140 {}
N 420 40 460 40 {}
N 220 -60 380 -60 {}
N 620 -300 620 -270 {}
N 620 -210 620 -170 {}
N 620 -110 620 -60 {}
N 620 -60 620 10 {}
N 620 70 620 140 {}
N 820 70 820 140 {}
N 820 -60 820 10 {}
N 620 -60 820 -60 {}
N 580 -140 580 -60 {}
N 580 -60 580 40 {}
N 420 -60 580 -60 {}
N 540 -240 580 -240 {}
N 620 -240 660 -240 {}
N 620 -140 660 -140 {}
N 620 40 660 40 {}
N 820 40 860 40 {}
N 1020 -300 1020 -170 {}
N 1020 70 1020 140 {}
N 1020 -110 1020 -60 {}
N 1020 -60 1020 10 {}
N 980 -140 980 -60 {}
N 980 -60 980 40 {}
N 1020 -140 1060 -140 {}
N 1020 40 1060 40 {}
N 820 -60 980 -60 {}
N 1220 -300 1220 -170 {}
N 1220 70 1220 140 {}
N 1220 -110 1220 -60 {}
N 1220 -60 1220 10 {}
N 1180 -140 1180 -60 {}
N 1180 -60 1180 40 {}
N 1220 -140 1260 -140 {}
N 1220 40 1260 40 {}
N 1020 -60 1180 -60 {}
N 1220 -60 1400 -60 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -140 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -200 40 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -540 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -440 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -700 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -540 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -700 0 0 {name=M9 W=6 L=0.15 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 -540 0 0 {name=M10 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=M11 W=16 L=0.15 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 -540 0 0 {name=M12 W=8 L=0.15 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -140 0 0 {name=M13 W=0.42 L=0.7 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=M14 W=0.42 L=0.7 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 -140 0 0 {name=M15 W=0.42 L=0.7 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=M16 W=0.42 L=0.7 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -240 0 0 {name=M17 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.172619 nrs=0.172619 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -140 0 0 {name=M18 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.172619 nrs=0.172619 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 40 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -140 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 40 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -140 0 0 {name=M23 W=6 L=0.15 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.0483333 nrs=0.0483333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 40 0 0 {name=M24 W=3 L=0.15 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -700 0 0 {name=l1 sig_type=std_logic lab=PDB}
C {lab_pin.sym} -60 -440 0 0 {name=l2 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 60 -700 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -700 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -540 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -440 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 -700 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -540 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 660 -700 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -540 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 -700 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 860 -540 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -360 -300 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -360 140 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -140 -140 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 40 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 -60 0 1 {name=l17 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 260 -140 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 40 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -60 0 0 {name=l20 sig_type=std_logic lab=CLKL}
C {lab_pin.sym} 460 -140 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 40 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -240 0 0 {name=l23 sig_type=std_logic lab=PD}
C {lab_pin.sym} 780 40 0 0 {name=l24 sig_type=std_logic lab=PD}
C {lab_pin.sym} 660 -240 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -140 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 40 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 40 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -140 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 40 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 -140 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 40 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {iopin.sym} -400 -800 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 1 {name=p2 lab=VSS}
C {ipin.sym} -400 -640 0 0 {name=p3 lab=CLK}
C {ipin.sym} -400 -60 0 0 {name=p4 lab=PD}
C {opin.sym} 1000 -640 0 0 {name=p5 lab=CLKL}
C {opin.sym} 1400 -60 0 0 {name=p6 lab=CLKD}
