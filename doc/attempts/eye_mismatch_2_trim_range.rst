eye_mismatch, attempt 2: output loop with nine-unit trim sinks
==============================================================

:Limit: eye_mismatch, the model eye of each of the 40 samples at ss_cold at least 60 percent, with
        sigma the whole output noise
:Change: trim sinks of nine unit devices a side, so that the output loop crosses at 28 to 86 kHz
:Run: ``signoff sim signoff/sumrix.toml model --corner ss_cold --schematic`` (40 samples), and
      ``signoff run signoff/sumrix.toml`` on the extracted core
:Result: worst model eye 49.8 percent without the output loop and 55.5 with it on the schematic,
         12 samples under 60 in both; on the extracted core, after the offset loop's OTA was
         rebuilt for flatness, 52.0 percent worst with 2.90 mV of output offset, 6 samples under 60
:Left: about 1.1 mV rms of output offset from the output OTA, which at 36.8 mV of swing closes
       up to 16 points in the worst sample
