* SUMRIX receiver slice
.include sumrix_core.sp
.include sumrix_follower.sp
.include sumrix_ota.sp
.include sumrix_ota_out.sp
.include sumrix_bias.sp
.include sumrix_loopnet.sp
.include sumrix_supply.sp

.subckt sumrix in outp outn trim0 trim1 trim2 en lg vdd vss
XCORE in ctlm ctlt nbs pm pd tm tm trim0 trim1 trim2 lg vddi vdd vss sumrix_core
XSUP vdd vddi nb en vss sumrix_supply
XFOL pm pd outp outn ctlf ctlr nb en vdd vss sumrix_follower

* LOOPS
* Offset loop: pm against pd drives the main sink's gate ctlm. Drop loop: the mean of pm and pd,
* taken in the loop network, against vref drives the gate of Mt. Output loop: outp against outn
* drives ctlf, which moves current between the two follower trim sinks and takes out the
* followers' offset; its single-stage OTA, sized for offset, gives outn's trim sink its diode level
* ctlr, at which ctlf balances. Every OTA output is referred to vss, as the dummy sink's gate nbs
* is. The offset and drop loops keep the two-stage OTA for its speed and range. The offset OTA's
* Miller capacitor is 5.4 pF (60 um side), because the trimmed Rf raises its loop gain by a third
* at the low-rsil corners and the loop must stay flat above its crossing there.
XOFS pm pd ctlm nb en vdd vss sumrix_ota wpair=240u npair=24 wload=180u nload=18 ccside=60u
XNET pm pd pcm ctlm vss sumrix_loopnet
XDROP pcm vref ctlt nb en vdd vss sumrix_ota
XOUT outp outn ctlf ctlr nb en vdd vss sumrix_ota_out

* POWER-DOWN
* en reaches every cell but the core. With en low the core's inverters lose vddi at the supply
* filter's header, and its tail and main sink go off with ctlt and ctlm, which the OTAs clamp.
XBIAS nb nbs vref en lg vdd vss sumrix_bias

* WIRE LOADS BETWEEN CELLS
* The core is drawn and extracted, so only the wires outside it are estimated here, at about
* 0.1 fF/um for Metal2 and Metal3 with their neighbours. The pad lies about 100 um from the core's
* in pin. The follower, the loop network and the offset OTA line the core's right edge.
XCWIN in vss cparasitic c=10f    ; 100 um from the pad
XCWPM pm vss cparasitic c=6f     ; 60 um to the follower gate and two OTA-side resistors
XCWPD pd vss cparasitic c=6f
XCWTM tm vss cparasitic c=1f     ; tm to fb link at the core's edge
.ends sumrix
