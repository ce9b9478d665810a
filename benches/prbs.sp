SUMRIX PRBS7 eye at 1.25 Gb/s
.include spice/sumrix.sp
.include benches/fixture.sp
.include benches/trim.inc
.include benches/modes.inc
.include benches/prbs7_current.inc

* The run starts from the operating point at full supply with the photocurrent at its mean, where
* every loop is at its balance, and the pattern starts 0.2 us later; start-up from a supply ramp is
* the start-up bench's. The first of three repeats is left out of the eye.
VDD vdd 0 {vdd}
XPD in photodiode_pad
XDUT in outp outn trim0 trim1 trim2 en lg vdd 0 sumrix
XLP outp la_load
XLN outn la_load

.control
option trtol=1
tran 1n 0.507u 0.19u
let vdiff = v(outp) - v(outn)
wrdata prbs_out.txt vdiff
.endc
.end
