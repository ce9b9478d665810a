SUMRIX start-up from a supply ramp
.include spice/sumrix.sp
.include benches/fixture.sp
.include benches/trim.inc
.include benches/modes.inc

* A ramp of tramp from zero. The default 10 uA of light keeps a dead offset loop from passing as a
* settled one; iin = 0 is the dark case. Likewise the bench draws iofs = 10 uA from outp alone, a
* follower offset near 1.5 mV that the output loop must take out: without mismatch the followers
* are balanced, and a dead output loop would pass. The run ends 24 us after the ramp, with steps
* of at most 20 ns during a 1 us ramp and 0.2 us during slower ones.
* outp - outn counts as settled within 0.3 mV of its final value, the operating point at full
* supply taken first, and that value must itself lie within 0.3 mV of zero: the followers' own
* offset of up to 3 mV never leaves a band of a few mV, so a wider band, or one about a final value
* that the loop never reached, would pass a slow or dead output loop.
.param tramp=1u iin=10u iofs=10u
.csparam tstop = {tramp + 24u}
.csparam tmax = {min(tramp / 50, 0.2u)}
VDD vdd 0 dc {vdd} PWL(0 0 {tramp} {vdd})
IPH 0 in dc {iin}
IOFS outp 0 dc {iofs} PWL(0 0 {tramp} {iofs})
XPD in photodiode_pad
XDUT in outp outn trim0 trim1 trim2 en lg vdd 0 sumrix
XLP outp la_load
XLN outn la_load

.control
save v(xdut.pm) v(xdut.pd) v(xdut.vref) v(vdd) v(outp) v(outn)
op
let out_final = v(outp) - v(outn)
tran 10n $&tstop 0 $&tmax uic
wrdata startup_out.txt v(vdd) v(xdut.pm) v(xdut.pd) v(xdut.vref) v(outp) v(outn)
let err_offset = abs(v(xdut.pm) - v(xdut.pd))
let err_drop = abs(v(xdut.pd) - v(xdut.vref))
let err_out = abs(v(outp) - v(outn) - op1.out_final)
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
if vecmax(err_out) ge 0.3m
  meas tran t_out when err_out=0.3m cross=last
end
* Every error must end inside its band; a run that never settles reads past the end
let settled = (off_end lt 6m) * (drop_end lt 10m) * (out_end lt 0.3m) * (abs(op1.out_final) lt 0.3m)
let t_pair = (t_off + t_drop) / 2 + abs(t_off - t_drop) / 2
let t_last = (t_pair + t_out) / 2 + abs(t_pair - t_out) / 2
let settle_us = settled * t_last * 1e6 + (1 - settled) * 1e3
let out_final_mv = op1.out_final * 1e3
echo "out_final_mv = $&out_final_mv"
echo "settle_us = $&settle_us"
.endc
.end
