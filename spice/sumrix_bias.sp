* Reference current, dummy-sink bias and drop reference
.subckt sumrix_bias nb nbs vref vdd vss

* REFERENCE CURRENT
* A plain resistor reference, so no start-up circuit is needed. nb is the gate of one unit device
* (w=1u l=1u), which carries 10 uA at tt and 7 to 13 uA over the corners.
xrref vdd nb vss rppd w=1u l=278u
xmref nb nb vss vss sg13_lv_nmos w=1u l=1u
xcnb nb vss cap_cmim w=20u l=20u

* DUMMY SINK REPLICA
* Drawn as the input sinks are, four fingers, so the dummy sink copies I0 within 5 percent: 29 uA
* at tt, 22 uA at ss_cold and 37 uA at ff_hot
xr0 vdd rg vss rppd w=1u l=109u
xmrep rg rg rs vss sg13_lv_nmos w=20u l=2u ng=4
xrdeg rs vss vss rppd w=0.5u l=3u
xrf rg nbs vss rhigh w=0.5u l=37u      ; filters replica noise with xcf, pole near 0.6 MHz
xcf nbs vss cap_cmim w=40u l=40u

* VREF DIVIDER
* Six rppd segments of one width, the top one 2 percent longer, give 0.83 VDD within 0.1 percent
xrt vdd vt vss rppd w=1u l=94u
xrb1 vt v1 vss rppd w=1u l=92u
xrb2 v1 v2 vss rppd w=1u l=92u
xrb3 v2 v3 vss rppd w=1u l=92u
xrb4 v3 v4 vss rppd w=1u l=92u
xrb5 v4 vss vss rppd w=1u l=92u
xrv vt vref vss rhigh w=0.5u l=37u     ; filter pole near 0.5 MHz, settles in under 4 us
xcv vref vss cap_cmim w=40u l=40u
.ends sumrix_bias
