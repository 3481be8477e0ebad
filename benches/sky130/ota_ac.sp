OTA open-loop response with the amplification-phase load

* Set the load, the common-mode level and the bias
.param fs = 100k
.param cload = 0.5p
.param cf = 252f
.param cnode = 1.54p
.param cc = 53f
.param cs = 53f
.param vcm = 0.9
.param ibias = 0.5u

* Place the amplifier
Xdut inp inn outp outn cmfb cmref ib vdd 0 ota

* Supply the amplifier and sink its bias current
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Iib ib 0 {ibias}

* Close the differential loop at DC only, and drive the inputs in antiphase through large capacitors
Lfbp outp inn 1e12
Lfbn outn inp 1e12
Cacp stimp inp 1
Cacn stimn inn 1
Vstimp stimp 0 dc 0 ac 0.5
Vstimn stimn 0 dc 0 ac 0.5 180

* Load each output with cload and with CF in series with the input node
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}
Cserp outp 0 {cf*cnode/(cf+cnode)}
Csern outn 0 {cf*cnode/(cf+cnode)}

* Model the common-mode feedback, Cc as drawn and each Cs averaged to a resistor of 1/(fs Cs)
* The Cs resistors are fed from the outputs' common mode, since the converter connects Cs to the
* outputs only in reset and a resistor on each output would load the differential gain.
Ccp outp cmfb {cc}
Ccn outn cmfb {cc}
Ecommon common 0 value = {(v(outp) + v(outn)) / 2 + v(cmref) - v(vcm)}
Rcsp common cmfb {1/(fs*cs)}
Rcsn common cmfb {1/(fs*cs)}

.control
set noaskquit
set num_threads=1
op

* Hold each output-branch device above the largest vdsat it reaches over the corners and the swing
let margin = vector(8)
let margin[0] = v(vdd) - v(xdut.foldp) - 0.15
let margin[1] = v(vdd) - v(xdut.foldn) - 0.15
let margin[2] = v(xdut.foldp) - v(outp) - 0.12
let margin[3] = v(xdut.foldn) - v(outn) - 0.12
let margin[4] = v(outp) - v(xdut.sinkp) - 0.12
let margin[5] = v(outn) - v(xdut.sinkn) - 0.12
let margin[6] = v(xdut.sinkp) - 0.16
let margin[7] = v(xdut.sinkn) - 0.16
let saturation_margin_mv = vecmin(margin) * 1e3
let output_cm_error_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
let supply_current_ua = -i(vdd) * 1e6

* Refuse an operating point off VCM or out of saturation, before any figure is printed
if abs(output_cm_error_mv) > 10
  echo "error: output common mode is $&output_cm_error_mv mV from VCM, more than 10 mV"
  quit 1
end
if saturation_margin_mv < 0
  echo "error: an output-branch device is out of saturation by $&saturation_margin_mv mV"
  quit 1
end
print output_cm_error_mv saturation_margin_mv supply_current_ua

* Measure the open-loop response
ac dec 40 0.1 1g
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
meas ac ugf when gain_db=0
meas ac phase_ugf find phase_deg at=$&ugf
let dc_gain_db = gain_db[0]
let phase_margin_deg = 180 + phase_ugf
let unity_gain_mhz = ugf / 1e6
print dc_gain_db
print phase_margin_deg
print unity_gain_mhz
.endc

.end
