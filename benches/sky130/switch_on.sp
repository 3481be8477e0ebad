Converter switches, on-resistance over the levels they pass

* Set the step across each switch, and the references as the converter's benches set them
.param step = 10m
.param vex = 1.247
.param vrefn = 0.3
.csparam step = step
.csparam vrefn = vrefn
.csparam vrefp = {vrefn + vex}

* Hold every switch on, each between a swept level and that level plus the step
Xtg level tg_far on off vdd 0 tg
Xtgs level tgs_far on off vdd 0 tgs
Xtge level tge_far on off vdd 0 tge
Vtg tg_far level {step}
Vtgs tgs_far level {step}
Vtge tge_far level {step}

* Drive the gates from the supply
Vdd vdd 0 {vdd}
Von on 0 {vdd}
Voff off 0 0
Vlevel level 0 0.9

.control
set noaskquit
set num_threads=1
dc Vlevel 0 1.6 5m
let tg_kohm = step / abs(i(Vtg)) / 1e3
let tgs_kohm = step / abs(i(Vtgs)) / 1e3
let tge_kohm = step / abs(i(Vtge)) / 1e3

* Take the worst over VCM and the output swing, 0.9 V plus and minus 0.2 V
meas dc tg_swing_kohm max tg_kohm from=0.7 to=1.1
meas dc tgs_swing_kohm max tgs_kohm from=0.7 to=1.1
meas dc tg_vcm_kohm find tg_kohm at=0.9
meas dc tgs_vcm_kohm find tgs_kohm at=0.9

* Take the common-mode feedback's switches over the sink gate's levels at the corners
meas dc tgs_cmfb_kohm max tgs_kohm from=0.5 to=0.8

* Take the electrode switches at VREFN and VREFP
meas dc tge_vrefn_kohm find tge_kohm at=$&vrefn
meas dc tge_vrefp_kohm find tge_kohm at=$&vrefp
.endc

.end
