v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {17 equal units of 3.1 kohm, 12 of them below OUT, so OUT is 12/17} 120 -10 0 0 0.2 0.2 {}
T {of VDD and meets tap 8 (1.1 V) at 1.56 V} 120 10 0 0 0.2 0.2 {}
T {1.41 um wide, so the ratio's mismatch (0.13%, 2 mV of trip)} 120 70 0 0 0.2 0.2 {}
T {stays below the slice's offset} 120 90 0 0 0.2 0.2 {}
T {11 kohm at OUT on about 75 fF of slice input,} 120 420 0 0 0.2 0.2 {}
T {so OUT follows VDD within about 0.8 ns} 120 440 0 0 0.2 0.2 {}
T {about 100 ohm, 0.3% of the lower leg, which moves the trip} 160 1380 0 0 0.2 0.2 {}
T {by 1 mV, and off in power-down} 160 1400 0 0 0.2 0.2 {}
N -300 -80 0 -80 {}
N 0 -80 0 -30 {}
N -60 0 -20 0 {}
N 0 30 0 50 {}
N -60 80 -20 80 {}
N 0 110 0 130 {}
N -60 160 -20 160 {}
N 0 190 0 210 {}
N -60 240 -20 240 {}
N 0 270 0 290 {}
N -60 320 -20 320 {}
N 0 350 0 360 {}
N 0 360 300 360 {}
N 0 360 0 370 {}
N -60 400 -20 400 {}
N 0 430 0 450 {}
N -60 480 -20 480 {}
N 0 510 0 530 {}
N -60 560 -20 560 {}
N 0 590 0 610 {}
N -60 640 -20 640 {}
N 0 670 0 690 {}
N -60 720 -20 720 {}
N 0 750 0 770 {}
N -60 800 -20 800 {}
N 0 830 0 850 {}
N -60 880 -20 880 {}
N 0 910 0 930 {}
N -60 960 -20 960 {}
N 0 990 0 1010 {}
N -60 1040 -20 1040 {}
N 0 1070 0 1090 {}
N -60 1120 -20 1120 {}
N 0 1150 0 1170 {}
N -60 1200 -20 1200 {}
N 0 1230 0 1250 {}
N -60 1280 -20 1280 {}
N 0 1310 0 1370 {}
N -60 0 -60 80 {}
N -60 80 -60 160 {}
N -60 160 -60 240 {}
N -60 240 -60 320 {}
N -60 320 -60 400 {}
N -60 400 -60 480 {}
N -60 480 -60 560 {}
N -60 560 -60 640 {}
N -60 640 -60 720 {}
N -60 720 -60 800 {}
N -60 800 -60 880 {}
N -60 880 -60 960 {}
N -60 960 -60 1040 {}
N -60 1040 -60 1120 {}
N -60 1120 -60 1200 {}
N -60 1200 -60 1280 {}
N -60 1280 -60 1320 {}
N 0 1430 0 1480 {}
N -300 1480 0 1480 {}
N -300 1400 -40 1400 {}
N 0 1400 40 1400 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=R1 L=12.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 80 0 0 {name=R2 L=12.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 160 0 0 {name=R3 L=12.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 240 0 0 {name=R4 L=12.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 320 0 0 {name=R5 L=12.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 400 0 0 {name=R6 L=12.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 480 0 0 {name=R7 L=12.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 560 0 0 {name=R8 L=12.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 640 0 0 {name=R9 L=12.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 720 0 0 {name=R10 L=12.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 800 0 0 {name=R11 L=12.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 880 0 0 {name=R12 L=12.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 960 0 0 {name=R13 L=12.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1040 0 0 {name=R14 L=12.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1120 0 0 {name=R15 L=12.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1200 0 0 {name=R16 L=12.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 1280 0 0 {name=R17 L=12.35 model=res_high_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -20 1400 0 0 {name=M1 W=5 L=0.15 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -60 1320 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 40 1400 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -80 0 1 {name=p1 lab=VDD}
C {iopin.sym} -300 1480 0 1 {name=p2 lab=VSS}
C {ipin.sym} -300 1400 0 0 {name=p3 lab=PDB}
C {opin.sym} 300 360 0 0 {name=p4 lab=OUT}
