* Output source followers
.subckt sumrix_follower pm pd outp outn ctlf nb vdd vss

* FOLLOWERS
* Their Vt mismatch lies outside the offset loop, which senses pm and pd. The output loop takes it
* out through the trim sinks below. Longer devices of the same area load pm more than wider ones,
* and ss_hot keeps little bandwidth margin, so they are no larger.
xfollowp vdd pm outp vss sg13_lv_nmos w=100u l=0.3u ng=20   ; 0.32 mA
xfollown vdd pd outn vss sg13_lv_nmos w=100u l=0.3u ng=20

* SINKS
xsinkp outp nb vss vss sg13_lv_nmos w=33u l=1u ng=33   ; 33 unit devices, 0.32 mA
xsinkn outn nb vss vss sg13_lv_nmos w=33u l=1u ng=33

* TRIM SINKS
* Nine unit devices a side: outn's from nb, outp's from ctlf, which the output loop drives, so
* about 90 uA can be moved between the two followers
xtrimp outp ctlf vss vss sg13_lv_nmos w=9u l=1u ng=9
xtrimn outn nb vss vss sg13_lv_nmos w=9u l=1u ng=9
xcf ctlf vss cap_cmim w=26u l=26u      ; 1 pF holds ctlf to vss, as nb is held

* WIRE LOADS
xcwp outp vss cparasitic c=5f
xcwn outn vss cparasitic c=5f
.ends sumrix_follower
