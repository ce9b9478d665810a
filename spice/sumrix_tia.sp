* Shunt-feedback inverter TIA with a trimmed feedback network
.subckt sumrix_tia in out fb t0 t0n t1 t1n t2 t2n lg vdd vss

* INVERTER
* L = 0.2 um lowers Vt through the reverse short-channel effect and gives the most gm at ss_cold.
* 50/100 um is set by noise at ss_cold; wider adds input capacitance faster than it adds gm.
* Finger counts are multiples of four so that main and dummy share a centroid in one row.
XMN out in vss vss sg13_lv_nmos w=50u l=0.2u ng=20
XMP out in vdd vdd sg13_lv_pmos w=100u l=0.2u ng=40   ; 2:1 puts VM near 0.52 V at ss_cold

* FEEDBACK NETWORK
* Rf is ra from in to the tap x, then rb from x to fb with the three legs across it. All legs off
* is the code for the lowest rsil. The legs sit on the tap, not on in, so their switches and bodies
* load x and fb, where they cost no noise. The tap's capacitance puts a zero in the feedback near
* 3 GHz that gives back what the legs cost at ss_hot. Segments of about 32 um repeat through the
* network so that main and dummy are drawn as one matched group.
XRA in x vss rsil w=0.5u l=24.24u
XRB1 x xb vss rsil w=0.5u l=29.97u
XRB2 xb fb vss rsil w=0.5u l=29.97u

* LEGS
* A transmission gate at each end, so that an off leg floats rather than hanging on x or fb. At
* VM the NMOS carries most of the current, so the PMOS is a quarter of its width. L = 0.25 um gives
* the lowest on-resistance per gate area at ss; wider switches load x and peak the response.
* Fingers of 2 um (NMOS) and 0.5 um (PMOS), as drawn, since the threshold follows the finger.
XN0A x t0 l0_0 vss sg13_lv_nmos w=2u l=0.25u ng=1
XP0A x t0n l0_0 vdd sg13_lv_pmos w=0.5u l=0.25u ng=1
XL0S1 l0_0 l0_1 vss rsil w=0.5u l=31.85u
XL0S2 l0_1 l0_2 vss rsil w=0.5u l=31.85u
XL0S3 l0_2 l0_3 vss rsil w=0.5u l=31.85u
XL0S4 l0_3 l0_4 vss rsil w=0.5u l=31.85u
XL0S5 l0_4 l0_5 vss rsil w=0.5u l=31.85u
XL0S6 l0_5 l0_6 vss rsil w=0.5u l=31.85u
XL0S7 l0_6 l0_7 vss rsil w=0.5u l=31.85u
XL0S8 l0_7 l0_8 vss rsil w=0.5u l=31.85u
XL0S9 l0_8 l0_9 vss rsil w=0.5u l=31.85u
XL0S10 l0_9 l0_10 vss rsil w=0.5u l=31.85u
XL0S11 l0_10 l0_11 vss rsil w=0.5u l=31.85u
XL0S12 l0_11 l0_12 vss rsil w=0.5u l=31.85u
XL0S13 l0_12 l0_13 vss rsil w=0.5u l=31.85u
XL0S14 l0_13 l0_14 vss rsil w=0.5u l=31.85u
XL0S15 l0_14 l0_15 vss rsil w=0.5u l=31.85u
XL0S16 l0_15 l0_16 vss rsil w=0.5u l=31.85u
XN0B l0_16 t0 fb vss sg13_lv_nmos w=2u l=0.25u ng=1
XP0B l0_16 t0n fb vdd sg13_lv_pmos w=0.5u l=0.25u ng=1

XN1A x t1 l1_0 vss sg13_lv_nmos w=4u l=0.25u ng=2
XP1A x t1n l1_0 vdd sg13_lv_pmos w=1.0u l=0.25u ng=2
XL1S1 l1_0 l1_1 vss rsil w=0.5u l=31.11u
XL1S2 l1_1 l1_2 vss rsil w=0.5u l=31.11u
XL1S3 l1_2 l1_3 vss rsil w=0.5u l=31.11u
XL1S4 l1_3 l1_4 vss rsil w=0.5u l=31.11u
XL1S5 l1_4 l1_5 vss rsil w=0.5u l=31.11u
XL1S6 l1_5 l1_6 vss rsil w=0.5u l=31.11u
XL1S7 l1_6 l1_7 vss rsil w=0.5u l=31.11u
XL1S8 l1_7 l1_8 vss rsil w=0.5u l=31.11u
XN1B l1_8 t1 fb vss sg13_lv_nmos w=4u l=0.25u ng=2
XP1B l1_8 t1n fb vdd sg13_lv_pmos w=1.0u l=0.25u ng=2

XN2A x t2 l2_0 vss sg13_lv_nmos w=8u l=0.25u ng=4
XP2A x t2n l2_0 vdd sg13_lv_pmos w=2.0u l=0.25u ng=4
XL2S1 l2_0 l2_1 vss rsil w=0.5u l=26.465u
XL2S2 l2_1 l2_2 vss rsil w=0.5u l=26.465u
XL2S3 l2_2 l2_3 vss rsil w=0.5u l=26.465u
XN2B l2_3 t2 fb vss sg13_lv_nmos w=8u l=0.25u ng=4
XP2B l2_3 t2n fb vdd sg13_lv_pmos w=2.0u l=0.25u ng=4

* LOW-GAIN LEG
* With lg high an NMOS across Rf lowers the transimpedance by about 11 dB at the slow corners and
* 18 dB at the fast ones. It has no PMOS beside it, because at VM, where both of its terminals
* sit, a PMOS would barely conduct. Its on-resistance falls as fb swings below in, so a large
* input's ones are compressed: 12 um keeps the pulse-width distortion at 1 mA pp under 0.09 UI at
* ss, where 10 um gave 0.10 UI. Its off capacitance on in and fb, with the wiring between the two,
* costs the high-gain band-top bandwidth at ss, so it is no wider (doc/failures.rst). The middle
* diffusion, the smaller one, faces fb, where a femtofarad costs more peaking than on in.
* Fingers of 6 um, since narrow ones have a higher threshold.
XNL fb lg in vss sg13_lv_nmos w=12u l=0.3u ng=2

.ends sumrix_tia
