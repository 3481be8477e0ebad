Converter clock phases, edges and gaps in the converter itself

* Set the references
.param vex = 1.247
.param vrefn = 0.3
.param vcm = 0.9
.param ibias = 0.5u
.param cmfb_init = 0.6
.csparam fs = fs
.csparam vdd = vdd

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

* Model the sensor at rest, with its strays, and load the outputs
Csp sense_p sense_mass {csensor}
Csn sense_n sense_mass {csensor}
Cstp sense_p 0 {cstray}
Cstn sense_n 0 {cstray}
Cstm sense_mass 0 {cstray}
Clp outp 0 {cload}
Cln outn 0 {cload}

* Hold the common-mode feedback node and the outputs at their reset levels
.ic v(xdut.cmfb)={cmfb_init} v(outp)={vcm} v(outn)={vcm}

.control
set noaskquit
set num_threads=1
let period = 1 / fs
let half = vdd / 2

* Read the second conversion's edges, after the clock starts to fall at 1.5 periods and to rise 1 ns
* before 2 periods
let fall = 1.5 * period
let rise = 2 * period - 2n
let tend = 2 * period + 100n
tran 1n 2n
let cmref = v(xdut.cmref)[0]
alterparam cmfb_init = $&cmref
reset
tran 0.1n $&tend 1.4e-5 0.1n

* Find where each phase and its complement cross half the supply after each clock edge
meas tran p1e_off when v(xdut.p1e)=$&half fall=1 from=$&fall
meas tran p1eb_off when v(xdut.p1eb)=$&half rise=1 from=$&fall
meas tran p1_off when v(xdut.p1)=$&half fall=1 from=$&fall
meas tran p1b_off when v(xdut.p1b)=$&half rise=1 from=$&fall
meas tran p2_on when v(xdut.p2)=$&half rise=1 from=$&fall
meas tran p2b_on when v(xdut.p2b)=$&half fall=1 from=$&fall
meas tran p2_off when v(xdut.p2)=$&half fall=1 from=$&rise
meas tran p2b_off when v(xdut.p2b)=$&half rise=1 from=$&rise
meas tran p1e_on when v(xdut.p1e)=$&half rise=1 from=$&rise
meas tran p1eb_on when v(xdut.p1eb)=$&half fall=1 from=$&rise
meas tran p1_on when v(xdut.p1)=$&half rise=1 from=$&rise
meas tran p1b_on when v(xdut.p1b)=$&half fall=1 from=$&rise

* A switch is off once both of its gates have crossed, and on once either has
let reset_off = max(p1_off, p1b_off)
let early_off = max(p1e_off, p1eb_off)
let amplify_on = min(p2_on, p2b_on)
let amplify_off = max(p2_off, p2b_off)
let early_on = min(p1e_on, p1eb_on)
let reset_on = min(p1_on, p1b_on)

* Gaps between the phases, and the early phase's lead, in ns
let reset_to_amplify_ns = (amplify_on - reset_off) * 1e9
let amplify_to_reset_ns = (min(early_on, reset_on) - amplify_off) * 1e9
let early_lead_ns = (reset_off - early_off) * 1e9
let nonoverlap_ns = min(reset_to_amplify_ns, amplify_to_reset_ns)
if nonoverlap_ns <= 0
  echo "error: the reset and amplification phases overlap by $&nonoverlap_ns ns"
  quit 1
end
if early_lead_ns <= 0
  echo "error: the early phase opens $&early_lead_ns ns after the reset phase"
  quit 1
end
print reset_to_amplify_ns amplify_to_reset_ns early_lead_ns nonoverlap_ns
.endc

.end
