* The channel wired as in sumrix, wire loads included, with every loop brought out so that a
* testbench can open one
* Each loop node comes in two halves: _drv on the driving side, _ld on the loaded side

.subckt sumrix_open in outp outn trim0 trim1 trim2 en lg vdd vss tm_drv tm_ld ctlm_drv ctlm_ld ctlt_drv ctlt_ld ctlf_drv ctlf_ld
XCORE in ctlm_ld ctlt_ld nbs pm pd tm_drv tm_ld trim0 trim1 trim2 lg vddi vdd vss sumrix_core
XSUP vdd vddi nb en vss sumrix_supply
XFOL pm pd outp outn ctlf_ld ctlr nb en vdd vss sumrix_follower
XOFS pm pd ctlm_drv nb en vdd vss sumrix_ota wpair=240u npair=24 wload=180u nload=18 ccside=60u
XNET pm pd pcm ctlm_ld vss sumrix_loopnet
XDROP pcm vref ctlt_drv nb en vdd vss sumrix_ota
XOUT outp outn ctlf_drv ctlr nb en vdd vss sumrix_ota_out
XBIAS nb nbs vref en lg vdd vss sumrix_bias
XCWIN in vss cparasitic c=10f
XCWPM pm vss cparasitic c=6f
XCWPD pd vss cparasitic c=6f
XCWTM tm_drv vss cparasitic c=1f
.ends sumrix_open
