SUMRIX PRBS7 eye and pulse width at a large input
.include spice/sumrix.sp
.include benches/fixture.sp
.include benches/trim.inc
.include benches/modes.inc
.include benches/prbs7_shape.inc

* As the prbs bench, with the photocurrent ipp times the pattern, 0 to ipp, and the run starts from
* the operating point at the mean ipp/2. One period after the first 16 bits is judged: it holds
* every 7-bit pattern, and the run is about a third as long as the prbs bench's.
.param ipp=20u
VDD vdd 0 {vdd}
BIPH 0 in I = {ipp} * v(pattern)
XPD in photodiode_pad
XDUT in outp outn trim0 trim1 trim2 en lg vdd 0 sumrix
XLP outp la_load
XLN outn la_load

.control
option trtol=1
tran 1n 0.318u 0.19u
let vdiff = v(outp) - v(outn)
wrdata overload_out.txt vdiff
.endc
.end
