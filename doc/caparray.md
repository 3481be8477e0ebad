# MIM capacitor array

`wiscap.primitives.caparray.CapArray` places equal MIM units of several groups in one row, in common-centroid order, inside a ring of dummy units, and routes each group's top plates so that every group carries the same wiring capacitance per unit. The units come from the schematic, where each one is an instance of its own (`sky130_fd_pr__cap_mim_m3_1` on SKY130, top plate first), and the kit's generator draws the unit once. You give the primitive the groups' top-plate nets with their unit counts, the bottom-plate net and the dummy net.

```python
groups = {"CA": 2, "CB": 2, "CC": 4}
block = CapArray(kit, circuit, "caparray", groups, bottom="BOT", dummy="DUM").build(layout)
guardring.surround(block, kit, "substrate", "VSS")
```

![The caparray cell](caparray.png)

The picture shows metal 3 (blue), the MIM top plates (green), metal 4 (orange), metal 5 (red) and the tap of the substrate ring. It is drawn from the built cell by `doc/draw_caparray.py`, whose first lines give the command.

## Pattern and wiring

The middle row holds the groups in the order CC CA CB CC CC CB CA CC, so that every group's centroid lies on the centre of the row. The rows above and below and one unit at each end are dummies. Each dummy is shorted by a metal-4 bridge from its top plate to its bottom-plate contact, and the dummies are joined on metal 3 along their rows and tied to `DUM`. The bottom plates of the groups are joined by a narrow metal-3 spine along the middle row.

Every unit has one metal-5 strap from its top plate to a metal-4 track in the channel above or below the array. The strap's via4 lands in the middle of the top plate. Magic cannot stack a via4 on a MIM contact, so the via4 cuts the plate's contact, and where that would leave pieces of the contact under 0.32 um wide beside it (a side under 2.32 um on SKY130, where the generator draws four cuts a row), the via4 moves flush with the plate's edge along that side: the left edge across the width, the edge toward its channel along the length. Every unit of a channel has its via4 in the same place. The two groups of two units take one channel each, and the group of four sends its two outer units up and its two inner units down, with a track in both channels. Each channel is closed by a shield track of the dummy net on both sides, and every strap runs over every signal track of its channel. At each end of the array, metal-5 ties join the shields and the two tracks of the larger group, and each smaller group has a stub half as long as that tie. Per unit, every group then has the same length of track, strap and tie, the same number of crossings over foreign tracks and the same neighbours.

| Requirement | Error when it is not met |
| --- | --- |
| no device in the schematic but MIM units | `PatternError` naming every other device |
| all units of one model and size | `PatternError` naming the unit and giving both models or sizes |
| each unit's nets are a group's top net and the bottom net, or the dummy net on both plates | `PatternError` naming the unit |
| two groups of one even count and at most one group of twice that count | `PatternError` saying what the array takes |
| as many dummies as the ring holds (22 for eight units) | `PatternError` giving both counts |
| a side within the kit's range (2 to 30 um on SKY130), in whole steps of 10 nm, since the generator centres the plates and draws a side of an odd multiple of 5 nm 5 nm larger | `DeviceSizeError` giving the nearest sizes that it draws, raised when the array is made, before the generator runs |

A group with fewer units in the schematic than the pattern holds leaves its last sites empty, so that a missing unit reaches LVS, the centroid check and the benches instead of stopping the build.

## Figures

The `caparray` demonstration cell has units of 7.6 by 7.6 um. These figures come from `signoff run signoff/primitives_sky130.toml` on 2026-12-21, on the extracted layout, with every net other than the driven group at AC ground (`benches/sky130/caparray_ac.sp`).

| Corner | C(CA) | C(CB) | C(CC) | Ratio error, CA / CB / CC |
| --- | --- | --- | --- | --- |
| tt | 294.84 fF | 294.84 fF | 589.78 fF | -0.005 / -0.005 / +0.010 % |
| ss_hot | 329.08 fF | 329.08 fF | 658.25 fF | -0.005 / -0.005 / +0.009 % |
| ff_cold | 263.20 fF | 263.20 fF | 526.50 fF | -0.006 / -0.006 / +0.012 % |

The limit of the ratio error is 0.1 %. At tt the kit's model gives 120.13 fF for each unit, so the wiring adds about 27.3 fF per unit. The same run found the cell clean in DRC and LVS, with an area of 6064.8 um². `make check` on the same build finds the three centroids within 0.0 nm and the coupling of `CA` and `CB` to every other net within 0.0004 fF of each other.

An earlier form of the routing, with all tracks in one channel above the array, left the group of four with fewer strap crossings over foreign tracks per unit than the groups of two. That gave ratio errors of -0.18 % to +0.11 % at ff_cold, measured with the same bench.
