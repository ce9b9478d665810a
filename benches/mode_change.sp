SUMRIX loop settling after a mode change with the pattern running
.include spice/sumrix.sp
.include benches/fixture.sp
.include benches/trim.inc
.include benches/modes.inc
.include benches/prbs7_burst.inc

* The pattern of ipp starts 0.2 us after the operating point at its mean, as in the overload bench,
* and lg steps from lg0 to lg1 at tswitch. The slice's lg pin takes the bench's own step, behind
* the same 1 kOhm, so modes.inc's lg driver is left on its own node lg and en stays as it drives it.
* benches/mode_settle.py judges each loop on its error's mean over one pattern period, so that the
* data itself counts as no error.
* The pattern runs for seven periods, to 0.91 us, and the light then holds at its mean until the
* run ends 20 us after the step. The loops see only that mean, since the pattern's lowest line
* (9.8 MHz) lies 30 times above their crossings, and the pattern through the whole 20 us would
* cost some 25 CPU minutes.
.param ipp=20u lg0=0 lg1=1 tswitch=0.35u tafter=20u
.csparam run_switch = {tswitch}
.csparam run_after = {tafter}
VDD vdd 0 {vdd}
BIPH 0 in I = {ipp} * v(pattern)
VLGS lg_step_drv 0 PWL(0 {lg0 * vdd} {tswitch} {lg0 * vdd} {tswitch + 1n} {lg1 * vdd})
RLGS lg_step_drv lg_step 1k
XPD in photodiode_pad
XDUT in outp outn trim0 trim1 trim2 en lg_step vdd 0 sumrix
XLP outp la_load
XLN outn la_load

.control
save v(lg_step) v(xdut.pm) v(xdut.pd) v(xdut.vref) v(outp) v(outn) v(xdut.ctlm) v(xdut.ctlt) v(xdut.ctlf)
let tstop = run_switch + run_after
let tsave = run_switch - 0.2u
* A 10 ns print step lets the run take long steps once the pattern stops. The pattern's corners
* are breakpoints, so its edges are still resolved.
tran 10n $&tstop $&tsave
wrdata mode_out.txt v(lg_step) v(xdut.pm) v(xdut.pd) v(xdut.vref) v(outp) v(outn) v(xdut.ctlm) v(xdut.ctlt) v(xdut.ctlf)
.endc
.end
