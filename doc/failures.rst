Design failures
===============

Each failure met while designing the channel, with its cause and fix. Figures name the run that
showed them. ``signoff sim`` runs are on the schematic.

Bandwidth did not follow Rf
---------------------------

The first TIA (inverter 40/80 um at L 0.2 um, Rf 144 squares) gave 0.99 GHz at ss_hot from ``in`` to
pm - pd, with ideal stand-ins for the loops. Cutting Rf to 112 squares moved it only to 1.09 GHz.
The TIA output alone reached 1.26 GHz, so the pair's output pole (RD times the drain and follower
capacitance) took the rest. We narrowed the CS devices to 20 um, kept Rf at 120 squares for the
zt margin at ff_cold, and later halved RD (see below), which raised that pole.

Noise over the limit at the slow corners
----------------------------------------

With RD near 1 kOhm, 20 um CS devices and a 40/80 um inverter, ``signoff sim signoff/sumrix.toml noise
--corner ss_cold`` read 422 nA and ss_hot 405 nA, over the 400 nA limit. The noise groups showed the
pair at 205 nA against about 120 nA in the budget, and the inverters at 247 nA. The pair's gain is
fixed by gm/Id and the held drop, so its input noise scales with the square root of RD. We halved
RD (36 um of rsil) and doubled the pair current, and widened the inverter to 50/100 um. ss_cold then
read 368 nA and, after the change below, 360 nA.

Drop loop railed at ss_cold
---------------------------

With 40 um CS devices the pair could not reach the target current at ss_cold even with Mt fully on.
``dc`` read ctlt 1.077 V at a 1.08 V supply and a drop of 0.174 V against 0.184 V, and
``drop_loop`` found no crossover, so drop_pm could not be measured. We widened the CS devices to
56 um. ctlt now sits at 0.70 V at ss_cold and drop_pm reads 88.5 deg there.

Planted offset-loop latch passed the eye row
--------------------------------------------

With the offset OTA's inputs swapped, the prbs eye still read 26.3 mV at tt against 27.3 mV without
the fault. Two causes: the bench started from an operating point, which ngspice finds even on the
unstable equilibrium of a latched loop, and the eye was the free inner eye, which ignores a
differential offset. We now start the prbs bench from a 1 us supply ramp with the light at its mean,
and take the eye about the limiting amplifier's 0 V decision level. The fault then reads -712 mV and
the clean channel 30.2 mV.

Control-language traps in the benches
-------------------------------------

In ngspice's control language ``<`` and ``>`` inside ``let`` are taken as redirection, so the first
start-up and ac decks failed to parse. They use ``lt`` and ``gt``.

Noise, zt and the drop loop at the slow, low-rsil crossing
---------------------------------------------------------

The crossing of slow MOS with fast passives at 0 C and 1.08 V (corner ss_bcs_cold) broke three rows
on the first-cut channel: noise 416.9 nA against 400, zt 60.01 dBOhm, and the drop loop railed
(ctlt 1.0765 V, drop 0.174 V, no crossover). rsil is near 5.5 ohm/sq there, so Rf fell near 660 Ohm
and RD asked for more current than the CS devices passed with Mt fully on. Runs are
``signoff sim crossings/crossings.toml BENCH --corner ss_bcs_cold --samples 0`` on the schematic.

- Attempt 1: Mt widened from 80 to 160 um. The drop came back to 0.183 V with ctlt at 0.94 V, and
  drop_loop found its crossover (90 deg). Noise still read 414.8 nA and zt 60.27 dBOhm, because the
  low Rf, not the pair, set them.
- Attempt 2: Rf lengthened from 120 to 140 squares. Noise fell to 377.0 nA and zt rose to
  61.8 dBOhm. The price is bandwidth at ss_hot, where Rf is highest: 1.091 to 1.012 GHz. The error
  budget (``python3 -m model.budget --corner ss_hot``) puts the Butterworth optimum of this TIA near
  1.1 GHz at ss_hot, so little is left to win in the TIA.
- Attempt 3: the CS devices narrowed from 56 to 40 um with Mt at 200 um, to take load off tm and
  win that bandwidth back. ss_hot rose only to 1.037 GHz, and at ss_bcs_cold the drop loop railed
  again (ctlt 1.078 V, drop 0.145 V). The CS width, not Mt, sets the current at that crossing, so we
  went back to 56 um.

The channel keeps Mt at 200 um and Rf at 140 squares. ss_bcs_cold now reads 376.6 nA, 61.9 dBOhm
and a drop-loop margin of 89.9 deg with ctlt at 0.85 V, and it is a corner of signoff/sumrix.toml.

Open limits
-----------

No binding limit is missed on the schematic at the five corners. The stretch bandwidth of 1.4 GHz is
missed at ss_cold (1.16 GHz) and ss_hot (1.09 GHz). It gates nothing, and no attempt at it has been
made yet.

Block budgets missed
--------------------

The follower's own pole, from a 1 kOhm source into 100 fF, reaches 3.7 to 4.8 GHz at four corners
against a 5 GHz budget, and 5.3 GHz at ff_cold. A wider follower reaches 5 GHz only near 60 um, with
about 33 fF of input capacitance that would load the pair. We kept the 20 um follower, because the
channel's bandwidth row is met with it.

The OTA's unity-gain frequency spreads 0.31 to 0.91 MHz over the corners, so a loop crossover window
of 100 to 500 kHz cannot hold at the extremes of the forward gain. In the channel (``signoff run``,
figure crossover_khz) the offset loop crosses at 124 to 377 kHz and the drop loop at 110 kHz to
2.2 MHz, with at least 79 deg of phase margin, so the rows loop_pm and drop_pm are met.
