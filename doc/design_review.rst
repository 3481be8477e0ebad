Design review table
===================

This table holds every finding of the design review of the plan, with the case that fails without its fix, its severity, the fix that the plan now carries and the test or run in this project that shows it. R1 to R12 come from the first table of the design review of the plan, R13 to R17 from its section "Second round", R18 to R24 from its section "Review of the revised converter plan", R25 to R28 from its section "Probe of the kits' models for the converter" and R29 to R33 from its section "Review of the plan after the model probe".

A finding is serious when it would make a row of the specification unmeetable, hide a planted fault, or leave a check unable to pass or fail. The design review of the plan grades R18 to R33 itself. The state is "shown" when the named test or run shows the fix, "shown in part" with what is still missing, or "not built yet" with its key in ``signoff/pending`` where the list has one.

.. list-table::
   :header-rows: 1
   :widths: 5 16 22 7 18 18 14

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run that shows it
     - State
   * - R1
     - CI did not close on 2 cores
     - signoff spreads over every core, so four runs of 30 min on 8 cores take up to 240 core-minutes, about 2 h on 2 cores, before the faults and the Monte Carlo transients are added
     - minor
     - CI budgeted at 120 core-minutes, transients stopped after one or two conversions, noise from ``.noise`` on frozen phases, configurations run one after another
     - ``taskset -c 0,1 bash .ci/run`` timed once the converter is laid out, with the core-minutes in the README
     - not built yet (``unbuilt:ci:two_core_timing``). The README gives the 8-core times only.
   * - R2
     - The bound on excitation-driven capacitors scaled mismatch with C instead of its square root
     - a 100 fF pair on SKY130 differs by 0.28 fF and a 50 fF pair on SG13G2 by 0.37 fF at 3 sigma against a share of 0.15 fF, so the offset reads 0.63 or 0.72 fF against 0.5 fF
     - serious
     - bound of 28 fF on SKY130 and 8 fF on SG13G2
     - the offset row of ``cvc_sky130`` and ``cvc_sg13g2`` over 40 samples, and the offset table of the design study
     - shown in part. The SKY130 converter has no excitation-driven capacitor on chip, so that share is 0 in the offset table of ``doc/cvc_sky130_study.md``, where the charge-injection mismatch reads 0.070 fF at 3 sigma over 30 samples of ``benches/sky130/injection.sp``. The offset row over 40 samples is not built yet (``cvc_sky130:spec:offset``, ``cvc_sg13g2:spec:offset``).
   * - R3
     - A measured sensitivity trim would hide the missing feedback unit
     - with four units a side and a trim of 20 % either way, one missing unit raises the sensitivity by 16.7 %, which the trim search pulls back
     - serious
     - no measured trim, and two large units a side, so that one missing unit moves the sensitivity by 30 to 40 % (see R22)
     - the ``[[fault]]`` entry for the removed unit in both converter configurations
     - shown in part. The converter has two units of 120 fF a side and no trim. ``signoff/cvc_sky130.toml`` has the ``missing_feedback_unit`` fault (a unit on the mass side) and ``missing_feedback_unit_replica`` (a unit on the replica side), and in ``signoff run signoff/cvc_sky130.toml`` on 2026-12-22, after the feedback wiring was added to the schematic, signoff caught both through ``sensitivity/schematic``, at 12.73 to 14.41 mV/fF and 11.53 to 13.93 mV/fF over the three corners. The layout does not exist yet, so the faults act on the schematic alone, and SG13G2 has no converter (``unbuilt:fault:missing_feedback_unit``).
   * - R4
     - xschem wrote the top level as a comment
     - by default the netlist holds ``**.subckt``, so LVS finds no cell and the netlist reader no pins, and with an empty HOME xschem can write nothing
     - serious
     - netlisting with ``lvs_netlist`` and ``top_is_subckt`` set, into ``build/KIT/netlist``, after ``$HOME/.xschem`` is created
     - ``tests/test_netlist.py::test_write_with_empty_home`` netlists ``tests/cases/tiny.sch`` with an empty HOME and reads its ports. The CI time in the README was measured with ``HOME=$(mktemp -d) bash .ci/run``.
     - shown
   * - R5
     - ``make`` could not run the wiring-balance check, and fault builds ran sign-off recursively
     - the balance check needs an extraction that no target made, and a fault built with ``make`` runs the checks, which fail by design, and signoff inside its own copy
     - serious
     - the targets ``build``, ``extract``, ``check`` and ``signoff``, with every fault built by ``make build``
     - both ``[[fault]]`` entries caught by signoff. The ``open_guard_ring`` fault of ``signoff/primitives_sky130.toml`` and of ``signoff/primitives_sg13g2.toml`` builds its copy with ``make build`` and is caught by ``make check ONLY=guardring``, which prints "is open", in ``signoff run`` of each configuration.
     - shown in part. The ring fault is caught on both kits. The feedback-unit fault and the ring fault of the converters are not built yet (``unbuilt:fault:missing_feedback_unit``, ``unbuilt:fault:open_guard_ring_others``).
   * - R6
     - The DC rows of the primitives could not fail
     - with capacitance-only extraction the offset of the pair and the error of the mirror are zero for any layout
     - serious
     - pair and mirror extracted with ``parasitics = "rc"`` and biased at their rated current
     - ``primitives_sky130`` extracts both cells with ``parasitics = "rc"``. In ``tests/test_cases.py::test_end_strips_move_the_offset_past_the_row`` the pair ordered ABBA (``tests/cases/abba/``) moves the offset to -64 uV, past the 50 uV row, at every corner. The one-sided source strap (``one_sided_strap`` in ``tests/cases/primitive_cases.py``) moves it only from 1.95 to 1.90 uV, because the common-centroid order cancels a linear drop along the strap.
     - shown by the ABBA case. The one-sided strap is a listed miss.
   * - R7
     - The wiring-balance check compared the wrong nets
     - in a symmetric layout C(INP, OUTP) is about 0.5 fF and C(INN, OUTP) about 0.02 fF, so the check could never pass
     - serious
     - C(A, X) compared with C(B, X'), where X' is the partner of X, or X itself for a shared net
     - ``wiscap/checks/balance.py``. In ``tests/test_balance_check.py`` a symmetric netlist passes, one with an extra coupling on one side fails in both orders, and partner nets are mirrored (C(DP, INP) against C(DN, INN)). On the cells extracted for ``make check`` on 2026-12-21 the worst difference is 0.023 fF on the pair and 0.0004 fF on the MIM array (CA against CB), against a limit of 0.1 fF. The resistive one-sided strap is a listed miss.
     - shown
   * - R8
     - Unknown layers failed correct SG13G2 layouts
     - the ``nmos`` of SG13G2 draws HeatTrans 51/0 and TEXT 63/0, which no check knows
     - serious
     - each check reads only its own layers and ignores the rest
     - the checks on the SG13G2 demonstration cells. The four built SG13G2 cells (``diffpair``, ``mirror``, ``ring_nwell`` and ``ring_nbl``) hold the PCells' HeatTrans 51/0 and TEXT 63/0 and their unlabelled pin shapes, and ``make check`` passes the guard-ring, centroid, balance and size checks on all of them (``tests/test_build.py::test_sg13g2_checks_pass`` runs them on a fresh build). The guard-ring check loads only the layers of its ring kinds. ``tests/test_guardring_check.py::test_other_layers_do_not_close_a_gap`` on SKY130 and ``tests/test_guardring_sg13g2.py::test_marker_layers_leave_a_gap_open`` on SG13G2 lay pin, marker and text shapes (HeatTrans and TEXT on SG13G2) over a gap in a ring without changing the verdict.
     - shown
   * - R9
     - Steps of the work order were far larger than three hours
     - one step held the whole SG13G2 OTA, its study, benches, layout and faults
     - minor
     - the work order split into steps of about three hours
     - the closing note of each issue
     - shown in part. Step 1 is closed in its note. The notes of the later steps are not cited here.
   * - R10
     - A 60 dB OTA fails the nonlinearity row
     - at 60 dB and a feedback factor of 0.12 the gain error is 0.85 %, and if the gain halves at full swing the nonlinearity is about 0.17 % against 0.1 %
     - serious
     - OTA designed for 70 dB at the common-mode point and 64 dB at full swing at ``ss_hot``, with the 1/(A beta) of each corner counted in the sensitivity margin
     - the nonlinearity of the transfer bench at ``ss_hot``, and a table of gain against swing in the design study
     - shown on the SKY130 schematic. ``benches/sky130/ota_swing.sp`` reads 90.4 dB at the common-mode point and at least 83.9 dB over 0.2 V a side at ``ss_hot``, and 93.9 and 92.2 dB at the slow cold crossing, and the nonlinearity that the gain predicts lies beside the transfer bench's at every corner, 0.0012 % against 0.0019 % at ``ss_hot`` (the gain-against-swing table of ``doc/cvc_sky130_study.md``). The transfer bench's nonlinearity is 0.004 % at worst over the three corners and four crossings, and the finite gain costs at most 0.02 % of sensitivity. The layout and SG13G2 are not built yet (``cvc_sky130:spec:nonlinearity``, ``cvc_sg13g2:spec:nonlinearity``).
   * - R11
     - Settling needed more gm per microampere than weak inversion gives at 125 C
     - 13 uS from 0.6 uA needs a gm/ID of 21.7 per volt, above the limit of about 19 at 125 C, which leaves 0.10 % of settling error against 0.05 %
     - serious
     - about 0.8 uA per input device at ``ss_hot``, a folded-cascode core of 3.2 uA and a switched-capacitor CMFB
     - the settling row at ``ss_hot``
     - shown in part on the SKY130 schematic. The nfet input devices run at 1.17 uA each, with 22.7 uS at ``ss_hot``, and the settling error at the end of the amplification phase is 0.0027 % at ``ss_hot`` and 0.0049 % at worst (``ff_cold``) in ``signoff run signoff/cvc_sky130.toml`` on 2026-12-22, and under 0.0050 % at every crossing in the study. The loop's time constant of 0.215 us at tt lies within 10 % of 1/(2 pi GBW beta), 0.196 us, in ``tests/test_cvc_sky130.py::test_loop_time_constant_by_hand``. The layout and SG13G2 are not built yet (``cvc_sky130:spec:settling``, ``cvc_sg13g2:spec:settling``).
   * - R12
     - The pending list holds the blocks of the next release
     - no release can be cut until the modulator, the comparator and the bandgap are built
     - minor
     - kept as it is, so that the list names every planned block and no release is cut while it holds a row
     - ``signoff/pending``, printed at the end of ``.ci/run``, with ``unbuilt:next:`` rows for the comparator, the bandgap and the modulator
     - shown
   * - R13
     - Crossing runs used only the shortest bench
     - on SG13G2 at ss, -40 C and 1.08 V a switch at mid-supply has about 0.54 V of gate drive, so the converter stops settling while the power bench reads a normal current and the crossing counts as closed
     - serious
     - the transfer, settling, power and OTA benches at every crossing, on the schematic in each study and on the extracted netlist at the end
     - the crossing table of the study (steps 6 and 12) and the extracted crossing runs (step 16)
     - shown in part. ``doc/cvc_sky130_study.md`` has the crossing table of the SKY130 schematic: the transfer bench on its 9 points, settling, power and ``ota_ac`` at the three corners and at ss_cold, ff_hot, ss_hot_caplow and ff_cold_caphigh (``doc/cvc_sky130/crossings.toml``), from ``signoff sim doc/cvc_sky130/study.toml`` on 2026-12-22, with the command beside it. No crossing misses a row. The extracted runs and SG13G2 are not built yet (``unbuilt:crossings:sky130``, ``unbuilt:cvc_sg13g2:study``, ``unbuilt:crossings:sg13g2``).
   * - R14
     - The OTA was laid out before the study fixed its input common mode
     - with ``SENSE_MASS`` driven by 1.2 V, ``CF`` = 240 fF and ``cstray`` = 0.5 pF, both inputs move by 0.48 V, the sensor sees 0.72 V and the sensitivity is 6 mV/fF instead of 10
     - serious
     - the study moved to step 6, ahead of the OTA, with the choice of drive settled by R18
     - a transfer run of the chosen topology at every corner, with the input common-mode excursion printed by the transfer bench
     - shown on the SKY130 schematic. The transfer bench prints the input common-mode excursion at every corner and crossing of the study, 27.6 to 79.6 mV, against an input range whose lower end lies 282 to 428 mV below ``VCM`` (``benches/sky130/ota_icmr.sp``), and the sensitivity is 9.100 to 10.739 mV/fF. The OTA is not refined or laid out yet (``unbuilt:cvc_sky130:ota``).
   * - R15
     - Equal wiring per group gave wrong ratios for unequal counts
     - groups of 1 and 4 units of 120 fF with 1 fF of wiring each give 121 fF and 120.25 fF per unit, 0.5 % apart against 0.1 %
     - serious
     - wiring in proportion to the unit count of each group, and an array of 1 and 4 units among the demonstration cells
     - ``cap_ratio_error`` on an array of 1 and 4 units on both kits (step 7). On the SKY130 ``caparray`` (2, 2 and 4 units) ``tests/test_caparray.py::test_wiring_alike_per_unit`` compares the wiring per unit of the groups, and ``caparray_ac`` gives a worst ratio error of 0.010 % at tt, 0.009 % at ss_hot and 0.012 % at ff_cold in ``signoff run signoff/primitives_sky130.toml`` on 2026-12-21.
     - shown in part. The array of 1 and 4 units is not built yet (``CapArray`` refuses those counts with a ``PatternError``, ``unbuilt:caparray:general_counts``). The SG13G2 array is ``unbuilt:primitives_sg13g2:caparray``.
   * - R16
     - The array shared one bottom plate between all groups
     - the feedback capacitors CFP (summing node P to OUTN) and CFN (summing node N to OUTP) have four separate terminals, so a common-centroid pair of them cannot share a bottom plate
     - serious
     - a top-plate net of its own for each group, and a bottom-plate net of its own or one shared with other groups
     - a demonstration cell of a CFP and CFN pair with separate plates, through DRC, LVS and ``cap_ratio_error`` (step 7)
     - not built yet. ``CapArray`` takes one bottom-plate net for all groups (``unbuilt:caparray:own_plates``).
   * - R17
     - The ratio bench measured total capacitance, not plate-to-plate capacitance
     - on the SKY130 array of 2, 2 and 4 units the bench gave 0.012 % at worst, while the capacitance between the plates of each group, taken from the same extraction, differs by 0.043 %, because an imbalance of top-plate parasitics to the dummy net can cancel one between the plates
     - serious
     - the ratio taken from the charge that a step moves onto the other plate of the group, with the total printed beside it
     - ``caparray_ac`` measuring plate to plate on both kits (step 7)
     - not built yet. ``benches/sky130/caparray_ac.sp`` still drives each group with every other net at AC ground and reads the total (``unbuilt:caparray:plate_to_plate``).
   * - R18
     - An input common-mode loop for a driven ``SENSE_MASS`` cannot meet the supply or the offset budget
     - the loop must move 0.6 pC a step onto each input. Through ``CF`` that is 2.5 V of output common mode, through two 0.5 pF capacitors their mismatch gives 0.32 fF (SKY130) and 0.58 fF (SG13G2) at 3 sigma, and current sources would have to match within 0.06 %.
     - serious
     - ``SENSE_P`` and ``SENSE_N`` driven in antiphase, and ``SENSE_MASS`` sensed against a replica node
     - the transfer runs of the study with the input excursion at every corner, and the offset bench over 40 samples
     - shown in part on the SKY130 schematic. ``SENSE_P`` and ``SENSE_N`` are driven in antiphase and ``SENSE_MASS`` is sensed against a MIM replica. The study prints the input excursion at every corner and crossing (at most 79.6 mV, 85 mV with 0.4 pF of stray) and the sensitivity with ``cstray`` from 0.4 to 0.6 pF, 8.878 to 11.052 mV/fF over the five passive combinations, all inside the row. The offset bench over 40 samples is not built yet (``cvc_sky130:spec:offset``, ``unbuilt:cvc_sky130:benches``).
   * - R19
     - Mirror-partner balance passes 1 fF of offset under the antiphase drive
     - each drive net coupling 1 fF to the input on its own half and nothing to the other passes C(A, X) = C(B, X'), yet moves 2 VEX x 1 fF of charge, an offset of 1 fF
     - serious
     - ``SENSE_P`` and ``SENSE_N`` declared as nets that both inputs share, with their combined imbalance held to 0.10 fF
     - a balance-check test in which that mirror-symmetric 1 fF coupling fails, added with the layout of the converter (step 11)
     - not built yet. The balance check compares partner pairs only (``unbuilt:checks:drive_nets``), and the converter layout is ``unbuilt:cvc_sky130:cvc``.
   * - R20
     - A three-point transfer at the crossings cannot show nonlinearity
     - a compression of x (1 - 0.0078 x^2) gives 0.147 % on 9 points, over the 0.1 % row, and exactly 0 % on -40, 0 and +40 fF
     - serious
     - the transfer bench on its 9 or more points at every crossing
     - the crossing table of the study (step 6)
     - shown in part. Every transfer run of the SKY130 study, at the three corners and four crossings, used the bench's 9 points, and ``tests/test_cvc_benches.py`` finds odd bends of either sign at their hand values on 9 points. The extracted runs and SG13G2 are not built yet (``unbuilt:crossings:sky130``, ``unbuilt:crossings:sg13g2``).
   * - R21
     - The wiring of the array is larger than the sensitivity margin
     - 6 fF of wiring on a unit of 120 fF is 5 % against 2.8 % of margin, so a converter centred on the MIM alone reads 8.24 mV/fF at ss_hot once extracted, below 8.5 mV/fF
     - serious
     - the sensitivity centred on the plate-to-plate ``CF`` with its wiring, from the step-3 array in the study and from the extracted pair in step 7
     - the sensitivity row at ss_hot on the schematic with the measured wiring (step 6) and on the extracted pair (step 7)
     - shown in part on the SKY130 schematic. The wiring of two units of the extracted ``caparray`` (12.2 fF between the plates, 42.2 fF from the top plate and 4.7 fF from the bottom plate to the other nets) is in the converter's schematic as six capacitors, and ``VEX`` of 1.247 V centres the sensitivity between the passive corners: 9.881 mV/fF at tt, 9.100 at ``ss_hot`` and 10.739 at ``ff_cold``, 7.1 % inside the row on either side, in ``signoff run signoff/cvc_sky130.toml`` on 2026-12-22. ``tests/test_cvc_sky130.py`` compares the sensitivity at tt and at ``ss_hot`` with hand values that include the wiring. The re-centring on the extracted pair is not built yet (``unbuilt:caparray:own_plates``, ``cvc_sky130:spec:sensitivity``).
   * - R22
     - The fault margin of one missing unit was stated for the wrong topology
     - with the charge entering the mass node alone, a missing unit on the replica side reads 11.2 mV/fF at ss_hot, inside the window
     - minor
     - the plan states 30 % (replica side) and 40 % (mass side), and the fault is caught at tt with 12.8 mV/fF
     - the ``missing_feedback_unit`` fault entry
     - shown on the SKY130 schematic. With a unit removed on the replica side the sensitivity reads 11.53 mV/fF at ``ss_hot``, 0.03 mV/fF outside the row, and further outside at tt and ``ff_cold`` (up to 13.93 mV/fF), and with a unit removed on the mass side 12.73 to 14.41 mV/fF, in the ``missing_feedback_unit_replica`` and ``missing_feedback_unit`` faults of ``signoff run signoff/cvc_sky130.toml`` on 2026-12-22. SG13G2 is ``unbuilt:fault:missing_feedback_unit``.
   * - R23
     - The study had no OTA bench, clock generator or bias
     - those blocks carry 2.0 uA of the 10 uA budget, close to the whole margin of 2.3 uA
     - minor
     - a first AC bench, clock generator and bias belong to step 6
     - the power and OTA benches in step 6
     - shown on the SKY130 schematic. The converter has its clock generator, its bias and ``ota_ac``, and the study's supply table by branch gives 4.36 uA for the OTA with its CMFB, 1.53 uA for the bias and 0.07 uA for the clock generator, 5.95 uA in all at worst (``benches/sky130/branches.sp``, the branches adding up to the ``VDD`` source within 0.22 %).
   * - R24
     - The SG13G2 converter pair was to be drawn before it is sized
     - with ``VREFP`` inside the 1.08 V supply, ``CF`` is at most 216 fF on SG13G2
     - minor
     - the SG13G2 pair drawn after its own study
     - step 12
     - not built yet (``unbuilt:cvc_sg13g2:study``)
   * - R25
     - SKY130 loses switch gate drive at mid-supply in the cold as well
     - at ss, -40 C and 1.62 V a transmission gate of 5/0.15 um reads 303 kOhm at 0.90 V, against 88 kOhm for charging 1.5 pF to 0.05 % in 1 us
     - serious
     - every switched node outside the dead zone, or a switch of low-Vt devices, a longer channel or a boosted gate
     - the study's table of each switch's worst on-resistance at the slow cold crossing, and the settling bench there
     - shown on the SKY130 schematic. ``VCM`` is 0.9 V, and every switch that passes ``VCM`` or an output is a transmission gate of ``nfet_01v8_lvt`` and ``pfet_01v8_lvt``. The study's switch table gives each switch's worst on-resistance at ss_cold beside the most that its node allows: 7.5 kOhm against 200 kOhm for the switch in the amplification loop, 39.8 kOhm against 164 kOhm for each half of a T-switch, and 2.6 kOhm against 132 kOhm for the electrode switches (``signoff sim doc/cvc_sky130/switches.toml switch_on``). The settling bench at ss_cold reads 0.00003 %.
   * - R26
     - Leakage of off switches at 125 C swamps the offset row
     - a SKY130 transmission gate of 5/0.15 um with half the supply across it leaks 2.4 nA at ``ss_hot`` and 73 nA at the fast hot crossing, 5 fF and 150 fF of equivalent sensor change
     - serious
     - every switch on an OTA input or a feedback plate has the input common-mode level on both sides when it is off, and both inputs see the same switches
     - the study's output drift over the amplification phase at ``ss_hot`` and at the fast hot crossing
     - shown on the SKY130 schematic. Both inputs see the same switches, and the input-side switch of each T-switch has ``VCM`` on both sides while it is off. ``benches/sky130/switch_off.sp`` gives each off switch's leakage, at most 0.005 pA into an input from the channel at ff_hot and 5.2 pA with the junctions that a layout draws (``doc/add_junctions.py``), and ``benches/sky130/drift.sp`` gives the drift over the amplification phase, at most 0.00003 fF on the schematic and 0.0042 fF with junctions, at ``ss_hot``, the fast hot crossing and every other corner it ran (``doc/cvc_sky130_study.md``, "Leakage"). On the copy with junctions the drift bench refuses ss_cold and ff_cold on the output common mode, which is a listed open point of the study.
   * - R27
     - A SKY130 pfet input pair needs more current than budgeted
     - 13 uS at ``ss_hot`` needs 0.79 to 0.93 uA a pfet, against 0.8 uA budgeted
     - minor
     - an nfet input, or a pfet input that takes its current from the margin
     - the study's supply current by branch
     - shown on the SKY130 schematic. The OTA has an nfet input pair at 1.17 uA a device (22.7 uS at ``ss_hot``), and the study's supply table by branch gives 3.40 uA for the folded-cascode core and 5.95 uA in all at worst against 10 uA. ``tests/test_cvc_sky130.py::test_supply_current_is_the_sum_of_branches`` compares 5.92 uA at tt with the sum of the branches by design, 5.98 uA.
   * - R28
     - A single-stage folded cascode cannot reach 60 dB on SG13G2
     - with 13 uS of input gm at 0.8 uA a side the output branch reaches 49 to 51 dB at ``ss_hot``
     - serious
     - gain boosting, a second stage, or nfets shown long enough, chosen in the SG13G2 study
     - the OTA gain row of ``cvc_sg13g2`` at ``ss_hot``, and the review of the SG13G2 study
     - not built yet (``unbuilt:cvc_sg13g2:study``, ``cvc_sg13g2:spec:ota_gain``)
   * - R29
     - Clearing ``CF`` in reset leaves the whole OTA offset on the output
     - an input pair with 3.2 to 5.2 mV of offset at 3 sigma gives 0.32 to 0.52 fF at 10 mV/fF against a CDS share of 0.05 fF
     - serious
     - the output-side plate of each ``CF`` held at ``VCM`` in reset while the OTA is in unity gain, with input and output common mode equal
     - the transfer bench's output at zero change with a planted 5 mV input offset at tt, and the offset row over 40 samples
     - shown in part. ``tests/test_cvc_sky130.py::test_input_offset_is_stored_on_cf`` puts 5 mV in series with the OTA's input of the converter's schematic, and the output at zero change reads -0.0047 fF referred to the input, under 0.05 fF, while the same case with ``CF`` shorted in reset reads 0.488 fF against 5 mV over the sensitivity, 0.506 fF. The offset bench is ``cvc_sky130:spec:offset``.
   * - R30
     - The OTA gain row could not be measured with a switched-capacitor CMFB
     - with the CMFB's switches frozen its control node has no DC path, so the output common mode is set by leakage
     - serious
     - the AC bench replaces each switched capacitor by its averaged resistor, closes the differential loop at DC only, fails on an output common mode more than 10 mV from ``VCM`` or a device out of saturation, and its gain is compared once with the settled transient
     - ``ota_ac`` on the schematic at every corner, compared with the transfer bench at tt
     - shown on the SKY130 schematic. ``benches/sky130/ota_ac.sp`` feeds each averaged Cs resistor from the outputs' common mode, since the converter connects Cs to the outputs only in reset, and fails as asked (``tests/test_cvc_benches.py``: an output common mode 10.1 mV off fails and 9.9 mV passes, in both directions, and a margin of -1 mV on the first or the last device checked fails). ``tests/test_cvc_sky130.py::test_static_gain_matches_the_ota_bench`` compares the gain from the settled transient, 94.2 dB, with ``ota_ac``'s 95.0 dB at tt.
   * - R31
     - The leakage rule could not hold on the output-side plates
     - the output moves by 0.2 V, so the switches on ``CF``'s output plate, the CMFB capacitors and the unity-gain path never see equal levels
     - minor
     - equal levels for every off switch on an input or an input-side plate (a T-switch in the unity-gain path), and leakage times node resistance under 0.08 mV for every other switch on the input, ``CF`` or output nodes
     - the study's output drift at ``ss_hot`` and the fast hot crossing
     - shown on the SKY130 schematic. The unity-gain path is a T-switch whose middle is tied to ``VCM`` in the amplification phase. The leakage into an output at ff_hot is 8 pA from the channel and 36 pA with junctions, which the loop's output resistance of about 350 kOhm turns into 0.013 mV, against 0.08 mV, and the drift over the phase is in R26's run.
   * - R32
     - The long-nfet option for the SG13G2 gain was ruled out by the probe's own figures
     - four times the length gains 5.4 dB, from 49 to 51 dB
     - minor
     - the SG13G2 study compares a pfet input with boosted nfet cascodes against a two-stage OTA
     - the SG13G2 study
     - not built yet (``unbuilt:cvc_sg13g2:study``)
   * - R33
     - The supply row could net ``VREFN`` against ``VREFP``
     - each electrode takes charge from ``VREFP`` and returns it to ``VREFN``, so a signed sum drops the 0.24 uA of excitation
     - minor
     - the power bench sums the magnitude of each source's average current over ``VDD``, ``VREFP``, ``VREFN``, ``VCM`` and ``IBIAS``
     - the power bench, with a case in which a source that returns charge counts by its magnitude
     - shown. ``benches/sky130/power.sp`` adds the magnitudes. ``tests/test_cvc_benches.py::test_reference_current_counts_by_magnitude`` adds 1 uA from ``VREFP`` to ``VREFN`` to a stand-in converter, and then the reverse, and the figure rises by the hand value in both orders (2.0 and 1.05 uA), where a signed sum would not move.

Second review of the plan
-------------------------

A second review of the plan was filed as an issue with three cases. Each of them repeats a finding of the table above.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Case
     - Failing case
     - Same as
     - Fix
     - State
   * - 1
     - The crossing runs used only the shortest bench. On SG13G2 at ss, -40 C and 1.08 V a switch at mid-supply has about 0.54 V of gate drive, which can stop the converter settling while the power bench reads a normal current.
     - R13
     - at every crossing the transfer bench runs on its 9 or more points, together with the settling, power and OTA benches, on the schematic in each study and on the extracted netlist
     - shown in part. The SKY130 schematic ran at every crossing in ``doc/cvc_sky130_study.md`` (see R13). The extracted runs and SG13G2 are not built yet (``unbuilt:crossings:sky130``, ``unbuilt:crossings:sg13g2``).
   * - 2
     - The OTA was laid out before the study fixed its input common mode. With ``SENSE_MASS`` driven by 1.2 V of excitation and ``CF`` = 240 fF, the inputs move by 0.48 V and the sensitivity is 6 mV/fF instead of 10.
     - R14, R18
     - the study (step 6) runs before the OTA (steps 8 and 9), and ``SENSE_P`` and ``SENSE_N`` are driven in antiphase while ``SENSE_MASS`` is sensed against a replica
     - shown on the SKY130 schematic. The study in ``doc/cvc_sky130_study.md`` sets the OTA's input range, load and feedback factor before the OTA is refined, and its transfer runs keep the input excursion under 80 mV and the sensitivity at 9.100 to 10.739 mV/fF (see R14 and R18).
   * - 3
     - Equal wiring per group gives wrong ratios for unequal counts. Groups of 1 and 4 units of 120 fF with 1 fF of wiring each are 0.5 % apart.
     - R15
     - wiring in proportion to the unit count of each group, and an array of 1 and 4 units in step 7
     - shown in part. The SKY130 ``caparray`` already has unequal counts (2, 2 and 4) and gives each group wiring in proportion to its units. ``tests/test_caparray.py::test_wiring_alike_per_unit`` compares the wiring per unit of the groups, and ``caparray_ac`` gives a worst ratio error of 0.010 % at tt, 0.009 % at ss_hot and 0.012 % at ff_cold in ``signoff run signoff/primitives_sky130.toml`` on 2026-12-21, against the 0.1 % row. These are ratios of the total capacitance of each group, because the plate-to-plate bench of R17 is not built yet. The array of 1 and 4 units is not built yet either (``CapArray`` refuses those counts with a ``PatternError``).

Sizes of the primitives
-----------------------

Random sizes within what the library accepted were once drawn as pairs, mirrors, ring cells and MIM arrays and run through signoff's DRC and LVS, and about a quarter of them failed. Each cause is now a group of cases in ``tests/cases/sizes.toml``, which ``tests/test_sizes.py`` draws and runs through signoff's DRC and LVS and the size check. A refused case must fail before Magic runs. No case of the list fails.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Cause
     - Failing case
     - Fix
     - Cases
   * - Strip bars of an odd multiple of 5 nm put bars, vias and metal 2 off the grid
     - a pair of 2.01 um fingers, L = 0.84 um, 4 units a side, fails KLayout's x.1b
     - every bar a whole number of 10 nm steps
     - ``pair_bar_2p01``, ``mirror_bar_2p55``
   * - Gate pads that no bar joins miss metal 1's minimum area at short L
     - a pair of 3.67 um fingers, L = 0.36 um, fails m1.6 and met1.6
     - every gate pad grown to a via's landing
     - ``pair_pad_l0p36``, ``pmirror_pad_l0p3``, ``pair_l0p26``, ``pmirror_l0p26``
   * - The generator draws widths and lengths in 10 nm steps, but 5 nm steps were accepted
     - a pair in deep n-well of 4.745 um fingers and L = 0.415 um is drawn 4.75 by 0.42 um, which LVS reports
     - the kit refuses a size off the 10 nm steps before Magic runs and names the two nearest sizes, for transistors and MIM units alike. The size check compares every drawn size with the schematic to the nm, and the fault ``rounded_length`` shows it catching a length that LVS passes.
     - ``dnw_pair_4p745``, ``dnw_pair_l0p415``, ``mirror_l0p505``, ``array_2p195`` (refused), ``dnw_pair_4p74``
   * - Strip bars wider than 3 um are wide metal 2
     - a pair of 10 um fingers fails m2.3ab and met2.3b
     - bars kept under 3 um and spread over the finger
     - ``pair_wide_10``, ``pmirror_wide_20``, ``dnw_pair_finger_20``
   * - MIM units with a short side, in the array's wiring
     - an array of 4 and 4 units of 2.19 um fails Magic's via3.1+2*via3.4, and one of 2.0 um also met4.2
     - the via4 lands where it leaves the top-plate contact in wide pieces, and the dummy bridge is no taller than the top plate
     - ``array_2p19``, ``array_2p31``, ``array_2_by_30``, ``array_2``
   * - Fingers narrower than the strip bars were refused late, and at L of 0.25 um or less after Magic had run, naming a cache cell
     - a pair of 0.5 um fingers, or of L = 0.25 um
     - both refused before Magic runs, with the narrowest finger (1.36 um for three strip nets, 1.88 um for four) or the shortest L (0.26 um) that the row draws
     - ``pair_finger_0p5``, ``pair_finger_1p35``, ``mirror3_finger_1p87``, ``pair_l0p25``, ``pmirror_l0p15`` (refused), ``pair_finger_1p36``, ``mirror3_finger_1p88``, ``pair_l0p26``
   * - Ranges without an upper end
     - no upper end was set, so neither end of a range had been run through sign-off
     - a finger at most 30 um wide and 20 um long, and a MIM side from 2 to 30 um, each refused past its end
     - ``pair_finger_30``, ``pair_finger_30p01``, ``pair_l20``, ``pair_l20p01``, ``array_30``, ``array_30p01``, ``array_1p99``, ``pair_units_16``, ``mirror_1to8``

Floating metal and missing dummies
----------------------------------

A seeded random draw of small bugs planted in the drawing code found three layouts of the SKY130 ``caparray`` that LVS passes, because LVS merges parallel devices, drops dummies whose terminals are all tied and does not report metal that joins nothing. Each is now a patch in ``tests/faults/``, which ``tests/test_layout_faults.py`` applies to a copy, builds, extracts with ``signoff extract`` and runs through the named-net, dummy and size checks. Each is also a ``[[fault]]`` of ``signoff/primitives_sky130.toml``, and ``signoff run signoff/primitives_sky130.toml`` on 2026-12-22 caught all three with the check named in the last column (the named-net check for the first two) and ended in ``SIGNOFF PASS``. The verdicts and figures in the table come from ``signoff run signoff/primitives_sky130.toml`` in a patched copy of the project at commit 4645ee1 on 2026-12-22, where DRC, LVS and every ``caparray_ac`` row passed in all three cases. The size check already fails the two cases that change the device count, and so signoff's ``faults`` row failed in those two copies, because the ``rounded_length`` fault first runs the size check on the copy as it stands.

.. list-table::
   :header-rows: 1
   :widths: 22 30 26 22

   * - Case
     - What the layout loses
     - What the extraction shows
     - Caught by
   * - ``floating_end_dummies``
     - the via from each dummy at the ends of the middle row to its strap
     - 20 dummy units on ``DUM`` and one on each of two unnamed nets. The worst ratio error moves from 0.0116 % to 0.0094 %
     - named nets, dummies (20 of 22) and sizes
   * - ``short_tracks``
     - the tracks stop one pitch short of the right-hand tie columns, so the ties float and every group is fed from its left end
     - 5 unnamed nets, each tied to node 0 by signoff. The wiring falls from 277.7 to 267.7 fF, and the wiring-balance check passes with a worst difference of 0.024 fF
     - named nets alone. signoff ends in ``SIGNOFF PASS``
   * - ``missing_dummy_column``
     - the right-hand column of three dummy units, with its straps
     - 19 dummy units on ``DUM``, no unnamed net. The worst ratio error moves to 0.0176 %
     - dummies (19 of 22) and sizes

Listed misses
-------------

These cases fail against what they test. They stay in the suite as expected failures (``xfail`` with ``strict=True``), so CI reports them and a change that mends one shows up as an unexpected pass.

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - Test
     - Case
     - What happens
   * - ``tests/test_cases.py::test_one_sided_strap_moves_the_offset_past_the_row``
     - the source bar of the pair narrowed to the minimum width of metal 2 and fed from its left end only
     - the extracted offset moves from 1.95 to 1.90 uV, inside the 50 uV row, because the common-centroid order cancels the linear drop along the strap
   * - ``tests/test_balance_check.py::test_resistive_one_sided_strap_fails``
     - the one-sided source strap case of the pair, extracted
     - the balance check sums coupling capacitance only, and the strap changes resistance, so the figure stays at 0.023 fF

Known limits of the guard-ring check
------------------------------------

The guard-ring check had three known limits, and the SG13G2 cases of ``tests/test_guardring_sg13g2.py`` found two more, which are the last two rows of the table. Each of the three now has drawn cases in ``tests/cases/ring_cases.py`` and tests in ``tests/test_guardring_check.py``, on SKY130 geometry unless the table names a built cell. Run against the check as it stood before the mends, the cases of the table that must fail passed, except where the table says otherwise. The first limit is mended in part and the other two in full, so one case stays in the suite as a listed miss (``xfail`` with ``strict=True``).

.. list-table::
   :header-rows: 1
   :widths: 18 32 32 18

   * - Limit
     - Test
     - What it shows
     - State
   * - Two nested rings of one kind drawn in swapped places could not be told apart
     - ``test_swapped_rings_fail_on_their_labels``, ``test_built_rings_with_swapped_labels_fail``
     - the rings of ``ring_dnw`` with the inner p+ ring labelled ``VSS`` and the outer one ``VPW`` fail on both p+ rings, and so do the built ``ring_dnw`` and ``ring_nbl`` with their two labels swapped
     - mended where the nets are labelled on metal 1
   * -
     - ``test_rings_labelled_with_their_nets_pass``, ``test_closed_isolation_passes``
     - rings labelled with their own nets pass, and rings without labels pass
     - mended
   * -
     - ``test_label_at_the_metal_edge``, ``test_label_with_own_and_other_net_fails``, ``test_blank_label_fails``, ``test_label_in_a_subcell_is_not_read``, ``test_kit_without_label_layers_fails``
     - a label of another net on the metal's outer edge fails and one 5 nm outside it is not read. A label of another net beside one of the ring's own net fails, and so does a label with no text. A label in a subcell is not read, and a kit without a text or pin layer for metal 1 fails every ring.
     - mended
   * -
     - ``test_swapped_rings_labelled_on_metal2_fail``
     - the swapped rings with their labels on metal 2, each above a via to its ring's metal 1, still pass
     - listed miss
   * - A cut in a corner square counted for both of its sides
     - ``test_cuts_only_in_the_corners_are_open``
     - a ring whose licon (or mcon) lies only in its four corner squares fails as open on every side
     - mended
   * -
     - ``test_cut_at_the_corner_square``
     - the left side's one cut counts with its edge on the corner square's edge, and fails as open on the left side 5 nm into the corner square
     - mended
   * - The ``nwell`` kind checked only that its n+ tap lies inside n-well
     - ``test_nwell_over_the_hole``
     - n-well over the hole that meets the n-well under the tap passes. Stopped 5 nm short, it leaves a strip of the hole uncovered, and stopped 0.9 um short it leaves part of a gate uncovered, and both fail.
     - mended
   * -
     - ``test_nwell_only_under_the_tap_fails``, ``test_nwell_ring_without_nwell_fails``
     - an n-well under the tap alone fails as not covering the gates, and a ring without n-well fails as having none
     - mended. The ring without n-well failed before as well.
   * - On SG13G2 a row's own Activ was taken for a ring's tap loop, because Activ is both tap and active there and the row's box holds every gate
     - ``tests/test_guardring_sg13g2.py::test_substrate_ring_alone_around_a_pmos_row``, ``test_isolation_ring_alone_around_an_nmos_row``
     - the p+ ring of the ``ring_nwell`` set declared alone around its PMOS row, and the isolation ring of the ``ring_nbl`` set declared alone around its NMOS row, pass. Both failed as open before the mend.
     - mended: a loop that overlaps a gate is not a tap loop
   * - Metal 1 was measured only where it lies over the tap, so on SG13G2, whose Activ minimum (0.15 um) is below that of Metal1 (0.16 um), whole Metal1 over a legal Activ bridge read as open
     - ``tests/test_guardring_sg13g2.py::test_bridge_at_the_minimum_width``
     - an Activ bridge of 0.15 um under whole Metal1 passes and one of 0.145 um fails as open, on a p+ and an n+ ring. A Metal1 bridge of 0.16 um over whole Activ passes and one of 0.155 um fails.
     - mended: the width is measured on the metal pieces that touch the tap

Nets are compared through the port labels that LVS reads, which are the texts of the top cell on the kit's text and pin layers of metal 1. A label anywhere on a metal 1 piece that lies over a ring's tap loop names that ring's net, because the piece is one conductor. A label of another net therefore means either a ring on the wrong net or a short that LVS would report, so a correct ring is not failed for its labels. A ring with no such label is left undecided and passes, and that is why ``test_swapped_rings_labelled_on_metal2_fail`` stays a miss. The row labels its ring's net on metal 1 only when no metal 2 bar carries that net, and ``guardring.surround`` labels a ring only when the block has no pin on its net. The ring of ``mirror`` and the n-well ring of ``ring_nwell``, whose nets are carried by the source bar on metal 2, are therefore undecided on both kits. To judge them, the check would have to follow vias from the ring's metal 1 up to labelled metal.

A cut counts for a side only where it lies wholly in that side's span between the corners of the hole, which is where the ring primitive draws its cut rows. An ``nwell`` ring must have n-well joined to its tap over all of its hole, since a separate well inside is not tied by that ring.
