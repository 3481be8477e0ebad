Converter output drift over the amplification phase

* Set the references
.param vex = 1.247
.param vrefn = 0.3
.param vcm = 0.9
.param ibias = 0.5u
.param dc = 0
.param cmfb_init = 0.6
.csparam fs = fs
.csparam dcmax = dcmax
.csparam vcm = vcm

* Place the converter
Xdut vdd 0 ibias vrefp vrefn vcm clk sense_p sense_n sense_mass outp outn cvc

* Supply the converter and its references
Vdd vdd 0 {vdd}
Vrefp vrefp 0 {vrefn + vex}
Vrefn vrefn 0 {vrefn}
Vcm vcm 0 {vcm}
Ibias 0 ibias {ibias}

* Start in the reset phase, then run two conversions
Vclk clk 0 PULSE({vdd} 0 {0.5/fs} 1n 1n {0.5/fs - 2n} {1/fs})

* Model the sensor with its strays, and load the outputs
Csp sense_p sense_mass {csensor + dc}
Csn sense_n sense_mass {csensor - dc}
Cstp sense_p 0 {cstray}
Cstn sense_n 0 {cstray}
Cstm sense_mass 0 {cstray}
Clp outp 0 {cload}
Cln outn 0 {cload}

* Hold the common-mode feedback node and the outputs at their reset levels
* The switched-capacitor feedback has no DC path, so the reset phase's operating point needs them.
.ic v(xdut.cmfb)={cmfb_init} v(outp)={vcm} v(outn)={vcm}

* Take gmin far under the leakage
* The default of 1 pS across every junction pushes about 1 pA into the floating CMFB node, which then drifts.
.option gmin=1e-18

.control
set noaskquit
set num_threads=1
setplot const
let period = 1 / fs
let phase = period / 2
let tend = 2 * period
let tsample = tend - 10n
let tamp = 1.5 * period

* Start the window 3 us into the phase
* At 1 us the loop's own settling from the electrodes' kick still moves the output by about 0.1 mV.
let tfirst = tamp + 3u
let window = tsample - tfirst
let ends = vector(2)
let drifts = vector(2)
let inputs = vector(2)
let index = 0

* Start the common-mode feedback node at the reference level, read with the outputs held at VCM
tran 1n 2n
let cmref = v(xdut.cmref)[0]
alterparam cmfb_init = $&cmref
reset

* Convert at zero change, then at full scale for the sensitivity
while index < 2
  let dcnow = index * dcmax
  alterparam dc = $&dcnow
  reset
  tran 10n $&tend
  let vd = v(outp) - v(outn)
  let vocm = (v(outp) + v(outn)) / 2
  let vid = v(sense_mass) - v(xdut.inr)
  meas tran vocm_end find vocm at=$&tsample
  meas tran vd_first find vd at=$&tfirst
  meas tran vd_end find vd at=$&tsample
  meas tran vid_first find vid at=$&tfirst
  meas tran vid_end find vid at=$&tsample

  * Refuse a conversion whose output common mode left VCM
  let cm_error = vocm_end - vcm
  if abs(cm_error) > 10m
    echo "error: output common mode $&vocm_end V is more than 10 mV from VCM at change $&dcnow F"
    quit 1
  end
  let ends[index] = vd_end
  let drifts[index] = vd_end - vd_first
  let inputs[index] = vid_end - vid_first
  let index = index + 1
end

* Scale the settled window's change to the whole phase, and refer it to the input
let sensitivity = (ends[1] - ends[0]) / dcmax
let drift_mv = drifts[0] * phase / window * 1e3
let input_drift_mv = inputs[0] * phase / window * 1e3
let drift_ff = drifts[0] * phase / window / sensitivity * 1e15
let sensitivity_mv_per_ff = sensitivity * 1e-12
print drift_mv
print drift_ff
print input_drift_mv
print sensitivity_mv_per_ff
.endc

.end
