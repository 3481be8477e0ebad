v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {place_cells} -200 -340 0 0 0.6 0.6 {}
C {diffpair.sym} 0 0 0 0 {name=xdiffpair}
C {lab_pin.sym} -80 0 0 0 {name=p1 lab=diffpair_INP}
C {lab_pin.sym} -80 20 0 0 {name=p2 lab=diffpair_INN}
C {lab_pin.sym} 80 0 0 1 {name=p3 lab=diffpair_DP}
C {lab_pin.sym} 80 20 0 1 {name=p4 lab=diffpair_DN}
C {lab_pin.sym} 80 40 0 1 {name=p5 lab=diffpair_TAIL}
C {lab_pin.sym} 80 60 0 1 {name=p6 lab=diffpair_VSS}
C {mirror.sym} 400 0 0 0 {name=xmirror}
C {lab_pin.sym} 320 0 0 0 {name=p7 lab=mirror_IN}
C {lab_pin.sym} 480 0 0 1 {name=p8 lab=mirror_OUT}
C {lab_pin.sym} 480 20 0 1 {name=p9 lab=mirror_VSS}
C {ring_nwell.sym} 800 0 0 0 {name=xring_nwell}
C {lab_pin.sym} 720 0 0 0 {name=p10 lab=ring_nwell_IN}
C {lab_pin.sym} 880 0 0 1 {name=p11 lab=ring_nwell_OUT}
C {lab_pin.sym} 880 20 0 1 {name=p12 lab=ring_nwell_VDD}
C {lab_pin.sym} 880 40 0 1 {name=p13 lab=ring_nwell_VSS}
C {ring_dnw.sym} 1200 0 0 0 {name=xring_dnw}
C {lab_pin.sym} 1120 0 0 0 {name=p14 lab=ring_dnw_INP}
C {lab_pin.sym} 1120 20 0 0 {name=p15 lab=ring_dnw_INN}
C {lab_pin.sym} 1280 0 0 1 {name=p16 lab=ring_dnw_DP}
C {lab_pin.sym} 1280 20 0 1 {name=p17 lab=ring_dnw_DN}
C {lab_pin.sym} 1280 40 0 1 {name=p18 lab=ring_dnw_TAIL}
C {lab_pin.sym} 1280 60 0 1 {name=p19 lab=ring_dnw_VPW}
C {lab_pin.sym} 1280 80 0 1 {name=p20 lab=ring_dnw_VDD}
C {lab_pin.sym} 1280 100 0 1 {name=p21 lab=ring_dnw_VSS}
C {caparray.sym} 1600 0 0 0 {name=xcaparray}
C {lab_pin.sym} 1680 0 0 1 {name=p22 lab=caparray_CA}
C {lab_pin.sym} 1680 20 0 1 {name=p23 lab=caparray_CB}
C {lab_pin.sym} 1680 40 0 1 {name=p24 lab=caparray_CC}
C {lab_pin.sym} 1680 60 0 1 {name=p25 lab=caparray_BOT}
C {lab_pin.sym} 1680 80 0 1 {name=p26 lab=caparray_DUM}
C {lab_pin.sym} 1680 100 0 1 {name=p27 lab=caparray_VSS}
C {ipin.sym} -40 -200 0 0 {name=p28 lab=diffpair_INP}
C {ipin.sym} -40 -220 0 0 {name=p29 lab=diffpair_INN}
C {iopin.sym} -40 -240 0 0 {name=p30 lab=diffpair_DP}
C {iopin.sym} -40 -260 0 0 {name=p31 lab=diffpair_DN}
C {iopin.sym} -40 -280 0 0 {name=p32 lab=diffpair_TAIL}
C {iopin.sym} -40 -300 0 0 {name=p33 lab=diffpair_VSS}
C {ipin.sym} 360 -200 0 0 {name=p34 lab=mirror_IN}
C {iopin.sym} 360 -220 0 0 {name=p35 lab=mirror_OUT}
C {iopin.sym} 360 -240 0 0 {name=p36 lab=mirror_VSS}
C {ipin.sym} 760 -200 0 0 {name=p37 lab=ring_nwell_IN}
C {iopin.sym} 760 -220 0 0 {name=p38 lab=ring_nwell_OUT}
C {iopin.sym} 760 -240 0 0 {name=p39 lab=ring_nwell_VDD}
C {iopin.sym} 760 -260 0 0 {name=p40 lab=ring_nwell_VSS}
C {ipin.sym} 1160 -200 0 0 {name=p41 lab=ring_dnw_INP}
C {ipin.sym} 1160 -220 0 0 {name=p42 lab=ring_dnw_INN}
C {iopin.sym} 1160 -240 0 0 {name=p43 lab=ring_dnw_DP}
C {iopin.sym} 1160 -260 0 0 {name=p44 lab=ring_dnw_DN}
C {iopin.sym} 1160 -280 0 0 {name=p45 lab=ring_dnw_TAIL}
C {iopin.sym} 1160 -300 0 0 {name=p46 lab=ring_dnw_VPW}
C {iopin.sym} 1160 -320 0 0 {name=p47 lab=ring_dnw_VDD}
C {iopin.sym} 1160 -340 0 0 {name=p48 lab=ring_dnw_VSS}
C {iopin.sym} 1560 -200 0 0 {name=p49 lab=caparray_CA}
C {iopin.sym} 1560 -220 0 0 {name=p50 lab=caparray_CB}
C {iopin.sym} 1560 -240 0 0 {name=p51 lab=caparray_CC}
C {iopin.sym} 1560 -260 0 0 {name=p52 lab=caparray_BOT}
C {iopin.sym} 1560 -280 0 0 {name=p53 lab=caparray_DUM}
C {iopin.sym} 1560 -300 0 0 {name=p54 lab=caparray_VSS}
