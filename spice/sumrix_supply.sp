* Supply filter for the two TIA inverters
.subckt sumrix_supply vdd vddi nb en vss

* ENABLE
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* HEADER
* 2.9 Ohm at ss_hot, 3 mV at the inverters' 1 mA there. At 0.2 um it leaks a third of what a
* 0.13 um header of the same on-resistance leaks at ff_hot (1.2 uA against 3.2 uA), and that
* leakage sets the standby current.
xhead vh hg vdd vdd sg13_lv_pmos w=1500u l=0.2u ng=300

* SERIES RESISTOR
* rppd rather than a wider header. The fast corners need the most filtering, and there rppd keeps
* 0.84 of its ss_hot value where the header's on-resistance halves. It is 6.4 Ohm at ss_hot, cut
* from 7.7 Ohm when the header came in: the two drop 9.7 mV there against the old 8 mV, and ff_hot
* keeps slightly more filtering than before. Do not raise it: a lower vddi lowers the TIA output
* level, and the drop loop answers with a higher ctlt, which is highest at ss_bcs_cold (0.70 V).
XRS vh vddi vss rppd w=100u l=2u

* HEADER GATE
* en low pulls hg to vdd at once. en high pulls it down through four stacked nb units, so hg falls
* over 1.3 to 1.7 us and vddi rises over 0.3 to 0.4 us of that. The 31 pF of decoupling then
* charges at about 0.1 mA, where a header switched at once would draw some 0.2 A from the shared rail.
xhgup hg en vdd vdd sg13_lv_pmos w=2u l=0.13u
xhgdn hg en hs1 vss sg13_lv_nmos w=1u l=0.13u
xhgs1 hs1 nb hs2 vss sg13_lv_nmos w=1u l=1u
xhgs2 hs2 nb hs3 vss sg13_lv_nmos w=1u l=1u
xhgs3 hs3 nb hs4 vss sg13_lv_nmos w=1u l=1u
xhgs4 hs4 nb vss vss sg13_lv_nmos w=1u l=1u

* DISCHARGE
* With the header off, vddi is emptied so that the decoupling's gates, 19 uA of leakage at 1.32 V
* and ff_hot, see no voltage
xdis vddi enb vss vss sg13_lv_nmos w=2u l=1u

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
