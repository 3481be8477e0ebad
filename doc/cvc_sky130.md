# Capacitance-to-voltage converter on SKY130

The converter reads a differential MEMS capacitor of 0.5 pF a side that changes by -40 to +40 fF. It is a fully differential switched-capacitor charge amplifier with correlated double sampling, after the CVC of "A CMOS Switched-Capacitor Interface Circuit for MEMS Capacitive Sensors" (section II.3), drawn here at 1.8 V. This page describes the transistor-level schematic in `designs/cvc/sky130/` and its figures on the schematic. The design study in `doc/cvc_sky130_study.md` runs it at the crossings of the operating range and sets the requirements of the OTA and the feedback pair. The layout and the offset and noise benches come later and are listed in `signoff/pending`.

```
              VREFN/VREFP        +---- CFM (2 x 120 fF) ----+
   SENSE_P --[tge]--+            |                          |
                    C0+dC       PLM --[tg P1]-- VCM         |
   SENSE_MASS ------+-----------+-- INP        OUTN --------+-- OUTN
                    C0-dC       |      OTA                     (T-switch to
   SENSE_N --[tge]--+           |  +-- INN        OUTP -----+-- OUTP  its input
                                |  |                        |   in reset)
   replica CR 1.5 pF -- INR ----+--+                        |
                                PLR --[tg P1]-- VCM         |
                                 +---- CFR (2 x 120 fF) ----+
```

## Operation

A conversion takes one period of `CLK` (100 kHz). While `CLK` is high the converter is in reset (phase P1): each output is tied to its opposite input through a T-switch, so the OTA sits in unity gain with its inputs and outputs at `VCM`, and the output-side plate of each feedback capacitor is held at `VCM`. `CF` then holds the OTA's offset. `SENSE_P` sits on `VREFN` and `SENSE_N` on `VREFP`.

While `CLK` is low the converter amplifies (phase P2). The electrodes swap, each stepping by `VEX = VREFP - VREFN`, and the charge `2 dC VEX` enters the mass node. The output-side plates move from `VCM` to the outputs, so the charge lands on `CF` and the differential output at the end of P2 is `2 dC VEX / CF`. The mass node goes to the OTA's non-inverting input, and a replica of its capacitance (a 27.25 um MIM unit of 1.5 pF to `VSS`) sits on the inverting input, so that the input common mode moves by only `dC VEX / (Cnode + CF)` at full scale.

The input-side switch of each T-switch opens on the early phase P1E, ahead of P1, so that the charge of the later switches cannot reach the inputs once they float. In P2 the middle of each T-switch is tied to `VCM`, so that the switch next to the input has `VCM` on both sides while it is off.

## Ports

| Port | Direction | Level in the benches |
| --- | --- | --- |
| `VDD`, `VSS` | supply | 1.8 V (1.62 to 1.98 V at the corners) |
| `IBIAS` | input | 0.5 uA pushed into the pin |
| `VREFP`, `VREFN` | input | 1.547 V and 0.3 V, so `VEX` = 1.247 V |
| `VCM` | input | 0.9 V |
| `CLK` | input | 100 kHz, high for reset |
| `SENSE_P`, `SENSE_N`, `SENSE_MASS` | inout | sensor electrodes |
| `OUTP`, `OUTN` | output | differential output, valid at the end of P2 |

## Levels and switches

Standard-Vt switches lose their gate drive between about 0.65 V and 1.13 V at ss, -40 C and 1.62 V. The outputs swing by 0.2 V about `VCM`, and a folded cascode with an nfet input needs its input common mode well above the tail's headroom, so `VCM` is 0.9 V, in the middle of that zone. Every switch that passes `VCM` or an output therefore is a transmission gate of `nfet_01v8_lvt` and `pfet_01v8_lvt`. The electrodes' switches pass `VREFN` and `VREFP`, which lie outside the zone, so they are standard-Vt transmission gates. Both of their devices conduct on either edge, which keeps the rising and the falling electrode alike and the common-mode kick on the mass node small.

| Cell | Devices (W/L in um) | Used for | Level | Worst on-resistance |
| --- | --- | --- | --- | --- |
| `tg` | lvt nfet 2/0.15, lvt pfet 4/0.35 | `CF` output-side plate to the output (P2) and to `VCM` (P1) | 0.7 to 1.1 V | 7.5 kOhm at ss_cold |
| `tgs` | lvt nfet 0.42/0.15, lvt pfet 1/0.35 | T-switches, common-mode feedback | 0.9 V, 0.7 to 1.1 V | 40 kOhm at ss_cold |
| `tge` | nfet 1/0.15, pfet 3/0.25 | electrodes to `VREFN` and `VREFP` | 0.3 V and 1.547 V | 2.6 kOhm at ss_cold |

The resistances come from `signoff sim doc/cvc_sky130/switches.toml switch_on --schematic --out build/study/switches`, run after `make build` on 2026-12-22, which runs `benches/sky130/switch_on.sp` at the three corners and at the crossings of `doc/cvc_sky130/crossings.toml`, among them ss_cold (ss, 1.62 V, -40 C). The study gives each switch's worst resistance beside the most that its node allows. The switch that moves each `CF` plate sits in the loop in series with about 207 fF and may have at most 200 kOhm. Charging 1.5 pF to 0.05 % in 1 us allows 88 kOhm. The pfets of the electrode switches and of the clock logic are 0.25 um long, because at 0.15 um they leak about 7 nA per um of width at ff and 125 C.

## OTA

The `ota` cell is a folded cascode with an nfet input pair (`nfet_01v8`, 40/1 um in four fingers) at 1.17 uA a device, which gives 22.7 uS a device at ss_hot against the 13 uS that settling needs. Pmos sources of 1.70 uA a side feed the folding nodes, and the output branches carry 0.53 uA. The cell makes its own bias from `IB`, which the `bias` cell sinks as a copy of `IBIAS`. Ratioed current sources are repeated units of one finger, because the models pick their bin and their corner shift from a device's total width, so a unit of one finger would not track a source of four.

The common-mode feedback is switched-capacitor and sits outside the cell, at its ports `CMFB` (the gate of every output sink) and `CMREF` (the level that gate needs at the nominal current, from a quarter-scale replica of one half of the OTA). Each output drives a Cc of 53 fF to `CMFB`. In P2 each Cs of 53 fF is charged between `VCM` and `CMREF`, and in P1 it is put between its output and `CMFB`. Cs leaves `CMFB` on the early phase while its other plate is still on the driven output. When both of its switches opened together, their charge moved the output common mode by 12 mV at tt.

`benches/sky130/ota_ac.sp` measures the OTA open loop with the amplification-phase load: 0.5 pF and `CF` (252 fF with its wiring) in series with the 1.54 pF input node on each output, and Cc to `CMFB`. The loop is closed for DC alone, through inductors of 1 TH. Each Cs is replaced by its averaged resistor of 1/(fs Cs) from the outputs' common mode to `CMFB`. The resistor is fed from the common mode because the converter connects Cs to the outputs only in reset, so a resistor on each output would load a differential gain that the amplification phase never sees. The bench stops with an error when the operating point's output common mode is more than 10 mV from `VCM`, or when a device of an output branch has less drain-source voltage than the largest vdsat that it reaches over the corners and the swing (0.15 V for the folding sources, 0.12 V for the cascodes, 0.16 V for the sinks).

## Clock generator and bias

`clkgen` makes P1, P1E, P2 and their complements from `CLK` with a pair of cross-coupled NOR gates. Each gate waits for a delayed copy of the other phase's last output, and a delay stage between P1E and P1 lets P1E fall first. The delay stages use long-channel inverters, because a MOS capacitor with its drain tied to its source simulates as about 1 fF in these models. `bias` is a pair of nfets of 2/16 um that copies `IBIAS` into `IB`.

## Figures on the schematic

`signoff run signoff/cvc_sky130.toml` holds the schematic to every row until the layout exists. These figures come from that run in `HOME=$(mktemp -d) bash .ci/run` on a fresh clone on 2026-12-22. The schematic carries the feedback pair's wiring, measured on the extracted array of `doc/caparray.md`, as six capacitors until the pair is drawn, and nothing else of the layout.

| Row | Limit | tt | ss_hot | ff_cold |
| --- | --- | --- | --- | --- |
| sensitivity (mV/fF) | 8.5 to 11.5 | 9.881 | 9.100 | 10.739 |
| nonlinearity (%) | at most 0.1 | 0.00009 | 0.0019 | 0.0028 |
| supply current (uA) | at most 10 | 5.92 | 5.94 | 5.93 |
| settling error (%) | at most 0.05 | 0.00005 | 0.0027 | 0.0049 |
| OTA gain (dB) | at least 60 | 95.0 | 90.4 | 96.6 |
| OTA phase margin (degrees) | at least 60 | 70.6 | 73.4 | 68.4 |

The benches print more than the rows judge. They read the converter's inner nets `CMFB`, `CMREF` and `INR`, which the layout must therefore label in its top cell.

| Figure | tt | ss_hot | ff_cold |
| --- | --- | --- | --- |
| largest input common-mode excursion in P2 (mV) | 62.3 | 27.6 | 79.6 |
| output at zero change, referred to the input (fF) | -0.0001 | 0.0023 | -0.042 |
| OTA gain from the settled transient (dB) | 94.2 | 88.7 | 97.4 |
| loop time constant (us) | 0.215 | 0.266 | 0.233 |
| OTA unity-gain frequency (MHz) | 5.78 | 4.51 | 7.00 |
| largest output common-mode error (mV) | 1.4 | -1.6 | 4.8 |
| current from `VDD` (uA) | 4.92 | 4.94 | 4.93 |

The input common-mode excursion is the full-scale step of about 28 mV and, at tt and ff_cold, a kick of 35 and 52 mV more in the first nanoseconds of P2, while the electrodes swap.

Each kind of figure is compared with a hand calculation in `tests/test_cvc_sky130.py`, on the same schematic at tt.

| Figure | Simulated | By hand |
| --- | --- | --- |
| sensitivity | 9.881 mV/fF | `2 VEX / CF` = 9.879 mV/fF, with `CF` = 2 x 2 fF/um2 x (7.6 + 0.15 um)^2 + 12.2 fF of wiring = 252.45 fF |
| sensitivity at ss_hot with `cstray` of 0.6 pF | 8.878 mV/fF | 8.869 mV/fF, with `CF` and the replica at the high capacitor corner and the mass node's share of the common-mode step |
| loop time constant | 0.215 us | `1 / (2 pi GBW beta)` = 0.196 us, with the OTA's 5.78 MHz and `beta = CF / (CF + 1.54 pF)`, which leaves out the OTA's input |
| supply current | 5.92 uA | 5.98 uA, the sum of the OTA's branches (4.87 uA with `IB`), the clock generator (0.12 uA), `IBIAS` and the two references (0.25 uA each) |
| OTA gain | 94.2 dB from the transient | 95.0 dB from `ota_ac` |

## Faults

Two planted faults remove one feedback unit, on the mass side (`tests/faults/missing_feedback_unit.patch`) and on the replica side (`tests/faults/missing_feedback_unit_replica.patch`). In the same run, signoff caught both through `sensitivity/schematic`: the mass side read 12.73 to 14.41 mV/fF and the replica side 11.53 to 13.93 mV/fF over the three corners, all outside the row. The replica side at ss_hot is only 0.03 mV/fF above the row, so tt and ff_cold carry that fault.

A case in `tests/cases/cvc_variants.py` puts a 5 mV source in series with the OTA's non-inverting input. At tt the output at zero change reads -0.0047 fF referred to the input, under the 0.05 fF share of correlated double sampling, because `CF` stores the offset in reset. The same case with `CF` shorted in reset, both plates on the input, reads 0.488 fF, against 5 mV over the sensitivity, 0.506 fF (`tests/test_cvc_sky130.py::test_input_offset_is_stored_on_cf`).
