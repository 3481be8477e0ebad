# wiscap

wiscap places and wires analog devices for matching on open PDKs. The kit's own generators draw each transistor, and wiscap arranges the fingers of matched devices in common-centroid order, adds dummies, routes every net on equal terms and closes a guard ring around the block. Every device size comes from the xschem schematic, so the layout follows the schematic and never the other way round.

This release draws on SKY130 (1.8 V devices). The differential pair, the current mirror and the common-centroid MIM array are built, with substrate, n-well and deep n-well isolation rings. Four layout checks read the built layout and its extraction: every ring is closed, every matched set has one centroid, mirror-partner nets see equal coupling, and every device is drawn with the W, L and finger count of its schematic to the nm. The SG13G2 backend and the switched-capacitor converter that proves the library are listed as open in `signoff/pending`.

## Getting started

You need the tools that the machine provides: Magic, xschem, ngspice, netgen and KLayout on `PATH`, the kits under `$PDK_ROOT`, and the `signoff` command. Install the package in a virtual environment, then run the two commands.

```
python3 -m venv .venv && .venv/bin/pip install -e '.[test]'
export PATH=$PWD/.venv/bin:$PATH
make         # build, extract, check and sign off every configuration
make test    # pytest
```

`make` runs these targets in order.

| Target | Does |
| --- | --- |
| `make build` | netlists every schematic with xschem into `build/KIT/netlist/` and draws every cell into `build/KIT/gds/` |
| `make extract` | `signoff extract` on each configuration, into `build/extracted/` |
| `make check` | the guard-ring, centroid and wiring-balance checks on every cell that `designs/DESIGN/intent.toml` lists, and the size check on every cell (`make check ONLY=guardring` runs one alone) |
| `make signoff` | `signoff run` whole on each configuration, one after another |

`.ci/run` installs what it uses, builds everything from source, runs `make test`, signs off every configuration and prints `signoff/pending`.

## Sign-off

The project needs the machine's `signoff` command. It runs the kit's DRC and LVS, extracts the layout with wiring resistance and capacitance, and runs the benches in `benches/KIT/` on the extracted netlist at every corner of the locked specification in `signoff/NAME.limits.toml`. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason, and the list also names every part of the plan that is not built yet, so no release is cut while it holds a row.

## Cells

The demonstration cells are in `designs/primitives/`. Their schematics are in `designs/primitives/sky130/` and their placement is in `designs/primitives/layout.py`.

| Cell | Contents | Rated current |
| --- | --- | --- |
| `diffpair` | nfet_01v8 pair, 8 fingers a side of W = 2 um, L = 0.5 um, units in the order ABBA BAAB, one dummy at each end, substrate ring | 10 uA a side |
| `mirror` | nfet_01v8 1:2 mirror, 4 and 8 fingers of W = 2 um, L = 1 um, units in the order BAB BAB, one dummy at each end, substrate ring | 10 uA in |
| `ring_nwell` | pfet_01v8 1:2 mirror of the same pattern inside an n-well ring on `VDD`, with a substrate ring on `VSS` outside | not rated |
| `ring_dnw` | the nfet pair of `diffpair` in its own p-well `VPW`, isolated by deep n-well closed by an n-well ring on `VDD`, with a substrate ring on `VSS` outside | not rated |
| `caparray` | cap_mim_m3_1 units of 7.6 by 7.6 um in groups of 2, 2 and 4, in the order CC CA CB CC CC CB CA CC, a ring of 22 dummy units, substrate ring | not rated |

These figures come from `signoff run signoff/primitives_sky130.toml` on 2026-12-21, on the extracted netlist with wiring resistance (`parasitics = "rc"`).

| Row | Limit | tt | ss_hot | ff_cold |
| --- | --- | --- | --- | --- |
| pair offset (`pair_dc.offset_uv`) | within 50 uV | 1.95 uV | 1.96 uV | 1.94 uV |
| mirror error (`mirror_dc.ratio_error_pct`) | within 0.2 % | 0.055 % | 0.046 % | 0.065 % |
| capacitor ratio error (`caparray_ac.ratio_error_pct`, worst group, on each group's total capacitance) | within 0.1 % | 0.010 % | 0.009 % | 0.012 % |

The same run found all five cells clean in DRC (KLayout and Magic), LVS and extraction, caught both planted faults (an open guard ring, and a length that the generator rounds), and ended in `SIGNOFF PASS`. The ring cells have no rows of their own in the specification.

| Cell | Area | Extracted wiring capacitance |
| --- | --- | --- |
| `diffpair` | 84.7 um² | 20.4 fF |
| `mirror` | 106.6 um² | 17.9 fF |
| `ring_nwell` | 170.6 um² | 35.7 fF |
| `ring_dnw` | 249.5 um² | 65.3 fF |
| `caparray` | 6064.8 um² | 277.7 fF |

## Sizes

Every primitive is drawn clean in DRC and LVS over the sizes below, and refuses any other size before the kit's generator runs, with a message that gives the nearest size that it draws. `tests/test_sizes.py` holds both ends of each range and the sizes that once failed, for each kit (`tests/cases/sizes.toml` and `tests/cases/sizes_sg13g2.toml`), and runs the drawn ones through signoff's DRC and LVS and the size check.

| Primitive | Size | SKY130 | SG13G2 |
| --- | --- | --- | --- |
| pair, mirror | finger width | 1.36 um (three strip nets) or 1.88 um (four) to 30 um | 1.35 um (three strip nets) or 1.85 um (four) to 10 um |
| pair, mirror | L | 0.26 to 20 um | 0.13 to 10 um |
| pair, mirror | step | 10 nm | 5 nm for the finger width, 10 nm for L |
| MIM array | unit side | 2 to 30 um in 10 nm steps | not built yet |

`doc/primitives.md` explains the patterns, why the pair uses eight fingers a side, the rings and the checks, and `doc/caparray.md` the MIM array. `doc/design_review.rst` lists every finding of the design review of the plan with the test or run that shows it and its state.

## CI time

These times were measured on 2026-12-21. The rows marked with two cores ran on two cores of the 8-core development machine (`taskset -c 6,7`), the others on all eight. The 2-core measurement of the whole converter that its budget needs is listed in `signoff/pending`.

| Run | Cores | Wall time | Core time (user plus system) |
| --- | --- | --- | --- |
| `HOME=$(mktemp -d) bash .ci/run` on a fresh clone, with the SG13G2 size cases | 2 | 253 s | 6.2 core-minutes |
| `pytest tests/test_sizes.py` alone (37 SKY130 and 30 SG13G2 size cases, 22 and 21 of them drawn, run through DRC and LVS and extracted) | 2 | 74 s | 2.2 core-minutes |
| `HOME=$(mktemp -d) bash .ci/run` on a fresh clone, before the SG13G2 size cases | 8 | 103 s | 3.1 core-minutes |
| `pytest tests/test_sizes.py` alone, SKY130 cases only | 8 | 30 s | 0.9 core-minutes |
| `make build` with an empty device cache (all five cells) | 8 | 2.1 s | 2.0 s |
| the same with a warm device cache | 8 | 0.7 s | 0.5 s |

The SKY130 size cases and the size check raised the CI run from 85 s and 2.4 core-minutes to 103 s and 3.1 core-minutes. In the 2-core size test, each kit's sign-off takes about half of the 74 s, and most of the SG13G2 half goes to 21 KLayout runs of about 2 s each, drawn in parallel.

## Layout of the project

| Path | Contents |
| --- | --- |
| `wiscap/kits/` | `kits.get(name)` and the SKY130 backend, which draws devices with Magic's generators and caches them under `build/devices/` |
| `wiscap/geometry.py` | vias, cut rows and labelled pins |
| `wiscap/netlist.py` | xschem netlisting and the netlist reader |
| `wiscap/primitives/` | the common-centroid row, the differential pair, the mirror, the MIM array and the guard ring |
| `wiscap/checks/` | the guard-ring, centroid, wiring-balance and size checks, and the reader of extracted netlists |
| `wiscap/cli.py` | `wiscap build` and `wiscap check` |
| `designs/` | schematics and layout scripts of the demonstration cells |
| `benches/` | ngspice testbenches that signoff runs |
| `signoff/` | configurations, the locked specification and the pending list |
| `tests/` | pytest tests, their cases in `tests/cases/` |
| `doc/` | user guide and the review table `doc/design_review.rst` |
