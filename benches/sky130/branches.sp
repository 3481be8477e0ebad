Converter supply current by branch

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

* Supply the converter and its references, each through its own meter
Vdd vdd 0 {vdd}
Vrefp vrefp 0 {vrefn + vex}
Vrefn vrefn 0 {vrefn}
Vcm vcm 0 {vcm}
Vibias ibias_source 0 0
Ibias ibias_source ibias {ibias}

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

* Count each source's charge on a capacitor of 1 pF
* Gear's method gives a current sample at each step that does not add up to the charge of a fast
* edge, so the sources' averages come from these charges and not from their current samples.
Fvdd 0 charge_vdd Vdd 1
Fvrefp 0 charge_vrefp Vrefp 1
Fvrefn 0 charge_vrefn Vrefn 1
Fvcm 0 charge_vcm Vcm 1
Fibias 0 charge_ibias Vibias 1
Cvdd charge_vdd 0 1p
Cvrefp charge_vrefp 0 1p
Cvrefn charge_vrefn 0 1p
Cvcm charge_vcm 0 1p
Cibias charge_ibias 0 1p

* Hold the common-mode feedback node and the outputs at their reset levels, and empty the counters
* The switched-capacitor feedback has no DC path, so the reset phase's operating point needs them.
.ic v(xdut.cmfb)={cmfb_init} v(outp)={vcm} v(outn)={vcm}
.ic v(charge_vdd)=0 v(charge_vrefp)=0 v(charge_vrefn)=0 v(charge_vcm)=0 v(charge_ibias)=0

* Integrate with Gear's method
* The trapezoidal rule leaves the phase nodes ringing by some millivolts from step to step, long
* after each edge. The drivers' saved drain currents keep one sign through that ringing, so the
* clock generator's average came out 30 times too high.
.option method=gear

.control
set noaskquit
set num_threads=1
let period = 1 / fs
let tend = 2 * period
let tsample = tend - 10n

* Name the devices of each branch
* M31 carries the bias cell's copy of IBIAS from VDD, so it is counted once, as the bias cell.
set nfet = .msky130_fd_pr__nfet_01v8[id]
set pfet = .msky130_fd_pr__pfet_01v8[id]
set tail = ( xota.xm3 xota.xm4 xota.xm5 xota.xm6 xota.xm7 xota.xm8 xota.xm9 xota.xm10 )
set folding = ( xota.xm11 xota.xm12 xota.xm13 xota.xm14 xota.xm15 xota.xm16 xota.xm17 xota.xm18 )
set output = ( xota.xm19 xota.xm20 )
set ota_bias = ( xota.xm32 xota.xm34 xota.xm37 )
set replica = ( xota.xm40 )
set bias_cell = ( xbias.xmo )
set clock = ( xclk.xin0.xmp xclk.xin1.xmp xclk.xnor1.xmpa xclk.xnor2.xmpa
+ xclk.xe1a.xmp xclk.xe1b.xmp xclk.xe1c.xmp xclk.xd1.xmp1 xclk.xd1.xmp2
+ xclk.xm1a.xmp xclk.xm1b.xmp xclk.xm1c.xmp xclk.xm2a.xmp xclk.xm2b.xmp xclk.xm2c.xmp
+ xclk.xf1.xmp1 xclk.xf1.xmp2 xclk.xf2.xmp1 xclk.xf2.xmp2 )

* Name every pfet, whose body junctions leak from VDD
set pfets = ( xota.xm11 xota.xm12 xota.xm13 xota.xm14 xota.xm15 xota.xm16 xota.xm17 xota.xm18
+ xota.xm19 xota.xm20 xota.xm31 xota.xm32 xota.xm34 xota.xm35 xota.xm37 xota.xm40 xota.xm44
+ xclk.xin0.xmp xclk.xin1.xmp xclk.xnor1.xmpa xclk.xnor1.xmpb xclk.xnor2.xmpa xclk.xnor2.xmpb
+ xclk.xe1a.xmp xclk.xe1b.xmp xclk.xe1c.xmp xclk.xd1.xmp1 xclk.xd1.xmp2
+ xclk.xm1a.xmp xclk.xm1b.xmp xclk.xm1c.xmp xclk.xm2a.xmp xclk.xm2b.xmp xclk.xm2c.xmp
+ xclk.xf1.xmp1 xclk.xf1.xmp2 xclk.xf2.xmp1 xclk.xf2.xmp2
+ xsp1.xmp xsp2.xmp xsn1.xmp xsn2.xmp )
set lvt_pfets = ( xpm1.xmp xpm2.xmp xpr1.xmp xpr2.xmp xtm1.xmp xtm2.xmp xtm3.xmp xtr1.xmp xtr2.xmp xtr3.xmp
+ xcp1.xmp xcp2.xmp xcp3.xmp xcp4.xmp xcn1.xmp xcn2.xmp xcn3.xmp xcn4.xmp )
set junctions = ( .msky130_fd_pr__pfet_01v8[ibd] .msky130_fd_pr__pfet_01v8[ibs] )
set lvt_junctions = ( .msky130_fd_pr__pfet_01v8_lvt[ibd] .msky130_fd_pr__pfet_01v8_lvt[ibs] )

* Start the common-mode feedback node at the reference level, read with the outputs held at VCM
tran 1n 2n
let cmref = v(xdut.cmref)[0]
alterparam cmfb_init = $&cmref
alterparam dc = $&dcmax
reset

* Keep the meters, the outputs and every device current that a branch adds
save v(charge_vdd) v(charge_vrefp) v(charge_vrefn) v(charge_vcm) v(charge_ibias) v(outp) v(outn)
foreach device $tail $bias_cell
  save @m.xdut.$device$nfet
end
foreach device $folding $output $ota_bias $replica $clock
  save @m.xdut.$device$pfet
end
foreach device $pfets
  foreach junction $junctions
    save @m.xdut.$device$junction
  end
end
foreach device $lvt_pfets
  foreach junction $lvt_junctions
    save @m.xdut.$device$junction
  end
end
tran 10n $&tend

* Refuse a conversion whose output common mode left VCM
let vocm = (v(outp) + v(outn)) / 2
meas tran vocm_end find vocm at=$&tsample
if abs(vocm_end - vcm) > 10m
  echo "error: output common mode $&vocm_end V is more than 10 mV from VCM"
  quit 1
end

* Add the devices of each branch
let tail_sum = 0 * time
foreach device $tail
  let tail_sum = tail_sum + @m.xdut.$device$nfet
end
let bias_cell_sum = @m.xdut.$bias_cell$nfet
let folding_sum = 0 * time
foreach device $folding
  let folding_sum = folding_sum + @m.xdut.$device$pfet
end
let output_sum = 0 * time
foreach device $output
  let output_sum = output_sum + @m.xdut.$device$pfet
end
let ota_bias_sum = 0 * time
foreach device $ota_bias
  let ota_bias_sum = ota_bias_sum + @m.xdut.$device$pfet
end
let replica_sum = @m.xdut.$replica$pfet
let clock_sum = 0 * time
foreach device $clock
  let clock_sum = clock_sum + @m.xdut.$device$pfet
end

* Add the body junctions, whose currents leave the body and so enter the converter from VDD
let leakage_sum = 0 * time
foreach device $pfets
  foreach junction $junctions
    let leakage_sum = leakage_sum - @m.xdut.$device$junction
  end
end
foreach device $lvt_pfets
  foreach junction $lvt_junctions
    let leakage_sum = leakage_sum - @m.xdut.$device$junction
  end
end

* Average each branch and each source over the second conversion
meas tran tail_avg avg tail_sum from=$&period to=$&tend
meas tran folding_avg avg folding_sum from=$&period to=$&tend
meas tran output_avg avg output_sum from=$&period to=$&tend
meas tran ota_bias_avg avg ota_bias_sum from=$&period to=$&tend
meas tran replica_avg avg replica_sum from=$&period to=$&tend
meas tran bias_cell_avg avg bias_cell_sum from=$&period to=$&tend
meas tran clock_avg avg clock_sum from=$&period to=$&tend
meas tran leakage_avg avg leakage_sum from=$&period to=$&tend
let last = length(time) - 1
foreach source vdd vrefp vrefn vcm ibias
  meas tran start_$source find v(charge_$source) at=$&period
  let end_$source = v(charge_$source)[last]
end
let avg_vdd = (end_vdd - start_vdd) * 1p / period
let avg_vrefp = (end_vrefp - start_vrefp) * 1p / period
let avg_vrefn = (end_vrefn - start_vrefn) * 1p / period
let avg_vcm = (end_vcm - start_vcm) * 1p / period
let avg_ibias = (end_ibias - start_ibias) * 1p / period

* Print each branch in uA
let tail_ua = tail_avg * 1e6
let folding_ua = folding_avg * 1e6
let output_ua = output_avg * 1e6
let ota_bias_ua = ota_bias_avg * 1e6
let replica_ua = replica_avg * 1e6
let bias_cell_ua = bias_cell_avg * 1e6
let clock_ua = clock_avg * 1e6
let leakage_ua = leakage_avg * 1e6
let vrefp_ua = abs(avg_vrefp) * 1e6
let vrefn_ua = abs(avg_vrefn) * 1e6
let vcm_ua = abs(avg_vcm) * 1e6
let ibias_ua = abs(avg_ibias) * 1e6
print tail_ua folding_ua output_ua ota_bias_ua replica_ua bias_cell_ua clock_ua leakage_ua
print vrefp_ua vrefn_ua vcm_ua ibias_ua

* Compare the branches fed from VDD with the supply's own meter
* The tail and the output branches are parts of the folding sources' current, so they are not added.
let branch_sum_ua = folding_ua + ota_bias_ua + replica_ua + bias_cell_ua + clock_ua + leakage_ua
let vdd_ua = -avg_vdd * 1e6
let unassigned_ua = vdd_ua - branch_sum_ua
let split_error_pct = unassigned_ua / vdd_ua * 100
print branch_sum_ua vdd_ua split_error_pct
if split_error_pct > 2
  echo "error: the branches add to $&branch_sum_ua uA against $&vdd_ua uA from VDD, so $&unassigned_ua uA from VDD is in no branch; a device that draws from VDD is missing from the lists"
  quit 1
end
if split_error_pct < -2
  echo "error: the branches add to $&branch_sum_ua uA against $&vdd_ua uA from VDD, so a branch holds current that VDD does not give; a device is counted twice or is fed from another source"
  quit 1
end
.endc

.end
