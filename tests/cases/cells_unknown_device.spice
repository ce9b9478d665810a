.subckt sumrix_core in ctlm ctlt nbs pm pd tm fb vdd vss
X0 tm in vss nokit_resistor l=1u w=1u
.ends
