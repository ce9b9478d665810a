* Shunt-feedback inverter TIA
.subckt sumrix_tia in out fb vdd vss

* INVERTER
* L = 0.2 um lowers Vt through the reverse short-channel effect and gives the most gm at ss_cold.
* 50/100 um is set by noise at ss_cold; wider adds input capacitance faster than it adds gm.
* Finger counts are multiples of four so that main and dummy share a centroid in one row.
XMN out in vss vss sg13_lv_nmos w=50u l=0.2u ng=20
XMP out in vdd vdd sg13_lv_pmos w=100u l=0.2u ng=40   ; 2:1 puts VM near 0.52 V at ss_cold

* FEEDBACK
XRF in fb vss rsil w=0.5u l=70u   ; 140 squares, about 980 Ohm at tt; 120 left 417 nA with the lowest rsil at ss
.ends sumrix_tia
