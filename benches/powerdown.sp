SUMRIX power-down, standby and two wakes from en
.include spice/sumrix.sp
.include benches/fixture.sp
.include benches/trim.inc

* en is low from the start, rises at t1, falls at t2 and rises again at t3. The operating point with
* en high is taken first for the final value of outp - outn, as the startup bench takes it, and
* en_start = 0 then gives the transient its power-down start.
* vdd comes from an ideal source through 1 Ohm and 1 nH, a bond wire on a rail shared with other
* lanes, so that an inrush shows as a dip at vdd. An ideal vdd would hide it.
.param t1=2u t2=26u t3=29u tstop=53u en_start=1 lg=0 iin=10u iofs=10u
.csparam rise1 = {t1}
.csparam fall = {t2}
.csparam rise2 = {t3}
.csparam tend = {tstop}
VSRC vsrc 0 {vdd}
RSRC vsrc vwire 1
LSRC vwire vdd 1n
VENW wave 0 PWL(0 {en_start} {t1} {en_start} {t1 + 1n} 1 {t2} 1 {t2 + 1n} 0 {t3} 0 {t3 + 1n} 1)
BEN en_drv 0 V = v(vdd) * v(wave)
REN en_drv en 1k
ELG lg_drv 0 vdd 0 {lg}
RLG lg_drv lg 1k

* Light at in throughout. The 10 uA drawn from outp stands in for a follower offset that the output
* loop must take out, and runs only with en high, as the followers do.
IPH 0 in dc {iin}
BOFS outp 0 I = {iofs} * v(wave)
XPD in photodiode_pad
XDUT in outp outn trim0 trim1 trim2 en lg vdd 0 sumrix
XLP outp la_load
XLN outn la_load

.control
save v(vsrc) v(vdd) i(vsrc) v(wave) v(outp) v(outn) v(xdut.pm) v(xdut.pd) v(xdut.vref) v(xdut.vddi) v(xdut.ctlf) v(xdut.ctlr) v(xdut.xsup.hg)
op
let out_final = v(outp) - v(outn)
alterparam en_start=0
reset
tran 10n $&tend 0 0.2u
wrdata powerdown_out.txt v(vdd) i(vsrc) v(wave) v(xdut.pm) v(xdut.pd) v(xdut.vref) v(outp) v(outn) v(xdut.vddi) v(xdut.ctlf) v(xdut.ctlr) v(xdut.xsup.hg)

* STANDBY
let isup = -i(vsrc)
meas tran istby avg isup from=1u to=$&rise1
let low_gap = v(outn) - v(outp)
meas tran gap1 min low_gap from=1u to=$&rise1
let low2 = fall + 1u
meas tran gap2 min low_gap from=$&low2 to=$&rise2

* WAKES
* Each wake counts as the startup bench does, from en rising to the last crossing into each band,
* and every error must end its window inside its band
let err_offset = abs(v(xdut.pm) - v(xdut.pd))
let err_drop = abs(v(xdut.pd) - v(xdut.vref))
let err_out = abs(v(outp) - v(outn) - op1.out_final)
let final_ok = abs(op1.out_final) lt 0.3m
let starts = vector(2)
let ends = vector(2)
let starts[0] = rise1
let starts[1] = rise2
let ends[0] = fall - 10n
let ends[1] = tend
let wakes = vector(2)
let peaks = vector(2)
let excess = vector(2)
let dips = vector(2)
let actives = vector(2)
let k = 0
while k lt 2
  let ta = starts[k]
  let tb = ends[k]
  let tq = tb - 1u
  let t_off = ta
  let t_drop = ta
  let t_out = ta
  meas tran peak_off max err_offset from=$&ta to=$&tb
  meas tran peak_drop max err_drop from=$&ta to=$&tb
  meas tran peak_out max err_out from=$&ta to=$&tb
  if peak_off ge 6m
    meas tran t_off when err_offset=6m cross=last from=$&ta to=$&tb
  end
  if peak_drop ge 10m
    meas tran t_drop when err_drop=10m cross=last from=$&ta to=$&tb
  end
  if peak_out ge 0.3m
    meas tran t_out when err_out=0.3m cross=last from=$&ta to=$&tb
  end
  meas tran off_end find err_offset at=$&tb
  meas tran drop_end find err_drop at=$&tb
  meas tran out_end find err_out at=$&tb
  let settled = (off_end lt 6m) * (drop_end lt 10m) * (out_end lt 0.3m) * final_ok
  let t_pair = (t_off + t_drop) / 2 + abs(t_off - t_drop) / 2
  let t_last = (t_pair + t_out) / 2 + abs(t_pair - t_out) / 2
  let wakes[k] = settled * (t_last - ta) * 1e6 + (1 - settled) * 1e3
  meas tran ipeak max isup from=$&ta to=$&tb
  meas tran iactive avg isup from=$&tq to=$&tb
  meas tran vlow min v(vdd) from=$&ta to=$&tb
  meas tran vsettled avg v(vdd) from=$&tq to=$&tb
  let peaks[k] = ipeak
  let excess[k] = ipeak - iactive
  let actives[k] = iactive
  let dips[k] = vsettled - vlow
  let k = k + 1
end

let standby_ua = istby * 1e6
let low_gap_v = (gap1 + gap2) / 2 - abs(gap1 - gap2) / 2
let wake_us = wakes[0]
let wake2_us = wakes[1]
let peak_ma = vecmax(peaks) * 1e3
let inrush_ma = vecmax(excess) * 1e3
let active_ma = vecmax(actives) * 1e3
let dip_mv = vecmax(dips) * 1e3
let out_final_mv = op1.out_final * 1e3
echo "standby_ua = $&standby_ua"
echo "low_gap_v = $&low_gap_v"
echo "out_final_mv = $&out_final_mv"
echo "wake_us = $&wake_us"
echo "wake2_us = $&wake2_us"
echo "peak_ma = $&peak_ma"
echo "inrush_ma = $&inrush_ma"
echo "active_ma = $&active_ma"
echo "dip_mv = $&dip_mv"
.endc
.end
