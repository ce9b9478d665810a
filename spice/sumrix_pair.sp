* Pseudo-differential common-source pair with a regulated tail
.subckt sumrix_pair tm td pm pd ctlt vdd vss

* LOADS
* About 510 Ohm, so each side carries 0.35 to 0.55 mA at the 0.17 VDD drop that the drop loop holds.
* The gain is (gm/Id) times the drop whatever RD is, and the lower RD halves the pair's noise.
XRDM vdd pm vss rsil w=0.5u l=36u
XRDD vdd pd vss rsil w=0.5u l=36u

* COMMON-SOURCE DEVICES
* Wide enough that at ss_cold (VM near 0.5 V) Mt still sits below the rail and the drop loop keeps control
XMCM pm tm cs vss sg13_lv_nmos w=56u l=0.2u ng=28
XMCD pd td cs vss sg13_lv_nmos w=56u l=0.2u ng=28

* TAIL
* Mt limits the current at the fast corners. It is wide so that with the lowest rsil at ss its
* drop leaves the CS devices enough gate drive, and ctlt stays 0.2 V below the rail.
XMT cs ctlt vss vss sg13_lv_nmos w=200u l=0.2u ng=80
.ends sumrix_pair
