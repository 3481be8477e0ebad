* Two-pole amplifier for the AC bench tests, written out by tests/test_cvc_benches.py
* Each placeholder is filled in by the test: the $dc_gain, the poles $first_pole and $second_pole
* in Hz, the $shift of the output common mode, and the saturation margins $fold_margin of FOLDP
* and $sink_margin of SINKN in volts.
.subckt ota INP INN OUTP OUTN CMFB CMREF IB VDD VSS

* Amplify through two poles
Gfirst VSS first INP INN 1m
Rfirst first VSS {$dc_gain / 1m}
Cfirst first VSS {1m / ($dc_gain * 6.283185307 * $first_pole)}
Ebuffer second_in VSS first VSS 1
Rsecond second_in second 1k
Csecond second VSS {1 / (6.283185307 * 1k * $second_pole)}

* Drive the outputs about their common mode
Bp OUTP VSS V = 0.9 + $shift + v(second, VSS) / 2
Bn OUTN VSS V = 0.9 + $shift - v(second, VSS) / 2

* Hold the output branch's inner nodes, FOLDP and SINKN at their margins
Bfoldp FOLDP VSS V = v(VDD, VSS) - 0.15 - $fold_margin
Bfoldn FOLDN VSS V = v(VDD, VSS) - 0.4
Vsinkp SINKP VSS 0.4
Vsinkn SINKN VSS {0.16 + $sink_margin}

* Give the common-mode feedback nodes their levels
Vcmref CMREF VSS 0.6
Rcmfb CMFB VSS 1g
Rib IB VSS 1meg
.ends
