SUMRIX input-referred noise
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
noise v(outp,outn) iph dec 20 1e6 1e9 1
setplot noise2
let in_rms_na = inoise_total * 1e9
echo "in_rms_na = $&in_rms_na"
print all > noise_contributions.txt
.endc
.end
