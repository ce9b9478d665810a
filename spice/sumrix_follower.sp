* Output source followers
.subckt sumrix_follower pm pd outp outn nb vdd vss

* FOLLOWERS
* L = 0.15 um has a lower Vt than the minimum length, which adds 16 mV of sink headroom at ss_cold
xfollowp vdd pm outp vss sg13_lv_nmos w=80u l=0.4u ng=16   ; 0.32 mA, input capacitance near 13 fF
xfollown vdd pd outn vss sg13_lv_nmos w=80u l=0.4u ng=16

* SINKS
xsinkp outp nb vss vss sg13_lv_nmos w=33u l=1u ng=33   ; 33 unit devices, 0.32 mA
xsinkn outn nb vss vss sg13_lv_nmos w=33u l=1u ng=33

* WIRE LOADS
xcwp outp vss cparasitic c=5f
xcwn outn vss cparasitic c=5f
.ends sumrix_follower
