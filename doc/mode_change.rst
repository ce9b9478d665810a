Mode change
===========

This file is written by ``make mode-change`` (``model/mode_sweep.py``); rerun it rather than edit it.

The mode-change bench (``benches/mode_change.sp``) steps lg once while a PRBS7 burst runs (seven periods, to 0.91 us, then the light holds at its mean) and reads the time until the offset, drop and output loops are settled again, each on its mean over one pattern period within the band of the start-up row. The row mode_change asks for at most 20 us. A run reads 1000 us when a loop is still outside its band half a microsecond before the run ends, so a longer tafter is needed before such a figure says anything about the limit.

Results
-------

Settling times in us, and the move of each loop's control over the run in mV:

===========  =====================  ===  ======  ======  ======  ====  ======  ======  =====  ====  ======
Corner       Step                   ipp  tafter  Settle  Offset  Drop  Output  ctlm    ctlt   ctlf  Result
===========  =====================  ===  ======  ======  ======  ====  ======  ======  =====  ====  ======
tt           high gain to low gain  20u  20u     7.47    1.68    0.00  7.47    -58.2   -8.0   -0.1  met
tt           low gain to high gain  20u  20u     5.49    1.69    0.00  5.49    +58.6   +8.0   +0.4  met
ss_cold      high gain to low gain  20u  20u     8.14    1.05    0.24  8.14    -32.5   -5.2   -0.1  met
ss_cold      low gain to high gain  20u  20u     6.71    1.40    0.19  6.71    +32.9   +5.3   +0.4  met
ss_hot       high gain to low gain  20u  20u     11.71   2.94    0.00  11.71   -55.8   -7.7   -1.3  met
ss_hot       low gain to high gain  20u  20u     9.66    2.97    0.00  9.66    +56.4   +7.7   +0.4  met
ff_cold      high gain to low gain  20u  20u     5.29    1.27    0.00  5.29    -69.0   -8.4   +0.0  met
ff_cold      low gain to high gain  20u  20u     3.54    1.14    0.00  3.54    +69.4   +8.4   +0.5  met
ff_hot       high gain to low gain  20u  20u     7.59    2.33    0.00  7.59    -101.8  -8.7   -0.2  met
ff_hot       low gain to high gain  20u  20u     5.06    1.94    0.00  5.06    +102.3  +8.7   +0.7  met
ss_bcs_cold  high gain to low gain  20u  20u     6.44    0.73    0.25  6.44    -32.8   +48.0  -0.0  met
ss_bcs_cold  low gain to high gain  20u  20u     5.35    0.99    0.23  5.35    +33.2   -52.6  +0.4  met
===========  =====================  ===  ======  ======  ======  ====  ======  ======  =====  ====  ======

Run
---

The sweep ran from 2026-12-22 17:50 to 2026-12-22 17:53 UTC as ``python3 -m model.mode_sweep --jobs 6``, 12 runs of

::

    signoff sim signoff/sumrix.toml mode_change --corner CORNER --samples 0 --at ipp=INPUT --at lg0=FROM --at lg1=TO --at tafter=TAFTER --out build/mode_sweep/...
