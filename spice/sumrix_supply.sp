* Supply filter for the two TIA inverters
.subckt sumrix_supply vdd vddi vss

* SERIES RESISTOR
* rppd rather than a PMOS header with its gate on vss. The fast corners need the most filtering,
* and there rppd keeps 0.84 of its ss_hot value where a header's on-resistance halves.
* About 7.7 Ohm at ss_hot, where the 8 mV drop costs 7.5 MHz of channel bandwidth. Do not raise it:
* the 4 mV drop at ss_bcs_cold already takes ctlt to within 0.11 V of the rail there.
XRS vdd vddi vss rppd w=84u l=2u

* DECOUPLING
* NMOS gates on vddi, in inversion at every corner. With 2 um gates the channel's own time constant
* stays near 25 ps, so the capacitance holds to 1 GHz. Each cmim lies over one MOS block.
XMC1 vss vddi vss vss sg13_lv_nmos w=500u l=2u ng=100
XMC2 vss vddi vss vss sg13_lv_nmos w=500u l=2u ng=100
XMC3 vss vddi vss vss sg13_lv_nmos w=500u l=2u ng=100
XMC4 vss vddi vss vss sg13_lv_nmos w=500u l=2u ng=100
XMC5 vss vddi vss vss sg13_lv_nmos w=500u l=2u ng=100
XCC1 vddi vss cap_cmim w=36u l=36u
XCC2 vddi vss cap_cmim w=36u l=36u
XCC3 vddi vss cap_cmim w=36u l=36u
XCC4 vddi vss cap_cmim w=36u l=36u
XCC5 vddi vss cap_cmim w=36u l=36u
.ends sumrix_supply
