* Converter whose phases are delayed copies of CLK, for the clock-phase bench tests
* Each placeholder is a delay in ns, filled in by tests/test_cvc_study_clock.py: $reset and
* $reset_complement for P1 and P1B, $early for P1E and P1EB, and $amplify_first and $amplify_last,
* the two copies of CLK whose later fall starts P2 and whose earlier rise ends it.
.subckt cvc VDD VSS IBIAS VREFP VREFN VCM CLK SENSE_P SENSE_N SENSE_MASS OUTP OUTN

* Delay the clock through ideal lines, each closed in its own impedance
Treset CLK VSS reset_line VSS Z0=1k TD=${reset}n
Rreset reset_line VSS 1k
Tcomplement CLK VSS complement_line VSS Z0=1k TD=${reset_complement}n
Rcomplement complement_line VSS 1k
Tearly CLK VSS early_line VSS Z0=1k TD=${early}n
Rearly early_line VSS 1k
Tfirst CLK VSS first_line VSS Z0=1k TD=${amplify_first}n
Rfirst first_line VSS 1k
Tlast CLK VSS last_line VSS Z0=1k TD=${amplify_last}n
Rlast last_line VSS 1k

* Make each phase and its complement
Bp1 P1 VSS V = v(reset_line, VSS)
Bp1b P1B VSS V = v(VDD, VSS) - v(complement_line, VSS)
Bp1e P1E VSS V = v(early_line, VSS)
Bp1eb P1EB VSS V = v(VDD, VSS) - v(early_line, VSS)
Bp2 P2 VSS V = (v(VDD, VSS) - v(first_line, VSS)) * (v(VDD, VSS) - v(last_line, VSS)) / v(VDD, VSS)
Bp2b P2B VSS V = v(VDD, VSS) - v(P2, VSS)

* Hold the outputs on VCM, and keep the nets that the benches start from
Eoutp OUTP VSS VCM VSS 1
Eoutn OUTN VSS VCM VSS 1
Vcmref CMREF VSS 0.6
Ccmfb CMFB VSS 1p
Rbias IBIAS VSS 1meg
.ends
