SUMRIX load balance of the pair outputs
.include spice/sumrix_ota.sp
.include spice/sumrix_bias.sp
.include spice/sumrix_loopnet.sp

* The network that senses pm and pd, wired as in sumrix (offset OTA, loop network, drop OTA on the
* midpoint; keep the two in step), with pm and pd driven from ideal sources at vref, where the drop
* loop holds them. Each side is driven alone while the other is held, and the admittances that the
* two pair outputs see are compared.
VDD vdd 0 {vdd}
XBIAS nb nbs vref vdd 0 vdd 0 sumrix_bias
EPM pmx 0 vref 0 1
VPM pm pmx dc 0 ac 1
EPD pdx 0 vref 0 1
VPD pd pdx dc 0 ac 0
XOFS pm pd ctlm nb vdd vdd 0 sumrix_ota wpair=240u npair=24 wload=180u nload=18
XNET pm pd pcm ctlm 0 sumrix_loopnet
XDROP pcm vref ctlt nb vdd vdd 0 sumrix_ota

.control
op
ac dec 20 1e6 3e9
let ypm = -i(vpm)
alter vpm acmag = 0
alter vpd acmag = 1
ac dec 20 1e6 3e9
let ypd = -i(vpd)
let rel = 100 * mag(ac1.ypm - ypd) / mag(ac1.ypm)
meas ac rel_1g find rel at=1e9
meas ac rel_max max rel from=1e6 to=1e9
let cpm = imag(ac1.ypm) / (2 * pi * frequency)
meas ac cpm_1g find cpm at=1e9
let balance_pct = rel_1g
let balance_max_pct = rel_max
let load_ff = cpm_1g * 1e15
echo "balance_pct = $&balance_pct"
echo "balance_max_pct = $&balance_max_pct"
echo "load_ff = $&load_ff"
.endc
.end
