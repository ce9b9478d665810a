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
* Nine unit devices a side: outp's from ctlf, which the output loop drives, so about 90 uA can be
* moved between the two followers. outn's gate takes nb through a 1.6 MHz low-pass, because nb
* moves with vdd and ctlf, held to vss, does not. The filter takes that difference from -33 to
* -36 dB of supply at the outputs from 3 to 10 MHz at ff_hot; near 1 MHz it still reads -28 dB.
xtrimp outp ctlf vss vss sg13_lv_nmos w=9u l=1u ng=9
xtrimn outn nbf vss vss sg13_lv_nmos w=9u l=1u ng=9
xcf ctlf vss cap_cmim w=26u l=26u
xrnf nb nbf vss rhigh w=0.5u l=37u
xcnf nbf vss cap_cmim w=26u l=26u

* WIRE LOADS
xcwp outp vss cparasitic c=5f
xcwn outn vss cparasitic c=5f
.ends sumrix_follower
