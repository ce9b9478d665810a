Dynamic range
=============

This file and dynamic_range.png are written by ``make dynamic-range`` (``model/dynamic_range.py``); rerun it rather than edit them.

We take the dynamic range of a mode as the largest peak-to-peak PRBS7 photocurrent at which the overload bench (``benches/overload.sp``) still meets the overload rows of ``signoff/sumrix.toml``: an inner eye of at least 12 mV about 0 V, a mean width of the isolated ones within 0.1 UI of one unit interval, and an operating point without the transient fallback. The amplitudes lie on a grid of 6 to a decade from 20 to 2000 uA pp. At tt every point is run, for the curve, and the range is the largest amplitude below which every point is met. At the other corners the grid is bisected, which assumes that a mode that fails at one amplitude fails at every larger one.

Results
-------

Largest input met, in uA pp, with the next grid point where it fails:

===========  ==================  ========
Corner       High gain           Low gain
===========  ==================  ========
tt           632 (fails at 928)  below 20
ss_cold      632 (fails at 928)  below 20
ss_hot       431 (fails at 632)  below 20
ff_cold      632 (fails at 928)  below 20
ff_hot       632 (fails at 928)  below 20
ss_bcs_cold  632 (fails at 928)  below 20
===========  ==================  ========

.. image:: dynamic_range.png

Every run
---------

A run that failed, or printed no figure, is not met, and its note says why.

=========  ===========  ========  ========  ========  ===========  ===================================
Mode       Corner       ipp (uA)  Eye (mV)  PWD (UI)  Op fallback  Result
=========  ===========  ========  ========  ========  ===========  ===================================
high gain  tt           20        37.3      -0.001    0            met
high gain  tt           29.4      54.9      -0.001    0            met
high gain  tt           43.1      80.3      -0.002    0            met
high gain  tt           63.2      116.3     -0.003    0            met
high gain  tt           92.8      167.6     -0.004    0            met
high gain  tt           136       237.3     -0.006    0            met
high gain  tt           200       327.2     -0.010    0            met
high gain  tt           294       419.4     -0.016    0            met
high gain  tt           431       455.2     -0.025    0            met
high gain  tt           632       399.4     +0.047    0            met
high gain  tt           928       438.3     +0.227    0            not met: pwd_ui 0.2265
high gain  tt           1360      438.2     +0.507    0            not met: pwd_ui 0.5068
high gain  tt           2000      -524.4    none      0            not met: eye_mv -524.384, no pwd_ui
high gain  ss_cold      20        35.9      +0.017    0            met
high gain  ss_cold      200       257.2     -0.020    0            met
high gain  ss_cold      632       316.7     +0.097    0            met
high gain  ss_cold      928       312.1     +0.260    0            not met: pwd_ui 0.2602
high gain  ss_cold      2000      -320.6    none      0            not met: eye_mv -320.636, no pwd_ui
high gain  ss_hot       20        40.3      +0.019    0            met
high gain  ss_hot       200       304.3     -0.017    0            met
high gain  ss_hot       294       363.7     -0.027    0            met
high gain  ss_hot       431       369.5     +0.040    0            met
high gain  ss_hot       632       445.4     +0.202    0            not met: pwd_ui 0.2023
high gain  ss_hot       2000      -555.5    none      0            not met: eye_mv -555.51, no pwd_ui
high gain  ff_cold      20        37.1      +0.003    0            met
high gain  ff_cold      200       334.7     +0.001    0            met
high gain  ff_cold      632       398.7     -0.012    0            met
high gain  ff_cold      928       411.3     +0.120    0            not met: pwd_ui 0.1201
high gain  ff_cold      2000      -110.2    none      0            not met: eye_mv -110.21, no pwd_ui
high gain  ff_hot       20        42.4      +0.002    0            met
high gain  ff_hot       200       371.9     -0.002    0            met
high gain  ff_hot       632       410.8     +0.045    0            met
high gain  ff_hot       928       428.9     +0.261    0            not met: pwd_ui 0.2611
high gain  ff_hot       2000      -592.2    none      0            not met: eye_mv -592.241, no pwd_ui
high gain  ss_bcs_cold  20        28.8      +0.005    0            met
high gain  ss_bcs_cold  200       225.6     -0.008    0            met
high gain  ss_bcs_cold  632       245.4     +0.081    0            met
high gain  ss_bcs_cold  928       239.1     +0.254    0            not met: pwd_ui 0.2537
high gain  ss_bcs_cold  2000      -231.4    none      0            not met: eye_mv -231.373, no pwd_ui
low gain   tt           20        6.8       -0.001    0            not met: eye_mv 6.7959
low gain   tt           29.4      10.0      -0.001    0            not met: eye_mv 9.9724
low gain   tt           43.1      14.6      -0.001    0            met
low gain   tt           63.2      21.3      -0.001    0            met
low gain   tt           92.8      31.0      -0.002    0            met
low gain   tt           136       44.9      -0.002    0            met
low gain   tt           200       64.9      -0.004    0            met
low gain   tt           294       93.0      -0.005    0            met
low gain   tt           431       131.5     -0.009    0            met
low gain   tt           632       182.8     -0.013    0            met
low gain   tt           928       246.6     -0.021    0            met
low gain   tt           1360      309.2     -0.038    0            met
low gain   tt           2000      323.1     -0.065    0            met
low gain   ss_cold      20        10.1      -0.002    0            not met: eye_mv 10.1148
low gain   ss_hot       20        10.0      -0.003    0            not met: eye_mv 9.9579
low gain   ff_cold      20        4.9       -0.001    0            not met: eye_mv 4.8716
low gain   ff_hot       20        5.7       -0.001    0            not met: eye_mv 5.6624
low gain   ss_bcs_cold  20        8.9       -0.002    0            not met: eye_mv 8.9156
=========  ===========  ========  ========  ========  ===========  ===================================

Run
---

The search ran from 2026-12-22 17:41 to 2026-12-22 17:50 UTC as ``python3 -m model.dynamic_range --jobs 5``, 57 runs of

::

    signoff sim signoff/sumrix.toml overload --corner CORNER --samples 0 --at ipp=AMPLITUDE --at lg=MODE --out build/dynamic_range/lgMODE_CORNER_AMPLITUDE

at the corners tt, ss_cold, ss_hot, ff_cold, ff_hot, ss_bcs_cold.
