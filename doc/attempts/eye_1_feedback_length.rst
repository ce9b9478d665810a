eye, attempt 1: longer feedback resistor
========================================

:Limit: eye, at least 60 percent with the noise at 7 sigma, sigma the whole output noise from
        1 MHz to 10 GHz, at every corner
:Change: Rf from 140 to 160 and 180 squares of rsil in both TIAs, everything else as built
:Run: ``signoff sim signoff/sumrix.toml model --corner CORNER --samples 0 --schematic`` and the
      same with ``ac`` at ss_hot, on a scratch copy of the channel with the supply filter not yet in
:Result: 140 squares (as built): eye 53.5 percent at ss_bcs_cold, 56.5 at ff_cold, bw 0.969 GHz
         at ss_hot. 160 squares: 58.1, 60.2, 0.909 GHz. 180 squares: 61.7, 63.2, 0.854 GHz.
:Left: a longer Rf raises zt and lowers the input noise at the low-rsil corners, but the same
       resistor is 71 percent longer at ss_hot, whose bandwidth falls under the 0.9 GHz row once
       the 55 MHz that the extraction takes off the schematic is counted
