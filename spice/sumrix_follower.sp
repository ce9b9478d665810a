* Output source followers
.subckt sumrix_follower pm pd outp outn ctlf ctlr nb vdd vss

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
* Nine unit devices a side, about 90 uA, so the output loop can move up to that much between the
* two followers. outp's gate is ctlf, which the output OTA drives; outn's is ctlr, the diode node
* of that OTA's mirror, the level at which ctlf balances. Both gates are then referred to vss
* through the same mirror, so the loop's balance needs no match between two references, and the
* supply moves both alike.
xtrimp outp ctlf vss vss sg13_lv_nmos w=9u l=1u ng=9
xtrimn outn ctlr vss vss sg13_lv_nmos w=9u l=1u ng=9

* WIRE LOADS
xcwp outp vss cparasitic c=5f
xcwn outn vss cparasitic c=5f
.ends sumrix_follower
