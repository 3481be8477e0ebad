# Design study of the SKY130 converter

This study runs the converter's transistor-level schematic (`designs/cvc/sky130/`, described in `doc/cvc_sky130.md`) at the specification's three corners and at the crossings of its operating range, and recomputes each budget from those runs. It ends with what the OTA and the feedback pair must meet when they are refined and laid out. Every figure below comes from the schematic netlists that `make build` wrote on 2026-12-22, with the commands given in each section. Nothing here is extracted, so the layout's own parasitics are missing except where a section says otherwise.

## Topology

```
          P1: VREFN   P2: VREFP
   SENSE_P ----[tge]----+                 +---- CFM: 2 x 120 fF + wiring ----+
                        C0 + dC          PLM --[tg P1]-- VCM                 |
                        |                 +--[tg P2]----------------------+  |
   SENSE_MASS ----------+-----------------+---- INP                       |  |
                        |                 |          OTA    OUTN ---------+--+-- OUTN
                        C0 - dC           +-[tgs P1E]-+-[tgs P1]-- OUTN
   SENSE_N ----[tge]----+                             +-[tgs P2]-- VCM
          P1: VREFP   P2: VREFN
                                          (the same on the replica side:
   CR 1.5 pF (MIM) --- INR ---- INN        CFR from INR to OUTP, its plate
                                           switches and its T-switch)

   CMFB: Cc 53 fF from each output to CMFB, Cs 53 fF refreshed between VCM and CMREF in P2
```

The sensor's mass node sits on the OTA's non-inverting input, and a MIM replica of its capacitance on the other. In reset (P1) the OTA is in unity gain through the T-switches and each feedback plate sits on `VCM`, so `CF` stores the offset. In amplification (P2) the electrodes swap between `VREFN` and `VREFP`, the plates move to the outputs, and the charge `2 dC VEX` lands on `CF`.

## Clock phases

| Phase | Asserted | Drives |
| --- | --- | --- |
| P1 | `CLK` high (reset) | T-switch from each output, plate switches to `VCM`, electrodes to their reset references, Cs onto the outputs |
| P1E | with P1, but released first | T-switch into each input, Cs onto `CMFB` |
| P2 | `CLK` low (amplification) | plate switches to the outputs, T-switch middles and Cs to `VCM` and `CMREF`, electrodes swapped |

A switch counts as off once both of its gates have crossed half the supply, and as on once either has. `benches/sky130/clock_phases.sp` measures the gaps inside the converter, with the loads that the phases really drive.

| Corner | P1 off to P2 on (ns) | P2 off to P1E or P1 on (ns) | P1E ahead of P1 (ns) |
| --- | --- | --- | --- |
| tt | 6.41 | 6.64 | 6.57 |
| ss_hot | 8.80 | 9.14 | 9.13 |
| ff_cold | 4.37 | 4.53 | 4.45 |
| ss_cold | 9.78 | 10.11 | 9.85 |
| ff_hot | 7.43 | 7.73 | 7.90 |

The passive crossings repeat ss_hot and ff_cold here. Run: `signoff sim doc/cvc_sky130/study.toml clock_phases --schematic`.

## Sizes

| Part | Size | Value at tt |
| --- | --- | --- |
| `CF`, each side | two `cap_mim_m3_1` units of 7.6 by 7.6 um | 240.25 fF, 252.45 fF with wiring |
| wiring of a feedback unit | between the plates, top plate to the rest, bottom plate to the rest | 6.10, 21.12 and 2.37 fF |
| replica `CR` | one unit of 27.25 by 27.25 um | 1.50 pF |
| Cc and Cs | one unit of 5 by 5 um each | 53 fF |
| OTA input pair | `nfet_01v8`, 40/1 um in four fingers | 1.17 uA a device |
| excitation | `VREFN` 0.3 V, `VREFP` 1.547 V | `VEX` = 1.247 V |
| common mode | `VCM` | 0.9 V |

The feedback pair is not drawn yet, so the schematic carries its wiring as six capacitors (`CWM1` to `CWM3`, `CWR1` to `CWR3`), lumped as an extraction writes them. Their values come from the extracted `caparray` cell of 7.6 um units (`signoff extract signoff/primitives_sky130.toml --to build/sky130/extracted`), where the two units of group `CA` have 12.2 fF between `CA` and `BOT` and 42.2 fF from `CA` to the other nets, and `BOT` has 2.37 fF a unit to the dummy net and the substrate. `wiscap build` refuses to draw a cell whose schematic holds such a capacitor, so they must leave the schematic when the pair's own extraction replaces them.

## Corners and crossings

The study configuration `doc/cvc_sky130/study.toml` includes the locked limits with their three corners and `doc/cvc_sky130/crossings.toml` with four more.

| Corner | Process | Supply | Temperature | Res and cap |
| --- | --- | --- | --- | --- |
| tt | tt | 1.80 V | 27 C | typical |
| ss_hot | ss | 1.62 V | 125 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |
| ss_cold | ss | 1.62 V | -40 C | typical |
| ff_hot | ff | 1.62 V | 125 C | typical |
| ss_hot_caplow | ss | 1.62 V | 125 C | low |
| ff_cold_caphigh | ff | 1.98 V | -40 C | high |

`signoff sim doc/cvc_sky130/study.toml BENCH --schematic --out build/study/BENCH`, for each of `transfer`, `power`, `settling` and `ota_ac`, gave the table below. The transfer bench ran on its 9 points everywhere. No crossing misses a row, so none is added to the project's configuration.

| Figure | Limit | tt | ss_hot | ff_cold | ss_cold | ff_hot | ss_hot_caplow | ff_cold_caphigh |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sensitivity (mV/fF) | 8.5 to 11.5 | 9.881 | 9.100 | 10.739 | 9.881 | 9.879 | 10.734 | 9.101 |
| nonlinearity (%) | 0.1 | 0.00009 | 0.0019 | 0.0028 | 0.00014 | 0.0019 | 0.0037 | 0.0009 |
| supply current (uA) | 10 | 5.924 | 5.940 | 5.934 | 5.846 | 5.944 | 5.940 | 5.935 |
| settling error (%) | 0.05 | 0.00005 | 0.0027 | 0.0049 | 0.00003 | 0 | 0.0033 | 0.0042 |
| OTA gain (dB) | 60 | 95.0 | 90.4 | 96.6 | 93.9 | 89.8 | 90.4 | 96.6 |
| OTA phase margin (degrees) | 60 | 70.6 | 73.4 | 68.4 | 67.8 | 73.5 | 73.4 | 68.4 |
| OTA unity-gain frequency (MHz) | | 5.78 | 4.51 | 7.00 | 6.92 | 4.50 | 4.51 | 7.00 |
| loop time constant (us) | | 0.215 | 0.266 | 0.233 | 0.141 | 0.276 | 0.287 | 0.210 |
| gain from the settled transient (dB) | | 94.2 | 88.7 | 97.4 | 93.1 | 87.6 | 87.7 | 97.3 |
| input common-mode excursion (mV) | | 62.3 | 27.6 | 79.6 | 54.2 | 31.1 | 28.5 | 77.8 |
| output at zero change (fF) | | -0.0001 | 0.0023 | -0.042 | 0.0003 | -0.0008 | -0.0036 | 0.036 |

At ff_hot the output at the end of the amplification phase and the output 15 us later agree to the simulator's resolution, so the settling bench prints 0. The OTA has no passives, so its figures at the passive crossings repeat ss_hot and ff_cold. `python3 doc/plot_transfer.py build/study/transfer doc/cvc_sky130/transfer.svg` draws the transfer of every corner and its deviation from the end-point line from the same run.

![Transfer and deviation from the end-point line at every corner](cvc_sky130/transfer.svg)

The same transfer run on a copy of the netlists in which every transistor has the drain and source junctions that its layout will draw (`python3 doc/add_junctions.py`, see "Leakage") changed no sensitivity by more than 0.001 mV/fF and kept every nonlinearity at or under 0.0044 % (`signoff sim` of the transfer bench with the library pointed at that copy).

## Sensitivity

With the charge entering the mass node alone, the differential output is

`VOUT = 2 dC VEX / CF x 2 / (1 + (Cm + CF) / (Cr + CF))`

where `Cm` is the mass node's capacitance to ground and `Cr` the replica node's, both with the OTA's input and the feedback wiring. With equal nodes the second factor is 1. The replica is a MIM capacitor, so it moves with the kit's capacitor corner while the sensor does not. At the high corner `CF` grows by 13.6 % and the replica by 12.3 %, which raises the factor to 1.043 and takes back a third of the loss. This is why the passive corners spread the sensitivity by a ratio of 1.18 rather than the 1.30 of `CF` alone.

`VEX` centres the sensitivity between the two passive corners so that both keep the same share of margin. With the wiring in the schematic and `VEX` = 1.19 V the corners read 9.430, 8.684 and 10.248 mV/fF, and the centre is at 1.19 x sqrt(8.5 x 11.5 / (8.684 x 10.248)) = 1.247 V. At 1.247 V the lowest corner is 7.06 % above 8.5 mV/fF and the highest 7.09 % below 11.5 mV/fF.

| Corner | `CF` (fF) | Replica (pF) | Sensitivity by hand (mV/fF) | Static gain error 1/(A beta) | Simulated (mV/fF) |
| --- | --- | --- | --- | --- | --- |
| tt | 252.45 | 1.502 | 9.882 | 0.014 % | 9.881 |
| cap high (ss_hot) | 286.69 | 1.686 | 9.074 | 0.022 % | 9.100 |
| cap low (ff_cold) | 220.81 | 1.327 | 10.779 | 0.013 % | 10.739 |

The hand values take the kit's area capacitance and edge offset at each corner, 0.27 pF of OTA input and top-plate wiring on both nodes, and the gain of `ota_ac`, and they agree with the simulation within 0.4 %. `tests/test_cvc_sky130.py::test_sensitivity_at_the_high_passive_corner_by_hand` repeats the comparison at ss_hot with 0.6 pF of stray on the mass node (8.878 simulated, 8.869 by hand). The finite gain costs at most 0.02 % at any corner, which the 7 % of margin holds easily.

The stray capacitance of the mass node moves the sensitivity by about 0.4 times the relative change of the node, from `--at cstray=4e-13,6e-13`:

| Corner | `cstray` 0.4 pF | 0.5 pF | 0.6 pF |
| --- | --- | --- | --- |
| tt | 10.152 | 9.881 | 9.625 |
| ss_hot | 9.333 | 9.100 | 8.878 |
| ff_cold | 11.052 | 10.739 | 10.442 |
| ss_hot_caplow | 11.048 | 10.734 | 10.437 |
| ff_cold_caphigh | 9.334 | 9.101 | 8.880 |

Every case stays inside the row. The closest are 11.052 mV/fF (3.9 % of margin) and 8.878 mV/fF (4.4 %).

With one feedback unit removed, `signoff run signoff/cvc_sky130.toml` read 12.73 to 14.41 mV/fF on the mass side and 11.53 to 13.93 mV/fF on the replica side over the three corners, all outside the row. The replica side at ss_hot is 0.03 mV/fF outside, so tt and ff_cold carry that fault.

## Input common mode

At full scale both inputs move by `dC VEX / (Cnode + CF)`, 27.8 mV by hand, which the transfer bench reads at ss_hot and ff_hot (27.6 and 31.1 mV). At tt, ff_cold and ss_cold the electrodes' swap adds a kick of up to 52 mV in the first nanoseconds of P2. `benches/sky130/ota_icmr.sp` finds the input common-mode range over which every device of the input pair, the tail and the output branches stays in saturation and the gain stays within 3 dB of its value at `VCM`.

| Corner | Lowest input (V) | Set by | Highest input (V) | Largest excursion (mV) | Room below `VCM` (mV) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.555 | tail XM3 | 1.80, the supply | 62.3 | 345 |
| ss_hot | 0.505 | tail | 1.62, the supply | 27.6 | 395 |
| ff_cold | 0.584 | tail | 1.98, the supply | 79.6 | 316 |
| ss_cold | 0.618 | tail | 1.62, the supply | 54.2 | 282 |
| ff_hot | 0.472 | tail | 1.62, the supply | 31.1 | 428 |

With `cstray` at 0.4 pF the excursion rises to 85 mV at ff_cold, still a quarter of the room. Run: `signoff sim doc/cvc_sky130/ota_study.toml ota_icmr --schematic`.

The output at zero change follows the mismatch between the replica and the mass node: it is 0.0001 fF at tt, where they match, and -0.042 fF at ff_cold and +0.036 fF at ff_cold_caphigh, where the replica is 11 % smaller and 12 % larger and the kick is largest. The sign follows the mismatch and the size follows the kick, so a smaller kick or a replica that tracks the sensor would shrink it.

## Gain against swing

`benches/sky130/ota_swing.sp` sweeps the OTA's differential output with the amplification-phase load and the averaged common-mode feedback, and reads the incremental gain. Its predicted nonlinearity is the deviation of `vi(vo) / beta` from the end-point line over the full-scale output, with `beta = CF / (CF + Cnode)`, because the summing node's error `vi` appears at the output divided by the feedback factor.

| Corner | Gain at `VCM` (dB) | Least gain over 0.2 V a side (dB) | Predicted nonlinearity (%) | Transfer bench (%) |
| --- | --- | --- | --- | --- |
| tt | 95.0 | 94.1 | 0.00008 | 0.00009 |
| ss_hot | 90.4 | 83.9 | 0.0012 | 0.0019 |
| ss_cold | 93.9 | 92.2 | 0.0002 | 0.0001 |
| ff_cold | 96.6 | 96.1 | 0.00004 | 0.0028 |
| ff_hot | 89.8 | 85.5 | 0.0008 | 0.0019 |

The targets of 70 dB at the common-mode point and 64 dB at full swing at ss_hot hold with 20 dB to spare. At tt and ss_cold the OTA's static transfer accounts for the converter's nonlinearity, and at ss_hot for about half. At ff_cold something else dominates, which was not traced, and all of these figures are below 0.004 %. Widened with `--at sweep_end=1.2`, the gain falls to 64 dB at 0.30 V a side at ss_hot, where the pmos cascode XM19 leaves saturation first, and at 0.40 V at ss_cold, where the nmos cascode XM22 does. Run: `signoff sim doc/cvc_sky130/ota_study.toml ota_swing --schematic`.

## Switches

`benches/sky130/switch_on.sp` reads each switch cell's on-resistance over the levels it passes (`signoff sim doc/cvc_sky130/switches.toml switch_on --schematic`). The most that a node allows is the time it has divided by 7.6 time constants (0.05 %) and by the capacitance that the switch charges. A switch in P2 has 1 us, leaving the rest of the phase to the loop, and a switch in P1 has 4.5 us. The switch inside the amplification loop is held instead to 200 kOhm, which keeps its pole with about 207 fF above 3.8 MHz.

| Switches | Cell | Passes | Level (V) | Worst at ss_cold (kOhm) | Charges | Most allowed (kOhm) |
| --- | --- | --- | --- | --- | --- | --- |
| XPM2, XPR2 | `tg` | plate to output, P2 | 0.7 to 1.1 | 7.5 | inside the loop | 200 |
| XPM1, XPR1 | `tg` | plate to `VCM`, P1 | 0.7 to 1.1 | 7.5 | `CF` plate, 0.26 pF | 2300 |
| XTM1 with XTM2, XTR1 with XTR2 | `tgs` | output to input in series, P1 and P1E | 0.7 to 1.1 | 39.8 each | input node, 1.8 pF | 164 each |
| XTM3, XTR3 | `tgs` | tee to `VCM`, P2 | 0.9 | 25.1 | tee, a few fF | far above 1000 |
| XCP1, XCN1 | `tgs` | Cs to output, P1 | 0.7 to 1.1 | 39.8 | Cs, 53 fF | 11000 |
| XCP2, XCN2 | `tgs` | Cs to `CMFB`, P1E | 0.5 to 0.8 | 39.7 | Cs, 53 fF | 11000 |
| XCP4, XCN4 | `tgs` | Cs to `CMREF`, P2 | 0.5 to 0.8 | 39.7 | Cs, 53 fF | 2500 |
| XCP3, XCN3 | `tgs` | Cs to `VCM`, P2 | 0.9 | 25.1 | Cs, 53 fF | 2500 |
| XSP1, XSP2, XSN1, XSN2 | `tge` | electrodes to `VREFN` and `VREFP` | 0.3 and 1.547 | 1.3 and 2.6 | electrode, 1 pF | 132 |

Every switch may have at least four times the resistance that it has. The settling bench at ss_cold reads 0.00003 %.

## Leakage

`benches/sky130/switch_off.sp` holds each switch cell off at the levels that its terminals see in P2 and reads the current into the sensitive terminal. xschem's netlist carries no drain or source areas, so the schematic alone shows channel leakage only. `python3 doc/add_junctions.py NETLIST COPY` writes a copy in which every transistor has the junctions that the kit's symbols give (a diffusion of 0.29 um beside each gate), and `-D netlists=FOLDER` runs the same configurations on it.

| Switch (terminal) | Other side | ss_hot | ff_hot | ss_hot, with junctions | ff_hot, with junctions |
| --- | --- | --- | --- | --- | --- |
| XTM2, XTR2 (input) | tee on `VCM` | 0.00002 | 0.005 | 5.2 | 5.2 |
| XTM1, XTR1 (output) | tee on `VCM` | 0.006 | 1.6 | 5.2 | 6.8 |
| XPM1, XPR1 (output, through the plate) | `VCM` | 0.051 | 4.8 | 17.8 | 22.6 |
| XCP1, XCN1 (output) | Cs on `VCM` | 0.006 | 1.6 | 5.2 | 6.8 |
| XCP2, XCN2 (`CMFB`) | `CMREF` | 0.000 | 0.000 | 5.2 | 5.2 |

Currents are in pA, the worst over an output at `VCM` plus and minus 0.2 V. Both inputs see the same switch at the same level, so their leakage is common mode. A one-sided 5.2 pA on an input would move the output by `I T / CF` = 0.10 mV over the 5 us phase, which is 0.010 fF referred to the input. On an output, 36 pA (the three switches with junctions at ff_hot) through the loop's output resistance `1 / (beta gm)`, about 350 kOhm by hand, is 0.013 mV, against the budget's 0.08 mV.

`benches/sky130/drift.sp` measures the change of the differential output at zero change from 3 us into P2 to its end, scaled to the whole phase, and refers it to the input through the sensitivity measured in the same run (`signoff sim doc/cvc_sky130/drift.toml drift --schematic`).

| Corner | Drift (fF) | With junctions (fF) |
| --- | --- | --- |
| tt | 0.00003 | -0.000003 |
| ss_hot | 0.000003 | 0.0034 |
| ff_hot | 0.00001 | 0.00005 |
| ss_hot_caplow | -0.00001 | -0.0042 |
| ff_cold_caphigh | -0.000009 | -0.00001 |

The drift stays at least two orders under the offset row. Without junctions it is at the transient's resolution, because the cold corners, which leak nothing, read as much. With junctions the largest drift is at ss_hot and ss_hot_caplow, where the replica and the mass node differ by 11 to 12 % and the common-mode leakage of 5 pA a side no longer cancels. The bench resolves a real leak: a run on a copy of the netlist with 100 pA added into the mass node read 0.2005 fF at ss_hot, ff_hot and tt, against 0.2005 fF by hand (`I T / (2 VEX)`), and `tests/test_cvc_study_leakage.py` checks the same on a stand-in. On the copy with junctions the drift bench refuses ss_cold and ff_cold, because the output common mode ends 22 and 57 mV from `VCM` in its run with a conductance floor of 1e-18 S. The transfer bench on the same copy, with the default floor, holds it within 5 mV at every corner. The cause was not traced.

## Supply current by branch

`benches/sky130/branches.sp` averages each branch over a whole conversion at full scale and checks that the branches add up to the `VDD` source within 2 % (they agree within 0.22 %).

| Branch | Budget (uA) | tt (uA) | Over the corners (uA) |
| --- | --- | --- | --- |
| OTA folding sources (input tail 2.35, output branches 1.05) | 3.2 | 3.40 | 3.34 to 3.43 |
| OTA bias branches | | 0.53 | 0.52 to 0.55 |
| CMREF replica | | 0.43 | 0.42 to 0.43 |
| OTA with CMFB, in all | 5.0 | 4.36 | 4.30 to 4.38 |
| `bias` cell's copy | | 0.50 | 0.49 to 0.50 |
| `IBIAS` | | 0.50 | 0.50 |
| bias, in all | 1.5 | 1.53 | 1.52 to 1.56 |
| clock generator and drivers | 0.5 | 0.07 | 0.06 to 0.08 |
| `VREFP` and `VREFN`, by magnitude | 0.24 | 0.50 | 0.50 |
| `VCM` | | 0.001 | 0.001 to 0.002 |
| total | 10 | 5.92 | 5.85 to 5.95 |

The excitation draws 0.25 uA from `VREFP` and returns it to `VREFN`, which the supply row counts twice by magnitude. By hand each reference carries `2 (csensor + cstray) VEX fs` = 0.249 uA. Leakage cannot be judged on the schematic, and the margin of 4.05 uA at the worst corner leaves it room. Run: `signoff sim doc/cvc_sky130/budget.toml branches --schematic`.

## Settling

With 4.5 us for 7.6 time constants, the loop needs a time constant of at most 0.59 us. The loop's time constant by hand is `1 / (2 pi f_u beta)`, with the OTA's unity-gain frequency `f_u` from `ota_ac` and `beta = CF / (CF + Cnode + Cin)`, where `Cin` is the OTA's input of about 0.22 pF.

| Corner | `f_u` (MHz) | beta | Time constant by hand (us) | Simulated (us) | Settling error (%) |
| --- | --- | --- | --- | --- | --- |
| tt | 5.78 | 0.125 | 0.220 | 0.215 | 0.00005 |
| ss_hot | 4.51 | 0.140 | 0.253 | 0.266 | 0.0027 |
| ff_cold | 7.00 | 0.111 | 0.205 | 0.233 | 0.0049 |
| ss_cold | 6.92 | 0.125 | 0.184 | 0.141 | 0.00003 |
| ff_hot | 4.50 | 0.125 | 0.283 | 0.276 | 0 |

The settling error is largest at ff_cold, where the input kick is largest, and stays under a tenth of the row everywhere. At ss_cold the simulated time constant is 23 % shorter than the hand value, and the cause was not traced.

## Offset

| Share | Budget (fF, 3 sigma or systematic) | Study (fF) | Source |
| --- | --- | --- | --- |
| wiring imbalance from excitation and clock nets | 0.10 | not known before the layout | |
| charge-injection mismatch | 0.20 | 0.070 | 30 mismatch samples of `benches/sky130/injection.sp` at tt (0.044 by hand from the kit's matching constants) |
| nominal charge-injection difference | | 0.009 at most | `injection.sp` at every corner |
| excitation-driven on-chip capacitors | 0.15 | 0 | the converter has none |
| CDS residue | 0.05 | 0.005 | a planted 5 mV input offset at tt (`tests/test_cvc_sky130.py::test_input_offset_is_stored_on_cf`) |
| replica against the mass node | | 0.042 at most | output at zero change, ff_cold |

The injection bench takes each input's step across the P1E edge times that input's capacitance, which a second run measures by putting 1 fC into each input. At tt the two T-switches leave 0.476 and 0.486 fC, mostly common mode. The matching constants come from the kit's continuous device models, section "Matching constants" (5.456 mV um for `nfet_01v8_lvt`, 10.89 mV um for `pfet_01v8_lvt`). Run: `signoff sim doc/cvc_sky130/budget.toml injection --schematic`. The offset row itself needs the offset bench over 40 samples, which is not built yet.

## Noise

`benches/sky130/noise_estimate.sp` adds the kT/C noise of both `CF`, the OTA's closed-loop output noise with `beta` = 0.13 and the amplification-phase load, and doubles the OTA's power for correlated double sampling. It is an estimate for the budget, not the specification's noise bench.

| Part | tt (mV rms) | ss_hot (mV rms) | ff_cold (mV rms) |
| --- | --- | --- | --- |
| kT/C of both `CF` | 0.181 | 0.209 | 0.160 |
| OTA, one sample | 0.501 | 0.591 | 0.433 |
| OTA after CDS | 0.709 | 0.836 | 0.612 |
| total, referred to the input (fF rms) | 0.074 | 0.087 | 0.064 |

By hand at tt, kT/C is `sqrt(2 kT / CF)` = 0.181 mV, and the OTA's thermal noise is `sqrt(2 kT / (beta C_L) x sum(gamma gm / gm1))` = 0.470 mV with `C_L` = 0.77 pF, the models' noise factors (1.43 for the input pair, 0.83 for the folding sources, 2.08 for the sinks) and a sum of 2.68. The bench's thermal part is also 0.470 mV, and flicker noise above the CDS corner adds the rest. The input pair carries 52 % of the OTA's thermal noise, the folding sources 24 % and the sinks 23 %. `ota_noise.sp` reads 56 nV/rtHz at 1 MHz at tt, with a flicker corner of 37 kHz.

The estimate misses the stretch row of 0.05 fF at every corner. Meeting it needs the OTA's one-sample noise down to about 0.33 mV, 0.43 times its present power, from more input-pair gm against the folding sources and sinks or a smaller effective load. Run: `signoff sim doc/cvc_sky130/budget.toml noise_estimate --schematic`.

## Budgets recomputed

| Budget | Plan | This study |
| --- | --- | --- |
| sensitivity margin at the passive corners | 2.8 % after the MIM's spread | 7.1 % a side, with the wiring and a replica that tracks the MIM |
| finite-gain error 1/(A beta) | counted in each corner's margin | at most 0.02 % |
| nonlinearity | near 0.05 % with 64 dB at full swing | 0.004 % at worst |
| supply current | 10 uA with 2.26 uA of margin | 5.95 uA at worst, 4.05 uA of margin |
| settling | 7.6 time constants in 4.5 us | 0.29 us at worst against 0.59 us |
| offset shares | 0.50 fF | 0.13 fF known before the layout, with the wiring share still open |
| leakage | under 0.08 mV on an output | 0.013 mV with junctions, at ff_hot |
| noise | 0.05 fF stretch | 0.064 to 0.087 fF, not met |

## Requirements of the OTA

The OTA is refined and laid out to these figures. Each holds at every corner and crossing of the table above unless it names one.

| Requirement | Value | Present OTA |
| --- | --- | --- |
| input common-mode range | `VCM` - 0.1 V to `VCM` + 0.1 V, which holds the excursion of 85 mV | 0.47 to 0.62 V up to the supply |
| output swing | `VCM` plus and minus 0.2 V a side with the gain held | 64 dB reached at 0.30 V at ss_hot |
| load in the amplification phase | 0.5 pF, 53 fF of Cc and `CF` of 220 to 287 fF in series with 1.76 pF of input node, about 0.77 pF in all | |
| feedback factor in the amplification phase | 0.11 to 0.14 | |
| unity-gain frequency | at least 2.5 MHz, for 0.59 us at a feedback factor of 0.11 | 4.50 MHz at ss_hot and ff_hot |
| DC gain at the common-mode point, ss_hot | at least 70 dB | 90.4 dB |
| DC gain at full swing, ss_hot and ss_cold | at least 64 dB | 83.9 and 92.2 dB |
| phase margin | at least 60 degrees | 67.8 degrees at ss_cold |
| slew rate | at least 0.2 V/us, so that the 0.2 V step leaves 3.5 us for linear settling | 0.69 V/us falling by hand (the sinks' 0.53 uA into 0.77 pF) |
| current with its common-mode feedback | at most 5 uA | 4.36 uA, 4.86 uA with its reference diode |
| one-sample output noise | at most 0.33 mV rms for the noise stretch row | 0.50 mV at tt |
| input capacitance | part of the feedback factor, about 0.22 pF | |

The present OTA meets every requirement but the noise. The sinks and the folding sources carry 47 % of its thermal noise, so the refined OTA should give the input pair a larger share of the current and of the gm.

The feedback pair is two units of 7.6 by 7.6 um a side (120 fF each at tt), `CFM` from the mass node to its plate and `CFR` from the replica node to its plate, each group with plates of its own. The sensitivity is centred with 6.10 fF of wiring a unit between the plates, and must be centred again on the pair's own extraction.
