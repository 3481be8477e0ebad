Differential pair input offset and gm/ID

* Place the pair
Xdut inp inn dp dn tail 0 diffpair

* Hold both drains at the same voltage
Vdp dp 0 {0.6*vdd}
Vdn dn 0 {0.6*vdd}

* Sink twice the rated side current of 10 uA from the tail
Itail tail 0 20u

* Split the differential input about the common mode
Vcm cm 0 {0.5*vdd}
Vid diff 0 0
Einp inp cm diff 0 0.5
Einn inn cm diff 0 -0.5

.control
* Sweep the differential input wide enough for a mismatch sample's offset
dc Vid -30m 30m 5u

* Find where the drain currents are equal
* A positive offset means the INP side needs the higher gate voltage for the same current.
let gap = i(Vdn) - i(Vdp)
meas dc offset_v when gap=0
let offset_uv = offset_v * 1e6
print offset_uv

* Divide the slope of the current gap at the crossing by the side current there
let slope = deriv(gap)
let side = -i(Vdp)
meas dc gm_side find slope at=offset_v
meas dc side_current find side at=offset_v
let gm_id = gm_side / side_current
print gm_id
.endc

.end
