* Output source followers

.subckt sumrix_follower pm pd outp outn nb vdd vss

* FOLLOWERS
* The gate is slightly above minimum length because its lower threshold adds headroom on the sink at ss_cold
* for under 1 fF of input capacitance.
xfollowp vdd pm outp vss sg13_lv_nmos w=20u l=0.15u ng=4 ; moderate inversion at 0.32 mA, Cin under 15 fF
xfollown vdd pd outn vss sg13_lv_nmos w=20u l=0.15u ng=4 ; same as xfollowp

* SINKS
xsinkp outp nb vss vss sg13_lv_nmos w=33u l=1u ng=33 ; 33 reference units, 0.32 mA, 0.77 mW for both at tt
xsinkn outn nb vss vss sg13_lv_nmos w=33u l=1u ng=33 ; same as xsinkp

.ends sumrix_follower
