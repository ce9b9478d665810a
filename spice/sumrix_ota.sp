* Miller two-stage OTA for the offset and drop loops
.subckt sumrix_ota inp inn out nb vdd vss

* INPUT ISOLATION
* About 50 kOhm each, so the pair outputs see about 1 fF at 1 GHz instead of the gates behind
xrp inp gp vss rhigh w=0.5u l=18u
xrn inn gn vss rhigh w=0.5u l=18u

* INPUT PAIR AND MIRROR
* Short pair length keeps Vt up, so the pair stays saturated at a VDD - 0.15 V common mode
xm1 d1 gn tail vss sg13_lv_nmos w=80u l=0.5u ng=8   ; 40 um2, 0.6 mV sigma
xm2 o1 gp tail vss sg13_lv_nmos w=80u l=0.5u ng=8
xm3 d1 d1 vdd vdd sg13_lv_pmos w=60u l=0.7u ng=6    ; low Vsg leaves 0.1 V on the pair
xm4 o1 d1 vdd vdd sg13_lv_pmos w=60u l=0.7u ng=6

* TAIL
* Ten unit devices in series give 0.094 of the nb unit current. A single long device does not
* track nb over the corners because of the halo implant.
xtail1 tail nb ts1 vss sg13_lv_nmos w=1u l=1u
xtail2 ts1 nb ts2 vss sg13_lv_nmos w=1u l=1u
xtail3 ts2 nb ts3 vss sg13_lv_nmos w=1u l=1u
xtail4 ts3 nb ts4 vss sg13_lv_nmos w=1u l=1u
xtail5 ts4 nb ts5 vss sg13_lv_nmos w=1u l=1u
xtail6 ts5 nb ts6 vss sg13_lv_nmos w=1u l=1u
xtail7 ts6 nb ts7 vss sg13_lv_nmos w=1u l=1u
xtail8 ts7 nb ts8 vss sg13_lv_nmos w=1u l=1u
xtail9 ts8 nb ts9 vss sg13_lv_nmos w=1u l=1u
xtail10 ts9 nb vss vss sg13_lv_nmos w=1u l=1u

* SECOND STAGE
xm6 out o1 vdd vdd sg13_lv_pmos w=240u l=0.7u ng=24   ; 4 x xm4 at 2 x the tail current, no systematic offset
xsink1 out nb os1 vss sg13_lv_nmos w=2u l=1u ng=2     ; 1.9 uA, output pole near 10 MHz with 0.3 pF
xsink2 os1 nb os2 vss sg13_lv_nmos w=2u l=1u ng=2
xsink3 os2 nb os3 vss sg13_lv_nmos w=2u l=1u ng=2
xsink4 os3 nb os4 vss sg13_lv_nmos w=2u l=1u ng=2
xsink5 os4 nb os5 vss sg13_lv_nmos w=2u l=1u ng=2
xsink6 os5 nb os6 vss sg13_lv_nmos w=2u l=1u ng=2
xsink7 os6 nb os7 vss sg13_lv_nmos w=2u l=1u ng=2
xsink8 os7 nb os8 vss sg13_lv_nmos w=2u l=1u ng=2
xsink9 os8 nb os9 vss sg13_lv_nmos w=2u l=1u ng=2
xsink10 os9 nb vss vss sg13_lv_nmos w=2u l=1u ng=2

* COMPENSATION
xrz o1 cz vss rppd w=0.5u l=45u    ; 23 kOhm, just above 1/gm of xm6, the zero cancels the output pole
xcc cz out cap_cmim w=52u l=52u    ; 4.1 pF, unity gain near 550 kHz at tt
.ends sumrix_ota
