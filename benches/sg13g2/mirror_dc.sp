Current mirror ratio error

* Set the drawn ratio of output to input, and carry it into the control section as a voltage
.param ratio = 2
Vratio drawn 0 {ratio}

* Place the mirror
Xdut in out 0 mirror

* Feed the rated 10 uA input from the supply
Vdd supply 0 {vdd}
Iin supply in 10u

* Hold the output at the input voltage
Eout copy 0 in 0 1
Vout copy out 0

.control
* Solve the operating point
op

* Compare the output with the drawn ratio times the input
let ratio_error_pct = (i(Vout) / (v(drawn) * -i(Vdd)) - 1) * 100
print ratio_error_pct
.endc

.end
