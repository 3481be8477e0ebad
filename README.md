# wiscap

wiscap places and wires analog devices for matching on open PDKs. The kit's own generators draw each transistor, and wiscap arranges the fingers of matched devices in common-centroid order, adds dummies, routes every net on equal terms and closes a guard ring around the block. Every device size comes from the xschem schematic, so the layout follows the schematic and never the other way round.

This release draws on SKY130 (1.8 V devices) and IHP SG13G2 (1.2 V CMOS). On SKY130 the differential pair, the current mirror and the common-centroid MIM array are built, with substrate, n-well and deep n-well isolation rings. On SG13G2 the same primitives draw the pair and the mirror with substrate, n-well and `nBuLay` isolation rings. Six layout checks read the built layout and its extraction on both kits: every ring is closed, every matched set has one centroid, mirror-partner nets see equal coupling, every device is drawn with the W, L and finger count of its schematic to the nm, every extracted net carries a name of the schematic, and every matched set keeps the dummies that its intent gives. The switched-capacitor converter that proves the library is drawn on SKY130 as a transistor-level schematic and meets every row that its benches measure there at the three corners. Its layout, its SG13G2 version and the SG13G2 MIM array are listed as open in `signoff/pending`.

## Getting started

You need the tools that the machine provides: Magic, xschem, ngspice, netgen and KLayout on `PATH`, the kits under `$PDK_ROOT` (`sky130A` and `ihp-sg13g2`), and the `signoff` command. Magic draws the SKY130 devices and KLayout the SG13G2 ones. Install the package in a virtual environment, then run the two commands.

```
python3 -m venv .venv && .venv/bin/pip install -e '.[test]'
export PATH=$PWD/.venv/bin:$PATH
make         # build, extract, check and sign off every configuration
make test    # pytest
```

`make` runs these targets in order.

| Target | Does |
| --- | --- |
| `make build` | netlists every schematic with xschem into `build/KIT/netlist/` and draws every cell into `build/KIT/gds/`, for both kits, and netlists the SKY130 converter, which has no layout yet |
| `make extract` | `signoff extract` on each kit's configuration, into `build/KIT/extracted/` |
| `make check` | the guard-ring, centroid, wiring-balance and dummy checks on every cell that `designs/DESIGN/intent.toml` lists, and the size and named-net checks on every cell, on both kits (`make check ONLY=guardring KITS=sg13g2` runs one check on one kit) |
| `make signoff` | `signoff run` whole on each configuration (`primitives_sky130`, `cvc_sky130`, `primitives_sg13g2`), one after another |

`.ci/run` installs what it uses, builds everything from source, runs `make test`, signs off every configuration and prints `signoff/pending`.

## Sign-off

The project needs the machine's `signoff` command. It runs the kit's DRC and LVS, extracts the layout, and runs the benches in `benches/KIT/` on the extracted netlist at every corner of the locked specification in `signoff/NAME.limits.toml`. The pair and the mirror are extracted with wiring resistance and capacitance (`parasitics = "rc"`), and the capacitor array and the ring cells with capacitance only (`parasitics = "c"`), as `signoff/primitives_sky130.toml` and `signoff/primitives_sg13g2.toml` set. Only the last line `SIGNOFF PASS` of a run means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason, and the list also names every part of the plan that is not built yet, so no release is cut while it holds a row.

## Cells

The demonstration cells are in `designs/primitives/`. Their schematics and symbols are in `designs/primitives/KIT/`, and their placement, shared by both kits, is in `designs/primitives/layout.py`. `designs/primitives/KIT/schematics.py` writes the generated schematics and a symbol for every cell.

### SKY130

| Cell | Contents | Rated current |
| --- | --- | --- |
| `diffpair` | nfet_01v8 pair, 8 fingers a side of W = 2 um, L = 0.5 um, units in the order ABBA BAAB, one dummy at each end, substrate ring | 10 uA a side |
| `mirror` | nfet_01v8 1:2 mirror, 4 and 8 fingers of W = 2 um, L = 1 um, units in the order BAB BAB, one dummy at each end, substrate ring | 10 uA in |
| `ring_nwell` | pfet_01v8 1:2 mirror of the same pattern inside an n-well ring on `VDD`, with a substrate ring on `VSS` outside | not rated |
| `ring_dnw` | the nfet pair of `diffpair` in its own p-well `VPW`, isolated by deep n-well closed by an n-well ring on `VDD`, with a substrate ring on `VSS` outside | not rated |
| `caparray` | cap_mim_m3_1 units of 7.6 by 7.6 um in groups of 2, 2 and 4, in the order CC CA CB CC CC CB CA CC, a ring of 22 dummy units, substrate ring | not rated |

These figures come from `signoff run signoff/primitives_sky130.toml` in `HOME=$(mktemp -d) bash .ci/run` on a fresh clone on 2026-12-21, on the extracted netlists, with wiring resistance for the pair and the mirror and capacitance only for the capacitor array.

| Row | Limit | tt | ss_hot | ff_cold |
| --- | --- | --- | --- | --- |
| pair offset (`pair_dc.offset_uv`) | within 50 uV | 1.95 uV | 1.96 uV | 1.94 uV |
| mirror error (`mirror_dc.ratio_error_pct`) | within 0.2 % | 0.055 % | 0.046 % | 0.065 % |
| capacitor ratio error (`caparray_ac.ratio_error_pct`, worst group, on each group's total capacitance) | within 0.1 % | 0.010 % | 0.009 % | 0.012 % |

The same run found all five cells clean in DRC (KLayout and Magic), LVS and extraction, caught both planted faults (an open guard ring, and a length that the generator rounds), and ended in `SIGNOFF PASS`. The ring cells have no rows of their own in the specification. Three more planted faults of the capacitor array, which LVS passes (its end dummies left floating, its tracks stopped short of the ties, and a column of its dummy ring left out), are caught by the named-net and dummy checks, and `signoff run signoff/primitives_sky130.toml` on 2026-12-22 caught all five faults and ended in `SIGNOFF PASS`.

| Cell | Area | Extracted wiring capacitance |
| --- | --- | --- |
| `diffpair` | 84.7 um² | 20.4 fF |
| `mirror` | 106.6 um² | 17.9 fF |
| `ring_nwell` | 170.6 um² | 35.7 fF |
| `ring_dnw` | 249.4 um² | 65.3 fF |
| `caparray` | 6064.8 um² | 277.7 fF |

### SG13G2

The SG13G2 cells are drawn by the same primitives from the kit's `sg13_lv_nmos` and `sg13_lv_pmos`. L = 2 um keeps the pair and the mirror in moderate inversion at their rated currents, with a gm/ID of 17 per volt for the pair and 13 per volt for the mirror at tt, and the tail node sits at 0.27 V with a 1.08 V supply.

| Cell | Contents | Rated current |
| --- | --- | --- |
| `diffpair` | sg13_lv_nmos pair, 8 fingers a side of W = 2 um, L = 2 um, units in the order ABBA BAAB, one dummy at each end, substrate ring | 10 uA a side |
| `mirror` | sg13_lv_nmos 1:2 mirror, 4 and 8 fingers of W = 2 um, L = 2 um, units in the order BAB BAB, one dummy at each end, substrate ring | 10 uA in |
| `ring_nwell` | sg13_lv_pmos 1:2 mirror of the same pattern inside an n-well ring on `VDD`, with a substrate ring on `VSS` outside | not rated |
| `ring_nbl` | the sg13_lv_nmos pair of `diffpair` in its own p-well `VPW`, isolated by `nBuLay` closed by an n-well ring on `VDD`, with a substrate ring on `VSS` outside | not rated |

These figures come from `signoff run signoff/primitives_sg13g2.toml` in the same CI run, on the extracted netlists, with wiring resistance for the pair and the mirror and capacitance only for the ring cells.

| Row | Limit | tt | ss_hot | ff_cold |
| --- | --- | --- | --- | --- |
| pair offset (`pair_dc.offset_uv`) | within 50 uV | 1.05 uV | 1.06 uV | 1.03 uV |
| mirror error (`mirror_dc.ratio_error_pct`) | within 0.2 % | 0.019 % | 0.014 % | 0.023 % |
| capacitor ratio error | within 0.1 % | not measured: the SG13G2 MIM array is not built | | |

All four cells are clean in the kit's KLayout DRC, LVS and extraction, and the run catches the planted open guard ring. It ends in `SIGNOFF OPEN`, because the capacitor ratio row has no array to measure and stands in `signoff/pending`. The ring cells have no rows of their own in the specification.

| Cell | Area | Extracted wiring capacitance |
| --- | --- | --- |
| `diffpair` | 211.5 um² | 43.8 fF |
| `mirror` | 170.1 um² | 23.0 fF |
| `ring_nwell` | 259.1 um² | 25.9 fF |
| `ring_nbl` | 511.6 um² | 53.9 fF |

The random offset of the pair and the random error of the mirror on both kits, as the sigma of 30 mismatch samples beside a Pelgrom hand calculation, are in `doc/primitives.md` under "Random mismatch".

## Converter

The capacitance-to-voltage converter on SKY130 is in `designs/cvc/sky130/`: the `cvc` cell with the ports VDD, VSS, IBIAS, VREFP, VREFN, VCM, CLK, SENSE_P, SENSE_N, SENSE_MASS, OUTP and OUTN, and the `ota`, switch, clock-generator and bias cells that it places. `designs/cvc/sky130/schematics.py` writes every schematic and symbol. Until the layout exists, `signoff run signoff/cvc_sky130.toml` holds the schematic to the locked specification at tt, ss_hot and ff_cold with the benches `transfer`, `power`, `settling` and `ota_ac` in `benches/sky130/`. These figures come from that run in `HOME=$(mktemp -d) bash .ci/run` on a fresh clone on 2026-12-22.

| Row | Limit | tt | ss_hot | ff_cold |
| --- | --- | --- | --- | --- |
| sensitivity | 8.5 to 11.5 mV/fF | 9.881 | 9.100 | 10.739 |
| nonlinearity | at most 0.1 % | 0.00009 | 0.0019 | 0.0028 |
| supply current | at most 10 uA | 5.92 | 5.94 | 5.93 |
| settling error | at most 0.05 % | 0.00005 | 0.0027 | 0.0049 |
| OTA gain | at least 60 dB | 95.0 | 90.4 | 96.6 |
| OTA phase margin | at least 60 degrees | 70.6 | 73.4 | 68.4 |

The offset and noise rows have no bench yet. The same run caught both planted faults, a feedback unit removed on the mass side and on the replica side. `doc/cvc_sky130.md` describes the design, its levels and switches, and the hand calculations that each figure is compared with. `doc/cvc_sky130_study.md` is its design study: the same benches at four crossings of the operating range beside the three corners, the sensitivity against stray capacitance, switch resistance and leakage, supply current by branch, offset shares, a noise estimate and the requirements of the OTA. Its study configurations in `doc/cvc_sky130/` run outside CI with `signoff sim`.

## Sizes

Every primitive is drawn clean in DRC and LVS over the sizes below, and refuses any other size before the kit's generator runs, with a message that gives the nearest size that it draws. `tests/test_sizes.py` holds both ends of each range and the sizes that once failed, for each kit (`tests/cases/sizes.toml` and `tests/cases/sizes_sg13g2.toml`), and runs the drawn ones through signoff's DRC and LVS and the size check.

| Primitive | Size | SKY130 | SG13G2 |
| --- | --- | --- | --- |
| pair, mirror | finger width | 1.36 um (three strip nets) or 1.88 um (four) to 30 um | 1.35 um (three strip nets) or 1.85 um (four) to 10 um |
| pair, mirror | L | 0.26 to 20 um | 0.13 to 10 um |
| pair, mirror | step | 10 nm | 5 nm for the finger width, 10 nm for L |
| MIM array | unit side | 2 to 30 um in 10 nm steps | not built yet |

`doc/primitives.md` explains the patterns, why the pair uses eight fingers a side, the rings and the checks, and `doc/caparray.md` the MIM array. `doc/own_cell.md` builds and signs off a cell of your own, from the schematic to the report. `doc/design_review.rst` lists every finding of the design review of the plan with the test or run that shows it and its state.

## CI time

These times were measured on the 8-core development machine, on 2026-12-21 and, for the rows with the converter, on 2026-12-22. The rows with two cores ran on two of them under `taskset`, the others on all eight. The 2-core measurement of the whole converter laid out, which its budget needs, is listed in `signoff/pending`.

| Run | Cores | Wall time | Core time (user plus system) |
| --- | --- | --- | --- |
| `HOME=$(mktemp -d) bash .ci/run` on a fresh clone, both kits, with the named-net and dummy checks and their three planted faults (2026-12-22) | 8 | 636 s | 20.0 core-minutes |
| the same, before the named-net and dummy checks (2026-12-22) | 8 | 645 s | 20.1 core-minutes |
| the same, before the study's benches and tests (2026-12-22) | 8 | 425 s | 14.4 core-minutes |
| `signoff run signoff/cvc_sky130.toml` alone, the converter's schematic at three corners and its two faults, before the study (2026-12-22) | 8 | 58 s | 3.8 core-minutes |
| the same | 2 | 101 s | 3.3 core-minutes |
| `pytest tests/test_cvc_*.py`, the converter's tests with those of its study's benches (2026-12-22) | 8 | 307 s | 6.8 core-minutes |
| `HOME=$(mktemp -d) bash .ci/run` on a fresh clone, both kits, before the converter (2026-12-21) | 8 | 213 s | 7.4 core-minutes |
| the same | 2 (`taskset -c 0,1`) | 266 s | 6.3 core-minutes |
| `pytest tests/test_sizes.py` alone (37 SKY130 and 38 SG13G2 size cases, 22 and 26 of them drawn, run through DRC and LVS and extracted) | 2 (`taskset -c 0,1`) | 84 s | 2.5 core-minutes |
| `wiscap build primitives --kit sky130` with an empty device cache (five cells) | 8 | 1.9 s | 1.9 s |
| the same with a warm device cache | 8 | 0.6 s | 0.5 s |
| `wiscap build primitives --kit sg13g2` with an empty device cache (four cells) | 8 | 9.6 s | 9.6 s |
| the same with a warm device cache | 8 | 0.7 s | 0.6 s |

Before the SG13G2 backend the CI run took 103 s and 3.1 core-minutes on eight cores. KLayout starts once for each SG13G2 device that the cache lacks, about 2 s a device, which takes most of the SG13G2 build and of the SG13G2 half of the size test.

## Layout of the project

| Path | Contents |
| --- | --- |
| `wiscap/kits/` | `kits.get(name)`, the SKY130 backend, which draws devices with Magic's generators, and the SG13G2 backend, which draws the kit's PCells in KLayout and adds their gate pads; both map the layer roles onto their layers and cache devices under `build/devices/` |
| `wiscap/geometry.py` | vias, cut rows and labelled pins |
| `wiscap/xschem.py` | schematics and symbols written from lists of instances, for the generated schematics |
| `wiscap/netlist.py` | xschem netlisting and the netlist reader |
| `wiscap/primitives/` | the common-centroid row, the differential pair, the mirror, the MIM array and the guard ring |
| `wiscap/checks/` | the guard-ring, centroid, wiring-balance, size, named-net and dummy checks, and the reader of extracted netlists |
| `wiscap/cli.py` | `wiscap build` and `wiscap check` |
| `designs/` | schematics and layout scripts of the demonstration cells, and the converter's schematics |
| `benches/` | ngspice testbenches that signoff runs |
| `signoff/` | configurations, the locked specification and the pending list |
| `tests/` | pytest tests, their cases in `tests/cases/` |
| `doc/` | user guide, with a cell of your own in `doc/own_cell.md`, and the review table `doc/design_review.rst` |
