SUMRIX PRBS7 eye at 1.25 Gb/s
.include spice/sumrix.sp
.include benches/fixture.sp
.include benches/trim.inc
.include benches/prbs7_current.inc

VDD vdd 0 PWL(0 0 1u {vdd})
XPD in photodiode_pad
XDUT in outp outn trim0 trim1 trim2 vdd 0 sumrix
XLP outp la_load
XLN outn la_load

.control
option trtol=1
tran 1n 8.307u 7.99u uic
let vdiff = v(outp) - v(outn)
wrdata prbs_out.txt vdiff
.endc
.end
