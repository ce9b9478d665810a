* Pseudo-differential common-source pair with a regulated tail
.subckt sumrix_pair tm td pm pd ctlt vdd vss

* LOADS
* About 480 Ohm, so each side carries 0.37 to 0.58 mA at the 0.17 VDD drop that the drop loop holds.
* The gain is (gm/Id) times the drop whatever RD is, and a lower RD moves the pair's pole up. Do not
* lower it further: at ss_bcs_cold the CS devices then need more gate drive than VM leaves, and
* the drop loop runs Mt's gate into the rail (31 um put ctlt at 1.08 V there).
XRDM vdd pm vss rsil w=0.5u l=34u
XRDD vdd pd vss rsil w=0.5u l=34u

* COMMON-SOURCE DEVICES
* Wide enough that at ss_cold (VM near 0.5 V) Mt still sits below the rail and the drop loop keeps control
XMCM pm tm cs vss sg13_lv_nmos w=56u l=0.2u ng=28
XMCD pd td cs vss sg13_lv_nmos w=56u l=0.2u ng=28

* TAIL
* Mt limits the current at the fast corners. It is wide so that with the lowest rsil at ss its
* drop leaves the CS devices enough gate drive, and ctlt stays 0.2 V below the rail.
XMT cs ctlt vss vss sg13_lv_nmos w=200u l=0.2u ng=80
.ends sumrix_pair
