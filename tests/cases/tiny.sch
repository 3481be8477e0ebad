v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=p1 lab=G}
C {lab_pin.sym} 20 -30 0 1 {name=p2 lab=D}
C {lab_pin.sym} 20 30 0 1 {name=p3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=p4 lab=VSS}
C {iopin.sym} 100 -100 0 0 {name=p5 lab=D}
C {ipin.sym} 100 -80 0 0 {name=p6 lab=G}
C {iopin.sym} 100 -60 0 0 {name=p7 lab=VSS}
