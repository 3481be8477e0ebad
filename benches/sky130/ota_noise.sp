OTA input-referred noise with the amplification-phase load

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

* Close the differential loop at DC only, and drive the differential input from one source
Lfbp outp inn 1e12
Lfbn outn inp 1e12
Vstim stim 0 dc 0 ac 1
Estimp stimp 0 stim 0 0.5
Estimn stimn 0 stim 0 -0.5
Cacp stimp inp 1
Cacn stimn inn 1

* Load each output with cload and with CF in series with the input node
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}
Cserp outp 0 {cf*cnode/(cf+cnode)}
Csern outn 0 {cf*cnode/(cf+cnode)}

* Model the common-mode feedback as in the AC bench, each Cs averaged to a resistor fed from the common mode
Ccp outp cmfb {cc}
Ccn outn cmfb {cc}
Ecommon common 0 value = {(v(outp) + v(outn)) / 2 + v(cmref) - v(vcm)}
Rcsp common cmfb {1/(fs*cs)}
Rcsn common cmfb {1/(fs*cs)}

.control
set noaskquit
set num_threads=1

* Refuse an operating point off VCM
op
let output_cm_error_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
if abs(output_cm_error_mv) > 10
  echo "error: output common mode is $&output_cm_error_mv mV from VCM, more than 10 mV"
  quit 1
end
print output_cm_error_mv

* Refer the differential output noise to the differential input
noise v(outp, outn) Vstim dec 20 1 10meg
setplot noise1
let density = inoise_spectrum
let hertz = real(frequency)
let index = vector(length(density))

* Read the density at 10 kHz and 1 MHz, points of the sweep
let at_10khz = abs(hertz - 1e4) lt 1
let at_1mhz = abs(hertz - 1e6) lt 1
if mean(at_10khz) * length(at_10khz) <> 1 or mean(at_1mhz) * length(at_1mhz) <> 1
  echo "error: the sweep misses 10 kHz or 1 MHz"
  quit 1
end
let input_noise_10khz_nv_rthz = density[vecmax(at_10khz * index)] * 1e9
let input_noise_1mhz_nv_rthz = density[vecmax(at_1mhz * index)] * 1e9

* Take the least density as the white floor, and find where the power first falls to twice it,
* interpolated on logarithmic axes
let floor = vecmin(density)
let power = density ^ 2 / (2 * floor ^ 2)
let below = vecmin(index + (power gt 1) * 1e6)
if below = 0 or below >= length(index)
  echo "error: the noise power does not fall to twice its floor within the sweep"
  quit 1
end
let above = below - 1
let fraction = ln(power[above]) / (ln(power[above]) - ln(power[below]))
let flicker_corner_khz = exp(ln(hertz[above]) + fraction * (ln(hertz[below]) - ln(hertz[above]))) / 1e3

print input_noise_10khz_nv_rthz
print input_noise_1mhz_nv_rthz
print flicker_corner_khz
.endc

.end
