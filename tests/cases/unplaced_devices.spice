* Cells with a device that their primitive is not told to place

* Pair with a third dummy, XD3
.subckt pair_extra INP INN DP DN TAIL VSS
XD1 TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=1
XMA DP INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=8 m=1
XMB DN INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=16 nf=8 m=1
XD2 TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=1
XD3 TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=1
.ends

* Mirror with a second output, XMO2
.subckt mirror_extra IN OUT OUT2 VSS
XD1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
XMR IN IN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=4 m=1
XMO OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=16 nf=8 m=1
XMO2 OUT2 IN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=8 nf=4 m=1
XD2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=1
.ends

* Array of two groups of two units in a ring of 14 dummies, with a transistor XM1
.subckt array_extra CA CB BOT DUM VSS
XCA1 CA BOT sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 m=1
XCA2 CA BOT sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 m=1
XCB1 CB BOT sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 m=1
XCB2 CB BOT sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 m=1
XD1 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 m=1
XD2 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 m=1
XD3 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 m=1
XD4 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 m=1
XD5 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 m=1
XD6 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 m=1
XD7 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 m=1
XD8 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 m=1
XD9 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 m=1
XD10 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 m=1
XD11 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 m=1
XD12 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 m=1
XD13 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 m=1
XD14 DUM DUM sky130_fd_pr__cap_mim_m3_1 W=7.6 L=7.6 m=1
XM1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=1
.ends
