SUMRIX differential transimpedance
.include spice/sumrix.sp
.include benches/fixture.sp
.include benches/trim.inc
.include benches/modes.inc

VDD vdd 0 {vdd}
IPH 0 in dc 0 ac 1
XPD in photodiode_pad
XDUT in outp outn trim0 trim1 trim2 en lg vdd 0 sumrix
XLP outp la_load
XLN outn la_load

.control
op
* From 1 kHz, so that the offset loop's corner and any bump above it are in the sweep
ac dec 50 1e3 10e9
let zd = v(outp) - v(outn)
meas ac zlf find vdb(zd) at=10e6
let lim = zlf - 3
meas ac f3db when vdb(zd)=lim fall=1
meas ac zmax max vdb(zd) from=1e3 to=10e9
meas ac zph find vp(zd) at=10e6
let zt_dbohm = zlf
let bw_ghz = f3db / 1e9
let peaking_db = zmax - zlf
let meets = (bw_ghz >= 0.9) * (peaking_db <= 1.5)
let polarity = 2 * (cos(zph) gt 0) - 1
echo "zt_dbohm = $&zt_dbohm"
echo "bw_ghz = $&bw_ghz"
echo "peaking_db = $&peaking_db"
echo "meets = $&meets"
echo "polarity = $&polarity"
.endc
.end
