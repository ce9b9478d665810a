eye, attempt 2: lighter load on pm and pd for a longer Rf
=========================================================

:Limit: eye, at least 60 percent with the noise at 7 sigma, sigma the whole output noise from
        1 MHz to 10 GHz, at every corner
:Change: followers halved to 50 by 0.3 um, which wins bandwidth at ss_hot, spent on Rf of 150
         and 160 squares
:Run: ``signoff sim signoff/sumrix.toml model --corner CORNER --samples 0 --schematic``, scratch
      copy of the channel
:Result: 140 squares: bw at ss_hot 1.012 GHz, eye 51.3 percent at ss_bcs_cold. 150 squares:
         0.979 GHz, 53.4 at ss_bcs_cold, 54.9 at ff_cold. 160 squares: 0.947 GHz, 55.7 and 57.0.
:Left: the lighter pm raises the pair's pole (1.8 to 2.5 GHz at ss_hot, near 7.7 GHz at
       ss_bcs_cold) and the noise bandwidth with it, so the eye at the low-rsil corners ends lower
       than with the heavier followers at the same Rf
