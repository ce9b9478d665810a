SUMRIX operating point after both loops settle
.include spice/sumrix.sp
.include benches/fixture.sp
.include benches/trim.inc
.include benches/modes.inc
.param iin=0

VDD vdd 0 {vdd}
IPH 0 in dc {iin}
XPD in photodiode_pad
XDUT in outp outn trim0 trim1 trim2 en lg vdd 0 sumrix
XLP outp la_load
XLN outn la_load

.control
* Figures come from the end of a transient, never from the bare operating point, because a
* failed operating point silently falls back to an unsettled transient one
tran 10n 20u 0 200n
let t0 = 19e-6
let t1 = 20e-6
let pin = v(vdd) * (-i(vdd))
meas tran pavg avg pin from=$&t0 to=$&t1
let offs = abs(v(xdut.pm) - v(xdut.pd))
meas tran offavg avg offs from=$&t0 to=$&t1
meas tran offearly avg offs from=17e-6 to=18e-6
let dropm = v(vdd) - v(xdut.pm)
let dropd = v(vdd) - v(xdut.pd)
meas tran dm avg dropm from=$&t0 to=$&t1
meas tran dd avg dropd from=$&t0 to=$&t1
let ocm = (v(outp) + v(outn)) / 2
meas tran cm avg ocm from=$&t0 to=$&t1
let odiff = abs(v(outp) - v(outn))
meas tran outoff avg odiff from=$&t0 to=$&t1
let hm = v(in) - v(xdut.xcore.sm)
let hd = v(xdut.xcore.ind) - v(xdut.xcore.sd)
meas tran hmain avg hm from=$&t0 to=$&t1
meas tran hdummy avg hd from=$&t0 to=$&t1
meas tran ctlt avg v(xdut.ctlt) from=$&t0 to=$&t1
meas tran ctlm avg v(xdut.ctlm) from=$&t0 to=$&t1
meas tran supply avg v(vdd) from=$&t0 to=$&t1
let power_mw = pavg * 1e3
let offset_mv = offavg * 1e3
let offset_drift_mv = abs(offavg - offearly) * 1e3
let drop_v = (dm + dd) / 2 + abs(dm - dd) / 2
let out_cm_v = cm
let sink_headroom_v = (hmain + hdummy) / 2 - abs(hmain - hdummy) / 2
let ctlt_v = ctlt
let ctlm_v = ctlm
let ctlm_headroom_v = supply - ctlm
let out_offset_mv = outoff * 1e3
echo "power_mw = $&power_mw"
echo "drop_v = $&drop_v"
echo "offset_mv = $&offset_mv"
echo "offset_drift_mv = $&offset_drift_mv"
echo "out_cm_v = $&out_cm_v"
echo "sink_headroom_v = $&sink_headroom_v"
echo "ctlt_v = $&ctlt_v"
echo "ctlm_v = $&ctlm_v"
echo "ctlm_headroom_v = $&ctlm_headroom_v"
echo "out_offset_mv = $&out_offset_mv"
.endc
.end
