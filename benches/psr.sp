SUMRIX supply rejection
.include spice/sumrix.sp
.include benches/fixture.sp

* 1 V of ac on the supply, dark input; the differential output should not move
VDD vdd 0 dc {vdd} ac 1
IPH 0 in dc 0
XPD in photodiode_pad
XDUT in outp outn vdd 0 sumrix
XLP outp la_load
XLN outn la_load

.control
op
ac dec 50 1e6 1e9
let hd = (v(outp) - v(outn)) / v(vdd)
meas ac psr_max max vdb(hd) from=1e6 to=1e9
meas ac psr_1m find vdb(hd) at=1e6
let psr_db = psr_max
let psr_1mhz_db = psr_1m
echo "psr_db = $&psr_db"
echo "psr_1mhz_db = $&psr_1mhz_db"
.endc
.end
