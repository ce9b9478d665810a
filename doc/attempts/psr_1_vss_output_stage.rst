psr, attempt 1: OTA output stage referred to vss
================================================

:Limit: psr, at most -20 dB from 1 MHz to 1 GHz at every corner
:Change: the loop OTA ends in an NMOS common source with a PMOS current load whose gate is a diode
         to vdd, so ctlm no longer follows vdd above the dominant pole
:Run: ``signoff sim signoff/sumrix.toml psr --samples 0``, schematic
:Result: -26.9 dB at tt, -14.0 at ss_cold, -12.9 at ss_hot, -16.5 at ff_cold, -16.0 at ff_hot,
         -18.1 at ss_bcs_cold (first cut: -7.6 to -12.3 dB)
:Left: ctlm still moved at -23 to -21 dB of vdd from 100 MHz to 1 GHz through the drain
       capacitances of the OTA's PMOS devices
