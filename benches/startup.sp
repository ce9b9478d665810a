SUMRIX start-up from a supply ramp
.include spice/sumrix.sp
.include benches/fixture.sp

* 1 us ramp from zero with 10 uA of light, so that a dead loop cannot pass as a settled one
VDD vdd 0 PWL(0 0 1u {vdd})
IPH 0 in dc 10u
XPD in photodiode_pad
XDUT in outp outn vdd 0 sumrix
XLP outp la_load
XLN outn la_load

.control
tran 10n 25u 0 20n uic
let err_offset = abs(v(xdut.pm) - v(xdut.pd))
let err_drop = abs(v(xdut.pd) - v(xdut.vref))
meas tran off_end find err_offset at=25u
meas tran drop_end find err_drop at=25u
meas tran t_off when err_offset=6m cross=last
meas tran t_drop when err_drop=10m cross=last
* Both errors must end inside their bands; a run that never settles reads past the end
let settled = (off_end lt 6m) * (drop_end lt 10m)
let t_last = (t_off + t_drop) / 2 + abs(t_off - t_drop) / 2
let settle_us = settled * t_last * 1e6 + (1 - settled) * 1e3
echo "settle_us = $&settle_us"
.endc
.end
