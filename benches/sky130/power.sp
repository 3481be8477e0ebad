Converter supply current over whole conversions

* Set the references
.param vex = 1.247
.param vrefn = 0.3
.param vcm = 0.9
.param ibias = 0.5u
.param cmfb_init = 0.6
.csparam fs = fs
.csparam vcm = vcm

* Place the converter
Xdut vdd 0 ibias vrefp vrefn vcm clk sense_p sense_n sense_mass outp outn cvc

* Supply the converter and its references, each through its own meter
Vdd vdd 0 {vdd}
Vrefp vrefp 0 {vrefn + vex}
Vrefn vrefn 0 {vrefn}
Vcm vcm 0 {vcm}
Vibias ibias_source 0 0
Ibias ibias_source ibias {ibias}

* Start in the reset phase, then run two conversions
Vclk clk 0 PULSE({vdd} 0 {0.5/fs} 1n 1n {0.5/fs - 2n} {1/fs})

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
let tend = 2 * period
let tsample = tend - 10n

* Start the common-mode feedback node at the reference level, read with the outputs held at VCM
tran 1n 2n
let cmref = v(xdut.cmref)[0]
alterparam cmfb_init = $&cmref
reset
tran 10n $&tend

* Refuse a conversion whose output common mode left VCM
let vocm = (v(outp) + v(outn)) / 2
meas tran vocm_end find vocm at=$&tsample
if abs(vocm_end - vcm) > 10m
  echo "error: output common mode $&vocm_end V is more than 10 mV from VCM"
  quit 1
end

* Average each source over the second conversion
meas tran avg_vdd avg i(vdd) from=$&period to=$&tend
meas tran avg_vrefp avg i(vrefp) from=$&period to=$&tend
meas tran avg_vrefn avg i(vrefn) from=$&period to=$&tend
meas tran avg_vcm avg i(vcm) from=$&period to=$&tend
meas tran avg_ibias avg i(vibias) from=$&period to=$&tend

* Add the magnitudes, so that charge returned to one reference never nets against another
let supply_current_ua = (abs(avg_vdd) + abs(avg_vrefp) + abs(avg_vrefn) + abs(avg_vcm) + abs(avg_ibias)) * 1e6
print supply_current_ua
let vdd_ua = abs(avg_vdd) * 1e6
let vrefp_ua = abs(avg_vrefp) * 1e6
let vrefn_ua = abs(avg_vrefn) * 1e6
let vcm_ua = abs(avg_vcm) * 1e6
let ibias_ua = abs(avg_ibias) * 1e6
print vdd_ua vrefp_ua vrefn_ua vcm_ua ibias_ua
.endc

.end
