* Output source followers
.subckt sumrix_follower pm pd outp outn ctlf ctlr nb en vdd vss

* ENABLE
* The weak NMOS turns the drain switches on over 7 to 10 ns. A fast edge charges outp and
* the drains from vdd in a fraction of a nanosecond, and the followers' gates kick pm up by 0.2 V.
xenn enb en vss vss sg13_lv_nmos w=0.5u l=4u
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* FOLLOWERS
* Their Vt mismatch lies outside the offset loop, which senses pm and pd. The output loop takes it
* out through the trim sinks below. Longer devices of the same area load pm more than wider ones,
* and ss_hot keeps little bandwidth margin, so they are no larger.
xfollowp dp pm outp vss sg13_lv_nmos w=100u l=0.3u ng=20   ; 0.32 mA
xfollown dn pd outn vss sg13_lv_nmos w=100u l=0.3u ng=20

* DRAIN SWITCHES
* With en low the pair's tail is off and pm and pd sit at vdd, so a follower would hold its output
* near vdd - Vt against any pull-down. Each drain has its own switch: with one shared drain, the
* pull-up on outn and the pull-down on outp would conduct through both followers.
xswp dp enb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8
xswn dn enb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8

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

* POWER-DOWN LEVELS
* outp low and outn high, so that the limiting amplifier reads a steady zero rather than two equal
* levels at its decision point
xpdp outp enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xpdn outn en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* WIRE LOADS
xcwp outp vss cparasitic c=5f
xcwn outn vss cparasitic c=5f
.ends sumrix_follower
