* sumrix_core, extracted by Magic
.subckt sumrix_core in ctlm ctlt nbs pm pd tm fb vdd vss
X0 tm in vss vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.2u
C0 in vss 1.5e-15
Cw1 in tm 2f
Cw2 tm
+ vss 0.5f
Cw3 xpair_cs pm 3e-15
.ends sumrix_core
