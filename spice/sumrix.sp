* SUMRIX receiver slice
.include sumrix_core.sp
.include sumrix_follower.sp
.include sumrix_ota.sp
.include sumrix_bias.sp

.subckt sumrix in outp outn vdd vss
XCORE in ctlm ctlt nbs pm pd tm tm vdd vss sumrix_core
XFOL pm pd outp outn nb vdd vss sumrix_follower

* LOOPS
XOFS pm pd ctlm nb vdd vss sumrix_ota
XDROP pd vref ctlt nb vdd vss sumrix_ota

XBIAS nb nbs vref vdd vss sumrix_bias
.ends sumrix
