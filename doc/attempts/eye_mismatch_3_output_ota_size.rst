eye_mismatch, attempt 3: a larger output OTA
============================================

:Limit: eye_mismatch, the model eye of each of the 40 samples at ss_cold at least 60 percent, with
        sigma the whole output noise
:Change: the output OTA's input pair and diode loads four times the offset OTA's (wpair 960u,
         wload 720u), and separately its NMOS mirror four times wider
:Run: ``signoff sim signoff/sumrix.toml dc --corner ss_cold`` (40 samples, extracted core, figure
      out_offset_mv), on a scratch copy
:Result: as built 2.90 mV worst and 1.08 mV rms; four times the input stage 2.16 mV and 0.82 mV;
         the wider mirror 3.31 mV and 1.53 mV, since n1 no longer sits at the second stage's Vgs
         and the systematic offset rose to 1.23 mV
:Left: with 30 percent of noise closure and 2 of ISI, the worst sample needs 1.45 mV or less of
       output offset, about 0.55 mV rms, half of the larger OTA's
