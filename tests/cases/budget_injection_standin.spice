* Converter whose T-switches put a known charge on each input, for the injection bench tests
* Each placeholder is filled in by tests/test_cvc_study_budget.py: the $step_mass and $step_replica
* in volts across a 10 fF capacitor on each input, the $delay from P1E to P1 in seconds, and the
* $offset of the inputs' reset level from VCM in volts.
.subckt cvc VDD VSS IBIAS VREFP VREFN VCM CLK SENSE_P SENSE_N SENSE_MASS OUTP OUTN

* Make P1E and P1 on the benches' clock of 100 kHz, P1E with CLK and P1 later by the delay
Vp1e P1E VSS PULSE(1.8 0 5u 1n 1n 4.998u 10u)
Vp1 P1 VSS PULSE(1.8 0 {5u + $delay} 1n 1n 4.998u 10u)

* Hold both inputs at their reset level until P1E falls
Vlevel level VCM $offset
Smass SENSE_MASS level P1E VSS hold
Sreplica INR level P1E VSS hold
Creplica INR VSS 1.5p
Cfm SENSE_MASS VSS 240f
Cfr INR VSS 240f

* Step a capacitor on each input once P1E has fallen, and return it before the next reset
Vstepm stepm VSS PULSE(0 $step_mass 5.001u 0.2n 0.2n 4.9u 10u)
Vstepr stepr VSS PULSE(0 $step_replica 5.001u 0.2n 0.2n 4.9u 10u)
Cstepm SENSE_MASS stepm 10f
Cstepr INR stepr 10f

* Hold the electrodes, the outputs and the common-mode feedback nodes
Rsp SENSE_P VREFN 100
Rsn SENSE_N VREFP 100
Eoutp OUTP VSS VCM VSS 1
Eoutn OUTN VSS VCM VSS 1
Vcmref CMREF VSS 0.6
Ccmfb CMFB VSS 1p
Rbias IBIAS VSS 1meg

.model hold sw vt=0.9 vh=0.1 ron=1k roff=1e15
.ends
