* Single-stage OTA of the output loop, sized for offset, with its start-up hold
.subckt sumrix_ota_out inp inn out ref nb vdd vss

* INPUT ISOLATION
* About 50 kOhm each, as in the two-stage OTA: outp and outn see the resistor's own body, about
* 1 fF, at 1 GHz instead of the pair's gates, and the pole with the gates lies near 1 MHz, ten
* times the loop's crossing.
xrp inp gp vss rhigh w=0.5u l=18u
xrn inn gn vss rhigh w=0.5u l=18u

* TAIL
* Ten stacked units of 2 um / 1 um, a fifth of the nb unit's current, pull 1.3 to 2.5 uA from the
* diode pb over the corners, and the tail copies it. At 16 um / 2 um the tail keeps 0.11 to
* 0.15 V of vdsat against 0.23 V or more across it at ss_cold, where outp and outn sit at 0.43 V.
xb_1 pb nb xbs1 vss sg13_lv_nmos w=2u l=1u ng=2
xb_2 xbs1 nb xbs2 vss sg13_lv_nmos w=2u l=1u ng=2
xb_3 xbs2 nb xbs3 vss sg13_lv_nmos w=2u l=1u ng=2
xb_4 xbs3 nb xbs4 vss sg13_lv_nmos w=2u l=1u ng=2
xb_5 xbs4 nb xbs5 vss sg13_lv_nmos w=2u l=1u ng=2
xb_6 xbs5 nb xbs6 vss sg13_lv_nmos w=2u l=1u ng=2
xb_7 xbs6 nb xbs7 vss sg13_lv_nmos w=2u l=1u ng=2
xb_8 xbs7 nb xbs8 vss sg13_lv_nmos w=2u l=1u ng=2
xb_9 xbs8 nb xbs9 vss sg13_lv_nmos w=2u l=1u ng=2
xb_10 xbs9 nb vss vss sg13_lv_nmos w=2u l=1u ng=2
xmpb pb pb vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xtail tail pb vdd vdd sg13_lv_pmos w=16u l=2u ng=4

* INPUT PAIR
* PMOS, since outp and outn sit at 0.43 to 0.72 V. Half the tail in 144 um / 6 um is weak
* inversion, gm/Id 28 /V at tt and 32 /V at ss_cold, and 864 um2 a device gives 0.11 mV sigma of
* Vt difference at 2.2 mV um. inp's half drives the diode, so out rises with inp: ctlf then pulls
* outp down through its trim sink, and ref, which falls, lets outn up through the other.
xm1 ref gp tail vdd sg13_lv_pmos w=144u l=6u ng=24
xm2 out gn tail vdd sg13_lv_pmos w=144u l=6u ng=24

* MIRROR
* Each side is 60 units of 6 um / 1 um in series, W/L of 1/10, so at half the tail, a tenth of the
* unit's current, it runs at the unit's density, and ref sits near the Vgs of the trim sinks' own
* 1 um units at every corner: a single device 60 um long sits 0.07 to 0.12 V lower, as the halo
* implant leaves long devices, and would give 25 to 57 uA of trim current where stacks give 84 to
* 92 uA (at 3 um / 60 um and 0.5 uA). The
* stack's gm is near 0.3 of the pair's, so its Vt difference (360 um2 a side, 0.29 mV sigma)
* reaches the input as about 0.09 mV. ref is outn's trim gate, so both trim gates balance at one
* level, referred to vss.
xmd_1 ref ref xmds1 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_2 xmds1 ref xmds2 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_3 xmds2 ref xmds3 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_4 xmds3 ref xmds4 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_5 xmds4 ref xmds5 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_6 xmds5 ref xmds6 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_7 xmds6 ref xmds7 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_8 xmds7 ref xmds8 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_9 xmds8 ref xmds9 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_10 xmds9 ref xmds10 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_11 xmds10 ref xmds11 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_12 xmds11 ref xmds12 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_13 xmds12 ref xmds13 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_14 xmds13 ref xmds14 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_15 xmds14 ref xmds15 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_16 xmds15 ref xmds16 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_17 xmds16 ref xmds17 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_18 xmds17 ref xmds18 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_19 xmds18 ref xmds19 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_20 xmds19 ref xmds20 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_21 xmds20 ref xmds21 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_22 xmds21 ref xmds22 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_23 xmds22 ref xmds23 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_24 xmds23 ref xmds24 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_25 xmds24 ref xmds25 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_26 xmds25 ref xmds26 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_27 xmds26 ref xmds27 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_28 xmds27 ref xmds28 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_29 xmds28 ref xmds29 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_30 xmds29 ref xmds30 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_31 xmds30 ref xmds31 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_32 xmds31 ref xmds32 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_33 xmds32 ref xmds33 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_34 xmds33 ref xmds34 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_35 xmds34 ref xmds35 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_36 xmds35 ref xmds36 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_37 xmds36 ref xmds37 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_38 xmds37 ref xmds38 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_39 xmds38 ref xmds39 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_40 xmds39 ref xmds40 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_41 xmds40 ref xmds41 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_42 xmds41 ref xmds42 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_43 xmds42 ref xmds43 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_44 xmds43 ref xmds44 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_45 xmds44 ref xmds45 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_46 xmds45 ref xmds46 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_47 xmds46 ref xmds47 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_48 xmds47 ref xmds48 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_49 xmds48 ref xmds49 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_50 xmds49 ref xmds50 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_51 xmds50 ref xmds51 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_52 xmds51 ref xmds52 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_53 xmds52 ref xmds53 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_54 xmds53 ref xmds54 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_55 xmds54 ref xmds55 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_56 xmds55 ref xmds56 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_57 xmds56 ref xmds57 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_58 xmds57 ref xmds58 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_59 xmds58 ref xmds59 vss sg13_lv_nmos w=6u l=1u ng=2
xmd_60 xmds59 ref vss vss sg13_lv_nmos w=6u l=1u ng=2
xmc_1 out ref xmcs1 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_2 xmcs1 ref xmcs2 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_3 xmcs2 ref xmcs3 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_4 xmcs3 ref xmcs4 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_5 xmcs4 ref xmcs5 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_6 xmcs5 ref xmcs6 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_7 xmcs6 ref xmcs7 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_8 xmcs7 ref xmcs8 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_9 xmcs8 ref xmcs9 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_10 xmcs9 ref xmcs10 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_11 xmcs10 ref xmcs11 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_12 xmcs11 ref xmcs12 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_13 xmcs12 ref xmcs13 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_14 xmcs13 ref xmcs14 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_15 xmcs14 ref xmcs15 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_16 xmcs15 ref xmcs16 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_17 xmcs16 ref xmcs17 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_18 xmcs17 ref xmcs18 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_19 xmcs18 ref xmcs19 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_20 xmcs19 ref xmcs20 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_21 xmcs20 ref xmcs21 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_22 xmcs21 ref xmcs22 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_23 xmcs22 ref xmcs23 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_24 xmcs23 ref xmcs24 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_25 xmcs24 ref xmcs25 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_26 xmcs25 ref xmcs26 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_27 xmcs26 ref xmcs27 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_28 xmcs27 ref xmcs28 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_29 xmcs28 ref xmcs29 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_30 xmcs29 ref xmcs30 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_31 xmcs30 ref xmcs31 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_32 xmcs31 ref xmcs32 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_33 xmcs32 ref xmcs33 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_34 xmcs33 ref xmcs34 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_35 xmcs34 ref xmcs35 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_36 xmcs35 ref xmcs36 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_37 xmcs36 ref xmcs37 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_38 xmcs37 ref xmcs38 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_39 xmcs38 ref xmcs39 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_40 xmcs39 ref xmcs40 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_41 xmcs40 ref xmcs41 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_42 xmcs41 ref xmcs42 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_43 xmcs42 ref xmcs43 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_44 xmcs43 ref xmcs44 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_45 xmcs44 ref xmcs45 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_46 xmcs45 ref xmcs46 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_47 xmcs46 ref xmcs47 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_48 xmcs47 ref xmcs48 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_49 xmcs48 ref xmcs49 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_50 xmcs49 ref xmcs50 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_51 xmcs50 ref xmcs51 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_52 xmcs51 ref xmcs52 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_53 xmcs52 ref xmcs53 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_54 xmcs53 ref xmcs54 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_55 xmcs54 ref xmcs55 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_56 xmcs55 ref xmcs56 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_57 xmcs56 ref xmcs57 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_58 xmcs57 ref xmcs58 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_59 xmcs58 ref xmcs59 vss sg13_lv_nmos w=6u l=1u ng=2
xmc_60 xmcs59 ref vss vss sg13_lv_nmos w=6u l=1u ng=2

* DOMINANT POLE AND GATE LEAKAGE
* The stacks' 720 um2 of thin gate on ref leak several nA at ff_hot, which ref's diode never
* carries, so the copy sinks that much less than the pair gives out: -0.29 mV of input offset at
* ff_hot and -0.13 mV at ff_cold with a cmim on out. A gate capacitor on out, of about 0.4 of the
* stacks' area since its whole channel sits at vss, leaks about as much and leaves 0.07 mV or less
* at every corner (row out_offset). Its 4.2 pF sets the crossing f_c = k gm / (2 pi C), with
* k = gm_trim / gm_follower near 0.10: 60 kHz at ss_hot to 122 kHz at ff_cold, with the mirror pole
* (172 to 273 kHz) at least twice above it. A larger capacitor crossed at 44 kHz at ss_hot and
* left start-up 0.4 us from its limit there.
xcf vss out vss vss sg13_lv_nmos w=28u l=10u ng=4

* START-UP HOLD
* While the supply ramps and the offset loop settles, pm - pd swings by up to 60 mV, and a free
* output loop would wind ctlf up by a quarter of a volt, which it then unwinds for 10 us and more.
* por ties out to ref, the level at which out balances, until a timer runs out, so the loop starts
* from its balance with no step at release. A sixteenth of pb's current charges ctmr, and the
* inverter releases the hold when tmr crosses its threshold: 11.4 us from the start of a 1 us ramp
* at ss_cold, 10.8 us at ss_hot, 7.6 us at tt and 5.2 to 5.3 us at the fast corners, whose loops
* settle sooner by about as much. Once tmr reaches vdd the current source leaves saturation and
* the inverter draws no current. ctmr is a cmim: a 2 pF gate capacitor draws 0.53 uA at 1.32 V at
* ff_hot, more than the 0.16 uA that charges it there.
xtchg tmr pb vdd vdd sg13_lv_pmos w=1u l=2u
xctmr tmr vss cap_cmim w=37u l=37u
xpor_p por tmr vdd vdd sg13_lv_pmos w=0.5u l=1u
xpor_n por tmr vss vss sg13_lv_nmos w=0.5u l=1u
xhold out por ref vss sg13_lv_nmos w=1u l=0.5u
.ends sumrix_ota_out
