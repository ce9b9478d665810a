Dynamic range
=============

This file and dynamic_range.png are written by ``make dynamic-range`` (``model/dynamic_range.py``); rerun it rather than edit them.

We take the dynamic range of a mode as the band of peak-to-peak PRBS7 photocurrents over which the overload bench (``benches/overload.sp``) meets the overload rows of ``signoff/sumrix.toml``: an inner eye of at least 12 mV about 0 V, a mean width of the isolated ones within 0.1 UI of one unit interval, and an operating point without the transient fallback. Its top is where the input overloads the channel, and its bottom, in low gain, where the eye falls under the bar. The amplitudes lie on a grid of 6 to a decade from 20 to 2000 uA pp. At tt every point is run, for the curve, and the range is the unbroken run of met points around the input of the mode's CI row (100 uA pp in high gain, 1000 uA pp in low gain). At the other corners the grid is bisected up and down from that input, which assumes one band.

Results
-------

Inputs met, in uA pp, with the grid points beyond where the rows fail:

===========  ========================  =========================================
Corner       High gain                 Low gain
===========  ========================  =========================================
tt           20 to 632 (fails at 928)  43.1 (fails at 29.4) to 2000 or more
ss_cold      20 to 632 (fails at 928)  29.4 (fails at 20) to 928 (fails at 1360)
ss_hot       20 to 431 (fails at 632)  29.4 (fails at 20) to 928 (fails at 1360)
ff_cold      20 to 632 (fails at 928)  63.2 (fails at 43.1) to 2000 or more
ff_hot       20 to 632 (fails at 928)  43.1 (fails at 29.4) to 2000 or more
ss_bcs_cold  20 to 632 (fails at 928)  29.4 (fails at 20) to 2000 or more
===========  ========================  =========================================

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
high gain  ss_cold      92.8      146.9     +0.001    0            met
high gain  ss_cold      431       305.8     -0.028    0            met
high gain  ss_cold      632       316.7     +0.097    0            met
high gain  ss_cold      928       312.1     +0.260    0            not met: pwd_ui 0.2602
high gain  ss_cold      2000      -320.6    none      0            not met: eye_mv -320.636, no pwd_ui
high gain  ss_hot       20        40.3      +0.019    0            met
high gain  ss_hot       92.8      171.1     +0.003    0            met
high gain  ss_hot       431       369.5     +0.040    0            met
high gain  ss_hot       632       445.4     +0.202    0            not met: pwd_ui 0.2023
high gain  ss_hot       928       349.5     +0.472    0            not met: pwd_ui 0.4719
high gain  ss_hot       2000      -555.5    none      0            not met: eye_mv -555.51, no pwd_ui
high gain  ff_cold      20        37.1      +0.003    0            met
high gain  ff_cold      92.8      167.7     +0.003    0            met
high gain  ff_cold      431       518.8     -0.006    0            met
high gain  ff_cold      632       398.7     -0.012    0            met
high gain  ff_cold      928       411.3     +0.120    0            not met: pwd_ui 0.1201
high gain  ff_cold      2000      -110.2    none      0            not met: eye_mv -110.21, no pwd_ui
high gain  ff_hot       20        42.4      +0.002    0            met
high gain  ff_hot       92.8      189.6     +0.001    0            met
high gain  ff_hot       431       499.3     -0.014    0            met
high gain  ff_hot       632       410.8     +0.045    0            met
high gain  ff_hot       928       428.9     +0.261    0            not met: pwd_ui 0.2611
high gain  ff_hot       2000      -592.2    none      0            not met: eye_mv -592.241, no pwd_ui
high gain  ss_bcs_cold  20        28.8      +0.005    0            met
high gain  ss_bcs_cold  92.8      122.3     +0.000    0            met
high gain  ss_bcs_cold  431       288.5     -0.032    0            met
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
low gain   ss_cold      29.4      14.8      -0.003    0            met
low gain   ss_cold      43.1      21.6      -0.003    0            met
low gain   ss_cold      136       64.1      -0.010    0            met
low gain   ss_cold      928       260.9     -0.072    0            met
low gain   ss_cold      1360      287.9     -0.102    0            not met: pwd_ui -0.1019
low gain   ss_cold      2000      298.1     -0.127    0            not met: pwd_ui -0.1273
low gain   ss_hot       20        10.0      -0.003    0            not met: eye_mv 9.9579
low gain   ss_hot       29.4      14.7      -0.004    0            met
low gain   ss_hot       43.1      21.4      -0.004    0            met
low gain   ss_hot       136       64.8      -0.011    0            met
low gain   ss_hot       928       277.5     -0.079    0            met
low gain   ss_hot       1360      296.1     -0.108    0            not met: pwd_ui -0.108
low gain   ss_hot       2000      288.0     -0.137    0            not met: pwd_ui -0.1373
low gain   ff_cold      20        4.9       -0.001    0            not met: eye_mv 4.8716
low gain   ff_cold      43.1      10.5      -0.000    0            not met: eye_mv 10.5188
low gain   ff_cold      63.2      15.4      -0.000    0            met
low gain   ff_cold      136       32.8      -0.001    0            met
low gain   ff_cold      928       198.7     -0.007    0            met
low gain   ff_cold      2000      348.1     -0.022    0            met
low gain   ff_hot       20        5.7       -0.001    0            not met: eye_mv 5.6624
low gain   ff_hot       29.4      8.3       -0.001    0            not met: eye_mv 8.3356
low gain   ff_hot       43.1      12.2      -0.000    0            met
low gain   ff_hot       136       38.0      -0.002    0            met
low gain   ff_hot       928       224.9     -0.014    0            met
low gain   ff_hot       2000      356.7     -0.040    0            met
low gain   ss_bcs_cold  20        8.9       -0.002    0            not met: eye_mv 8.9156
low gain   ss_bcs_cold  29.4      13.1      -0.002    0            met
low gain   ss_bcs_cold  43.1      19.0      -0.003    0            met
low gain   ss_bcs_cold  136       56.2      -0.006    0            met
low gain   ss_bcs_cold  928       232.7     -0.050    0            met
low gain   ss_bcs_cold  2000      271.3     -0.100    0            met
=========  ===========  ========  ========  ========  ===========  ===================================

Run
---

The search ran from 2026-12-22 17:56 to 2026-12-22 18:06 UTC as ``python3 -m model.dynamic_range --jobs 7``, 88 runs of

::

    signoff sim signoff/sumrix.toml overload --corner CORNER --samples 0 --at ipp=AMPLITUDE --at lg=MODE --out build/dynamic_range/lgMODE_CORNER_AMPLITUDE

at the corners tt, ss_cold, ss_hot, ff_cold, ff_hot, ss_bcs_cold.
