* Amplifier without gain whose outputs sit behind resistors, for the noise estimate tests
* Each placeholder is filled in by tests/test_cvc_study_budget.py: the $resistance in ohms from a
* level of 0.9 V to each output, and the $shift of that level in volts.
.subckt ota INP INN OUTP OUTN CMFB CMREF IB VDD VSS
Vlevel level VSS {0.9 + $shift}
Rp level OUTP $resistance
Rn level OUTN $resistance
Vcmref CMREF VSS 0.6
Rib IB VSS 1meg noisy=0
.ends
