v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drives about 0.3 pF of switch gate} 160 -130 0 0 0.2 0.2 {}
T {under 50 ohm at ss, so the ladder} 460 40 0 0 0.2 0.2 {}
T {drop stays below 0.1 LSB} 460 60 0 0 0.2 0.2 {}
N -400 -200 -180 -200 {}
N -180 -200 120 -200 {}
N -400 200 -180 200 {}
N -180 200 120 200 {}
N -180 -200 -180 -110 {}
N -180 110 -180 200 {}
N -180 -50 -180 0 {}
N -180 0 -180 50 {}
N -220 -80 -220 0 {}
N -220 0 -220 80 {}
N -180 -80 -140 -80 {}
N -180 80 -140 80 {}
N -400 0 -220 0 {}
N -180 0 -100 0 {}
N 120 -200 120 -110 {}
N 120 110 120 200 {}
N 120 -50 120 0 {}
N 120 0 120 50 {}
N 80 -80 80 0 {}
N 80 0 80 80 {}
N 120 -80 160 -80 {}
N 120 80 160 80 {}
N 20 0 80 0 {}
N 120 0 300 0 {}
N 300 0 380 0 {}
N 420 0 460 0 {}
N 420 -100 420 -30 {}
N 420 -100 640 -100 {}
N 420 30 420 100 {}
N 420 100 640 100 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -80 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -200 80 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 100 -80 0 0 {name=M3 W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 80 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M5 W=150 L=0.15 nf=30 mult=1 ad=21.75 as=23.2 pd=158.7 ps=169.28 nrd=0.00193333 nrs=0.00193333 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 -80 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -140 80 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -100 0 0 1 {name=l3 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 160 -80 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 80 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l6 sig_type=std_logic lab=PDB}
C {lab_wire.sym} 300 0 0 0 {name=l7 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 460 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {iopin.sym} -400 -200 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 200 0 1 {name=p2 lab=VSS}
C {iopin.sym} 640 -100 0 0 {name=p3 lab=VREFP}
C {iopin.sym} 640 100 0 0 {name=p4 lab=TOP}
C {ipin.sym} -400 0 0 0 {name=p5 lab=PD}
