OTA input common-mode range with the amplification-phase load

* Set the load, the common-mode level, the bias and the step of the input common mode
.param fs = 100k
.param cload = 0.5p
.param cf = 252f
.param cnode = 1.54p
.param cc = 53f
.param cs = 53f
.param vcm = 0.9
.param ibias = 0.5u
.param step = 10m
.csparam vcm_level = vcm
.csparam step = step

* Place the amplifier
Xdut inp inn outp outn cmfb cmref ib vdd 0 ota

* Supply the amplifier and sink its bias current
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Iib ib 0 {ibias}

* Close the differential loop at DC only, each input shifted from the opposite output by the same level
Lfbp outp fbp 1e12
Lfbn outn fbn 1e12
Vshiftp inn fbp 0
Vshiftn inp fbn 0
Cacp stimp inp 1
Cacn stimn inn 1
Vstimp stimp 0 dc 0 ac 0.5
Vstimn stimn 0 dc 0 ac 0.5 180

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

* Keep the sweep's state in the constant plot, which every analysis can read and write
setplot const
let supply = 0
let reference_db = 0
let start_cm = 0
let start_margin = 0
let trial = 0
let input_cm = 0
let least_margin = 0
let deficit = 0
let passed_shift = 0
let passed_cm = 0
let passed_margin = 0
let passed_deficit = 0
let failed_shift = 0
let failed_cm = 0
let failed_margin = 0
let failed_deficit = 0
let bracketed = 0
let halvings = 0
let range_end = 0
let icmr_low_v = 0
let icmr_high_v = 0

* Refuse an operating point off VCM or out of saturation with the inputs at the outputs' level
op
let supply = v(vdd)
let output_cm_error_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
if abs(output_cm_error_mv) > 10
  echo "error: output common mode is $&output_cm_error_mv mV from VCM, more than 10 mV"
  quit 1
end
print output_cm_error_mv
let start_cm = (v(inp) + v(inn)) / 2
let start_margin = 1
foreach device $devices
  let margin = @m.xdut.{$device}[vds] - @m.xdut.{$device}[vdsat]
  if margin < start_margin
    let start_margin = margin
  end
end
if start_margin < 0
  echo "error: a device is out of saturation with the inputs at the outputs' level, by $&start_margin V"
  quit 1
end
ac lin 1 0.1 0.1
let reference_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))

* Step the input common mode away from the outputs' level until a device leaves saturation or the
* gain falls by 3 dB, halve the last step seven times, and interpolate within what is left
foreach direction -1 1
  let passed_shift = 0
  let passed_cm = start_cm
  let passed_margin = start_margin
  let passed_deficit = 3
  let bracketed = 0
  let halvings = 0
  let range_end = 0
  if $direction > 0
    let range_end = supply
  end
  set limit = rail
  repeat 1000
    * Choose the next level, a step on or the middle of the bracket
    let trial = passed_shift + $direction * step
    if bracketed > 0
      let trial = (passed_shift + failed_shift) / 2
    end
    alter vshiftp dc = $&trial
    alter vshiftn dc = $&trial

    * Read the input common mode and the least saturation margin
    op
    let input_cm = (v(inp) + v(inn)) / 2
    if bracketed = 0 and (input_cm < 0 or input_cm > supply)
      break
    end
    let least_margin = 1
    set least_device = none
    foreach device $devices
      let margin = @m.xdut.{$device}[vds] - @m.xdut.{$device}[vdsat]
      if margin < least_margin
        let least_margin = margin
        set least_device = $device
      end
    end

    * Compare the gain with the reference
    ac lin 1 0.1 0.1
    let deficit = db((v(outp) - v(outn)) / (v(inp) - v(inn))) - reference_db + 3

    * Narrow the bracket
    if least_margin < 0 or deficit < 0
      let failed_shift = trial
      let failed_cm = input_cm
      let failed_margin = least_margin
      let failed_deficit = deficit
      set limit = gain
      if least_margin < 0
        set limit = $least_device
      end
      let bracketed = 1
    else
      let passed_shift = trial
      let passed_cm = input_cm
      let passed_margin = least_margin
      let passed_deficit = deficit
    end
    if bracketed > 0
      let halvings = halvings + 1
    end
    if halvings > 7
      break
    end
  end

  * Interpolate each failed condition between the bracket's ends and keep the nearer crossing
  if bracketed > 0
    let range_end = failed_cm
    if failed_margin < 0
      let range_end = passed_cm + (failed_cm - passed_cm) * passed_margin / (passed_margin - failed_margin)
    end
    if failed_deficit < 0
      let crossing = passed_cm + (failed_cm - passed_cm) * passed_deficit / (passed_deficit - failed_deficit)
      if abs(crossing - passed_cm) < abs(range_end - passed_cm)
        let range_end = crossing
      end
    end
  end
  if $direction < 0
    let icmr_low_v = range_end
    echo "low end set by $limit"
  else
    let icmr_high_v = range_end
    echo "high end set by $limit"
  end
end

let icmr_margin_low_mv = (vcm_level - icmr_low_v) * 1e3
let icmr_margin_high_mv = (icmr_high_v - vcm_level) * 1e3
print icmr_low_v
print icmr_high_v
print icmr_margin_low_mv
print icmr_margin_high_mv
.endc

.end
