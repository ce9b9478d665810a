SUMRIX start-up from a supply ramp
.include spice/sumrix.sp
.include benches/fixture.sp
.include benches/trim.inc

* A ramp of tramp from zero. The default 10 uA of light keeps a dead loop from passing as a settled
* one; iin = 0 is the dark case. The run ends 24 us after the ramp, with steps of at most 20 ns
* during a 1 us ramp and 0.2 us during slower ones.
.param tramp=1u iin=10u
.csparam tstop = {tramp + 24u}
.csparam tmax = {min(tramp / 50, 0.2u)}
VDD vdd 0 PWL(0 0 {tramp} {vdd})
IPH 0 in dc {iin}
XPD in photodiode_pad
XDUT in outp outn trim0 trim1 trim2 vdd 0 sumrix
XLP outp la_load
XLN outn la_load

.control
save v(xdut.pm) v(xdut.pd) v(xdut.vref) v(vdd) v(outp) v(outn)
tran 10n $&tstop 0 $&tmax uic
wrdata startup_out.txt v(vdd) v(xdut.pm) v(xdut.pd) v(xdut.vref)
let err_offset = abs(v(xdut.pm) - v(xdut.pd))
let err_drop = abs(v(xdut.pd) - v(xdut.vref))
let err_out = abs(v(outp) - v(outn))
let last = length(err_offset) - 1
let off_end = err_offset[last]
let drop_end = err_drop[last]
let out_end = err_out[last]
* The last crossing into each band; an error that never leaves its band settles at 0
let t_off = 0
let t_drop = 0
let t_out = 0
if vecmax(err_offset) ge 6m
  meas tran t_off when err_offset=6m cross=last
end
if vecmax(err_drop) ge 10m
  meas tran t_drop when err_drop=10m cross=last
end
if vecmax(err_out) ge 6m
  meas tran t_out when err_out=6m cross=last
end
* Every error must end inside its band; a run that never settles reads past the end
let settled = (off_end lt 6m) * (drop_end lt 10m) * (out_end lt 6m)
let t_pair = (t_off + t_drop) / 2 + abs(t_off - t_drop) / 2
let t_last = (t_pair + t_out) / 2 + abs(t_pair - t_out) / 2
let settle_us = settled * t_last * 1e6 + (1 - settled) * 1e3
echo "settle_us = $&settle_us"
.endc
.end
