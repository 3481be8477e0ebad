* Amplifier with a known transfer, input range and noise for the OTA study tests
* Each placeholder is filled in by tests/test_cvc_study_ota.py. The differential output x solves
* v(INP, INN) = x / $gain + $even x^2 + $cubic x^3, and the gain falls by $fall dB a volt of input
* common mode below $gain_low and above $gain_high. XM3 reaches vdsat at an input common mode of
* $tail_edge, XM1 at $input_edge, XM19 at a single-ended swing of $upper_edge and XM21 at -$lower_edge.
* $shift moves the output common mode. A resistor of $noise_resistance carrying $noise_current with
* a flicker coefficient $flicker adds its noise to the input.
.subckt ota INP INN OUTP OUTN CMFB CMREF IB VDD VSS

* Solve for the differential output
Bsolve VSS X I = v(INP, INN) + v(NOISE, VSS) - $noise_current * $noise_resistance
+ - v(X, VSS) * pow(10, $fall * (max(0, $gain_low - v(CM, VSS)) + max(0, v(CM, VSS) - $gain_high)) / 20) / $gain
+ - $even * v(X, VSS) ^ 2 - $cubic * v(X, VSS) ^ 3
Rsolve X VSS 1e10
Bcm CM VSS V = (v(INP, VSS) + v(INN, VSS)) / 2

* Add the noise of a resistor that carries a current
Inoise VSS NOISE $noise_current
Rnoise NOISE VSS noisy $noise_resistance
.model noisy r kf = $flicker af = 2

* Drive the outputs about their common mode
Bp OUTP VSS V = 0.9 + $shift + v(X, VSS) / 2
Bn OUTN VSS V = 0.9 + $shift - v(X, VSS) / 2

* Bias every device at about 0.1 V of vdsat, most of them far from it
Vngate NGATE VSS 0.63
Bpgate PGATE VSS V = v(VDD, VSS) - 1.09
Vndrain NDRAIN VSS 0.9
Bpdrain PDRAIN VSS V = v(VDD, VSS) - 0.9
Btail TAIL VSS V = min(1.7, max(0.01, 0.1 + 20 * (v(CM, VSS) - $tail_edge)))
Binput INPUT VSS V = min(1.7, max(0.01, 0.1 + 20 * ($input_edge - v(CM, VSS))))
Bupper UPPER VSS V = v(VDD, VSS) - min(1.7, max(0.01, 0.1 + 20 * ($upper_edge - v(OUTP, VSS) + 0.9)))
Blower LOWER VSS V = min(1.7, max(0.01, 0.1 + 20 * ($lower_edge + v(OUTP, VSS) - 0.9)))

* Place the devices that the benches read, with their schematic names
XM1 INPUT NGATE VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 m=1
XM2 NDRAIN NGATE VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 m=1
XM3 TAIL NGATE VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 m=1
XM4 NDRAIN NGATE VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 m=1
XM5 NDRAIN NGATE VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 m=1
XM6 NDRAIN NGATE VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 m=1
XM7 NDRAIN NGATE VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 m=1
XM8 NDRAIN NGATE VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 m=1
XM9 NDRAIN NGATE VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 m=1
XM10 NDRAIN NGATE VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 m=1
XM11 PDRAIN PGATE VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 m=1
XM12 PDRAIN PGATE VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 m=1
XM13 PDRAIN PGATE VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 m=1
XM14 PDRAIN PGATE VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 m=1
XM15 PDRAIN PGATE VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 m=1
XM16 PDRAIN PGATE VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 m=1
XM17 PDRAIN PGATE VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 m=1
XM18 PDRAIN PGATE VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 m=1
XM19 UPPER PGATE VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 m=1
XM20 PDRAIN PGATE VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=4 nf=1 m=1
XM21 LOWER NGATE VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 m=1
XM22 NDRAIN NGATE VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 m=1
XM23 NDRAIN NGATE VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 m=1
XM24 NDRAIN NGATE VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 m=1
XM25 NDRAIN NGATE VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 m=1
XM26 NDRAIN NGATE VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 m=1
XM27 NDRAIN NGATE VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 m=1
XM28 NDRAIN NGATE VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 m=1
XM29 NDRAIN NGATE VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 m=1
XM30 NDRAIN NGATE VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 m=1

* Give the common-mode feedback nodes their levels
Vcmref CMREF VSS 0.6
Rcmfb CMFB VSS 1g
Rib IB VSS 1meg
.ends
