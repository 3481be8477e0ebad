* Switches of known leakage for the off-state bench test, written out by tests/test_cvc_study_leakage.py
* Each cell leaks through its own resistor between A and B ($tg, $tgs and $tge in ohms), and each
* terminal draws $offset amperes more to VSS, so that the two sides of a swing differ.
.subckt tg A B C CB VDD VSS
Bswitch A B I = v(A, B) / $tg
Ia A VSS $offset
Ib B VSS $offset
.ends
.subckt tgs A B C CB VDD VSS
Bswitch A B I = v(A, B) / $tgs
Ia A VSS $offset
Ib B VSS $offset
.ends
.subckt tge A B C CB VDD VSS
Bswitch A B I = v(A, B) / $tge
Ia A VSS $offset
Ib B VSS $offset
.ends
