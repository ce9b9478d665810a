psr, attempt 3: capacitor on ctlm alone, cascoded second stage
==============================================================

:Limit: psr, at most -20 dB from 1 MHz to 1 GHz at every corner
:Change: the 2.4 pF moved into the loop network, on ctlm alone, where it matches what nbs carries.
         The OTA's second stage got a cascode, its NMOS mirror 64 um2 devices and Rz 30.2 kOhm
:Run: ``signoff sim signoff/sumrix.toml psr --samples 0``, schematic, then with the extracted
      core and the top-level wire loads
:Result: -37.8 dB at tt and -14.1 dB worst (ff_hot) on the schematic; -37.9 dB at tt and
         -14.3 dB worst (ff_hot, near 0.95 GHz) with the extracted core. At 1 MHz every corner
         reads -33 dB or better
:Left: the dummy cmim follows the cap corner and the off-chip photodiode does not, so near 1 GHz
       the two inputs answer a supply move differently. Neither the loops nor the core can remove
       this (Design failures, Supply rejection through the offset OTA)
