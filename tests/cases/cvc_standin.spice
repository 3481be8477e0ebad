* Ideal converter for the bench tests, written out by tests/test_cvc_benches.py
* Each placeholder is filled in by the test: $gain of the ideal amplifier, $odd and $even terms
* of the output's distortion at the full-scale output $full, $shift of the output common mode,
* $lag of the output in seconds, and $reference, a current from VREFP to VREFN.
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

* Amplify with an ideal fully differential stage
Eop AOUTP VCM SENSE_MASS INR {0.5 * $gain}
Eon AOUTN VCM INR SENSE_MASS {0.5 * $gain}

* Compress, delay and shift the outputs
Bshape shaped VSS V = v(AOUTP, AOUTN) * (1 - $odd * (v(AOUTP, AOUTN) / $full) ^ 2) + $even * v(AOUTP, AOUTN) ^ 2 / $full
Rlag shaped lagged 1meg
Clag lagged VSS {$lag / 1meg}
Bp OUTP OUTP_INNER V = $shift + v(lagged, VSS) / 2
Bn OUTN OUTN_INNER V = $shift - v(lagged, VSS) / 2
Einp OUTP_INNER VSS VCM VSS 1
Einn OUTN_INNER VSS VCM VSS 1

* Keep the common-mode feedback nodes that the benches start from
Vcmref CMREF VSS 0.6
Ccmfb CMFB VSS 1p

* Draw a fixed supply current, the bias current and the reference current
Isupply VDD VSS 3u
Rbias IBIAS VSS 1meg
Ireference VREFP VREFN $reference

.model ideal sw vt=0.5 vh=0.1 ron=100 roff=1e15
.ends
