v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first inverters small and alike} -330 -90 0 0 0.2 0.2 {}
T {on both latch outputs} -330 -70 0 0 0.2 0.2 {}
T {PDB low forces QB high, so Q = 0} 600 20 0 0 0.2 0.2 {}
N -400 -740 20 -740 {}
N 20 -740 260 -740 {}
N 260 -740 520 -740 {}
N 520 -740 760 -740 {}
N -400 -340 20 -340 {}
N 20 -340 260 -340 {}
N 260 -340 520 -340 {}
N 20 -740 20 -670 {}
N 20 -450 20 -340 {}
N 20 -610 20 -560 {}
N 20 -560 20 -510 {}
N -20 -640 -20 -560 {}
N -20 -560 -20 -480 {}
N 20 -640 60 -640 {}
N 20 -480 60 -480 {}
N 260 -740 260 -670 {}
N 260 -450 260 -340 {}
N 260 -610 260 -560 {}
N 260 -560 260 -510 {}
N 220 -640 220 -560 {}
N 220 -560 220 -480 {}
N 260 -640 300 -640 {}
N 260 -480 300 -480 {}
N -400 -560 -20 -560 {}
N 20 -560 220 -560 {}
N 520 -740 520 -690 {}
N 760 -740 760 -690 {}
N 520 -630 520 -600 {}
N 520 -600 760 -600 {}
N 760 -630 760 -600 {}
N 520 -600 520 -570 {}
N 520 -510 520 -470 {}
N 520 -410 520 -340 {}
N 480 -660 480 -560 {}
N 480 -560 480 -540 {}
N 260 -560 480 -560 {}
N 520 -660 560 -660 {}
N 760 -660 800 -660 {}
N 520 -540 560 -540 {}
N 520 -440 560 -440 {}
N 760 -600 900 -600 {}
N -360 -300 20 -300 {}
N 20 -300 260 -300 {}
N 260 -300 520 -300 {}
N 520 -300 760 -300 {}
N 760 -300 1000 -300 {}
N -360 180 20 180 {}
N 20 180 260 180 {}
N 260 180 520 180 {}
N 20 -300 20 -230 {}
N 20 -10 20 180 {}
N 20 -170 20 -120 {}
N 20 -120 20 -70 {}
N -20 -200 -20 -120 {}
N -20 -120 -20 -40 {}
N 20 -200 60 -200 {}
N 20 -40 60 -40 {}
N 260 -300 260 -230 {}
N 260 -10 260 180 {}
N 260 -170 260 -120 {}
N 260 -120 260 -70 {}
N 220 -200 220 -120 {}
N 220 -120 220 -40 {}
N 260 -200 300 -200 {}
N 260 -40 300 -40 {}
N -400 -120 -20 -120 {}
N 20 -120 220 -120 {}
N 520 -300 520 -250 {}
N 520 -220 560 -220 {}
N 760 -300 760 -250 {}
N 760 -220 800 -220 {}
N 1000 -300 1000 -250 {}
N 1000 -220 1040 -220 {}
N 520 -190 520 -160 {}
N 520 -160 760 -160 {}
N 760 -160 1000 -160 {}
N 1000 -190 1000 -160 {}
N 760 -190 760 -160 {}
N 520 -160 520 -130 {}
N 520 -70 520 -30 {}
N 520 30 520 70 {}
N 520 130 520 180 {}
N 480 -220 480 -120 {}
N 480 -120 480 -100 {}
N 260 -120 480 -120 {}
N 520 -100 560 -100 {}
N 520 0 560 0 {}
N 520 100 560 100 {}
N 1000 -160 1060 -160 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=M1N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1P W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 -40 0 0 {name=M3N W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -200 0 0 {name=M3P W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.230159 nrs=0.230159 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -480 0 0 {name=M5N W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -640 0 0 {name=M5P W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 -480 0 0 {name=M7N W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 240 -640 0 0 {name=M7P W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.230159 nrs=0.230159 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -660 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 -660 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -540 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -440 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 -220 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 740 -220 0 0 {name=M14 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 980 -220 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M16 W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.230159 nrs=0.230159 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M17 W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.230159 nrs=0.230159 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M18 W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.230159 nrs=0.230159 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 60 -640 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -480 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -640 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -480 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -660 0 0 {name=l5 sig_type=std_logic lab=QB}
C {lab_pin.sym} 480 -440 0 0 {name=l6 sig_type=std_logic lab=QB}
C {lab_pin.sym} 560 -660 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -660 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 -540 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 -440 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -360 -300 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -360 180 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 -200 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 60 -40 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -200 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -40 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 -220 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -220 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 -220 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -220 0 0 {name=l20 sig_type=std_logic lab=Q}
C {lab_pin.sym} 480 0 0 0 {name=l21 sig_type=std_logic lab=Q}
C {lab_pin.sym} 960 -220 0 0 {name=l22 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 480 100 0 0 {name=l23 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 560 -100 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 0 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 100 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -160 0 1 {name=l27 sig_type=std_logic lab=QB}
C {iopin.sym} -400 -740 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 -340 0 1 {name=p2 lab=VSS}
C {ipin.sym} -400 40 0 0 {name=p3 lab=PDB}
C {ipin.sym} -400 -120 0 0 {name=p4 lab=INP}
C {ipin.sym} -400 -560 0 0 {name=p5 lab=INN}
C {opin.sym} 900 -600 0 0 {name=p6 lab=Q}
