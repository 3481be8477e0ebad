Current mirror ratio error

* Place the mirror
Xdut in out 0 mirror

* Feed the input from the supply
Vdd supply 0 {vdd}
Iin supply in 10u

* Hold the output at the input voltage
Eout copy 0 in 0 1
Vout copy out 0

.control
* Solve the operating point
op

* Compare the output with twice the input
let ratio_error_pct = (i(Vout) / (2 * -i(Vdd)) - 1) * 100
print ratio_error_pct
.endc

.end
