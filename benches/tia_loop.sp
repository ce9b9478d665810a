SUMRIX main TIA shunt-loop phase margin
.include spice/sumrix_core.sp
.include spice/sumrix_follower.sp
.include spice/sumrix_ota.sp
.include spice/sumrix_ota_out.sp
.include spice/sumrix_bias.sp
.include spice/sumrix_loopnet.sp
.include spice/sumrix_supply.sp
.include benches/channel_open.sp
.include benches/fixture.sp
.include benches/trim.inc
.include benches/modes.inc
.include benches/tian.inc

VDD vdd 0 {vdd}
IPH 0 in dc 10u
XPD in photodiode_pad
XDUT in outp outn trim0 trim1 trim2 en lg vdd 0 brk_drv brk_ld ctlm ctlm ctlt ctlt ctlf ctlf sumrix_open
XLP outp la_load
XLN outn la_load

.control
op
ac dec 40 1e6 100e9
let v1 = v(brk_ld)
let i1 = i(vinj)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 1e6 100e9
let v2 = v(brk_ld)
let i2 = i(vinj)
let gain = -1 / (1 - 1 / (2 * (ac1.i1 * v2 - ac1.v1 * i2) + ac1.v1 + i2))
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
meas ac fc when gain_db=0 fall=1
meas ac phase_c find phase_deg at=fc
meas ac dc_db find gain_db at=1e6
* The continuous phase starts on the branch of its first point, so the margin is brought back
* into -180 to 180 deg
let pm_raw = 180 + phase_c
let pm_deg = pm_raw - 360 * floor((pm_raw + 180) / 360)
let crossover_khz = fc / 1e3
echo "pm_deg = $&pm_deg"
echo "crossover_khz = $&crossover_khz"
echo "loop_gain_db = $&dc_db"
.endc
.end
