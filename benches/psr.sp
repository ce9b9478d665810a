SUMRIX supply rejection
.include spice/sumrix.sp
.include benches/fixture.sp
.include benches/trim.inc
.include benches/modes.inc
.param cpd=500f

* 1 V of ac on the supply, dark input; the differential output should not move
VDD vdd 0 dc {vdd} ac 1
IPH 0 in dc 0
XPD in photodiode_pad cpd={cpd}
XDUT in outp outn trim0 trim1 trim2 en lg vdd 0 sumrix
XLP outp la_load
XLN outn la_load

.control
op
let supply_drop_mv = (v(vdd) - v(xdut.vddi)) * 1e3
echo "supply_drop_mv = $&supply_drop_mv"
ac dec 50 1e6 1e9
let hd = (v(outp) - v(outn)) / v(vdd)
meas ac psr_max max vdb(hd) from=1e6 to=1e9
meas ac psr_1m find vdb(hd) at=1e6
meas ac psr_1g find vdb(hd) at=1e9
let psr_db = psr_max
let psr_1mhz_db = psr_1m
let psr_1ghz_db = psr_1g
echo "psr_db = $&psr_db"
echo "psr_1mhz_db = $&psr_1mhz_db"
echo "psr_1ghz_db = $&psr_1ghz_db"
.endc
.end
