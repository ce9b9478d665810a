.subckt sumrix_ota inp inn out nb vdd vss

* INPUT ISOLATION
xrp inp gp vss rhigh w=0.5u l=18u ; about 50 kOhm, so the pair node sees about 1 fF at 1 GHz instead of the 70 fF gate behind it
xrn inn gn vss rhigh w=0.5u l=18u ; matches xrp, carries no DC current so its spread adds no offset

* INPUT PAIR AND MIRROR
xm1 d1 gn tail vss sg13_lv_nmos w=80u l=0.5u ng=8 ; 40 um2 for 0.6 mV sigma, short L keeps Vt up so the pair stays saturated at a VDD - 0.15 V common mode
xm2 o1 gp tail vss sg13_lv_nmos w=80u l=0.5u ng=8 ; matches xm1, weak inversion at 0.47 uA gives 14 uS
xm3 d1 d1 vdd vdd sg13_lv_pmos w=60u l=0.7u ng=6 ; wide and short for a low Vsg that leaves 0.1 V on the pair, 42 um2 for 0.34 mV sigma
xm4 o1 d1 vdd vdd sg13_lv_pmos w=60u l=0.7u ng=6 ; matches xm3

* TAIL
* Ten unit devices in series give 0.094 of the nb unit current and track it at every corner, which a single long device does not because of the halo implant.
xtail1 tail nb ts1 vss sg13_lv_nmos w=1u l=1u ; unit 1u/1u, 0.94 uA at tt sets the input-pair gm
xtail2 ts1 nb ts2 vss sg13_lv_nmos w=1u l=1u ; tail stack
xtail3 ts2 nb ts3 vss sg13_lv_nmos w=1u l=1u ; tail stack
xtail4 ts3 nb ts4 vss sg13_lv_nmos w=1u l=1u ; tail stack
xtail5 ts4 nb ts5 vss sg13_lv_nmos w=1u l=1u ; tail stack
xtail6 ts5 nb ts6 vss sg13_lv_nmos w=1u l=1u ; tail stack
xtail7 ts6 nb ts7 vss sg13_lv_nmos w=1u l=1u ; tail stack
xtail8 ts7 nb ts8 vss sg13_lv_nmos w=1u l=1u ; tail stack
xtail9 ts8 nb ts9 vss sg13_lv_nmos w=1u l=1u ; tail stack
xtail10 ts9 nb vss vss sg13_lv_nmos w=1u l=1u ; tail stack

* SECOND STAGE
xm6 out o1 vdd vdd sg13_lv_pmos w=240u l=0.7u ng=24 ; four times xm4 at twice the tail current, so the first stage balances with no systematic offset
xsink1 out nb os1 vss sg13_lv_nmos w=2u l=1u ng=2 ; two tail stacks in parallel, 1.88 uA puts the output pole near 10 MHz with 0.3 pF
xsink2 os1 nb os2 vss sg13_lv_nmos w=2u l=1u ng=2 ; sink stack
xsink3 os2 nb os3 vss sg13_lv_nmos w=2u l=1u ng=2 ; sink stack
xsink4 os3 nb os4 vss sg13_lv_nmos w=2u l=1u ng=2 ; sink stack
xsink5 os4 nb os5 vss sg13_lv_nmos w=2u l=1u ng=2 ; sink stack
xsink6 os5 nb os6 vss sg13_lv_nmos w=2u l=1u ng=2 ; sink stack
xsink7 os6 nb os7 vss sg13_lv_nmos w=2u l=1u ng=2 ; sink stack
xsink8 os7 nb os8 vss sg13_lv_nmos w=2u l=1u ng=2 ; sink stack
xsink9 os8 nb os9 vss sg13_lv_nmos w=2u l=1u ng=2 ; sink stack
xsink10 os9 nb vss vss sg13_lv_nmos w=2u l=1u ng=2 ; sink stack

* COMPENSATION
xrz o1 cz vss rppd w=0.5u l=45u ; 23 kOhm, slightly above 1/gm of xm6, moves the right-half-plane zero out to cancel the output pole
xcc cz out cap_cmim w=52u l=52u ; 4.1 pF sets the unity-gain frequency near 550 kHz at tt
.ends sumrix_ota
