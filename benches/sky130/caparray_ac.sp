MIM array capacitance ratio

* Count the units of each group
.param units_ca = 2
.param units_cb = 2
.param units_cc = 4

* Hand the counts to the control section
.csparam units_ca = units_ca
.csparam units_cb = units_cb
.csparam units_cc = units_cc

* Place the array once for each group, ports in the order CA CB CC BOT DUM VSS
Xa ca 0 0 0 0 0 caparray
Xb 0 cb 0 0 0 0 caparray
Xc 0 0 cc 0 0 0 caparray

* Drive one group in each copy from half the supply
Vca ca 0 dc {vdd/2} ac 1
Vcb cb 0 dc {vdd/2} ac 1
Vcc cc 0 dc {vdd/2} ac 1

.control
* Solve at one frequency
ac lin 1 100k 100k

* Convert each source's current to capacitance
let omega = 2 * pi * real(frequency)
let c_ca = abs(imag(i(Vca))) / omega
let c_cb = abs(imag(i(Vcb))) / omega
let c_cc = abs(imag(i(Vcc))) / omega

* Divide by the unit counts
let unit_ca = c_ca / units_ca
let unit_cb = c_cb / units_cb
let unit_cc = c_cc / units_cc
let unit_mean = (unit_ca + unit_cb + unit_cc) / 3

* Print each group against the mean
let ratio_error_pct = (unit_ca / unit_mean - 1) * 100
print ratio_error_pct
let ratio_error_pct = (unit_cb / unit_mean - 1) * 100
print ratio_error_pct
let ratio_error_pct = (unit_cc / unit_mean - 1) * 100
print ratio_error_pct

* Print the capacitances for the datasheet
let c_ca_ff = c_ca * 1e15
let c_cb_ff = c_cb * 1e15
let c_cc_ff = c_cc * 1e15
print c_ca_ff c_cb_ff c_cc_ff
.endc

.end
