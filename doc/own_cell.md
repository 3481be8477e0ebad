# Your own cell

This guide builds one cell of your own, `smallpair`, and signs it off on SKY130. It is an NMOS differential pair of eight fingers a side, each 1.5 um wide and 1 um long, with one dummy finger at each end and a substrate ring on `VSS`. A cell needs five files in your project, and wiscap reads the first three of them.

| File | Contents |
| --- | --- |
| `designs/smallpair/sky130/smallpair.sch` | the xschem schematic, which sets every size |
| `designs/smallpair/layout.py` | which primitive arranges which devices |
| `designs/smallpair/intent.toml` | the ring, the matched set and the partner nets that `wiscap check` holds the layout to |
| `benches/sky130/smallpair_dc.sp` | the testbench that signoff runs on the extracted cell |
| `signoff/smallpair_sky130.toml` | the signoff configuration, with the kit, the corners, the cell, the bench and the specification |

The same files are kept in `tests/cases/own_cell/`. `tests/test_own_cell.py` builds them and runs signoff's DRC and LVS on them, and fails when a file shown here differs from its copy there.

## Schematic

Draw the cell in xschem with the kit's own symbols (`sky130_fd_pr/nfet_01v8.sym`) and an `ipin` or `iopin` for every port. The ports' order in the schematic is the order of the subcircuit's terminals, which the testbench follows.

In a SKY130 schematic, `W` is the total width of the device, which is the generator's finger width `w` times `nf`. Each side of the pair below has `W=12` and `nf=8`, so it is drawn as eight fingers of 1.5 um. The dummies are devices of their own with `nf=1`, their gate and body on `VSS` and both diffusion terminals on the shared source `TAIL`, so that LVS sees them.

```
v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {smallpair} -200 -340 0 0 0.6 0.6 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=INN}
C {iopin.sym} -160 -200 0 0 {name=p3 lab=DP}
C {iopin.sym} -160 -160 0 0 {name=p4 lab=DN}
C {iopin.sym} -160 -120 0 0 {name=p5 lab=TAIL}
C {iopin.sym} -160 -80 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=D1 L=1 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=p7 lab=VSS}
C {lab_pin.sym} 20 -30 0 1 {name=p8 lab=TAIL}
C {lab_pin.sym} 20 30 0 1 {name=p9 lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MA L=1 W=12 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 0 0 0 {name=p11 lab=INP}
C {lab_pin.sym} 260 -30 0 1 {name=p12 lab=DP}
C {lab_pin.sym} 260 30 0 1 {name=p13 lab=TAIL}
C {lab_pin.sym} 260 0 0 1 {name=p14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MB L=1 W=12 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 460 0 0 0 {name=p15 lab=INN}
C {lab_pin.sym} 500 -30 0 1 {name=p16 lab=DN}
C {lab_pin.sym} 500 30 0 1 {name=p17 lab=TAIL}
C {lab_pin.sym} 500 0 0 1 {name=p18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=D2 L=1 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 0 0 0 {name=p19 lab=VSS}
C {lab_pin.sym} 740 -30 0 1 {name=p20 lab=TAIL}
C {lab_pin.sym} 740 30 0 1 {name=p21 lab=TAIL}
C {lab_pin.sym} 740 0 0 1 {name=p22 lab=VSS}
```

If you give `W` as the finger width (`W=1.5 nf=8`), the row asks for fingers of 0.1875 um and the build stops before anything is drawn.

```
wiscap: error: smallpair: XD1 differs from XMA: finger width W/nf 1.5 um against 0.1875 um
```

## Layout script

The layout script lists the design's cells in `CELLS` and draws each one in `draw()`, which returns the primitive's `Block`. Devices are named as the netlist names them. xschem writes the kit's devices with `spiceprefix=X`, so `MA` in the schematic is `XMA` here. A device of the schematic that the script does not name (a third dummy, say) is refused with a `PatternError` that names it.

```python
"""Small pair"""

from wiscap.primitives.diffpair import DiffPair

CELLS = ("smallpair",)


def draw(kit, cell, circuit, layout):
    pair = DiffPair(kit, circuit, cell, pair=("XMA", "XMB"), dummies=("XD1", "XD2"))
    return pair.build(layout)
```

The row draws the substrate ring itself, on the devices' body net. Further rings are added with `guardring.surround`, as `designs/primitives/layout.py` does for the isolated cells.

## Intent

`intent.toml` tells the layout checks what the cell must hold. The centroid check counts one gate as a unit, so each side of the pair has eight. The dummy check counts the dummy fingers on the net that holds them off, here `VSS`, against `dummies`.

```toml
# Ring, matched set and partner nets of the small pair

[[ring]]
cell = "smallpair"
name = "substrate"
kind = "substrate"
net = "VSS"
protects = "gates"

# Units count gates, so each side has eight, and the row has one dummy finger at each end
[[match]]
cell = "smallpair"
name = "pair"
kind = "gates"
groups = { A = { gate = "INP", drain = "DP" }, B = { gate = "INN", drain = "DN" } }
units = { A = 8, B = 8 }
dummies = { net = "VSS", count = 2 }

[[balance]]
cell = "smallpair"
name = "drains"
partners = [["DP", "DN"], ["INP", "INN"]]
limit_ff = 0.1
```

A cell without partner nets, such as a current mirror, needs no `[[balance]]` entry. The wiring-balance check then prints that it had nothing to compare for that cell and passes it. A missing or unreadable `intent.toml` still fails the check.

The named-net check fails every net of the extraction that the schematic does not name, since such a net is metal that joins nothing. If a piece of metal must float, list it with its reason, under the name that the extraction gives it:

```toml
[[floating]]
cell = "smallpair"
net = "net_12_34_5_6_m4"
reason = "a shield left open at one end"
```

## Testbench

A testbench is a plain ngspice deck with a title line. signoff supplies the models, the corner's `vdd` and temperature, and the extracted cell, and judges every figure that the deck prints as `name = number`.

```spice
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
```

## Signoff configuration

The configuration names the kit, the corners, the cell with its layout and schematic netlist, the bench and the specification rows. `parasitics = "rc"` carries wiring resistance into the extracted netlist, which a DC offset needs. Keep `"c"` for a cell without transistors (a MIM array or a ring alone), because Magic's resistance extraction can fail on such cells.

```toml
# Small pair on SKY130
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"

[library]
cells = ["smallpair"]
layout = "build/sky130/gds/{cell}.gds"
schematic = "build/sky130/netlist/{cell}.spice"
parasitics = "rc"

[[bench]]
name = "smallpair_dc"
deck = "benches/sky130/smallpair_dc.sp"
cell = "smallpair"

[[spec]]
name = "offset"
figure = "smallpair_dc.offset_uv"
min = -50
max = 50
unit = "uV"
about = "input offset from the layout alone, without mismatch"
```

## Build and sign-off

Run these commands from your project's root.

```
wiscap build smallpair --kit sky130
signoff run signoff/smallpair_sky130.toml --only drc,lvs
signoff extract signoff/smallpair_sky130.toml
wiscap check smallpair --kit sky130
signoff run signoff/smallpair_sky130.toml
```

The first run checks DRC and LVS alone, which takes a few seconds while you work on the layout. `wiscap check` reads the extracted netlist for the wiring-balance, size, named-net and dummy checks, so it comes after `signoff extract`. Only the last line of the whole run, `SIGNOFF PASS`, means that the cell is signed off.

| Path | Contents |
| --- | --- |
| `build/sky130/netlist/smallpair.spice` | the schematic netlist that xschem writes |
| `build/sky130/gds/smallpair.gds` | the layout |
| `build/extracted/smallpair.spice` | the extracted netlist from `signoff extract` |
| `build/signoff/smallpair_sky130/report.json` | the verdict, the figures and every check with its items |
| `build/signoff/smallpair_sky130/spec/table.md` | each specification row with its limit, worst value and worst corner |
| `build/signoff/smallpair_sky130/spec/values.csv` | each row's value at every corner |

signoff empties `build/signoff/smallpair_sky130/` at the start of every run, so copy a report that you want to keep. `signoff sim signoff/smallpair_sky130.toml smallpair_dc --corner tt` runs the bench alone while you design, and leaves its `spec/table.md` and `spec/values.csv` in `build/signoff/smallpair_sky130.sim.smallpair_dc/`.

A whole run of these files in a copy of `tests/cases/own_cell/` on 2026-12-21 ended in `SIGNOFF PASS`. It gave an area of 117.0 um², 26.4 fF of extracted wiring capacitance and an offset of 3.26 uV at tt, 3.28 uV at ss_hot and 3.23 uV at ff_cold. `wiscap check` passed the ring, the centroids (within 0.0 nm), the sizes and the wiring balance (worst 0.072 fF, C(DP, INP) against C(DN, INN)). The named-net and dummy checks came later, and `wiscap build`, `signoff extract` and `wiscap check` on a copy on 2026-12-22 passed them too, with 6 nets each named in the schematic and 2 dummy fingers on `VSS`.
