eye, attempt 3: inverter width
==============================

:Limit: eye, at least 60 percent with the noise at 7 sigma, sigma the whole output noise from
        1 MHz to 10 GHz, at every corner
:Change: both inverters at 70/140 um (more gm for less noise density) and at 40/80 um (less
         capacitance at the input), Rf 140 squares
:Run: ``signoff sim signoff/sumrix.toml model --corner CORNER --samples 0 --schematic``, scratch
      copy of the channel
:Result: 50/100 um (as built): 53.5 percent at ss_bcs_cold, 56.5 at ff_cold, bw 0.969 GHz at
         ss_hot. 70/140 um: 56.0, 60.4, 0.899 GHz. 40/80 um: 51.0, 53.8, 0.975 GHz.
:Left: the wider inverter lowers the noise but loads tm and in, and ss_hot drops under the
       bandwidth row on the schematic already
