# Primitives

A primitive takes the kit, the schematic devices that it arranges and a few options, and returns a `Block`: a `klayout.db` cell, its pins, the gate areas of each matched group, and the rings that it drew. Sizes always come from the schematic netlist that xschem writes, read by `wiscap.netlist.read_cell`.

## Kits and layer roles

Primitives and checks name layer roles, never a kit's layers. Each kit module maps the roles onto its own layers, gives the rules that placement needs under the same role names, and draws its devices. `wiscap.kits.get("sky130")` and `wiscap.kits.get("sg13g2")` return the two kits, and any other name raises `UnknownKit`.

| Role | SKY130 | SG13G2 |
| --- | --- | --- |
| `active`, `tap` | diff 65/20, tap 65/44 | Activ 1/0 for both |
| `poly` | poly 66/20 | GatPoly 5/0 |
| `contact` | licon 66/44 | Cont 6/0 |
| `local`, `local_cut` | li1 67/20, mcon 67/44 | none: a Cont lands on Metal1 |
| `metal1` to `metal5`, `via1` to `via4` | met1 to met5, via to via4 | Metal1 to Metal5, Via1 to Via4 |
| `mim` | capm 89/44 | MIM 36/0 |
| `nwell`, `isolation` | nwell 64/20, dnwell 64/18 | NWell 31/0, nBuLay 32/0 |
| `pplus`, `nplus` | psdm 94/20, nsdm 93/44 | pSD 14/0, and for `nplus` Activ outside pSD, which the kit declares in `implied` |
| pins and port texts | datatype 16 of the metal | datatype 2 for pins, 25 for texts |

Messages name the kit's own layers, so a SKY130 ring reports `li1 is open` and an SG13G2 one `Metal1 is open`. Both kits cache each device under `build/devices/` by a hash of its parameters, and both refuse a size that the generator would not draw exactly before it runs.

## Transistor row

The differential pair and the current mirror are both one row of fingers in a single diffusion, drawn by the kit's generator as one multi-finger device with gate pads above and below every finger. On SKY130 Magic's generator draws the pads. On SG13G2 KLayout draws the kit's `nmos` or `pmos` PCell, which has no gate contact, and the kit module adds a GatPoly pad with one Cont and a Metal1 pad to each finger, 0.18 um off the Activ on both sides. A unit is two fingers around a shared drain strip, with the sources on the outer strips, so neighbouring units of different devices share a source strip. Dummy fingers (`nf=1` devices in the schematic) sit at both ends of the row.

Each strip is joined by a via to a metal-2 bar of its net, kept a metal-2 space clear of the gate pads, with the first group's drain above the shared source bar and the other drains below it. The first gate net is joined on a metal-2 bar over the upper gate pads and a second gate net under the lower ones. Where a gate net is also a drain (the diode-connected reference of a mirror), short connectors at both ends of the row join the two bars. Dummy gates are tied to the ring. Every port is labelled once, at the middle of its bar.

| Requirement | Error when it is not met |
| --- | --- |
| every device of the schematic is placed, as a matched device or a dummy | `PatternError` naming every device that is not |
| every device of the row has the same model, L and finger width | `PatternError` naming the device and giving both values |
| matched devices share one source net and have even `nf` | `PatternError` giving the nets or the `nf` |
| dummies come in pairs, with `nf=1`, touch the source net, and have their gate on the ring's net | `PatternError` giving the dummy's value |
| at most two gate nets | `PatternError` |
| the finger width holds one bar for each strip net | `PatternError` giving the narrowest finger that does |
| L is long enough for a gate contact on both sides of every finger | `PatternError` giving the shortest L that is |
| a finger's width and L lie within the kit's range, in whole steps that the generator draws exactly | `DeviceSizeError` giving the nearest sizes that it draws |

Every refusal is raised before the generator runs, so nothing is drawn or cached for a size that the row cannot take. A device name that the schematic lacks raises a `NetlistError` that gives its netlist name, since xschem writes the kit's devices with `spiceprefix=X` (`XMA` for `MA`), or else lists the devices there are.

## Sizes

These are the sizes that a row accepts on SKY130. A size outside them is refused with the message in the table above.

| Parameter | Range |
| --- | --- |
| finger width (W/nf) | 0.32 um a strip net plus 0.2 um between nets, up to 30 um: 1.36 um for a pair or a mirror of one output, 1.88 um for a mirror of two outputs |
| L | 0.26 to 20 um |
| step of both | 10 nm, because the generator centres diffusion and gate on the 5 nm grid |
| units of two fingers a group | any counts that meet at the centre (see "Unit order"); the size cases draw 2 to 16 units a side and mirrors up to 1:8 |
| dummies | pairs, one half at each end |

Below L = 0.26 um the generator places one gate contact a finger, on alternate sides, and a row that joins each gate net from its own side cannot use it. The upper bound of 30 um on a finger follows the generator's own estimate for diffusion within 15 um of a tap. The bound of 20 um on L is the longest L run through sign-off here. Strip bars are spread over the finger and kept narrower than 3 um, so that they never become wide metal 2, which needs 0.28 um of space.

On SG13G2 a row accepts the following sizes.

| Parameter | Range |
| --- | --- |
| finger width (W/ng) | 0.29 um a strip net plus 0.21 um between nets and 30 nm on each side, up to 10 um: 1.35 um for a pair or a mirror of one output, 1.85 um for a mirror of two outputs |
| L | 0.13 to 10 um |
| step | 5 nm for the finger width and 10 nm for L, because each gate pad is centred on its gate |
| units, dummies and pattern | as on SKY130 |

The 30 nm on each side keeps the strip bars a Metal2 space (0.21 um) from the gate pads, which sit 0.18 um off the diffusion. Metal2 wider than 0.39 um needs 0.24 um of space, so the bars stop at 0.38 um and are spread over wider fingers. The upper limits of 10 um are the kit's PCell maxima. A PMOS row sits in an n-well ring whose n+ tap is Activ without pSD, with NWell reaching 0.24 um past the tap, and the size cases close a substrate ring around it. SG13G2 has no MIM array in wiscap yet.

The test `tests/test_sizes.py` draws every case of `tests/cases/sizes.toml` (SKY130) and `tests/cases/sizes_sg13g2.toml` (SG13G2), runs each kit's drawn cases through signoff's DRC and LVS in one run, extracts them, and compares every device with its schematic by the size check. The SKY130 list holds two or more cases for each kind of failure that random sizes once showed (bars off the grid, gate pads under metal 1's minimum area, sizes that the generator rounds, wide strip bars), the refusals for narrow fingers and short L, and both ends of every range. The SG13G2 list holds both ends of every range, sizes off the kit's steps, fingers of 5 and 10 um with spread bars, eight units a side, a 1:3 mirror, two dummies a side, PMOS pairs and mirrors, pairs in the `nBuLay` isolation ring (from the narrowest finger to 10 um, L up to 10 um and twelve units a side), and six random sizes drawn once with a fixed seed. A refused case must fail before the kit's generator runs, with the words that the list gives. The cases of a list are drawn in parallel over the cores that the process may use.

Contact rows of a ring are centred on their side and snapped down onto the 5 nm grid. Without the snap, a finger width of an odd count of 5 nm steps (1.375 um, say) left half a grid step beside the rows, and every ring contact failed SG13G2's off-grid rule. Each KLayout run has a temporary folder of its own, because the kit's PCell library writes and deletes fixed file names there, and two runs at once failed with `KLayout has no SG13_dev library`.

## Unit order

The units are ordered so that the centroids of all groups fall on the centre of the row. A row is a palindrome, so each group needs an even count of units, except that one group may have an odd count when the total is odd. Other counts (a 1:3 mirror, say) raise a `PatternError` that asks for doubled fingers or two rows.

Where every count divides by four, the row is built from two palindromes with the groups taking turns at the front, as in ABBA BAAB. Both end strips of a row carry the current of one finger, where inner source strips carry two, so the fingers next to them see less source resistance. In a single palindrome such as ABBA both ends belong to one side. The extracted pair with two units a side, ordered ABBA, shows an offset of -64 uV at every corner, and the same pair with four units a side, ordered ABBA BAAB, shows 2 uV. Both figures come from the tests in `tests/test_cases.py` and from `signoff run signoff/primitives_sky130.toml` on 2026-12-21. The pair therefore has eight fingers a side.

The mirror's counts of 2 and 4 units do not divide by four, so it is ordered BAB BAB, with the output at both ends. Its extracted ratio error is 0.046 to 0.065 % against a limit of 0.2 %.

## Guard rings

`wiscap.primitives.guardring.draw` draws a closed ring around a hole, and `guardring.surround` closes one more ring around everything that a block holds so far and labels its net if the block has no pin on it yet. Every ring has tap, local interconnect where the kit has it, and metal 1 on the same four sides, 0.41 um wide on SKY130 and 0.3 um on SG13G2, with contact rows that stop short of the corners. SG13G2 has no n+ implant layer: its n+ tap is Activ where pSD is not drawn, so the ring draws no implant there, and the kit module declares `nplus` as the tap role less `pplus`, which is how the guard-ring check finds the n+ tap. Widths, enclosures and spacings come from the kit's rules table.

| Kind | Drawn | Net |
| --- | --- | --- |
| `substrate` | p+ tap ring | the substrate, or an isolated p-well |
| `nwell` | n+ tap ring, with n-well over the whole ring and everything inside it | the n-well's supply |
| `isolation` | the kit's isolation layer under the block (deep n-well on SKY130, `nBuLay` on SG13G2), closed by an n-well loop that reaches inside its edge (1.03 um on SKY130, 1.0 um on SG13G2) and 0.4 um outside it, with an n+ tap ring along the loop | the n-well's supply |

A transistor row draws its own body ring: a substrate ring around NMOS fingers and an n-well ring around PMOS fingers. The ring carries the devices' body net from the schematic, and the dummy gates are tied to it.

An isolated NMOS block is built in three rings. The row's own p+ ring taps the isolated p-well, which is a net of its own in the schematic (`VPW` in `ring_dnw` and `ring_nbl`). The isolation ring around it holds the isolation layer, and a substrate ring outside taps the substrate. Magic extracts no well diode, so the schematic holds none. With the deep n-well taken out of `ring_dnw`, signoff's LVS reports that `VPW` and `VSS` are shorted.

On SG13G2 the kit's `isolbox` is not used, because Magic does not extract it, and `nBuLay` reaches 1 um under the n-well loop (both from "wiscap architecture", section "Kit facts"). The loop runs on 0.4 um past the edge of `nBuLay`, as in the kit's own `isolbox`, so it is 1.4 um wide. The kit's DRC deck treats every part of an n-well wider than 2.99 um as holding a buried layer 1 um in from its edge and checks the NBL rules on it, so the wide n-well of `ring_nwell` is checked as if it had one, and the narrow loop of `ring_nbl` adds none to the drawn `nBuLay`. With `nBuLay` taken out of `ring_nbl`, signoff's LVS reports "the ports VPW and VSS are shorted (that net is the substrate's)" (`tests/test_guardring_sg13g2.py::test_lvs_of_ring_nbl_without_nbulay`).

The ring cells cost area and wiring capacitance as below, from `signoff run` of both primitives configurations in the fresh-clone CI run on 2026-12-21, extracted with capacitance only. Each ring cell holds the pair or the mirror of its kit's demonstration cells.

| Kit | Cell | Rings | Area | Extracted wiring capacitance |
| --- | --- | --- | --- | --- |
| SKY130 | `ring_nwell` | n-well, substrate | 170.6 um² | 35.7 fF |
| SKY130 | `ring_dnw` | p-well tap, deep n-well isolation, substrate | 249.4 um² | 65.3 fF |
| SG13G2 | `ring_nwell` | n-well, substrate | 259.1 um² | 25.9 fF |
| SG13G2 | `ring_nbl` | p-well tap, `nBuLay` isolation, substrate | 511.6 um² | 53.9 fF |

The guard-ring check (`wiscap check DESIGN --kit KIT`, and `make check`) reads the built GDS and `designs/DESIGN/intent.toml`, which names each ring of each cell, its kind, its net and what it protects (`gates`, `plates` for MIM top plates, or another ring as `ring:NAME`). It finds every ring from the layout's own shapes and reports a ring that lacks a layer, is open anywhere, or does not enclose what it protects.

## Layout checks

`wiscap check DESIGN --kit KIT` runs six checks on every cell of the design, five of them reading `designs/DESIGN/intent.toml`, and `make check` runs it for each kit. Each check prints one line for each ring, set or cell it judges and fails on any input that it cannot read. A cell with no `[[balance]]` entry, such as the mirror, whose `IN` and `OUT` differ by design, passes the wiring-balance check with a line saying that there was nothing to compare, and so does a design whose intent has no `[[balance]]` at all.

| Check | Intent table | Passes when |
| --- | --- | --- |
| guard ring | `[[ring]]`: kind, net and what the ring protects | the ring is found from the layout's shapes on every layer of its kind, forms one closed loop no narrower anywhere than the layer's minimum width, has cuts on each side between the corner squares, and encloses its gates, its MIM top plates or the inner ring it names. An n-well ring's n-well covers all of its hole, and no port label on a ring's metal 1 names another net |
| centroid | `[[match]]`: groups, each named by its gate and drain nets (or its top-plate net for MIM units), and the unit counts | the area-weighted centroids of all groups lie within 5 nm of each other, with no unit missing and none of another size; a MIM unit counts where its top plate lies over metal 3 |
| wiring balance | `[[balance]]`: partner nets and the design's limit in fF | C(A, X) equals C(B, X') within the limit for every partner pair (A, B) in `build/KIT/extracted/CELL.spice`, where X' is the partner of X or X itself for a shared net |
| sizes | none | every device of `build/KIT/netlist/CELL.spice` is drawn in `build/KIT/extracted/CELL.spice`: grouped by model, gate, drain and source in either order, and body (or top and bottom plate), each group's fingers (W/nf, nf times, and L) or MIM units (W and L) are the same multiset in whole nm on both sides, with no device on either side that the other lacks |
| named nets | `[[floating]]`: a net that may float, with its reason | every net of `build/KIT/extracted/CELL.spice` carries a name of the schematic (a net `n` inside the call `x1` is `x1_n`), or is listed with a reason. An entry for a net that the extraction lacks fails, so a listing cannot outlive its cause |
| dummies | `dummies = { net = "VSS", count = 2 }` in each `[[match]]`: the net that holds the dummies and their number, in fingers of a row or units of an array | the schematic holds that many dummies of the set's model on that net, and the extraction has exactly that many devices on the same nets as the schematic's dummies (drain and source in either order). A set without a dummy count fails, and `count = 0` declares a set drawn without dummies |

LVS merges parallel devices and drops dummies whose terminals are all tied, and it does not report metal that joins nothing, so the last two checks stand where LVS is silent. Three planted bugs of the MIM array show them at work, each in `tests/test_layout_faults.py` and as a `[[fault]]` of `signoff/primitives_sky130.toml`:

| Bug | What the layout loses | Caught by |
| --- | --- | --- |
| `floating_end_dummies` | the via from each dummy at the ends of the middle row to its strap | named nets (two unnamed nets), dummies (20 of 22 on `DUM`) and sizes (units on unnamed nets) |
| `short_tracks` | the tracks stop one pitch short of the right-hand tie columns, so the ties float | named nets |
| `missing_dummy_column` | one outer column of three dummy units | dummies (19 of 22 on `DUM`) |

signoff's LVS accepts sizes within 1 %, so the size check is the one that catches a generator's rounding. The kit refuses such sizes before drawing, and the fault `rounded_length` (`tests/faults/rounded_length.patch`) takes that refusal away and draws the mirror from L = 1.015 um. Its fingers come out 1.02 um long, LVS passes them, and the size check reports `XMR: fingers L 1015 nm in the schematic, 1020 nm drawn (drawn 5 nm longer)`, both in `tests/test_size_check.py` and as a `[[fault]]` of `signoff/primitives_sky130.toml`. The check compares nets by name, so a net that the schematic leaves unnamed fails it.

The centroid check counts one gate as a unit, so the pair's intent has eight units a side where the row speaks of four units of two fingers. On the built cells every set lies within 0.0 nm, and the pair's worst coupling difference is 0.023 fF (C(DP, INP) against C(DN, INN)), from `make check` on 2026-12-21. The balance figure was compared with a hand calculation of a 20 by 20 um plate of metal 2 over metal 1, in `tests/test_balance_check.py`. The extraction gives 53.5 fF against 51.2 fF from the plate formula with the kit's layer heights and a permittivity of 3.9.

## Testbenches

| Bench | Prints | Conditions |
| --- | --- | --- |
| `benches/KIT/pair_dc.sp` | `offset_uv`, the differential input at which both drain currents are equal, and `gm_id`, the slope of the drain-current difference there over the side current | 20 uA tail, both drains held at 0.6 VDD, common mode 0.5 VDD, the input swept over plus and minus 30 mV in 5 uV steps |
| `benches/KIT/mirror_dc.sp` | `ratio_error_pct`, the output current against `ratio` times the input current | 10 uA into IN, OUT held at the voltage of IN, `.param ratio = 2` |

Both kits have the two benches, with the same conditions at their own supply. A positive offset means that the INP side needs the higher gate voltage. The sweep is wide enough for the random offset of a mismatch sample, so every one of 30 samples finds its crossing on both kits.

A side made 0.1 % wider moves the offset by about 0.001 over gm/ID, away from the wider side. On the schematic at tt, `tests/test_cases.py` gives these figures and holds each shift within 20 % of the prediction in both orders.

| Kit | gm/ID | INP side 0.1 % wider | INN side 0.1 % wider | 0.001 over gm/ID |
| --- | --- | --- | --- | --- |
| SKY130 | 20.3 per volt | -53.6 uV | +53.6 uV | 49.2 uV |
| SG13G2 | 17.0 per volt | -69.8 uV | +69.8 uV | 58.8 uV |

The shift is larger than the prediction because a 2 um finger 0.1 % wider carries more than 0.1 % more current, by 17 % on SG13G2. A mirror output 1 % wider gives 1.14 % more current there.

On SKY130 the mirror reads 0.39 % at ss_hot and -0.54 % at ff_cold on its schematic, past the 0.2 % row, while its layout reads within 0.07 % at every corner. The kit's models scale each corner's threshold shift by a factor of the instance's own W and L, and the schematic holds `MR` as one instance of 8 um and `MO` as one of 16 um, where the extracted netlist holds both as fingers of 2 um. With `MO` written as two instances of 8 um, the schematic reads 0.000 % at all three corners (`signoff sim` with `--schematic`, 2026-12-21). Write matched devices as instances of equal W when you judge a SKY130 ratio on the schematic.

## Random mismatch

The rows of the specification hold the offset and the ratio error that the drawn layout gives without mismatch. Every pair and mirror of these sizes also carries a random part, which is given here as the sigma of 30 mismatch samples with fixed seeds at tt, beside a Pelgrom hand calculation from the kit's own mismatch terms.

### Kit mismatch terms

Each instance of a transistor draws its own values, with a sigma that falls as one over the square root of its W times L.

| Kit | Device | A_VT of one device | A_beta of one device | Terms not scaled with area | Where the kit defines them |
| --- | --- | --- | --- | --- | --- |
| SKY130 | `nfet_01v8` | 3.356 mV um (`sw_mm_vth0_sky130_fd_pr__nfet_01v8`), times the size factor below | none | none | `models_global.spice` and the subcircuit in `models_fet.spice` of `libs.tech/combined/continuous` |
| SG13G2 | `sg13_lv_nmos` | 3.9 mV um (`sg13g2_lv_nmos_delvto_mm`) | 0.5 % um (`sg13g2_lv_nmos_factuo_mm`, on the mobility) | 4 nm of W and 2 nm of L (`sg13g2_lv_nmos_dw_mm`, `sg13g2_lv_nmos_dl_mm`) | `sg13g2_moslv_mismatch.lib` and the subcircuit in `sg13g2_moslv_mod_mismatch.lib` |

For two equal devices, A_VT in Pelgrom's sense is the square root of 2 times the figure of one device (4.746 mV um on SKY130, 5.515 mV um on SG13G2). signoff's decks include the combined continuous models of SKY130, in which the oxide term is commented out, so `nfet_01v8` draws a threshold shift alone. The older library under `libs.tech/ngspice` also varies `voff` and `toxe`, and no run here uses it.

The SKY130 threshold term passes through the same size factor as the corner shift, (0.008·8/L + 0.992)(0.035·7/W + 0.965)(0.001·56/(W L) + 0.999) with W and L in um, and the factor is evaluated for each instance. The schematic holds each side as one instance of W = 16 um, and the extracted netlist holds one instance per finger of W = 2 um. By the model alone, the extracted pair therefore carries 16 % more random offset than its schematic and the mirror 12 % more, so both netlists have a hand figure of their own.

### Hand calculation

A side's threshold sigma is A_VT over the square root of W L (times the size factor on SKY130), and its gain sigma adds A_beta over the square root of W L and the drawn width and length terms. The pair's offset sigma is the square root of the sum of both sides' threshold variances plus both sides' gain variances over (gm/ID)². The mirror's error sigma is the square root of (gm/ID)² times the sum of both threshold variances, plus both gain variances. Where a side is split into one instance per finger, each finger is computed alone and the side's sigma is the finger's over the square root of the finger count.

gm/ID is taken on the schematic at tt, at 10 uA a side for the pair and 10 uA into the mirror. The pair bench prints it as `gm_id`, the slope of the drain-current difference at the crossing divided by the side current. The mirror's comes from `benches/KIT/mirror_op.sp`, an operating point that divides the gm of `MR` by its drain current (`@m[gm]` and `@m[id]` on SKY130, `@n[gm]` and `@n[ids]` of the PSP model on SG13G2). That deck names devices inside the cell, so it runs on the schematic only.

| Kit | Pair (`MA`, `MB`) | gm/ID of the pair | Mirror (`MR`, `MO`) | gm/ID of `MR` |
| --- | --- | --- | --- | --- |
| SKY130 | W = 16 um in 8 fingers, L = 0.5 um | 20.31 per volt | W = 8 and 16 um in 4 and 8 fingers, L = 1 um | 15.59 per volt |
| SG13G2 | W = 16 um in 8 fingers, L = 2 um | 17.00 per volt | W = 8 and 16 um in 4 and 8 fingers, L = 2 um | 13.42 per volt |

These values come from the following command on 2026-12-21, with `sg13g2` in place of `sky130` for the second kit.

```
taskset -c 3,4,5 signoff sim doc/mismatch/sky130.toml pair_dc mirror_op --corner tt --schematic --samples 0 -j 2 \
    --out build/mismatch/sky130/gm_id
```

`doc/mismatch.py` reads the terms from the kit's files and the sizes from the schematics, and fails with the file and the term it cannot read. It also fails if the kit's subcircuit holds a random term other than those in the table above. Given the `spec/values.csv` of a sample run, it prints the sigma and the mean of each row beside the hand figure, and fails on a sample that is missing, repeated or not a number. Add `--per-finger` for an extracted netlist, `--samples N` for a run of another count and `--schematics FOLDER` for schematics outside `designs/primitives/KIT`.

```
python doc/mismatch.py --kit sky130 --pair-gm-id 20.31 --mirror-gm-id 15.59 --per-finger \
    --values build/mismatch/sky130/extracted/spec/values.csv
```

### Sample runs

The pair's figure is its input offset (`pair_dc.offset_uv`) and the mirror's is its ratio error (`mirror_dc.ratio_error_pct`), from the benches described above. The pair bench sweeps ±30 mV in 5 uV steps, which is more than four times the largest offset of any sample here. The runs use the configurations `doc/mismatch/sky130.toml` and `doc/mismatch/sg13g2.toml`. Each holds the corners of its kit's primitives specification, the pair, mirror and gm/ID benches, and two rows of 30 samples marked `stretch`, so that they record the figures and gate nothing. The rows have no `statistic`, so `spec/values.csv` under the `--out` folder holds one line for each sample, named `tt sample N`, and that is what the script reads. Build and extract both kits first, as `make build extract` does.

| Run | Command |
| --- | --- |
| SKY130 extracted | `taskset -c 3,4,5 signoff sim doc/mismatch/sky130.toml pair_dc mirror_dc --samples 30 --corner tt -j 3 --out build/mismatch/sky130/extracted` |
| SKY130 schematic | `taskset -c 3,4,5 signoff sim doc/mismatch/sky130.toml pair_dc mirror_dc --samples 30 --corner tt -j 3 --out build/mismatch/sky130/schematic --schematic` |
| SG13G2 extracted | `taskset -c 3,4,5 signoff sim doc/mismatch/sg13g2.toml pair_dc mirror_dc --samples 30 --corner tt -j 3 --out build/mismatch/sg13g2/extracted` |
| SG13G2 schematic | `taskset -c 3,4,5 signoff sim doc/mismatch/sg13g2.toml pair_dc mirror_dc --samples 30 --corner tt -j 3 --out build/mismatch/sg13g2/schematic --schematic` |

Each row's sigma, mean and hand figure were then printed by `python doc/mismatch.py --kit KIT --pair-gm-id PAIR --mirror-gm-id MIRROR --values build/mismatch/KIT/NETLIST/spec/values.csv`, with the gm/ID values of the table above and `--per-finger` for the extracted runs. These runs were made on 2026-12-21. Every one of the 30 samples of every run found its crossing.

| Kit | Cell | Netlist | Sigma of 30 samples | Mean | Hand calculation | Sigma over hand |
| --- | --- | --- | --- | --- | --- | --- |
| SKY130 | pair | schematic | 2035 uV | -197 uV | 1853 uV | 1.10 |
| SKY130 | pair | extracted, `rc` | 2124 uV | -41 uV | 2156 uV | 0.99 |
| SKY130 | mirror | schematic | 2.70 % | -0.31 % | 2.38 % | 1.13 |
| SKY130 | mirror | extracted, `rc` | 2.80 % | -0.45 % | 2.67 % | 1.05 |
| SG13G2 | pair | schematic | 1026 uV | 97 uV | 982 uV | 1.05 |
| SG13G2 | pair | extracted, `rc` | 949 uV | -53 uV | 980 uV | 0.97 |
| SG13G2 | mirror | schematic | 1.75 % | 0.21 % | 1.62 % | 1.08 |
| SG13G2 | mirror | extracted, `rc` | 1.86 % | 0.21 % | 1.62 % | 1.15 |

The hand figures of the extracted rows take a finger as an instance, as the extracted netlists do. A sigma taken from 30 samples has a standard error of about 13 %, and every mean lies within its own standard error (sigma over the square root of 30) of zero.

The SG13G2 mirror on the extracted netlist reads 15 % above its hand figure, which is about 1.2 standard errors of a 30-sample sigma. A run of 300 samples on the same netlist, whose first 30 samples are those of the table, gives 1.69 % for the mirror (1.05 times the hand figure) and 935 uV for the pair (0.95 times), so the gap is the spread of 30 samples. That run was made on 2026-12-21 with the command below and read with `--samples 300`.

```
taskset -c 3,4,5 signoff sim doc/mismatch/sg13g2.toml pair_dc mirror_dc --samples 300 --corner tt -j 3 \
    --out build/mismatch/sg13g2/extracted_300
```

On SKY130 the random offset of the pair is about a thousand times its systematic offset of 2 uV, so a circuit that needs an offset below a few mV needs trimming or chopping.
