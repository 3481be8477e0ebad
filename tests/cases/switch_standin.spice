* Switches of known resistance for the on-resistance bench test, in ohms against the level of A
.subckt tg A B C CB VDD VSS
Bswitch A B I = v(A, B) / (2k + 8k * exp(-((v(A, VSS) - 0.75) / 0.02) ^ 2))
.ends
.subckt tgs A B C CB VDD VSS
Bswitch A B I = v(A, B) / (5k + 25k * exp(-((v(A, VSS) - 1.05) / 0.02) ^ 2)
+ + 12k * exp(-((v(A, VSS) - 0.62) / 0.02) ^ 2))
.ends
.subckt tge A B C CB VDD VSS
Bswitch A B I = v(A, B) / (1k + 2k * v(A, VSS))
.ends
