OTA gain against output swing with the amplification-phase load

* Set the load, the common-mode level and the bias
.param fs = 100k
.param cload = 0.5p
.param cf = 252f
.param cnode = 1.54p
.param cc = 53f
.param cs = 53f
.param vcm = 0.9
.param ibias = 0.5u
.param scale = 1e4
.param sweep_end = 0.5
.csparam cf = cf
.csparam cnode = cnode
.csparam scale = scale
.csparam sweep_end = sweep_end

* Place the amplifier
Xdut inp inn outp outn cmfb cmref ib vdd 0 ota

* Supply the amplifier and sink its bias current
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Iib ib 0 {ibias}

* Steer the differential input until the differential output meets the target
* The error node carries the input multiplied by scale, so that microvolts at the input are
* solved to the simulator's voltage tolerance rather than below it.
Vtarget target 0 0
Eerror error 0 value = {scale * (v(target) - v(outp) + v(outn))}
Einp inp vcm error 0 {0.5 / scale}
Einn inn vcm error 0 {-0.5 / scale}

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

* Refuse an operating point off VCM at zero output
op
let output_cm_error_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
if abs(output_cm_error_mv) > 10
  echo "error: output common mode is $&output_cm_error_mv mV from VCM, more than 10 mV"
  quit 1
end
print output_cm_error_mv

* Name every device of the input pair, the tail and the output branches
set devices = ( xm1.msky130_fd_pr__nfet_01v8 xm2.msky130_fd_pr__nfet_01v8 xm3.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xm4.msky130_fd_pr__nfet_01v8 xm5.msky130_fd_pr__nfet_01v8 xm6.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xm7.msky130_fd_pr__nfet_01v8 xm8.msky130_fd_pr__nfet_01v8 xm9.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xm10.msky130_fd_pr__nfet_01v8 xm11.msky130_fd_pr__pfet_01v8 xm12.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices xm13.msky130_fd_pr__pfet_01v8 xm14.msky130_fd_pr__pfet_01v8 xm15.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices xm16.msky130_fd_pr__pfet_01v8 xm17.msky130_fd_pr__pfet_01v8 xm18.msky130_fd_pr__pfet_01v8 )
set devices = ( $devices xm19.msky130_fd_pr__pfet_01v8 xm20.msky130_fd_pr__pfet_01v8 xm21.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xm22.msky130_fd_pr__nfet_01v8 xm23.msky130_fd_pr__nfet_01v8 xm24.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xm25.msky130_fd_pr__nfet_01v8 xm26.msky130_fd_pr__nfet_01v8 xm27.msky130_fd_pr__nfet_01v8 )
set devices = ( $devices xm28.msky130_fd_pr__nfet_01v8 xm29.msky130_fd_pr__nfet_01v8 xm30.msky130_fd_pr__nfet_01v8 )

* Sweep the differential output, keeping each device's drain-source voltage and vdsat
* Under the kit's HSPICE compatibility mode every point is reached by gmin stepping, which takes
* about 50 ms a point, so the step is 5 mV.
save v(outp) v(outn) v(error) v(target)
foreach device $devices
  save @m.xdut.{$device}[vds] @m.xdut.{$device}[vdsat]
end
let sweep_start = -sweep_end
dc Vtarget $&sweep_start $&sweep_end 5m
let output = v(outp) - v(outn)
let input = v(error) / scale
let gain_db = db(deriv(output) / deriv(input))
let index = vector(length(output))
let positive = v(target) gt 0
let negative = v(target) lt 0

* Find the zero-output point and the ends of full scale, one sweep point each
let center = abs(v(target)) lt 1e-6
let low_end = abs(v(target) + 0.4) lt 1e-6
let high_end = abs(v(target) - 0.4) lt 1e-6
if mean(center) * length(center) <> 1 or mean(low_end) * length(low_end) <> 1 or mean(high_end) * length(high_end) <> 1
  echo "error: the sweep misses zero output or the ends of full scale"
  quit 1
end
let middle = vecmax(center * index)
let low = vecmax(low_end * index)
let high = vecmax(high_end * index)
let full_scale = (index ge low) * (index le high)

* Read the gain at zero output and its least value over full scale
let gain_cm_db = gain_db[middle]
let gain_swing_db = vecmin(gain_db + (1 - full_scale) * 1e3)

* Find the first swing on either side at which the gain falls to 64 dB, or else the sweep's end
let below = gain_db lt 64
let upper = vecmin(index + (1 - below * positive) * 1e6)
let lower = vecmax(index - (1 - below * negative) * 1e6)
let swing_64db_v = vecmax(abs(output)) / 2
if gain_cm_db < 64
  let swing_64db_v = 0
else
  if upper < length(index)
    let inside = upper - 1
    let crossing = output[inside] + (output[upper] - output[inside]) * (gain_db[inside] - 64) / (gain_db[inside] - gain_db[upper])
    let swing_64db_v = crossing / 2
  end
  if lower >= 0
    let inside = lower + 1
    let crossing = output[inside] + (output[lower] - output[inside]) * (gain_db[inside] - 64) / (gain_db[inside] - gain_db[lower])
    if -crossing / 2 < swing_64db_v
      let swing_64db_v = -crossing / 2
    end
  end
end

* Refer the input's deviation from its end-point line to the output through beta, as a share of full scale
let beta = cf / (cf + cnode)
let slope = (input[high] - input[low]) / (output[high] - output[low])
let deviation = (input - input[low] - slope * (output - output[low])) / beta
let predicted_nonlinearity_pct = vecmax(full_scale * abs(deviation)) / (output[high] - output[low]) * 100

* Find the first swing at which a device leaves saturation, and name the device
let saturation_swing_v = vecmax(abs(output)) / 2
set first_out = none
foreach device $devices
  let margin = @m.xdut.{$device}[vds] - @m.xdut.{$device}[vdsat]
  let out = margin lt 0
  let swing = vecmax(abs(output)) / 2
  let upper = vecmin(index + (1 - out * positive) * 1e6)
  let lower = vecmax(index - (1 - out * negative) * 1e6)
  if margin[middle] < 0
    let swing = 0
  else
    if upper < length(index)
      let inside = upper - 1
      let crossing = output[inside] + (output[upper] - output[inside]) * margin[inside] / (margin[inside] - margin[upper])
      let swing = crossing / 2
    end
    if lower >= 0
      let inside = lower + 1
      let crossing = output[inside] + (output[lower] - output[inside]) * margin[inside] / (margin[inside] - margin[lower])
      if -crossing / 2 < swing
        let swing = -crossing / 2
      end
    end
  end
  if swing < saturation_swing_v
    let saturation_swing_v = swing
    set first_out = $device
  end
end
echo "first device out of saturation: $first_out"

print gain_cm_db
print gain_swing_db
print swing_64db_v
print predicted_nonlinearity_pct
print saturation_swing_v
.endc

.end
