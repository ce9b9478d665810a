* extracted core, shortened
.subckt sumrix_core in ctlm ctlt nbs pm pd tm fb vdd vss
X0 tm in vdd vdd sg13_lv_pmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.2u pre_layout=0
X1 pm tm xpair_cs vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.2u pre_layout=0
X2 sd nbs ind vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X3 fb in vss rsil l=70u w=0.5u
X4 vdd pm vss rsil l=36u w=0.5u
X5 sd vss vss rppd l=3u w=0.5u
X6 ind vss cap_cmim w=19.1u l=19.1u
X7 vss ctlt xpair_cs vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.2u pre_layout=0
X8 xtm_x t0 xtm_l0_0 vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.2p ps=2.4u w=2u l=0.25u pre_layout=0
X9 xtm_l0_0 xtm_l0_1 vss rsil l=34.38u w=0.5u
C0 in vss 1.2f
.ends
.subckt sumrix_follower pm pd outp outn nb vdd vss
xfollowp vdd pm outp vss sg13_lv_nmos w=20u l=0.15u ng=4
.ends
