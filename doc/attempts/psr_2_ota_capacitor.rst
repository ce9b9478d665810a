psr, attempt 2: capacitor on the OTA output
===========================================

:Limit: psr, at most -20 dB from 1 MHz to 1 GHz at every corner
:Change: 2.4 pF cmim from the OTA output to vss inside the OTA cell, the load narrowed from 16 to
         4 um, and the drop OTA moved to the mean of pm and pd
:Run: ``signoff sim signoff/sumrix.toml psr --samples 0`` and ``... drop_loop --samples 0``,
      schematic
:Result: -37.0 dB at tt, -14.9 at ss_cold, -14.1 at ss_hot, -14.7 at ff_cold, -14.2 at ff_hot,
         -17.4 at ss_bcs_cold
:Left: the same capacitor on ctlt cut drop_pm to 51.5 deg, and the cap corners kept their worst
       point near 1 GHz
