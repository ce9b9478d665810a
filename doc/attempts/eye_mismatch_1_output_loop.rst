eye_mismatch, attempt 1: an output loop for the followers' offset
=================================================================

:Limit: eye_mismatch, the model eye of each of the 40 samples at ss_cold at least 60 percent, with
        sigma the whole output noise
:Change: a third OTA (the offset OTA's size) senses outp against outn and drives a trim sink on
         outp; its twin on outn runs from nb. Three unit devices a side.
:Run: ``signoff sim signoff/sumrix.toml dc --corner ss_cold --schematic`` (40 samples, figure
      out_offset_mv)
:Result: output offset 3.08 mV worst and 1.22 mV rms before, 1.83 mV worst and 0.81 mV rms with the
         loop; the loop crossed at 10 to 32 kHz, slow for the start-up row
:Left: the output OTA's own offset, and a noise closure near 32 percent at ss_cold
