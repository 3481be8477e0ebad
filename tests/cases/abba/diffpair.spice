* Pair with two units a side, which one row can only order as ABBA
.subckt diffpair INP INN DP DN TAIL VSS
XD1 TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
XMA DP INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=4
XMB DN INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=4
XD2 TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1
.ends
