.subckt sumrix_core in ctlm ctlt nbs pm pd tm fb vdd vss
XTM in tm fb vdd vss sumrix_tia
.ends
