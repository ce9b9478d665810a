Dynamic range
=============

This file and dynamic_range.png are written by ``make dynamic-range`` (``model/dynamic_range.py``); rerun it rather than edit them.

We take the dynamic range of a mode as the largest peak-to-peak PRBS7 photocurrent at which the overload bench (``benches/overload.sp``) still meets the overload rows of ``signoff/sumrix.toml``: an inner eye of at least 12 mV about 0 V, a mean width of the isolated ones within 0.1 UI of one unit interval, and an operating point without the transient fallback. The amplitudes lie on a grid of 6 to a decade from 20 to 2000 uA pp. At tt every point is run, for the curve, and the range is the largest amplitude below which every point is met. At the other corners the grid is bisected, which assumes that a mode that fails at one amplitude fails at every larger one.

Results
-------

Largest input met, in uA pp, with the next grid point where it fails:

===========  ==================
Corner       High gain
===========  ==================
tt           632 (fails at 928)
ss_cold      632 (fails at 928)
ss_hot       431 (fails at 632)
ff_cold      632 (fails at 928)
ff_hot       632 (fails at 928)
ss_bcs_cold  632 (fails at 928)
===========  ==================

.. image:: dynamic_range.png

Every run
---------

A run that failed, or printed no figure, is not met, and its note says why.

=========  ===========  ========  ========  ========  ===========  ===================================
Mode       Corner       ipp (uA)  Eye (mV)  PWD (UI)  Op fallback  Result
=========  ===========  ========  ========  ========  ===========  ===================================
high gain  tt           20        38.1      -0.001    0            met
high gain  tt           29.4      56.0      -0.002    0            met
high gain  tt           43.1      81.7      -0.002    0            met
high gain  tt           63.2      118.7     -0.003    0            met
high gain  tt           92.8      170.8     -0.005    0            met
high gain  tt           136       241.6     -0.007    0            met
high gain  tt           200       332.6     -0.011    0            met
high gain  tt           294       424.5     -0.017    0            met
high gain  tt           431       456.3     -0.027    0            met
high gain  tt           632       397.1     +0.042    0            met
high gain  tt           928       429.7     +0.217    0            not met: pwd_ui 0.2168
high gain  tt           1360      428.7     +0.491    0            not met: pwd_ui 0.4912
high gain  tt           2000      -527.8    none      0            not met: eye_mv -527.818, no pwd_ui
high gain  ss_cold      20        36.6      +0.015    0            met
high gain  ss_cold      200       262.5     -0.023    0            met
high gain  ss_cold      632       342.1     +0.093    0            met
high gain  ss_cold      928       339.0     +0.253    0            not met: pwd_ui 0.2525
high gain  ss_cold      2000      -345.4    none      0            not met: eye_mv -345.415, no pwd_ui
high gain  ss_hot       20        41.0      +0.016    0            met
high gain  ss_hot       200       308.1     -0.020    0            met
high gain  ss_hot       294       366.2     -0.031    0            met
high gain  ss_hot       431       373.1     +0.034    0            met
high gain  ss_hot       632       443.1     +0.191    0            not met: pwd_ui 0.1906
high gain  ss_hot       2000      -557.6    none      0            not met: eye_mv -557.627, no pwd_ui
high gain  ff_cold      20        37.6      +0.003    0            met
high gain  ff_cold      200       339.3     +0.000    0            met
high gain  ff_cold      632       394.1     -0.014    0            met
high gain  ff_cold      928       407.7     +0.114    0            not met: pwd_ui 0.114
high gain  ff_cold      2000      37.8      +0.651    0            not met: pwd_ui 0.6509
high gain  ff_hot       20        43.1      +0.002    0            met
high gain  ff_hot       200       376.6     -0.003    0            met
high gain  ff_hot       632       408.2     +0.040    0            met
high gain  ff_hot       928       426.8     +0.252    0            not met: pwd_ui 0.2516
high gain  ff_hot       2000      -595.4    none      0            not met: eye_mv -595.425, no pwd_ui
high gain  ss_bcs_cold  20        29.3      +0.004    0            met
high gain  ss_bcs_cold  200       231.8     -0.009    0            met
high gain  ss_bcs_cold  632       267.9     +0.079    0            met
high gain  ss_bcs_cold  928       261.2     +0.248    0            not met: pwd_ui 0.2477
high gain  ss_bcs_cold  2000      -247.0    none      0            not met: eye_mv -246.984, no pwd_ui
=========  ===========  ========  ========  ========  ===========  ===================================

Run
---

The search ran from 2026-12-22 16:12 to 2026-12-22 16:23 UTC as ``python3 -m model.dynamic_range --modes 0``, 39 runs of

::

    signoff sim signoff/sumrix.toml overload --corner CORNER --samples 0 --at ipp=AMPLITUDE --at lg=MODE --out build/dynamic_range/lgMODE_CORNER_AMPLITUDE

at the corners tt, ss_cold, ss_hot, ff_cold, ff_hot, ss_bcs_cold.

The low gain mode was not run.
