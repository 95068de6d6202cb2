v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {500 ohm, about 115 ohm of contact heads} 120 -20 0 0 0.2 0.2 {}
T {and 385 ohm of body at 2.85 um} 120 0 0 0 0.2 0.2 {}
N 0 -80 0 -30 {}
N -200 -80 0 -80 {}
N 0 30 0 80 {}
N -200 80 0 80 {}
N -200 0 -20 0 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 0 0 0 {name=R1 L=3.14 model=res_high_po_2p85 spiceprefix=X mult=1}
C {iopin.sym} -200 80 0 1 {name=p1 lab=LO}
C {iopin.sym} -200 -80 0 1 {name=p2 lab=HI}
C {iopin.sym} -200 0 0 1 {name=p3 lab=VSS}
