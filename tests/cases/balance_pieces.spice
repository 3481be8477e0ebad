* balance_pieces, a pair whose DN and INN are split into pieces by wiring resistance
.subckt balance_pieces INP INN DP DN TAIL VSS
X0 DP__label1xt0 INP__label3xt0 TAIL__label0xt0 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.5
X1 DN__label2xt0 INN__label4xt0 TAIL__label0xt1 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29
+ w=2 l=0.5
Rw0 DP DP__label1xt0 86.1579
Rw1 DN DN__label2xn1 0.745783
Rw2 DN__label2xn1 DN__label2xt0 86.9021
Rw3 TAIL TAIL__label0xt0 85.8707
Rw4 TAIL TAIL__label0xt1 85.8707
Rw5 INP INP__label3xt0 12.5
Rw6 INN INN__label4xt0 12.5
Cw0 DP__label1xt0 TAIL__label0xt0 3e-15
Cw1 DN__label2xn1 TAIL__label0xt1 1.25e-15
Cw2 DN__label2xt0 TAIL 1.75f
Cw3 DP INP__label3xt0 1.8f
Cw4 DN__label2xt0 INN__label4xt0 0.9f
Cw5 DN__label2xn1 INN 900e-18
Cw6 DP__label1xt0 DN__label2xt0 0.37f
Cw7 DP VSS 0.19f
Cw8 DN__label2xn1 VSS 190a
Cw9 INP VSS 2.7f
Cw10 INN__label4xt0 VSS 0.0027p
Cw11 INP INN 0.93f
Cw12 TAIL__label0xt1 TAIL__label0xt0 5f
Cw13 DN__label2xn1 DN 4f
Cw14 INP__label3xt0 TAIL__label0xt0 0.79f
Cw15 INN TAIL 7.9e-16
Cw16 TAIL VSS 1.46f
.ends balance_pieces
