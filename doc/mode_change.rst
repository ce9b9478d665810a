Mode change
===========

This file is written by ``make mode-change`` (``model/mode_sweep.py``); rerun it rather than edit it.

The mode-change bench (``benches/mode_change.sp``) steps lg once with the PRBS7 pattern running and reads the time until the offset, drop and output loops are settled again, each on its mean over one pattern period within the band of the start-up row. The row mode_change asks for at most 20 us. A run reads 1000 us when a loop is still outside its band half a microsecond before the run ends, so a longer tafter is needed before such a figure says anything about the limit.

Results
-------

Settling times in us, and the move of each loop's control over the run in mV:

===========  =====================  ===  ======  ======  ======  ====  ======  ====  ====  ====  ======
Corner       Step                   ipp  tafter  Settle  Offset  Drop  Output  ctlm  ctlt  ctlf  Result
===========  =====================  ===  ======  ======  ======  ====  ======  ====  ====  ====  ======
tt           high gain to low gain  20u  2u      0.00    0.00    0.00  0.00    +0.2  +0.0  +0.3  met
tt           low gain to high gain  20u  2u      0.00    0.00    0.00  0.00    +0.2  +0.0  +0.3  met
ss_cold      high gain to low gain  20u  2u      0.19    0.00    0.00  0.19    -0.6  +0.0  -1.7  met
ss_cold      low gain to high gain  20u  2u      0.19    0.00    0.00  0.19    -0.6  +0.0  -1.7  met
ss_hot       high gain to low gain  20u  2u      0.00    0.00    0.00  0.00    -0.3  +0.0  -0.9  met
ss_hot       low gain to high gain  20u  2u      0.00    0.00    0.00  0.00    -0.3  +0.0  -0.9  met
ff_cold      high gain to low gain  20u  2u      0.11    0.00    0.00  0.11    +0.5  +0.0  +0.7  met
ff_cold      low gain to high gain  20u  2u      0.11    0.00    0.00  0.11    +0.5  +0.0  +0.7  met
ff_hot       high gain to low gain  20u  2u      0.07    0.00    0.00  0.07    +0.4  +0.0  +0.8  met
ff_hot       low gain to high gain  20u  2u      0.07    0.00    0.00  0.07    +0.4  +0.0  +0.8  met
ss_bcs_cold  high gain to low gain  20u  2u      0.00    0.00    0.00  0.00    -0.3  -0.0  -0.5  met
ss_bcs_cold  low gain to high gain  20u  2u      0.00    0.00    0.00  0.00    -0.3  -0.0  -0.5  met
===========  =====================  ===  ======  ======  ======  ====  ======  ====  ====  ====  ======

Run
---

The sweep ran from 2026-12-22 16:23 to 2026-12-22 16:36 UTC as ``python3 -m model.mode_sweep``, 12 runs of

::

    signoff sim signoff/sumrix.toml mode_change --corner CORNER --samples 0 --at ipp=INPUT --at lg0=FROM --at lg1=TO --at tafter=TAFTER --out build/mode_sweep/...
