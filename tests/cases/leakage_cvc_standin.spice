* Ideal converter with a leaking input for the drift bench test, written out by tests/test_cvc_study_leakage.py
* Each placeholder is filled in by the test: $gain of the ideal amplifier, $leak in amperes pushed
* into the mass node, $replica_leak pushed into the replica node, and $shift of the output common mode.
.subckt cvc VDD VSS IBIAS VREFP VREFN VCM CLK SENSE_P SENSE_N SENSE_MASS OUTP OUTN

* Make the phases, reset while CLK is high
Bp1 p1 VSS V = v(CLK, VSS) > v(VDD, VSS) / 2 ? 1 : 0
Bp2 p2 VSS V = v(CLK, VSS) < v(VDD, VSS) / 2 ? 1 : 0

* Drive the electrodes in antiphase
S1 SENSE_P VREFN p1 VSS ideal
S2 SENSE_P VREFP p2 VSS ideal
S3 SENSE_N VREFP p1 VSS ideal
S4 SENSE_N VREFN p2 VSS ideal

* Match the mass node with a replica, and feed back through CF
Creplica INR VSS 1.5p
Cfm SENSE_MASS PLM 240f
Cfr INR PLR 240f
S5 PLM VCM p1 VSS ideal
S6 PLM AOUTN p2 VSS ideal
S7 PLR VCM p1 VSS ideal
S8 PLR AOUTP p2 VSS ideal
S9 AOUTN SENSE_MASS p1 VSS ideal
S10 AOUTP INR p1 VSS ideal

* Leak into the inputs in both phases, as an off switch does
Ileak VSS SENSE_MASS $leak
Ireplica VSS INR $replica_leak

* Amplify with an ideal fully differential stage
Eop AOUTP VCM SENSE_MASS INR {0.5 * $gain}
Eon AOUTN VCM INR SENSE_MASS {0.5 * $gain}

* Delay and shift the outputs
Rlagp AOUTP lagp 1meg
Clagp lagp VSS 0.3p
Rlagn AOUTN lagn 1meg
Clagn lagn VSS 0.3p
Vshiftp OUTP OUTP_INNER $shift
Vshiftn OUTN OUTN_INNER $shift
Ep OUTP_INNER VSS lagp VSS 1
En OUTN_INNER VSS lagn VSS 1

* Keep the common-mode feedback nodes that the bench starts from, and load the bias input
Vcmref CMREF VSS 0.6
Ccmfb CMFB VSS 1p
Rbias IBIAS VSS 1meg

.model ideal sw vt=0.5 vh=0.1 ron=100 roff=1e15
.ends
