Noise of one conversion referred to the input, estimated from its parts

* Set the references, the load and the feedback of the amplification phase
.param vex = 1.247
.param vcm = 0.9
.param ibias = 0.5u
.param fs = 100k
.param cload = 0.5p
.param cf = 252f
.param cnode = 1.54p
.param cc = 53f
.param cs = 53f
.csparam fs = fs
.csparam vex = vex
.csparam vcm = vcm
.csparam cf = cf

* Place the amplifier
Xdut inp inn outp outn cmfb cmref ib vdd 0 ota

* Supply the amplifier and sink its bias current
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Iib ib 0 {ibias}

* Close the loop through CF onto each input node, with the mass input's node driven as the input
* The inductors close the loop at DC alone, to set the operating point.
Vsense drive 0 dc 0 ac 1
Cnodem inp drive {cnode}
Cnoder inn 0 {cnode}
Cfm outn inp {cf}
Cfr outp inn {cf}
Lfbm outn inp 1e12
Lfbr outp inn 1e12
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}

* Model the common-mode feedback, Cc as drawn and each Cs averaged to a resistor of 1/(fs Cs)
* The Cs resistors are fed from the outputs' common mode, since the converter connects Cs to the
* outputs only in reset. They stand for switched capacitors, so they are kept noiseless.
Ccp outp cmfb {cc}
Ccn outn cmfb {cc}
Ecommon common 0 value = {(v(outp) + v(outn)) / 2 + v(cmref) - v(vcm)}
Rcsp common cmfb {1/(fs*cs)} noisy=0
Rcsn common cmfb {1/(fs*cs)} noisy=0

* Read the simulator's temperature as a voltage
Btemperature temperature 0 V = temper

.control
set noaskquit
set num_threads=1

* Keep the operating point's readings in the constant plot, which every analysis can reach
setplot const
let kelvin = 0
let cm_error = 0
op
let kelvin[0] = v(temperature) + 273.15
let cm_error[0] = (v(outp) + v(outn)) / 2 - v(vcm)

setplot const

* Refuse an operating point off VCM
let output_cm_error_mv = cm_error * 1e3
if abs(output_cm_error_mv) > 10
  echo "error: output common mode is $&output_cm_error_mv mV from VCM, more than 10 mV"
  quit 1
end

* Sample kT/CF on the feedback capacitor of each side in reset
let boltzmann = 1.380649e-23
let ktc_mv_rms = sqrt(2 * boltzmann * kelvin / cf) * 1e3

* Integrate the closed-loop output noise above the corner that stands in for correlated double sampling
* The two samples lie half a period apart. Their difference weights the noise by 4 sin^2(pi f dt),
* which doubles white noise and, for 1/f noise, equals a brick-wall high-pass at 1 / (2 pi dt e^0.5772).
let dt = 0.5 / fs
let corner = 1 / (2 * pi * dt * exp(0.5772157))
noise v(outp,outn) vsense dec 20 $&corner 10g
setplot noise2
let ota_sample_mv_rms = onoise_total * 1e3
let ota_cds_mv_rms = sqrt(2) * ota_sample_mv_rms

* Add the parts and refer them to the input through the sensitivity 2 VEX / CF
let noise_mv_rms_estimate = sqrt(ktc_mv_rms^2 + ota_cds_mv_rms^2)
let sensitivity_mv_per_ff = 2 * vex / cf * 1e-12
let ktc_ff_rms = ktc_mv_rms / sensitivity_mv_per_ff
let ota_ff_rms = ota_cds_mv_rms / sensitivity_mv_per_ff
let noise_ff_rms_estimate = noise_mv_rms_estimate / sensitivity_mv_per_ff
print ktc_mv_rms ota_sample_mv_rms ota_cds_mv_rms noise_mv_rms_estimate
print ktc_ff_rms ota_ff_rms noise_ff_rms_estimate
.endc

.end
