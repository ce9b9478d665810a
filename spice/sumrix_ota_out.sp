* Single-stage OTA of the output loop, sized for offset, with its start-up hold
.subckt sumrix_ota_out inp inn out ref nb en vdd vss

* ENABLE
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* INPUT ISOLATION
* About 25 kOhm each. outp and outn are low-impedance nodes, so at 1 GHz the resistor, not the
* pair's gates behind it, is what they see; the pole that it makes with the gates is in the
* out_loop bench's margin.
xrp inp gp vss rhigh w=0.5u l=9u
xrn inn gn vss rhigh w=0.5u l=9u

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
* PMOS, since outp and outn sit at 0.43 to 0.72 V. Half the tail in 192 um / 6 um is weak
* inversion, and 1152 um2 a device gives 0.09 mV sigma of Vt difference at 2.2 mV um. inp's half
* drives the diode, so out rises with inp: ctlf then pulls outp down through its trim sink, and
* ref, which falls, lets outn up through the other.
xm1 ref gp tail vdd sg13_lv_pmos w=192u l=6u ng=32
xm2 out gn tail vdd sg13_lv_pmos w=192u l=6u ng=32

* MIRROR
* Each side is 20 units of 4.5 um / 3 um in series, W/L of 0.075, long and in strong inversion
* at half the tail. Stacked short units keep ref near the Vgs of the trim sinks' own 1 um units, so
* the trim current, 49 to 141 uA over the corners, follows the sinks' own: a single device 60 um
* long sits 0.07 to 0.12 V lower, as the halo implant leaves long devices (25 to 57 uA of trim
* current at 3 um / 60 um and 0.5 uA). The stack's gm is 0.23 to 0.28 of the pair's, so its Vt
* difference (270 um2 a side, 0.34 mV sigma) reaches the input as about 0.09 mV. Twenty units, not
* sixty of 1 um, since every device of this cell is simulated in every bench of the slice. ref is
* outn's trim gate, so both trim gates balance at one level, referred to vss.
xmd_1 ref ref xmds1 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmd_2 xmds1 ref xmds2 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmd_3 xmds2 ref xmds3 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmd_4 xmds3 ref xmds4 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmd_5 xmds4 ref xmds5 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmd_6 xmds5 ref xmds6 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmd_7 xmds6 ref xmds7 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmd_8 xmds7 ref xmds8 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmd_9 xmds8 ref xmds9 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmd_10 xmds9 ref xmds10 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmd_11 xmds10 ref xmds11 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmd_12 xmds11 ref xmds12 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmd_13 xmds12 ref xmds13 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmd_14 xmds13 ref xmds14 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmd_15 xmds14 ref xmds15 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmd_16 xmds15 ref xmds16 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmd_17 xmds16 ref xmds17 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmd_18 xmds17 ref xmds18 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmd_19 xmds18 ref xmds19 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmd_20 xmds19 ref vss vss sg13_lv_nmos w=4.5u l=3u ng=2
xmc_1 out ref xmcs1 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmc_2 xmcs1 ref xmcs2 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmc_3 xmcs2 ref xmcs3 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmc_4 xmcs3 ref xmcs4 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmc_5 xmcs4 ref xmcs5 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmc_6 xmcs5 ref xmcs6 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmc_7 xmcs6 ref xmcs7 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmc_8 xmcs7 ref xmcs8 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmc_9 xmcs8 ref xmcs9 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmc_10 xmcs9 ref xmcs10 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmc_11 xmcs10 ref xmcs11 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmc_12 xmcs11 ref xmcs12 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmc_13 xmcs12 ref xmcs13 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmc_14 xmcs13 ref xmcs14 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmc_15 xmcs14 ref xmcs15 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmc_16 xmcs15 ref xmcs16 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmc_17 xmcs16 ref xmcs17 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmc_18 xmcs17 ref xmcs18 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmc_19 xmcs18 ref xmcs19 vss sg13_lv_nmos w=4.5u l=3u ng=2
xmc_20 xmcs19 ref vss vss sg13_lv_nmos w=4.5u l=3u ng=2

* DOMINANT POLE AND GATE LEAKAGE
* The stacks' 540 um2 of thin gate on ref leak a few nA at the fast corners, which ref's diode never
* carries, so the copy sinks that much less than the pair gives out: with a cmim on out, 0.29 mV of
* input offset at ff_hot in a first sizing. A gate capacitor on out, of about 0.4 of the stacks'
* area since its whole channel sits at vss, leaks about as much and leaves 0.03 mV or less at every
* corner without mismatch. Its 3.3 pF sets the crossing f_c = k gm / (2 pi C), with
* k = gm_trim / gm_follower near 0.10: 76 kHz at ss_hot to 159 kHz at ff_cold, with the mirror pole
* (204 to 336 kHz) at least twice above it. A crossing near 45 kHz at ss_hot left start-up 0.4 us
* from its limit there.
xcf vss out vss vss sg13_lv_nmos w=22u l=10u ng=4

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

* POWER-DOWN
* en low empties ctmr, so that every power-up holds out at ref until the timer runs out, as after a
* supply ramp. ref is clamped to vss, and out with it through the hold, so both trim sinks are off.
* The two clamps match, so that their leakage with en high, about 0.5 nA at ff_hot, takes as much
* from the diode as from the copy and leaves no offset. At minimum length they leak least: in this
* kit a 1 um device leaks ten times more at ff_hot.
xtclr tmr enb vss vss sg13_lv_nmos w=1u l=0.5u
xrefoff ref enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xoutoff out enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xpboff pb en vdd vdd sg13_lv_pmos w=0.5u l=0.5u
.ends sumrix_ota_out
