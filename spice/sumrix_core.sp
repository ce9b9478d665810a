* Main and dummy TIA, input sinks and common-source pair
.include sumrix_tia.sp
.include sumrix_pair.sp

.subckt sumrix_core in ctlm ctlt nbs pm pd tm fb trim0 trim1 trim2 lg vddi vdd vss

* MAIN SIDE
* Both inverters and their n-well run from vddi, the filtered supply; the pair loads from vdd.
* fb is the far end of the main Rf. The top level ties it to tm, and the tia_loop testbench opens
* the loop there.
XTM in tm fb t0 t0n t1 t1n t2 t2n lgb vddi vss sumrix_tia

* DUMMY SIDE
* 19.1 um square cmim, 547 fF of area plus 3 fF of edge, stands in for the photodiode and its pad
XTD ind td td t0 t0n t1 t1n t2 t2n lgb vddi vss sumrix_tia
XCD ind vss cap_cmim w=19.1u l=19.1u

* INPUT SINKS
* Long devices with about 1.6 kOhm of rppd keep the sink noise near 80 nA and leave more than
* 0.35 V of drain headroom with 50 uA of photocurrent at every corner
XMSM in ctlm sm vss sg13_lv_nmos w=20u l=2u ng=4
XRSM sm vss vss rppd w=0.5u l=3u
XMSD ind nbs sd vss sg13_lv_nmos w=20u l=2u ng=4
XRSD sd vss vss rppd w=0.5u l=3u

* LOW-GAIN SINKS
* With lg high a short sink joins the main one on ctlm, so that the offset loop holds up to 500 uA
* of light (1 mA pp). Its source is switched to vss, where the switch has the full gate drive. It is
* short for the most current per femtofarad on in, where it stays in the high-gain netlist. The
* dummy side carries a copy whose switch is always off, so in and ind keep equal capacitance.
XMSL in ctlm sl vss sg13_lv_nmos w=6u l=0.2u ng=2
XSSL sl lgb vss vss sg13_lv_nmos w=10u l=0.13u ng=4
XMSE ind nbs se vss sg13_lv_nmos w=6u l=0.2u ng=2
XSSE se vss vss vss sg13_lv_nmos w=10u l=0.13u ng=4

* TRIM GATES
* Both networks take the same gates, so main and dummy stay matched at every code. The switches'
* gates are driven from vddi, which the inverters' supply filter keeps quiet.
XI0N t0n trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XI0P t0n trim0 vddi vddi sg13_lv_pmos w=1u l=0.13u
XB0N t0 t0n vss vss sg13_lv_nmos w=0.5u l=0.13u
XB0P t0 t0n vddi vddi sg13_lv_pmos w=1u l=0.13u
XI1N t1n trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XI1P t1n trim1 vddi vddi sg13_lv_pmos w=1u l=0.13u
XB1N t1 t1n vss vss sg13_lv_nmos w=0.5u l=0.13u
XB1P t1 t1n vddi vddi sg13_lv_pmos w=1u l=0.13u
XI2N t2n trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XI2P t2n trim2 vddi vddi sg13_lv_pmos w=1u l=0.13u
XB2N t2 t2n vss vss sg13_lv_nmos w=0.5u l=0.13u
XB2P t2 t2n vddi vddi sg13_lv_pmos w=1u l=0.13u

* MODE GATE
* lg drives the low-gain legs of both TIAs and the low-gain sink's switch, on vddi as the trim gates
XILN lgn lg vss vss sg13_lv_nmos w=0.5u l=0.13u
XILP lgn lg vddi vddi sg13_lv_pmos w=1u l=0.13u
XBLN lgb lgn vss vss sg13_lv_nmos w=0.5u l=0.13u
XBLP lgb lgn vddi vddi sg13_lv_pmos w=1u l=0.13u

* PAIR
XPAIR tm td pm pd ctlt vdd vss sumrix_pair
.ends sumrix_core
