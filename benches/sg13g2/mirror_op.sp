Current mirror gm/ID of the reference device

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

* Divide the reference device's gm by its drain current
* The device names hold on the schematic netlist alone, so run this deck with --schematic.
let gm = @n.xdut.xmmr.nsg13_lv_nmos[gm]
let drain_current = @n.xdut.xmmr.nsg13_lv_nmos[ids]
let gm_id = gm / drain_current
print gm_id
.endc

.end
