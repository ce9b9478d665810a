* Photodiode, pad and limiting-amplifier load

* PHOTODIODE AND PAD
* The kit's bondpad model carries no capacitance, so 50 fF is added beside it
.subckt photodiode_pad pad cpd=500f
CD pad 0 {cpd}
XPAD pad bondpad
XCPAD pad 0 cparasitic c=50f
.ends photodiode_pad

* LIMITING-AMPLIFIER INPUT
.subckt la_load in
XCL in 0 cparasitic c=100f
.ends la_load
