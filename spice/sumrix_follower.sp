* Output source followers
.subckt sumrix_follower pm pd outp outn nb vdd vss

* FOLLOWERS
* Their Vt mismatch lies outside the offset loop and shifts the limiting amplifier's decision level.
* 30 um2 each leaves about 1 mV sigma at outp - outn. Longer devices of the same area load pm more
* than wider ones, and ss_hot keeps only 1 percent of bandwidth margin, so they are no larger.
xfollowp vdd pm outp vss sg13_lv_nmos w=100u l=0.3u ng=20   ; 0.32 mA
xfollown vdd pd outn vss sg13_lv_nmos w=100u l=0.3u ng=20

* SINKS
xsinkp outp nb vss vss sg13_lv_nmos w=33u l=1u ng=33   ; 33 unit devices, 0.32 mA
xsinkn outn nb vss vss sg13_lv_nmos w=33u l=1u ng=33

* WIRE LOADS
xcwp outp vss cparasitic c=5f
xcwn outn vss cparasitic c=5f
.ends sumrix_follower
