Small pair input offset

* Place the pair
Xdut inp inn dp dn tail 0 smallpair

* Hold both drains at the same voltage
Vdp dp 0 {0.6*vdd}
Vdn dn 0 {0.6*vdd}

* Sink 10 uA a side from the tail
Itail tail 0 20u

* Split the differential input about the common mode
Vcm cm 0 {0.5*vdd}
Vid diff 0 0
Einp inp cm diff 0 0.5
Einn inn cm diff 0 -0.5

.control
* Sweep the differential input and find where the drain currents are equal
dc Vid -2m 2m 1u
let imbalance = i(Vdp) - i(Vdn)
meas dc offset_v when imbalance=0
let offset_uv = offset_v * 1e6
print offset_uv
.endc

.end
