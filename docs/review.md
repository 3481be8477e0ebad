# Review table

Each finding of the design review of the plan is listed with the test or run in this project that shows it.

| No. | Finding | Test or run | State |
| --- | --- | --- | --- |
| R1 | CI did not close on 2 cores | `taskset -c 0,1 bash .ci/run` once the converter is laid out | not built yet (`unbuilt:ci:two_core_timing`) |
| R2 | Excitation-driven capacitor bound scaled mismatch with C instead of its square root | the offset row of `cvc_sky130` and `cvc_sg13g2` over 40 samples, and the design study's offset table | not built yet |
| R3 | A measured sensitivity trim would hide the missing feedback unit | the `[[fault]]` entry for the removed feedback unit in both converter configurations | not built yet (`unbuilt:fault:missing_feedback_unit`) |
| R4 | xschem wrote the top level as a comment | `tests/test_netlist.py`, which netlists `tests/cases/tiny.sch` with an empty HOME and reads its ports; CI itself runs with an empty HOME | shown |
| R5 | `make` could not run the wiring-balance check, and fault builds ran sign-off recursively | the Makefile's `build`, `extract`, `check` and `signoff` targets exist; both `[[fault]]` entries with `build = "make build"` | targets built; faults not built yet |
| R6 | The primitives' DC rows could not fail | `primitives_sky130` extracts both cells with `parasitics = "rc"`. In `tests/test_cases.py`, the pair ordered ABBA (`tests/cases/abba/`) moves the offset to -64 uV, past the limit, at every corner. The one-sided source strap case (`one_sided_strap` in `tests/cases/primitive_cases.py`) moves it only from 1.95 to 1.90 uV, because the common-centroid order cancels a linear drop along the strap | shown by the ABBA case; the one-sided strap is a listed miss (an expected failure in pytest) |
| R7 | The wiring-balance check compared the wrong nets | a symmetric case that passes and a one-sided strap that fails, in the balance check's tests | not built yet (`unbuilt:checks:balance`) |
| R8 | Unknown layers failed correct SG13G2 layouts | the checks on the SG13G2 demonstration cells | not built yet |
| R9 | Work-order steps were far larger than three hours | each issue's closing note | step 1 closed in its note |
| R10 | A 60 dB OTA fails the nonlinearity row | the transfer bench's nonlinearity at `ss_hot`, and a design-study table of gain against swing | not built yet |
| R11 | Settling needed more gm per microampere than weak inversion gives at 125 C | the settling row at `ss_hot` | not built yet |
| R12 | The pending list holds the next release's blocks | `signoff/pending`, printed by CI, with `unbuilt:next:` rows for the comparator, bandgap and modulator | shown |
