Charge injection of the input-side T-switches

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
.csparam vex = vex

* Set the test charge, which the second run puts on each input
.param qtest = 0
.param tcharge = 1
.param wcharge = 1n
.csparam qtest_set = 1f

* Place the converter
Xdut vdd 0 ibias vrefp vrefn vcm clk sense_p sense_n sense_mass outp outn cvc

* Supply the converter and its references
Vdd vdd 0 {vdd}
Vrefp vrefp 0 {vrefn + vex}
Vrefn vrefn 0 {vrefn}
Vcm vcm 0 {vcm}
Ibias 0 ibias {ibias}

* Start in the reset phase, then run into the second amplification phase
Vclk clk 0 PULSE({vdd} 0 {0.5/fs} 1n 1n {0.5/fs - 2n} {1/fs})

* Model the sensor at zero change, with its strays, and load the outputs
Csp sense_p sense_mass {csensor + dc}
Csn sense_n sense_mass {csensor - dc}
Cstp sense_p 0 {cstray}
Cstn sense_n 0 {cstray}
Cstm sense_mass 0 {cstray}
Clp outp 0 {cload}
Cln outn 0 {cload}

* Push the test charge into both inputs after P1E has opened their T-switches
Itestm 0 sense_mass PULSE(0 {qtest/wcharge} {tcharge} 0.1n 0.1n {wcharge - 0.1n} 1)
Itestr 0 xdut.inr PULSE(0 {qtest/wcharge} {tcharge} 0.1n 0.1n {wcharge - 0.1n} 1)

* Hold the common-mode feedback node and the outputs at their reset levels
* The switched-capacitor feedback has no DC path, so the reset phase's operating point needs them.
.ic v(xdut.cmfb)={cmfb_init} v(outp)={vcm} v(outn)={vcm}

* Integrate with Gear's method
* The trapezoidal rule leaves the phase nodes ringing by some millivolts from step to step, long
* after each edge, and the floating inputs move with them.
.option method=gear

.control
set noaskquit
set num_threads=1

* Keep the edge times and the steps in the constant plot, which every analysis can reach
setplot const
let period = 1 / fs
let tstop = 1.5 * period + 50n
let tbefore = 0
let tread = 0
let tcharge_set = 0
let mass_step = 0
let replica_step = 0

* Start the common-mode feedback node at the reference level, read with the outputs held at VCM
tran 1n 2n
let cmref = v(xdut.cmref)[0]
alterparam cmfb_init = $&cmref
reset

* Find the second P1E edge and the start of P1's fall behind it
tran 10n $&tstop
let half = v(vdd)[0] / 2
let low = v(vdd)[0] / 10
let high = v(vdd)[0] * 0.9
meas tran topen when v(xdut.p1e)=$&half fall=2
meas tran tlow when v(xdut.p1e)=$&low fall=2
meas tran tplate when v(xdut.p1)=$&high fall=2
let tbefore[0] = topen - 50n
let tread[0] = tplate - 1n
let tcharge_set[0] = tlow + 0.3n

* Refuse an edge that leaves too little time before P1 for the test charge
if tread - tcharge_set < 2n
  echo "error: P1 starts to fall only $&tplate s after P1E opens at $&topen s, too soon for the test charge"
  quit 1
end

* Refuse inputs that did not sit near VCM in reset
meas tran mass_before find v(sense_mass) at=$&tbefore
meas tran replica_before find v(xdut.inr) at=$&tbefore
if abs(mass_before - vcm) > 50m
  echo "error: the mass input sits at $&mass_before V in reset, more than 50 mV from VCM"
  quit 1
end
if abs(replica_before - vcm) > 50m
  echo "error: the replica input sits at $&replica_before V in reset, more than 50 mV from VCM"
  quit 1
end

* Read each input's step across the P1E edge
meas tran mass_after find v(sense_mass) at=$&tread
meas tran replica_after find v(xdut.inr) at=$&tread
let mass_step[0] = mass_after - mass_before
let replica_step[0] = replica_after - replica_before

* Repeat with the test charge on both inputs, to read each input's capacitance in place
alterparam qtest = $&qtest_set
alterparam tcharge = $&tcharge_set
reset
tran 10n $&tstop
meas tran mass_before_test find v(sense_mass) at=$&tbefore
meas tran replica_before_test find v(xdut.inr) at=$&tbefore
meas tran mass_after_test find v(sense_mass) at=$&tread
meas tran replica_after_test find v(xdut.inr) at=$&tread
let mass_cap = qtest_set / (mass_after_test - mass_before_test - mass_step)
let replica_cap = qtest_set / (replica_after_test - replica_before_test - replica_step)

* Print each input's charge, their difference and that difference as a sensor change
let mass_cap_pf = mass_cap * 1e12
let replica_cap_pf = replica_cap * 1e12
let charge_mass_fc = mass_step * mass_cap * 1e15
let charge_replica_fc = replica_step * replica_cap * 1e15
let charge_difference_fc = charge_mass_fc - charge_replica_fc
let injection_offset_ff = charge_difference_fc / (2 * vex)
print mass_cap_pf replica_cap_pf
print charge_mass_fc charge_replica_fc charge_difference_fc injection_offset_ff
.endc

.end
