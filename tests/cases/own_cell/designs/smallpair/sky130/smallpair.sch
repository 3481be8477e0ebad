v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {smallpair} -200 -340 0 0 0.6 0.6 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=INN}
C {iopin.sym} -160 -200 0 0 {name=p3 lab=DP}
C {iopin.sym} -160 -160 0 0 {name=p4 lab=DN}
C {iopin.sym} -160 -120 0 0 {name=p5 lab=TAIL}
C {iopin.sym} -160 -80 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=D1 L=1 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=p7 lab=VSS}
C {lab_pin.sym} 20 -30 0 1 {name=p8 lab=TAIL}
C {lab_pin.sym} 20 30 0 1 {name=p9 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MA L=1 W=12 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 0 0 0 {name=p11 lab=INP}
C {lab_pin.sym} 260 -30 0 1 {name=p12 lab=DP}
C {lab_pin.sym} 260 30 0 1 {name=p13 lab=TAIL}
C {lab_pin.sym} 260 0 0 1 {name=p14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MB L=1 W=12 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 0 0 0 {name=p15 lab=INN}
C {lab_pin.sym} 500 -30 0 1 {name=p16 lab=DN}
C {lab_pin.sym} 500 30 0 1 {name=p17 lab=TAIL}
C {lab_pin.sym} 500 0 0 1 {name=p18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=D2 L=1 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 0 0 0 {name=p19 lab=VSS}
C {lab_pin.sym} 740 -30 0 1 {name=p20 lab=TAIL}
C {lab_pin.sym} 740 30 0 1 {name=p21 lab=TAIL}
C {lab_pin.sym} 740 0 0 1 {name=p22 lab=VSS}
