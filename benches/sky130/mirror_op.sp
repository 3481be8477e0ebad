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
let gm = @m.xdut.xmr.msky130_fd_pr__nfet_01v8[gm]
let drain_current = @m.xdut.xmr.msky130_fd_pr__nfet_01v8[id]
let gm_id = gm / drain_current
print gm_id
.endc

.end
