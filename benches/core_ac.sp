SUMRIX core, main TIA transimpedance from in to tm
.include spice/sumrix_core.sp
.include benches/fixture.sp
.include benches/trim.inc
.include benches/modes.inc
.param vsink=0.41 vctlt=0.44

VDD vdd 0 {vdd}
IPH 0 in dc 0 ac 1
XPD in photodiode_pad
* fb is tied to tm as at the top level
XDUT in ctlm ctlt nbs pm pd tm tm trim0 trim1 trim2 lg vdd vdd 0 sumrix_core

* CONTROL GATES
* Fixed levels stand in for the two loops. 0.41 V gives each sink about 34 uA at tt, and 0.44 V
* on ctlt sets the pair's load drop to 0.20 V at tt, 0.17 V at ss_hot and 0.31 V at ff_cold.
VSINK sink 0 {vsink}
RCTLM sink ctlm 100k
RNBS sink nbs 100k
VCTLT tail 0 {vctlt}
RCTLT tail ctlt 100k

* PAIR LOADS
* Follower gate (near 13 fF) and the OTA input branches, estimated
XLPM pm 0 cparasitic c=20f
XLPD pd 0 cparasitic c=20f

.control
op
ac dec 50 1e6 20e9
meas ac zlf find vdb(tm) at=10e6
let lim = zlf - 3
meas ac f3db when vdb(tm)=lim fall=1
meas ac zmax max vdb(tm) from=10e6 to=20e9
let zt_dbohm = zlf
let bw_ghz = f3db / 1e9
let peaking_db = zmax - zlf
echo "zt_dbohm = $&zt_dbohm"
echo "bw_ghz = $&bw_ghz"
echo "peaking_db = $&peaking_db"
.endc
.end
