SUMRIX loop settling after a mode change with the pattern running
.include spice/sumrix.sp
.include benches/fixture.sp
.include benches/trim.inc
.include benches/modes.inc
.include benches/prbs7_shape.inc

* The pattern of ipp starts 0.2 us after the operating point at its mean, as in the overload bench,
* and lg steps from lg0 to lg1 at tswitch. The slice's lg pin takes the bench's own step, behind
* the same 1 kOhm, so modes.inc's lg driver is left on its own node lg and en stays as it drives it.
* benches/mode_settle.py judges each loop on its error's mean over one pattern period, so that the
* data itself counts as no error.
.param ipp=20u lg0=0 lg1=1 tswitch=0.35u tafter=2u
.csparam run_switch = {tswitch}
.csparam run_after = {tafter}
VDD vdd 0 {vdd}
BIPH 0 in I = {ipp} * v(pattern)
VSTEP step 0 PWL(0 0 {tswitch} 0 {tswitch + 1n} 1)
BLGS lg_step_drv 0 V = v(vdd) * ({lg0} + ({lg1} - {lg0}) * v(step))
RLGS lg_step_drv lg_step 1k
XPD in photodiode_pad
XDUT in outp outn trim0 trim1 trim2 en lg_step vdd 0 sumrix
XLP outp la_load
XLN outn la_load

.control
save v(lg_step) v(xdut.pm) v(xdut.pd) v(xdut.vref) v(outp) v(outn) v(xdut.ctlm) v(xdut.ctlt) v(xdut.ctlf)
let tstop = run_switch + run_after
let tsave = run_switch - 0.2u
tran 1n $&tstop $&tsave
wrdata mode_out.txt v(lg_step) v(xdut.pm) v(xdut.pd) v(xdut.vref) v(outp) v(outn) v(xdut.ctlm) v(xdut.ctlt) v(xdut.ctlf)
.endc
.end
