* Converter whose supply branches are resistors, for the branch bench tests
* Each placeholder is filled in by tests/test_cvc_study_budget.py: the resistor in ohms behind
* each device of a branch ($tail, $output, $ota_bias, $replica, $bias_cell, $clock), the load
* $vcm_load on VCM, a current $extra from VDD that no branch holds, and the $shift of the outputs.
* Every device that the bench reads is a kit transistor, fully on and far below its resistor.
.subckt cvc VDD VSS IBIAS VREFP VREFN VCM CLK SENSE_P SENSE_N SENSE_MASS OUTP OUTN

* Make the phases, reset while CLK is high
Bp1 p1 VSS V = v(CLK, VSS) > v(VDD, VSS) / 2 ? 1 : 0
Bp2 p2 VSS V = v(CLK, VSS) < v(VDD, VSS) / 2 ? 1 : 0

* Drive the electrodes in antiphase against a mass node held on VCM
S1 SENSE_P VREFN p1 VSS ideal
S2 SENSE_P VREFP p2 VSS ideal
S3 SENSE_N VREFP p1 VSS ideal
S4 SENSE_N VREFN p2 VSS ideal
Vmass SENSE_MASS VCM 0

* Hold the outputs and the common-mode feedback nodes
Eoutp OUTP shifted VCM VSS 1
Eoutn OUTN shifted VCM VSS 1
Vshift shifted VSS $shift
Vcmref CMREF VSS 0.6
Ccmfb CMFB VSS 1p

* Place the branches under the names of the converter's own instances
XOTA VDD VSS IB budget_ota
XBIAS IBIAS IB VDD VSS budget_bias
XCLK VDD VSS budget_clock

* Load VCM, and draw a current that no branch holds
Rvcm VCM VSS $vcm_load
Iextra VDD VSS $extra

* Idle switches, whose pfets only add body junctions
XSP1 VCM VDD VSS budget_idle
XSP2 VCM VDD VSS budget_idle
XSN1 VCM VDD VSS budget_idle
XSN2 VCM VDD VSS budget_idle
XPM1 VCM VDD VSS budget_idle_lvt
XPM2 VCM VDD VSS budget_idle_lvt
XPR1 VCM VDD VSS budget_idle_lvt
XPR2 VCM VDD VSS budget_idle_lvt
XTM1 VCM VDD VSS budget_idle_lvt
XTM2 VCM VDD VSS budget_idle_lvt
XTM3 VCM VDD VSS budget_idle_lvt
XTR1 VCM VDD VSS budget_idle_lvt
XTR2 VCM VDD VSS budget_idle_lvt
XTR3 VCM VDD VSS budget_idle_lvt
XCP1 VCM VDD VSS budget_idle_lvt
XCP2 VCM VDD VSS budget_idle_lvt
XCP3 VCM VDD VSS budget_idle_lvt
XCP4 VCM VDD VSS budget_idle_lvt
XCN1 VCM VDD VSS budget_idle_lvt
XCN2 VCM VDD VSS budget_idle_lvt
XCN3 VCM VDD VSS budget_idle_lvt
XCN4 VCM VDD VSS budget_idle_lvt

.model ideal sw vt=0.5 vh=0.1 ron=100 roff=1e15
.ends

* Amplifier branches: folding sources split between the tail and the output branches
.subckt budget_ota VDD VSS IB
XM11 FOLDP VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1
XM12 FOLDP VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1
XM13 FOLDP VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1
XM14 FOLDP VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1
XM15 FOLDN VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1
XM16 FOLDN VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1
XM17 FOLDN VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1
XM18 FOLDN VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1
Rinputp FOLDP TAIL $tail
Rinputn FOLDN TAIL $tail
XM3 TAIL VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1
XM4 TAIL VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1
XM5 TAIL VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1
XM6 TAIL VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1
XM7 TAIL VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1
XM8 TAIL VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1
XM9 TAIL VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1
XM10 TAIL VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1
XM19 BRANCHP VSS FOLDP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1
XM20 BRANCHN VSS FOLDN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1
Routputp BRANCHP VSS $output
Routputn BRANCHN VSS $output

* Bias branches, the reference diode's branch into the bias cell, and the replica
XM31 REFERENCE VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1
XM32 TAIL_BIAS VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1
XM34 PCASCODE_MID VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1
XM35 PCASCODE_BIAS VSS PCASCODE_MID VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1
XM37 NCASCODE_BIAS VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1
Rtail_bias TAIL_BIAS VSS $ota_bias
Rpcascode PCASCODE_BIAS VSS $ota_bias
Rncascode NCASCODE_BIAS VSS $ota_bias
XM40 REPLICA_FOLD VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1
XM44 REPLICA_OUT VSS REPLICA_FOLD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1
Rreplica REPLICA_OUT VSS $replica
Rbias_cell REFERENCE IB $bias_cell
.ends

* Bias cell: its output device sinks the reference diode's branch, and IBIAS has its own diode
.subckt budget_bias IBIAS IB VDD VSS
XMD IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1
XMO IB VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1
.ends

* Clock generator: every pfet from VDD into its own resistor
.subckt budget_pullup VDD VSS
XMP Y VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1
Rload Y VSS $clock
.ends

.subckt budget_nor VDD VSS
XMPA MID VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1
XMPB Y VSS MID VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1
Rload Y VSS $clock
.ends

.subckt budget_delay VDD VSS
XMP1 SLOW VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1
XMP2 Y VSS VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1
Rslow SLOW VSS $clock
Rload Y VSS $clock
.ends

.subckt budget_clock VDD VSS
XIN0 VDD VSS budget_pullup
XIN1 VDD VSS budget_pullup
XNOR1 VDD VSS budget_nor
XNOR2 VDD VSS budget_nor
XE1A VDD VSS budget_pullup
XE1B VDD VSS budget_pullup
XE1C VDD VSS budget_pullup
XD1 VDD VSS budget_delay
XM1A VDD VSS budget_pullup
XM1B VDD VSS budget_pullup
XM1C VDD VSS budget_pullup
XM2A VDD VSS budget_pullup
XM2B VDD VSS budget_pullup
XM2C VDD VSS budget_pullup
XF1 VDD VSS budget_delay
XF2 VDD VSS budget_delay
.ends

* Switch pfets with VCM on both sides and their gates off
.subckt budget_idle VCM VDD VSS
XMP VCM VDD VCM VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1
.ends

.subckt budget_idle_lvt VCM VDD VSS
XMP VCM VDD VCM VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1
.ends
