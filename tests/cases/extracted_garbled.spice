* sumrix_core, extracted by Magic
.subckt sumrix_core in ctlm ctlt nbs pm pd tm fb vdd vss
C0 in vss 1.5e-15
Cw1 in tm 2.0x-15
.ends sumrix_core
