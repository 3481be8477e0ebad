Converter transfer over the sensor change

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

.control
set noaskquit
set num_threads=1

* Keep the results in the constant plot, which every analysis can reach
setplot const
let points = 9
let change = vector(points)
let vout = vector(points)
let excursion = vector(points)
let inputs = vector(points)
let period = 1 / fs
let tend = 2 * period
let tsample = tend - 10n
let tamp = 1.5 * period
let index = 0

* Start the common-mode feedback node at the reference level, read with the outputs held at VCM
tran 1n 2n
let cmref = v(xdut.cmref)[0]
alterparam cmfb_init = $&cmref
reset

while index < points
  let dcnow = (index - (points - 1) / 2) * dcmax / ((points - 1) / 2)
  let change[index] = dcnow
  alterparam dc = $&dcnow
  reset
  tran 10n $&tend
  let vd = v(outp) - v(outn)
  let vocm = (v(outp) + v(outn)) / 2
  let vicm = (v(sense_mass) + v(xdut.inr)) / 2
  meas tran vd_end find vd at=$&tsample
  meas tran vocm_end find vocm at=$&tsample
  meas tran vicm_start find vicm at=$&tamp
  meas tran vicm_high max vicm from=$&tamp to=$&tsample
  meas tran vicm_low min vicm from=$&tamp to=$&tsample
  let vid = v(sense_mass) - v(xdut.inr)
  meas tran vid_start find vid at=$&tamp
  meas tran vid_end find vid at=$&tsample

  * Refuse a conversion whose output common mode left VCM
  let cm_error = vocm_end - vcm
  if abs(cm_error) > 10m
    echo "error: output common mode $&vocm_end V is more than 10 mV from VCM at point $&index"
    quit 1
  end
  let vout[index] = vd_end
  let inputs[index] = vid_end - vid_start
  let excursion[index] = max(abs(vicm_high - vicm_start), abs(vicm_low - vicm_start))
  let index = index + 1
end

* Fit the end-point line and find the largest deviation from it
let last = points - 1
let slope = (vout[last] - vout[0]) / (change[last] - change[0])
let deviation = vout - (vout[0] + slope * (change - change[0]))
let span = abs(vout[last] - vout[0])
let sensitivity_mv_per_ff = slope * 1e-12
let nonlinearity_pct = vecmax(abs(deviation)) / span * 100
let input_cm_excursion_mv = vecmax(excursion) * 1e3
print sensitivity_mv_per_ff
print nonlinearity_pct
print input_cm_excursion_mv

* Refer the output at zero change to the input
let middle = (points - 1) / 2
let zero_output_ff = vout[middle] / slope * 1e15
print zero_output_ff

* Read the amplifier's gain from the settled outputs and inputs at the ends
let static_gain = (vout[last] - vout[0]) / (inputs[last] - inputs[0])
let static_gain_db = db(abs(static_gain))
print static_gain_db
let change_ff = change * 1e15
let vout_mv = vout * 1e3
print change_ff vout_mv
.endc

.end
