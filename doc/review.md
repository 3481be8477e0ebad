# Review table

Each finding of the design review of the plan is listed with the test or run in this project that shows it.

| No. | Finding | Test or run | State |
| --- | --- | --- | --- |
| R1 | CI did not close on 2 cores | `taskset -c 0,1 bash .ci/run` once the converter is laid out | not built yet (`unbuilt:ci:two_core_timing`) |
| R2 | Excitation-driven capacitor bound scaled mismatch with C instead of its square root | the offset row of `cvc_sky130` and `cvc_sg13g2` over 40 samples, and the design study's offset table | not built yet |
| R3 | A measured sensitivity trim would hide the missing feedback unit | the `[[fault]]` entry for the removed feedback unit in both converter configurations | not built yet (`unbuilt:fault:missing_feedback_unit`) |
| R4 | xschem wrote the top level as a comment | `tests/test_netlist.py`, which netlists `tests/cases/tiny.sch` with an empty HOME and reads its ports; CI itself runs with an empty HOME | shown |
| R5 | `make` could not run the wiring-balance check, and fault builds ran sign-off recursively | the Makefile has the targets `build`, `extract`, `check` and `signoff`. The `open_guard_ring` fault of `signoff/primitives_sky130.toml` builds its copy with `make build` and is caught by `make check`, which prints "is open", in `signoff run signoff/primitives_sky130.toml` | shown for the ring fault; the feedback-unit fault is not built yet |
| R6 | The primitives' DC rows could not fail | `primitives_sky130` extracts both cells with `parasitics = "rc"`. In `tests/test_cases.py`, the pair ordered ABBA (`tests/cases/abba/`) moves the offset to -64 uV, past the limit, at every corner. The one-sided source strap case (`one_sided_strap` in `tests/cases/primitive_cases.py`) moves it only from 1.95 to 1.90 uV, because the common-centroid order cancels a linear drop along the strap | shown by the ABBA case; the one-sided strap is a listed miss (an expected failure in pytest) |
| R7 | The wiring-balance check compared the wrong nets | `wiscap/checks/balance.py` compares C(A, X) with C(B, X') where X' is the partner of X, or X itself for a shared net. In `tests/test_balance_check.py` a symmetric netlist passes, one with an extra coupling on one side fails in both orders, and partner nets are mirrored (C(DP, INP) against C(DN, INN)). On the extracted cells from `make check` on 2026-12-21 the pair's worst difference is 0.023 fF and the MIM array's (CA against CB) 0.0004 fF, against a limit of 0.1 fF | shown |
| R8 | Unknown layers failed correct SG13G2 layouts | the guard-ring check loads only the layers of its ring kinds, and `tests/test_guardring_check.py` lays pin, marker and text shapes over a gap without changing the verdict. The checks on the SG13G2 cells are not built yet | shown on SKY130; SG13G2 not built yet |
| R9 | Work-order steps were far larger than three hours | each issue's closing note | step 1 closed in its note |
| R10 | A 60 dB OTA fails the nonlinearity row | the transfer bench's nonlinearity at `ss_hot`, and a design-study table of gain against swing | not built yet |
| R11 | Settling needed more gm per microampere than weak inversion gives at 125 C | the settling row at `ss_hot` | not built yet |
| R12 | The pending list holds the next release's blocks | `signoff/pending`, printed by CI, with `unbuilt:next:` rows for the comparator, bandgap and modulator | shown |

## Listed misses

These cases fail against what they test. They stay in the suite as expected failures (`xfail` with `strict=True`), so that CI reports them and a change that mends one shows up as an unexpected pass.

| Test | Case | What happens |
| --- | --- | --- |
| `tests/test_cases.py::test_one_sided_strap_moves_the_offset_past_the_row` | the pair's source bar narrowed to metal 2's minimum width and fed from its left end only | the extracted offset moves from 1.95 to 1.90 uV, inside the 50 uV row, because the common-centroid order cancels the linear drop along the strap |
| `tests/test_balance_check.py::test_resistive_one_sided_strap_fails` | the one-sided source strap case of the pair, extracted | the balance check sums coupling capacitance only, and the strap changes resistance, so the figure stays at 0.023 fF |

The guard-ring check also has these known limits, for which no case is written yet: two nested rings of one kind drawn in swapped places cannot be told apart because nets are not compared, a cut in a corner square counts for both of its sides, and the `nwell` kind only checks that its n+ tap lies inside n-well.
