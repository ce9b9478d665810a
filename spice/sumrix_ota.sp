* Two-stage OTA for the offset, drop and output loops, with an output stage referenced to vss
.subckt sumrix_ota inp inn out nb en vdd vss wpair=80u npair=8 wload=60u nload=6 ccside=52u

* ENABLE
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* INPUT ISOLATION
* About 50 kOhm each, so the pair outputs see about 1 fF at 1 GHz instead of the gates behind.
* With the gates they make the offset loop's largest lag, a pole near 8 MHz; a lower value loads
* pm and pd and costs bandwidth at ss_hot.
xrp inp gp vss rhigh w=0.5u l=18u
xrn inn gn vss rhigh w=0.5u l=18u

* INPUT PAIR AND DIODE LOADS
* wpair is the pair's width at 0.5 um. The pair is drawn at 1 um with half that width: the same
* gate area and matching, half the overlap capacitance behind the input resistors. At a common
* mode of 0.83 VDD the pair sits at the edge of saturation at ss_hot (vds 0.127 to 0.133 V against
* a vdsat of 0.127 V in the offset and drop OTAs) and has 0.06 V to spare at ff_hot. Both drains
* are diodes, so inp and inn load the pair outputs alike. The offset and output OTAs take three
* times the default widths for matching.
xm1 d1 gn tail vss sg13_lv_nmos w={wpair/2} l=1u ng={npair}   ; 40 um2 at the default, 0.6 mV sigma
xm2 d2 gp tail vss sg13_lv_nmos w={wpair/2} l=1u ng={npair}
xm3 d1 d1 vdd vdd sg13_lv_pmos w={wload} l=0.7u ng={nload}    ; low Vsg leaves 0.12 V or more on the pair
xm4 d2 d2 vdd vdd sg13_lv_pmos w={wload} l=0.7u ng={nload}

* FIRST-STAGE OUTPUT
* o1 is pulled up by a copy of the inn half and down by a copy of the inp half through an NMOS
* mirror, so o1 is referred to vss and the second stage can be an NMOS. Each copy is two devices of
* a third of the diode's width in series, a sixth of the diode's current from two thirds of its
* gate area. The pair runs at four times the current that o1 needs, so the diode poles lie near
* 15 MHz at tt and 9 MHz at ss_hot, while the gain into o1 and the crossovers stay where they were.
xm5a o1 d1 s5 vdd sg13_lv_pmos w={wload/3} l=0.7u ng={nload/3}
xm5b s5 d1 vdd vdd sg13_lv_pmos w={wload/3} l=0.7u ng={nload/3}
xm6a n1 d2 s6 vdd sg13_lv_pmos w={wload/3} l=0.7u ng={nload/3}
xm6b s6 d2 vdd vdd sg13_lv_pmos w={wload/3} l=0.7u ng={nload/3}
xm7 n1 n1 vss vss sg13_lv_nmos w=12u l=5.4u ng=4     ; 65 um2 for matching; the length puts n1 at the Vgs of xm9
xm8 o1 n1 vss vss sg13_lv_nmos w=12u l=5.4u ng=4

* TAIL
* Ten devices in series give 0.43 of the nb unit current. A single long device does not track nb
* over the corners because of the halo implant.
xtail1 tail nb ts1 vss sg13_lv_nmos w=4u l=1u
xtail2 ts1 nb ts2 vss sg13_lv_nmos w=4u l=1u
xtail3 ts2 nb ts3 vss sg13_lv_nmos w=4u l=1u
xtail4 ts3 nb ts4 vss sg13_lv_nmos w=4u l=1u
xtail5 ts4 nb ts5 vss sg13_lv_nmos w=4u l=1u
xtail6 ts5 nb ts6 vss sg13_lv_nmos w=4u l=1u
xtail7 ts6 nb ts7 vss sg13_lv_nmos w=4u l=1u
xtail8 ts7 nb ts8 vss sg13_lv_nmos w=4u l=1u
xtail9 ts8 nb ts9 vss sg13_lv_nmos w=4u l=1u
xtail10 ts9 nb vss vss sg13_lv_nmos w=4u l=1u

* SECOND STAGE
* NMOS common source: above the dominant pole the Miller capacitor makes xm9 a diode to vss, so out
* stays with vss as nbs does. The load's gate pb is a diode to vdd, so its current does not move
* with the supply. The cascode keeps the gain near 60 dB at ff_hot, where the weakly inverted
* NMOS devices have an Early voltage near 1 V. The stage runs at ten times the current of pb, so
* the output pole against the 2.4 pF on ctlm sits near 9 MHz at ss_hot rather than 2 MHz.
xm9 x9 o1 vss vss sg13_lv_nmos w=360u l=2u ng=72
xm9c out vc x9 vss sg13_lv_nmos w=400u l=0.5u ng=80
xm10 out pb vdd vdd sg13_lv_pmos w=40u l=2u ng=10     ; 21 fF of drain to vdd, against 2.4 pF to vss on ctlm
xm11 pb pb vdd vdd sg13_lv_pmos w=4u l=2u

* BIAS OF THE SECOND STAGE
* 1.9 uA from nb sets pb. A copy into xmb, at 16 times the cascode's current density, puts vc about
* 3.5 kT/q above the cascode's own Vgs: xm9 sits at the edge of saturation (0.09 to 0.12 V) and the
* cascode still leaves more than 0.2 V across itself at the lowest ctlm and ctlt.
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
* Rz is four to nine times 1/gm of xm9, so the zero lies near 4 MHz and follows rppd and cmim
* rather than xm9. Its lead takes back the lag of the input resistors and of the NMOS mirror.
xrz o1 cz vss rppd w=0.5u l=22u    ; 11.5 kOhm
xcc cz out cap_cmim w={ccside} l={ccside}    ; 4.1 pF at the default side

* POWER-DOWN
* With nb at vss every current of the cell stops. pb is pulled to vdd so that the load leaks nothing
* into the clamp, and out is clamped to vss, which turns off the sink or tail that it drives.
xpboff pb en vdd vdd sg13_lv_pmos w=0.5u l=0.5u
xoutoff out enb vss vss sg13_lv_nmos w=0.5u l=0.13u   ; shortest, because longer devices leak more here
.ends sumrix_ota
