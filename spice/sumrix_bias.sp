* Reference current, dummy-sink bias and drop reference
.subckt sumrix_bias nb nbs vref en lg vdd vss

* ENABLE
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* REFERENCE CURRENT
* A plain resistor reference, so no start-up circuit is needed. nb is the gate of one unit device
* (w=1u l=1u), which carries 10 uA at tt and 7 to 13 uA over the corners.
xsref vdd enb rtop vdd sg13_lv_pmos w=8u l=0.13u ng=2   ; 0.36 kOhm at ss_hot, under 1 percent of the current
xrref rtop nb vss rppd w=1u l=278u
xmref nb nb vss vss sg13_lv_nmos w=1u l=1u
xcnb nb vss cap_cmim w=20u l=20u
xclnb nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* DUMMY SINK REPLICA
* Drawn as the input sinks are, four fingers, so the dummy sink copies I0 within 5 percent: 29 uA
* at tt, 22 uA at ss_cold and 37 uA at ff_hot
xsrep vdd enb rrep vdd sg13_lv_pmos w=20u l=0.13u ng=4   ; 0.14 kOhm at ss_hot, under 1 percent of the current
xr0 rrep rg vss rppd w=1u l=109u
xmrep rg rg rs vss sg13_lv_nmos w=20u l=2u ng=4
xrdeg rs vss vss rppd w=0.5u l=3u
xrf rg nbs vss rhigh w=0.5u l=37u      ; filters replica noise with xcf, pole near 0.6 MHz
xcf nbs vss cap_cmim w=40u l=40u
xclnbs nbs enb vss vss sg13_lv_nmos w=0.5u l=0.13u   ; shortest, because longer devices leak more here

* VREF DIVIDER
* Six rppd segments of one width, the top one 2 percent longer, give 0.83 VDD within 0.1 percent
xrt vdd vtl vss rppd w=1u l=16u
xrt2 vtl vt vss rppd w=1u l=78u
xrb1 vt v1 vss rppd w=1u l=92u
xrb2 v1 v2 vss rppd w=1u l=92u
xrb3 v2 v3 vss rppd w=1u l=92u
xrb4 v3 v4 vss rppd w=1u l=92u
xrb5 v4 v5 vss rppd w=1u l=92u
xsdiv v5 en vss vss sg13_lv_nmos w=10u l=0.13u ng=2   ; 86 Ohm at ss_hot, 0.01 percent of vref
* LOW-GAIN DROP
* With lg high the top segment's first 16 um is shorted, so the drop loop holds the pair's drop at
* 0.145 VDD instead of 0.17 VDD. The low-gain leg takes away the dummy sink's I0 Rf that lifts tm
* and td above VM, and at ss_bcs_cold the CS devices then cannot carry the high-gain current: Mt's
* gate ran into the rail with the pair's drop at 0.167 V.
xlgn lgn lg vss vss sg13_lv_nmos w=0.5u l=0.13u
xlgp lgn lg vdd vdd sg13_lv_pmos w=1u l=0.13u
xslg vdd lgn vtl vdd sg13_lv_pmos w=10u l=0.13u ng=2   ; about 0.2 kOhm across 4.2 kOhm
xrv vt vref vss rhigh w=0.5u l=37u     ; filter pole near 0.5 MHz, settles in under 4 us
xcv vref vss cap_cmim w=40u l=40u
.ends sumrix_bias
