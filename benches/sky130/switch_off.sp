Converter switches held off, leakage at the amplification phase's levels

* Set the levels of the amplification phase
.param vex = 1.247
.param vrefn = 0.3
.param vcm = 0.9
.param cmfb = 0.6
.param cmref = {cmfb}
.param swing = 0.2
.param input_step = 0.03

* Take gmin far under the leakage
* The default of 1 pS across every junction alone draws 0.06 to 0.8 pA at these levels, more than the switches leak
* anywhere but at ff and 125 C.
.option gmin=1e-18

* Hold every gate off, C at VSS and CB at VDD
Vdd vdd 0 {vdd}
Voff off 0 0
Von on 0 {vdd}

* Drive the levels that the sensitive nodes face
Vmid mid 0 {vcm}
Vcmref cmref 0 {cmref}

* Input-side T-switches, tee on VCM and the input at the full-scale common-mode step either way
Xinput_high mid input_high off on vdd 0 tgs
Xinput_low mid input_low off on vdd 0 tgs
Vinput_high input_high 0 {vcm + input_step}
Vinput_low input_low 0 {vcm - input_step}

* Output-side T-switches, output against the tee on VCM
Xtee_high tee_high mid off on vdd 0 tgs
Xtee_low tee_low mid off on vdd 0 tgs
Vtee_high tee_high 0 {vcm + swing}
Vtee_low tee_low 0 {vcm - swing}

* Feedback plate switches to VCM, plate on the output
Xplate_high plate_high mid off on vdd 0 tg
Xplate_low plate_low mid off on vdd 0 tg
Vplate_high plate_high 0 {vcm + swing}
Vplate_low plate_low 0 {vcm - swing}

* Common-mode switches from the output to Cs, whose plate sits on VCM
Xcmfb_high mid cmfb_high off on vdd 0 tgs
Xcmfb_low mid cmfb_low off on vdd 0 tgs
Vcmfb_high cmfb_high 0 {vcm + swing}
Vcmfb_low cmfb_low 0 {vcm - swing}

* Common-mode switch from Cs, on CMREF, to the feedback node
Xgate cmref gate off on vdd 0 tgs
Vgate gate 0 {cmfb}

* Electrode switches, electrode on one reference and the open side on the other
Xelectrode_p electrode_p vrefn off on vdd 0 tge
Xelectrode_n electrode_n vrefp off on vdd 0 tge
Velectrode_p electrode_p 0 {vrefn + vex}
Velectrode_n electrode_n 0 {vrefn}
Vrefp vrefp 0 {vrefn + vex}
Vrefn vrefn 0 {vrefn}

.control
set noaskquit
set num_threads=1
op

* Read the current into each sensitive terminal in pA, positive when it leaves the node
let input_high = -i(Vinput_high) * 1e12
let input_low = -i(Vinput_low) * 1e12
let tee_high = -i(Vtee_high) * 1e12
let tee_low = -i(Vtee_low) * 1e12
let plate_high = -i(Vplate_high) * 1e12
let plate_low = -i(Vplate_low) * 1e12
let cmfb_high = -i(Vcmfb_high) * 1e12
let cmfb_low = -i(Vcmfb_low) * 1e12
let electrode_p = -i(Velectrode_p) * 1e12
let electrode_n = -i(Velectrode_n) * 1e12
let leak_cmfb_gate_pa = -i(Vgate) * 1e12

* Keep the larger of each pair by magnitude, with its sign
let leak_tee_input_pa = input_high
if abs(input_low) > abs(input_high)
  let leak_tee_input_pa = input_low
end
let leak_tee_output_pa = tee_high
if abs(tee_low) > abs(tee_high)
  let leak_tee_output_pa = tee_low
end
let leak_plate_pa = plate_high
if abs(plate_low) > abs(plate_high)
  let leak_plate_pa = plate_low
end
let leak_cmfb_output_pa = cmfb_high
if abs(cmfb_low) > abs(cmfb_high)
  let leak_cmfb_output_pa = cmfb_low
end
let leak_electrode_pa = electrode_p
if abs(electrode_n) > abs(electrode_p)
  let leak_electrode_pa = electrode_n
end

* Print each side as well, for the drift's hand estimate
print input_high input_low tee_high tee_low plate_high plate_low cmfb_high cmfb_low electrode_p electrode_n
print leak_tee_input_pa
print leak_tee_output_pa
print leak_plate_pa
print leak_cmfb_output_pa
print leak_cmfb_gate_pa
print leak_electrode_pa
.endc

.end
