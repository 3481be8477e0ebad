Converter settling at full scale

* Set the references
.param vex = 1.247
.param vrefn = 0.3
.param vcm = 0.9
.param ibias = 0.5u
.param cmfb_init = 0.6
.param half = {0.5/fs}
.csparam fs = fs
.csparam vcm = vcm

* Place the converter
Xdut vdd 0 ibias vrefp vrefn vcm clk sense_p sense_n sense_mass outp outn cvc

* Supply the converter and its references
Vdd vdd 0 {vdd}
Vrefp vrefp 0 {vrefn + vex}
Vrefn vrefn 0 {vrefn}
Vcm vcm 0 {vcm}
Ibias 0 ibias {ibias}

* Run one conversion, then hold the second amplification phase four times as long
Vclk clk 0 PWL(0 {vdd} {half} {vdd} {half + 1n} 0 {2*half} 0 {2*half + 1n} {vdd}
+ {3*half} {vdd} {3*half + 1n} 0 {7*half} 0)

* Model the sensor at full scale, with its strays, and load the outputs
Csp sense_p sense_mass {csensor + dcmax}
Csn sense_n sense_mass {csensor - dcmax}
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
let period = 1 / fs
let tstart = 1.5 * period - 10n
let tsample = 2 * period - 10n
let tend = 3.5 * period
let tsettled = tend - 10n

* Start the common-mode feedback node at the reference level, read with the outputs held at VCM
tran 1n 2n
let cmref = v(xdut.cmref)[0]
alterparam cmfb_init = $&cmref
reset
tran 10n $&tend

* Refuse a conversion whose output common mode left VCM
let vd = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
meas tran vocm_end find vocm at=$&tsample
if abs(vocm_end - vcm) > 10m
  echo "error: output common mode $&vocm_end V is more than 10 mV from VCM"
  quit 1
end

* Compare the end of the phase with the output after four phases
meas tran vd_start find vd at=$&tstart
meas tran vd_end find vd at=$&tsample
meas tran vd_settled find vd at=$&tsettled
let settling_error_pct = abs(vd_end - vd_settled) / abs(vd_settled - vd_start) * 100
print settling_error_pct
let step_mv = (vd_settled - vd_start) * 1e3
print step_mv

* Fit the loop's time constant to the error between 1 and 2 us into the phase
let tfirst = tstart + 1u
let tsecond = tstart + 2u
meas tran vd_first find vd at=$&tfirst
meas tran vd_second find vd at=$&tsecond
let time_constant_us = 1 / ln(abs(vd_first - vd_settled) / abs(vd_second - vd_settled))
print time_constant_us
.endc

.end
