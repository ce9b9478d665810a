* Two-stage OTA for the offset and drop loops, with an output stage referenced to vss
.subckt sumrix_ota inp inn out nb vdd vss wpair=80u npair=8 wload=60u nload=6

* INPUT ISOLATION
* About 50 kOhm each, so the pair outputs see about 1 fF at 1 GHz instead of the gates behind
xrp inp gp vss rhigh w=0.5u l=18u
xrn inn gn vss rhigh w=0.5u l=18u

* INPUT PAIR AND DIODE LOADS
* Short pair length keeps Vt up, so the pair stays saturated at a VDD - 0.15 V common mode.
* Both drains are diodes, so inp and inn load the pair outputs alike. The widths are parameters:
* the offset OTA's are three times the default for matching, while the drop loop, which crosses
* up to 3.7 MHz, keeps the default because the larger gates and diodes put poles near 2 MHz.
xm1 d1 gn tail vss sg13_lv_nmos w={wpair} l=0.5u ng={npair}   ; 40 um2 at the default, 0.6 mV sigma
xm2 d2 gp tail vss sg13_lv_nmos w={wpair} l=0.5u ng={npair}
xm3 d1 d1 vdd vdd sg13_lv_pmos w={wload} l=0.7u ng={nload}    ; low Vsg leaves 0.1 V on the pair
xm4 d2 d2 vdd vdd sg13_lv_pmos w={wload} l=0.7u ng={nload}

* FIRST-STAGE OUTPUT
* o1 is pulled up by a copy of the inn half and down by a copy of the inp half through an NMOS
* mirror, so o1 is referred to vss and the second stage can be an NMOS
xm5 o1 d1 vdd vdd sg13_lv_pmos w={wload} l=0.7u ng={nload}    ; copies of xm3 and xm4
xm6 n1 d2 vdd vdd sg13_lv_pmos w={wload} l=0.7u ng={nload}
xm7 n1 n1 vss vss sg13_lv_nmos w=16u l=4u ng=4      ; 64 um2 for matching; the width puts n1 at the Vgs of xm9 within 0.4 mV of input offset
xm8 o1 n1 vss vss sg13_lv_nmos w=16u l=4u ng=4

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
* NMOS common source: above the dominant pole the Miller capacitor makes xm9 a diode to vss, so out
* stays with vss as nbs does. The load's gate pb is a diode to vdd, so its current does not move
* with the supply. The cascode keeps the gain near 60 dB at ff_hot, where the weakly inverted
* NMOS devices have an Early voltage near 1 V.
xm9 x9 o1 vss vss sg13_lv_nmos w=40u l=2u ng=8     ; weak inversion, gm 43 to 60 uS
xm9c out vc x9 vss sg13_lv_nmos w=40u l=0.5u ng=8
xm10 out pb vdd vdd sg13_lv_pmos w=4u l=2u         ; narrow, little drain capacitance to vdd; saturated to 0.2 V below vdd
xm11 pb pb vdd vdd sg13_lv_pmos w=4u l=2u

* BIAS OF THE SECOND STAGE
* 1.9 uA from nb sets pb. A copy into xmb, 16 times narrower than xm9c, puts vc about 3.5 kT/q
* above the cascode's own Vgs: xm9 sits at the edge of saturation (0.09 to 0.12 V) and the cascode
* still leaves more than 0.2 V across itself at the lowest ctlm and ctlt (0.34 V at ff_hot).
xm12 vc pb vdd vdd sg13_lv_pmos w=4u l=2u
xmb vc vc vss vss sg13_lv_nmos w=2.5u l=0.5u
xsink1 pb nb os1 vss sg13_lv_nmos w=2u l=1u ng=2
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
xrz o1 cz vss rppd w=0.5u l=58u    ; 30.2 kOhm, 1.3 to 1.8 / gm of xm9: the zero sits near the output pole with Mt as load
xcc cz out cap_cmim w=52u l=52u    ; 4.1 pF, offset loop crossing 143 to 452 kHz
.ends sumrix_ota
