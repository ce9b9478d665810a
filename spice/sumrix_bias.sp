.subckt sumrix_bias nb nbs vref vdd vss

* REFERENCE CURRENT
xrref vdd nb vss rppd w=1u l=278u ; 70 kOhm from vdd gives 10 uA at tt, a plain resistor reference that needs no start-up
xmref nb nb vss vss sg13_lv_nmos w=1u l=1u ; one unit device, so nb is exactly the unit gate voltage
xcnb nb vss cap_cmim w=20u l=20u ; 0.6 pF holds nb against kickback from the mirrors

* DUMMY SINK REPLICA
xr0 vdd rg vss rppd w=1u l=109u ; 28 kOhm feeds I0 = 30 uA at tt
xmrep rg rg rs vss sg13_lv_nmos w=20u l=2u ; exact copy of the TIA input sink
xrdeg rs vss vss rppd w=0.5u l=3u ; same degeneration as the sink
xrf rg nbs vss rhigh w=0.5u l=37u ; about 110 kOhm with no DC current, filters replica noise with xcf
xcf nbs vss cap_cmim w=40u l=40u ; 2.4 pF, pole near 0.6 MHz

* VREF DIVIDER
* Six matched rppd segments of one width, the top one 2 percent longer, give 0.83 VDD within 0.1 percent.
xrt vdd vt vss rppd w=1u l=94u ; top segment, 24.5 kOhm
xrb1 vt v1 vss rppd w=1u l=92u ; bottom segments, 144 kOhm in all keeps the divider at 8.3 uA
xrb2 v1 v2 vss rppd w=1u l=92u ; bottom segment
xrb3 v2 v3 vss rppd w=1u l=92u ; bottom segment
xrb4 v3 v4 vss rppd w=1u l=92u ; bottom segment
xrb5 v4 vss vss rppd w=1u l=92u ; bottom segment
xrv vt vref vss rhigh w=0.5u l=37u ; about 110 kOhm with no DC current
xcv vref vss cap_cmim w=40u l=40u ; 2.4 pF, filter pole near 0.5 MHz, settles in under 4 us
.ends sumrix_bias
