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
----------------------------------------------------------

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

Supply rejection through the offset OTA
---------------------------------------

The first-cut OTA ended in a PMOS common source with its Miller capacitor, so above its dominant pole
the main sink's gate ctlm followed vdd, while the dummy sink's gate nbs, filtered to vss in the bias
cell, did not. A supply move then became a differential input current. The row psr takes the largest
(outp - outn) / vdd from 1 MHz to 1 GHz, dark, and asks for -20 dB. Runs are
``signoff sim signoff/sumrix.toml psr --samples 0`` on the schematic.

The first-cut loops (the channel of commit ebf8ee6 with the psr bench added) read -8.6 dB at tt,
-9.5 at ss_cold, -8.5 at ss_hot, -7.6 at ff_cold, -8.2 at ff_hot and -12.3 at ss_bcs_cold; at 1 MHz
-9.4 dB at tt.

- Attempt 1: the OTA rebuilt with an output stage referred to vss. Both drains of the input pair are
  diodes; copies of the two halves meet at o1, one through a PMOS mirror and one through an NMOS
  mirror; the second stage is an NMOS common source with a PMOS current load whose gate is a diode
  to vdd. The drop OTA still sensed pd. Same command: -26.9 dB at tt, -14.0 at ss_cold, -12.9 at
  ss_hot, -16.5 at ff_cold, -16.0 at ff_hot, -18.1 at ss_bcs_cold; at 1 MHz -32.3 to -37.0 dB. At tt
  ctlm still moved at -23 to -21 dB of vdd from 100 MHz to 1 GHz, through the drain capacitances of
  the OTA's PMOS devices (the mirror output at o1 and the load), as an ngspice run of the same deck
  with the OTA's inner nodes printed showed.
- Attempt 2: a 2.4 pF cmim from the OTA output to vss inside the OTA cell, the load narrowed from
  16 to 4 um, and the drop OTA moved to the mean of pm and pd (row balance). -37.0 dB at tt, -14.9 at
  ss_cold, -14.1 at ss_hot, -14.7 at ff_cold, -14.2 at ff_hot, -17.4 at ss_bcs_cold. The same
  capacitor on ctlt cost the drop loop its margin: ``signoff sim signoff/sumrix.toml drop_loop
  --samples 0`` read 51.5 deg at tt, 54.6 at ss_hot, 51.8 at ff_cold and 51.5 at ff_hot.
- Attempt 3: the capacitor moved out of the OTA into the loop network, on ctlm alone, where it
  matches the 2.4 pF that nbs carries; the OTA's second stage got a cascode, its NMOS mirror 64 um2
  devices and Rz 30.2 kOhm (next sections). -37.8 dB at tt, -15.2 at ss_cold, -14.2 at ss_hot, -14.6
  at ff_cold, -14.1 at ff_hot, -17.1 at ss_bcs_cold; at 1 MHz -32.9 to -41.9 dB.
  ``signoff sim crossings/crossings.toml psr --samples 0`` adds -12.0 dB at ff_wcs_hot, -15.4 at
  ff_hot_low and -11.5 at ss_cold_high.

At every corner whose cap corner is not typical, the worst point sits at 0.8 to 1 GHz. The same
command on a scratch copy whose photodiode capacitance follows the kit's cap corner (500 fF times
cap_cpara in the fixture) read -37.8, -40.6, -41.6, -35.4, -33.0 and -39.2 dB at the six corners,
each at 1 MHz. What remains is the difference between the fixed 500 fF of the off-chip photodiode
and the dummy's 550 fF cmim, which moves by 10 percent with the cap corner: near the TIA's
bandwidth the two TIA inputs answer a supply move differently, and neither loop acts there. Every
on-chip capacitor follows the cap corner, so no dummy capacitance removes it, and the three
attempts above ended with the row listed as out of reach.

That analysis ruled out a filter for the inverters' supply on cmim area alone (80 pF). MOS gate
capacitance is ten times denser, and the residue needs only 6 to 10 dB near 1 GHz, so the row was
reopened with a supply filter (cell ``sumrix_supply``, the inverters and their n-well on ``vddi``).
Runs are ``signoff sim signoff/sumrix.toml psr --samples 0 --schematic`` and ``... ac --corner
ss_hot``; the schematic channel reads -12.8 dB worst without the filter, against -14.6 dB on the
extracted core.

- 72 um wide by 2 um rppd with 5,000 um2 of NMOS gate on vddi, simulated with the kit's RF MOS
  model: -18.7 dB at ff_hot. That model adds a fixed 40 Ohm of gate resistance per instance
  whatever its finger count, so the default model is used for the decoupling.
- The same with the default model: -22.6 dB at ff_hot, -23.4 at ff_cold, but the drop at ss_hot
  (9.3 mV) cost 8.7 MHz of bandwidth there.
- rppd 84 um wide, no cmim: -21.5 dB at ff_hot, 7.5 MHz at ss_hot.
- A PMOS header (380 by 0.13 um, gate on vss) at the same cost at ss_hot: -19.3 dB at ff_hot and
  -19.4 at ff_cold. Its on-resistance halves at the fast corners, where the most filtering is
  needed, while rppd keeps 0.84 of its ss_hot value there.

The filter kept is the 84 um rppd with five 500 by 2 um NMOS capacitors (5,000 um2 of gate, 62 to
66 pF over the corners) and five 36 um cmim that will lie over them (8 to 11 pF), together about
6,500 um2. On the schematic it reads -37.9 dB at tt and -22.3 dB worst (ff_hot), with 1 MHz
unchanged; it costs 7.5 MHz at ss_hot (a drop of 8 mV there, 0.95 MHz per mV) and 2.9 nA of noise
at ss_bcs_cold. The crossings read -24.3 dB at ff_wcs_hot, -23.5 at ff_hot_low and -24.5 at
ss_cold_high. The results table gives the figures on the extracted core.

Loop gain of the vss-referred OTA at ff_hot
-------------------------------------------

With the NMOS second stage of attempt 1, ``signoff sim signoff/sumrix.toml loop --samples 0`` read a
DC loop gain of 41.2 dB at ff_hot against 54 dB at tt, and ``signoff sim signoff/sumrix.toml dc
--samples 0`` an offset of 1.25 mV at ff_hot in the dark (2.06 mV at 50 uA) with no mismatch. The
weakly inverted NMOS devices have Early voltages near 1 V (an ngspice mirror sweep of the kit's lv
NMOS, 10 um wide at 0.5 uA and 0.3 V, with the corner headers that signoff writes, gave 0.75 to 2.3 V
for L from 0.5 to 8 um), and at ff_hot the second stage's Vgs of 0.09 V left the NMOS mirror at o1
in triode (its operating point at ff_hot, same headers).

- All NMOS of the first-stage mirror and the second stage at L 8 um: loop gain up by 11 dB at tt and
  23 dB at ff_hot and offsets below 0.05 mV, but gm of the second stage fell below 1 / Rz, the zero went to the right half
  plane and drop_pm fell to -0.1 deg at ff_hot.
- A cascode on the second stage, biased 3.5 kT/q above its own Vgs by a device 16 times narrower:
  loop gain 61.0 dB at ff_hot (66.7 to 74.8 dB elsewhere), offsets 0.06 to 0.27 mV dark and at most
  0.36 mV at 50 uA. The cascode is kept.

With the cascode and Rz 23 kOhm, drop_pm read 64.6 deg at ff_hot. Rz sets where the zero falls
against the output pole with Mt as load. With the 20 um2 mirror, 28.6 kOhm gave a worst 71.1 deg
(ss_hot), 31.2 kOhm 73.9 deg but a crossover pushed to 4.3 MHz at ff_cold, and 39 kOhm let ff_cold
fall to 52.0 deg. With the 64 um2 mirror of the next section, 28.6 kOhm gave 68.3 deg (ss_hot),
30.2 kOhm 69.9 deg and 33.3 kOhm still 71.4 deg at ff_cold; the OTA keeps 30.2 kOhm.

Offset and the size of the NMOS mirror
--------------------------------------

With an NMOS mirror of 10 by 2 um devices (20 um2, at the current density of the second stage),
``signoff sim signoff/sumrix.toml dc --corner ss_cold`` (40 samples) read a worst offset of 3.69 mV,
with an rms of 1.67 mV, against 2.37 mV for the first-cut OTA. That mirror brought the largest
share, near 1.1 mV.

- Mirror and second stage both doubled in width, to keep the density: 3.17 mV worst, 1.42 mV rms,
  but the loop gain at ff_hot fell to 53 dB and the offset there without mismatch rose to 1.06 mV
  (``signoff sim signoff/sumrix.toml dc --corner ff_hot --samples 0``).
- Mirror at 20 by 4 um: 2.76 mV worst, 1.28 mV rms, but Vt falls with length, n1 no longer sat at
  the second stage's Vgs, and the offsets without mismatch rose to 0.35 to 1.04 mV
  (``signoff sim signoff/sumrix.toml dc --samples 0``).
- Mirror at 16 by 4 um (64 um2), a width that puts n1 back at the second stage's Vgs: offsets
  without mismatch 0.08 to 0.34 mV dark and at most 0.40 mV at 50 uA, 2.67 mV worst and 1.26 mV
  rms over the 40 samples, loop gain 61.2 dB at ff_hot. This is the mirror kept; it cost the drop
  loop about 3 deg, won back through Rz (above).

Phase margin of the TIA loop read past 360 deg
----------------------------------------------

With the new OTA, ``signoff sim signoff/sumrix.toml tia_loop --samples 0`` printed 424.6 to 432.2 deg
at five corners. The loop gain's phase at 1 MHz, where the sweep starts, lies near 180 deg, and the
continuous phase took the branch of its first point. The three Tian benches now bring the margin
back into -180 to 180 deg; tia_pm reads 64.6 to 75.6 deg.

Coupling between the two sides of the drawn core
------------------------------------------------

In the first drawing of the core the Metal2 tracks of tm and td ran side by side over the inverter
rows, and those of pm and pd over the pair. ``make layout-caps`` read 13.5 fF from tm to td, and
unequal loads on pm and pd. Coupling between the two sides adds a differential path that the dummy
TIA does not cancel. The source track now runs between tm and td, and the cs track between pm and
pd: tm to td fell to 6 fF, and pm and pd read 15.7 and 15.4 fF.

Follower mismatch closed the eye under mismatch
-----------------------------------------------

The followers lie outside the offset loop, so their Vt mismatch reaches the limiting amplifier's
decision level untouched. An operating-point deck at ss_cold with 40 samples (10 uA of light)
read a pair-output offset of 1.15 mV rms, but 3.16 mV rms and 7.7 mV worst at outp - outn with the
20 by 0.15 um followers. At the 36.8 mV swing of ss_cold that worst offset alone closes the model
eye by about 42 percent, far below the 60 percent row. Each step below is that deck, with
``signoff sim signoff/sumrix.toml ac --corner ss_hot --samples 0`` for the bandwidth.

- Followers 40 by 0.6 um: 1.57 mV rms and 4.3 mV worst at the outputs, ss_hot 0.910 GHz.
- Followers 30 by 1 um: 1.68 mV rms, ss_hot 0.845 GHz. Longer devices load pm through Cgs more than
  their area gains in matching.
- Followers 60 by 0.3 um: 1.56 mV rms, ss_hot 0.941 GHz. 80 by 0.2 um: 1.87 mV rms. 100 by 0.3 um:
  1.41 mV rms and 3.35 mV worst, ss_hot 0.912 GHz.
- With 100 by 0.3 um followers the offset OTA's input pair (0.97 mV rms at the outputs) was the
  larger part. Its input devices and diode loads were made three times wider (240 by 0.5 um and
  180 by 0.7 um). A mirror of the same size shifted the offset without mismatch by 0.6 mV, so the
  16 by 4 um mirror stays. The outputs then read 1.16 mV rms and 3.15 mV worst, and the offset
  loop keeps 75 deg at ss_hot.

Drop loop margin lost to the wider OTA input stage
--------------------------------------------------

The three times wider input pair and diode loads were first put in the one OTA cell that both loops
use. ``signoff sim signoff/sumrix.toml drop_loop --corner ss_hot --samples 0`` then read drop_pm
50.1 deg, and 44.4 deg at ff_hot, against 60. The drop loop crosses at up to 3.7 MHz, and the larger
gates behind the 50 kOhm input resistors and the larger diode loads at about 1 uA of tail current
put poles near 2 MHz. The widths are now parameters of ``sumrix_ota``: the offset OTA takes the
wide stage, the drop OTA the default, and drop_pm reads 69.6 deg at ss_hot and 71.2 deg at ff_hot.

Model bandwidth off by 9 percent at ff_cold
-------------------------------------------

The first fit of the pair and the followers took a gain and a pole each by least squares on the
complex response from 10 MHz to 5 GHz. The pair's response rises slightly up to 1 GHz before it
falls, so the fitted gain came out 5 percent high and the pole low, and
``signoff sim signoff/sumrix.toml model --corner ff_cold --samples 0`` read a bw_error_pct of 9.3.
The gain is now the response at 10 MHz, and the pole fits the magnitude up to 3 GHz. The error is
now 4.4 percent or less at every corner.

Loops opened by an inductor
---------------------------

The model bench first opened both loops for its block runs by raising a series inductor to 1 GH.
At ff_cold the ac runs then stopped on a singular matrix at the offset OTA's compensation node.
The loops are now opened by holding the sink and tail gates with 1 F to vss, as the noise runs
hold a block's input.

A bump below 10 MHz
-------------------

The ac bench swept from 1 MHz and took peaking above 10 MHz, so it never saw the offset loop's
bump. Swept from 1 kHz with peaking over the whole sweep, ``signoff run signoff/sumrix.toml`` read
1.55 to 1.79 dB against the 1.5 dB row, and mc_flat fell to 1 of 40 with it. The loop's
sensitivity 1 / abs(1 + L) peaked at 1.25 to 1.57 dB near 1 to 3 MHz: behind 77 deg of margin
lay the input resistors against the pair's gates and the second stage's pole against the 2.4 pF
on ctlm, both near 2 to 3 MHz. Runs are ``signoff sim signoff/sumrix.toml loop --samples 0
--schematic`` (figure sens_peak_db) with drop_loop and ac.

- Input resistors halved to 25 kOhm: 1.17 to 1.49 dB.
- Tail at three times the current, with first-stage copies at a third: 0.75 to 1.02 dB.
- With the second stage at three times its current too and Rz left at 30 kOhm: up to 1.51 dB at
  ff_cold, and drop_pm 47.7 deg there. Rz of 15 or 10 kOhm: 0.46 to 0.65 and 0.61 to 0.74 dB.
- Input resistors of 8 kOhm with Cc 6 pF: 0.23 to 0.49 dB, but 2.8 MHz of bandwidth lost at ss_hot
  for each halving of the resistors.
- A larger Cc (up to 1,900 um2 more cmim an OTA): 0.02 to 0.05 dB at ff_cold.
- Single copies at a sixth of the width: 3.23 mV worst offset over the 40 samples.
- Second stage at 1 um: systematic offsets of 1.1 to 3.8 mV.

The OTA kept: input pair at 1 um and half width (same area), tail at four times the current, each
first-stage copy two devices of a third of the diode's width in series (a sixth of its current),
NMOS mirror 12 by 5.4 um, second stage at ten times its current (xm9 360 um, load 40 um), Rz 11.5
kOhm. sens_peak_db reads 0.26 to 0.40 dB, loop_pm 87 deg or more, drop_pm 84 deg or more, and the
channel's peaking 0.11 to 0.35 dB on the extracted core. A lower peak spreads the loop's positive
sensitivity to higher frequencies, so the 10 MHz reference rises by up to 0.30 dB at ff_cold. What
sets the remaining peak at ff_cold is the 2.8 times spread of the crossover over the corners, which
follows the nb reference.

The mismatch draws follow the order in which devices are listed. With the copies split in two,
the same 40 seeds draw other values for every later device; listing the extra halves last kept the
old draws, and the natural order is kept here. On further seeds (``--seed 2``, ``3``, ``4``) the
eye under mismatch with the 1 GHz noise read 56.8 to 59.9 percent with the first OTA and 58.6 to
61.8 percent with this one.

Eye with the whole output noise
-------------------------------

The limiting amplifier sees the whole output noise, so the model's eye now takes sigma from 1 MHz
to 10 GHz. Two thirds of that noise lies above 1 GHz at the low-rsil corners, and the eye fell
from 71 to 57 percent at ss_bcs_cold. ss_bcs_cold and ss_cold differ in rsil alone (5.52 against
7.31 ohm/sq). At ss_bcs_cold Rf is 25 percent lower and the bandwidth 17 percent higher, so the
whole noise referred to the input is 608 nA against 456 nA at ss_cold, on the schematic.

Three attempts, each recorded in ``doc/attempts/`` with its command:

- A longer Rf (160 and 180 squares) reaches 58.1 and 61.7 percent at ss_bcs_cold but takes ss_hot
  to 0.909 and 0.854 GHz on the schematic, which reads 55 MHz above the extraction.
- Lighter followers win ss_hot back for a longer Rf, but the pair's pole rises with them and the
  noise bandwidth too: 55.7 percent at ss_bcs_cold with 160 squares.
- A wider inverter (70/140 um): 56.0 percent at ss_bcs_cold, ss_hot 0.899 GHz.

Every lever that narrows the noise at the low-rsil corners spends ss_hot's bandwidth, because the
same rsil sets both and it spreads 1.71 times from ss_hot to the low corners. A trim of Rf
against rsil's process spread, set per part at test, is the one element that moves the other way.
Its switches would sit at the inverters' trip point, which leaves them 0.5 to 0.6 V of gate drive
at ss, so a leg of a few hundred Ohm puts tens of fF on ``in`` or ``tm``. That trim is now built
(section The feedback trim below).

Follower offset and the output loop
-----------------------------------

With the whole noise the eye under mismatch at ss_cold read 49.8 percent worst on the schematic
(``signoff sim signoff/sumrix.toml model --corner ss_cold --schematic``, 40 samples), with
3.07 mV at outp - outn in that sample. An output loop now takes the followers' offset out: a
third OTA of the offset OTA's size senses outp against outn and drives the gate of a trim sink on
outp, while a twin on outn runs from nb. With three unit devices a side the loop crossed at 10 to
32 kHz, slow for the start-up row, so the trim sinks have nine units (28 to 86 kHz, 88 deg). The
worst output offset fell to 1.84 mV and the worst eye rose to 55.5 percent, still 12 samples
under 60 percent. What is left is the output OTA's own offset, mostly its NMOS mirror.

The outn trim sink first took nb straight, which moves with vdd while ctlf, held to vss, does
not. ``signoff sim signoff/sumrix.toml psr --corner ff_hot`` then read -28.5 dB near 1 MHz against
-32.1 dB before the output loop, and -33 dB from 3 to 10 MHz. A 1.6 MHz low-pass on that gate
takes 3 to 10 MHz to -36 dB; near 1 MHz the loop is too slow and the filter too fast, and -28.5 dB
stays, inside the -20 dB row.

The model first stopped on the planted follower fault, since its output loop sat at a rail and
had no crossover to fit. A loop whose gain stays below 1 over the whole sweep is now modelled
with no high-pass, so its offset reaches the rows.

Bandwidth budget at ss_hot
--------------------------

ss_hot sets the bandwidth row. On the schematic (``signoff sim signoff/sumrix.toml ac --corner
ss_hot --schematic`` on scratch copies) 10 fF more on each of pm and pd costs 19 MHz, and 10 mV
less on the inverters' supply 9.5 MHz. On the extracted core the redrawn core gave 6 MHz back
(0.914 to 0.920 GHz), the supply filter took 7.9 MHz and the output loop 1.4 MHz, so
``signoff sim signoff/sumrix.toml ac --corner ss_hot`` reads 0.917 GHz. The slice's wires must
keep pm and pd within the 6 fF each that the top level now estimates.

A fault the core's drawing could not take
------------------------------------------

The first planted fault on the sinks was a ten times narrower sink in the schematic and in the
layout's PARAMETERS. With 0.5 um fingers the drain and source tracks, drawn at fixed heights over
the 5 um fingers, landed off the strips, and LVS failed. A sink row now keeps at least 5 um of
height, and a track above a shorter finger reaches its strips through Metal1. The drawn core is
unchanged by this (KLayout's layout comparison finds no difference).

The feedback trim
-----------------

Rf is now a network trimmed per part against rsil's process spread: ra (24.24 um) from ``in`` to a
tap x, rb (2 x 29.97 um) from x to fb, and three switched legs across rb, chosen by the pins
trim0 to trim2 from the sheet resistance that a test at 27 C reads (``benches/trim.inc``). Code 0,
all legs off, serves the lowest rsil. Figures below are from ``signoff sim signoff/sumrix.toml ac
--corner ss_hot --schematic --samples 0`` on scratch copies of ``sumrix_tia``, with the leg
lengths recalibrated for each try so that Rf sits on its target at the code of each locked
corner.

- Legs from ``in`` to fb, binary (3,300, 1,660 and 830 squares) with transmission gates of 5 to
  20 um NMOS and twice that PMOS: 0.739 GHz and 0.94 dB at ss_hot against 0.964 GHz for the plain
  140 square resistor. A leg of several kOhm is a slow RC line (0.2 to 4 ns), and half of its
  body and all of one switch load ``in``.
- Legs across rb from a tap at 0.7 of Rf, same switches: 0.854 GHz and 2.74 dB of peaking. The
  switches' gate capacitance, about 100 fF when two legs are on, sits at x and makes the tap's
  feedback zero too strong.
- Same tap, switches a quarter as wide: 0.982 GHz and 0.42 dB, but the legs were 89 percent
  switch. The code that a part needs then moved by up to three codes between typical and slow MOS
  at 27 C, so a rsil-only table could not serve both.
- Kept: the tap at 0.7, NMOS switches of 2, 4 and 8 um at L 0.25 um with PMOS a quarter as wide
  (at VM the NMOS carries nearly all the current; a 30 um PMOS alone reads 7.6 kOhm at tt).
  0.992 GHz and 0.46 dB at ss_hot, and the code centres move by at most 3 percent between slow and
  typical MOS. The thresholds of ``benches/trim.inc`` are taken on slow MOS, where the bandwidth
  is scarce, so a typical part gets at most one leg more than it needs.

Against a plain rsil of the same Rf at 27 C, the network gives 24 MHz more at ss_hot (0.992
against 0.968 GHz, the tap's zero), 0.9 nA more noise at ss_bcs_cold (332.0 against 331.1 nA) and
0.8 points less eye at ff_cold (61.9 against 62.6 percent on the schematic model), where the off
switches' capacitance on x widens the noise band.

The trimmed Rf raised the offset loop's gain by a third at the low-rsil corners, and its
sensitivity peak read 0.52 dB at ff_cold against the 0.5 dB row (``signoff sim
signoff/sumrix.toml loop --corner ff_cold --schematic --samples 0``). The offset OTA's Miller
capacitor went from 52 to 60 um a side (4.1 to 5.4 pF), which reads 0.43 dB there and 0.32 dB or
less elsewhere. The drop and output OTAs keep 52 um.

The first extraction of the drawn networks (``signoff run signoff/sumrix.toml``) failed two trim
rows at ss_cold and ss_hot. The search picked code 7 where the include gives 6, because Rf with
legs on read 2.5 percent above the schematic's (1,031 against 1,005 Ohm at 10 MHz for code 6): the
switches were drawn as 2 um NMOS and 0.5 um PMOS fingers but simulated as one finger, and at VM
the threshold, and so the on-resistance, follows the finger width. The band tops at 85 C read
0.887 GHz against 0.9. The schematic now gives the drawn fingers. Rf's target at 27 C went down
by 5 percent (1,080 to 1,029 Ohm), since the extracted core loses 80 to 90 MHz at ss_hot against
the schematic (tm 45 MHz, in 30 MHz, fb 20 MHz, from removing each net's extracted capacitance in
turn), and the legs were recalibrated. The extraction then reads 0.931 GHz at ss_hot, 0.911 GHz at
the worst band top and an eye of 63.4 percent or more.

The crossings (``make crossings``, ``doc/crossings.rst``) miss one row. At ff_wcs_hot (fast MOS
with the highest rsil) the search on fast MOS at 27 C picks code 5 where the include gives 6:
there the switches conduct better, so code 6 reads 4.6 percent under the target and code 5
1.1 percent under it. The include maps the sheet resistance alone, with thresholds taken on slow
MOS, so such a part runs 4.6 percent low in Rf. That costs it no bandwidth (1.33 GHz) and little
eye (66.8 percent at that crossing), and every other row holds there. It is listed here rather
than mended, because a sheet-resistance table cannot follow the MOS corner; a test that reads
the TIA's own transimpedance, as the search does, would choose code 5.

The same gain moves supply rejection, which follows the transimpedance at 1 GHz: ``psr`` on the
schematic read -20.2 dB at ff_hot and -20.8 dB at ff_cold against -22.2 and -23.0 dB before the
trim. A larger dummy cmim helps the low-rsil corners and costs the slow ones (19.3 um: -21.9 dB
at ff_hot, -21.3 dB at ss_hot), as case 28 found on the extraction.
The dummy cmim stays 19.1 um. The extracted core reads -21.1 dB at ff_hot, the worst corner, and
-22.2 dB or better elsewhere (``signoff run signoff/sumrix.toml``).

The output loop's own OTA
-------------------------

The output loop reused the offset loop's two-stage OTA, whose own offset (about 1.1 mV rms, mostly
its NMOS mirror) set outp - outn, and eye_mismatch missed in 3 of 40 samples at ss_cold and 10 of
40 at ff_cold. The loop now has a single-stage OTA, ``sumrix_ota_out``: a PMOS pair in weak
inversion over a long NMOS mirror, whose diode node ctlr drives outn's trim sink. Each step below
is a scratch deck of the OTA alone at the corners' output levels with its balance forced (40
samples at ss_cold for the spread), or the bench named.

- Tail 1 uA, pair 72 by 6 um, mirror 60 stacked 3 by 1 um units a side, 5 pF cmim on ctlf: the
  input offset read 0.195 mV sigma and 0.46 mV worst of 40 at ss_cold, and -0.33 mV without
  mismatch at ff_hot. The second is gate leakage: the stacks' thin gates on ctlr draw up to 2.5 nA
  at ff_hot, which ctlr's diode never carries, so the copy sinks less than the pair gives out.
  A gate capacitor of the same area as the stacks on ctlf leaks more than they do, since its
  whole channel sits at vss (+0.29 mV); about 0.4 of their area balances them.
- Tail 2 uA, pair 144 by 6 um, mirror units 6 by 1 um, gate capacitor 400 um2 on ctlf: 0.135 mV
  sigma at ff_cold, 0.139 mV at ss_cold, and 0.02 mV or less without mismatch (-0.29 mV at ff_hot
  with a cmim in its place). The loop crossed
  at 44 to 89 kHz with 79 deg or more.
- A stack of 1 um units keeps ctlr at the Vgs of the trim sinks' own 1 um units: at a fixed
  0.5 uA a single 3 by 60 um device sat 0.07 to 0.12 V lower and would have given 25 to 57 uA of
  trim current where the stack gives 84 to 92 uA.
- The start-up bench now counts outp - outn settled within 0.3 mV of its final value. A hold that
  tied ctlf to nb through an RC power-on pulse released at the end of the 1 us ramp, since the
  gate capacitor of the RC hardly charges below its threshold. ctlf then wound up to 0.77 V while
  the offset loop's own start-up put up to 60 mV on pm - pd, and startup read 20.4 us at ss_hot.
- A timer of a sixteenth of pb's current into a 2 pF cmim holds the loop past the offset loop's
  transient. Tied to nb, ctlf and ctlr sat 7 to 12 mV above their balance at release, since nb's
  unit and the stacks differ a little, and ctlr jumped while ctlf did not: outp - outn undershot
  by 0.34 mV and startup_dark read 17.0 us at ss_hot. ctlf is now tied to ctlr, so nothing steps
  at release.
- With 10 uA drawn from outp alone in the start-up bench, so that a dead output loop cannot pass
  (a dead loop, tests/faults/dead_output_tail.patch, ends 1.6 to 2.3 mV away), the 400 um2
  capacitor's loop needed 19.6 us at ss_hot without light, 0.4 us from the limit. The gate
  capacitor is now 280 um2 (4.2 pF): the loop crosses at 60 kHz at ss_hot and 122 kHz at
  ff_cold, above the 30 to 90 kHz that the plan had set for the eye, with 75 deg or more, and
  startup_dark reads 17.4 us at ss_hot. The systematic offset rose to 0.06 mV at ff_hot.
- ``bash .ci/run`` on that design passed, but took 82.6 CPU minutes against about 60 (15 min on
  8 cores). The 120 stacked units of the mirror more than doubled the time of every bench of the
  whole slice: the dc bench at tt took 20.7 s of CPU against 9.8 s with the two-stage OTA. Each
  mirror side is now 20 units of 4.5 by 3 um (270 um2, W/L 0.075), with a 220 um2 gate capacitor
  on ctlf; the pair grew to 192 by 6 um and its input resistors fell to 25 kOhm, since outp and
  outn are low-impedance nodes. The OTA alone reads 0.126 and 0.136 mV sigma at ff_cold and
  ss_cold and 0.03 mV or less without mismatch; the loop crosses at 76 to 159 kHz with 76 deg or
  more, the mirror pole 2.1 times above at ff_cold; the trim current spreads a little more, 49 to
  141 uA over the corners against 54 to 124 uA with 1 um units; startup_dark reads 16.2 us at
  ss_hot on the schematic, and the dc bench 11.9 s.

``signoff sim signoff/sumrix.toml model`` at ss_cold and ff_cold (40 samples, extracted core) then
read eye_mismatch 66.4 and 61.2 percent worst, with outp - outn 0.129 and 0.117 mV sigma and
0.346 and 0.305 mV worst; the worst sample (18) is the same at both corners. Run once with a seed
the design never used (``--seed 2718``), the same bench read 61.3 percent worst at ff_cold and
66.5 percent at ss_cold, with outp - outn 0.129 and 0.136 mV sigma; the row's own seed is 1. The
margin at ff_cold is under two points on either draw. The output OTA's pair and mirror share its
spread about equally (``doc/budget.rst``, section Output offset).

The prbs eye read during start-up
---------------------------------

The prbs bench ramped the supply over 1 us and read the eye from 8 us on. At ss_hot the offset
loop takes 9 us to settle within 6 mV, and with the output loop held until 10.8 us the eye read
25.8 mV there (``bash .ci/run`` on the design above); the same bench before the output OTA read
29.6 mV at ss_hot and 26.3 mV at ss_bcs_cold, also during start-up. The bench now starts from the
operating point at full supply with the photocurrent at its mean, where every loop is at its
balance, and reads 41.3 mV at ss_hot and 29.5 mV at ss_bcs_cold (``signoff sim
signoff/sumrix.toml prbs``, extracted core); start-up is the start-up bench's. A new row,
prbs_op, fails the bench if that operating point falls back to a transient one.

Power-down
----------

With ``en`` low the bias cell switches off its reference, replica and divider and pulls nb and
nbs to vss, which stops every mirror. The OTAs clamp ctlm, ctlt and ctlf to vss, each follower's
drain is cut from vdd by its own PMOS, outp is pulled down and outn up, and a 1500 um header
ahead of the supply filter lets vddi fall to 0 V. ``signoff sim signoff/sumrix.toml powerdown
--corner ff_hot --samples 0`` reads 2.53 uA of standby current, the most of any corner. An
operating point with a zero-volt source in each cell's vdd split it as follows:

* supply filter, 1.17 uA, nearly all the header's off current
* follower, 0.64 uA, the leakage of outn's sinks under its pull-up and outp's drain switch
* core, 0.54 uA, pm and pd through RD into the followers' gates and the pair
* bias and OTAs, 0.18 uA

The decoupling on vddi would leak 19 uA at 1.32 V, so vddi is discharged while the header is off.
The header's gate falls over 1.3 to 1.7 us. With that ramp bypassed by a plain 20 um pull-down,
the bench read 65 mA of inrush above the settled current and a 194 mV dip at tt, so the rows see
the static header that the ramp replaces.

The first follower enable used a minimum inverter, so both drain switches came on within a
fraction of a nanosecond. outp and the drains charged from vdd at once, the followers' gates kicked
pm up to 1.31 V, and the 1 nH ahead of vdd rang. The dip read 8.6 mV at ss_cold, near the 10 mV
limit. A weak NMOS in the inverter now spreads the turn-on over 7 to 10 ns, and the dip reads
under 1 mV at every corner.

The clamps on nb, nbs, ctlm, ctlt and the output OTA's ref were first drawn 1 to 2 um long to
keep their leakage low. In this kit the longer device leaks more, 5.5 nA at 0.7 V and ff_hot for
0.5/1 um against 0.6 nA at 0.13 um. On ref it starved the mirror's diode, and ``signoff sim
signoff/sumrix.toml startup --corner ff_hot --samples 0 --at iin=0`` read outp - outn at -0.19 mV
in its operating point, against -0.07 mV before and the 0.3 mV that the start-up rows allow. Every
clamp is now 0.13 um long, and out has a clamp that matches ref's, so their leakage cancels. The
figure is back at -0.07 mV.

The header first went in series with the old 84 um rppd. ``signoff sim signoff/sumrix.toml ac
--corner ss_hot --samples 0`` fell from 0.930 to 0.925 GHz and psr at ff_hot improved from -21.6
to -23.5 dB. We widened the rppd to 100 um, which gave back 2 MHz of bandwidth (0.927 GHz) for
psr of -22.5 dB.

The fault first planted for these rows turned outn's pull-up to the wrong polarity. With en low
outn then floated on leakage at 0.21 V above outp at tt, which passed a 0.2 V limit on the standby
output. The row now asks for 0.5 V, so that only a driven output passes, and the fault planted
instead feeds outp's follower from vdd past its drain switch. That draws 176 uA at tt with en low.

Low-gain leg against the high-gain bandwidth
--------------------------------------------

The low-gain leg is a lone NMOS from ``in`` to ``fb`` in each TIA (a PMOS at VM barely conducts).
At ss_cold both of its terminals sit near 0.51 V with the gate at vddi, and a 20 um switch in two
10 um fingers at L 0.3 um conducts about 330 Ohm, while off it puts 13 fF on each side. Narrow
fingers are worse: 10 um in five 2 um fingers stepped the gain by 5.2 dB at ss_cold, in one 10 um
finger by 9.6 dB. The runs are ``signoff sim signoff/sumrix.toml ac --corner CORNER --samples 0
--schematic --at lg=0,1`` and, for the high-gain cost, ``signoff sim signoff/core.toml core_ac
--corner tt`` and ``signoff sim signoff/sumrix.toml trim --corner ss_hot`` (figure
worst_band_top_bw_ghz), against 0.49 dB and 0.984 GHz on the schematic before the leg. The drawn
core had 0.958 dB of core peaking at tt (limit 1.0) and 0.9106 GHz of band-top bandwidth at ss
(limit 0.9), so the leg may cost at most 0.04 dB and 1.2 %.

- Attempt 1: 20 um (two 10 um fingers, L 0.25 um) with 16 um of rsil in series. The step ran from
  11.2 to 13.8 dB over the six corners, but the core peaking rose by 0.12 dB with 40 um and 0.07 dB
  with 16 um, and the band-top bandwidth fell 1.7 % with 20 um. The peaking comes from the switch's
  capacitance on fb: with the leg's far end held at ac ground the peaking fell back to 0.48 dB.
- Attempt 2: the gate behind 50 kOhm, and the gate tied to in in high gain, to take the overlap
  capacitance off in. Both lowered the band-top bandwidth further (0.961 and 0.941 GHz), because
  the gate then couples in to fb, where the inverter's gain multiplies it.
- Attempt 3: a leg from the tap x to fb. With 20 to 80 um the step was 5.7 to 12 dB, since ra
  stays in series, and 80 um raised the core peaking at tt to 1.09 dB.
- Attempt 4: a T switch, a second series switch at fb and a shunt to vss between the two. The
  second switch's capacitance on fb cost more than it saved (band top 0.962 GHz).
- Attempt 5: capacitance at x to win back bandwidth at ss. 40 fF gave back 1.1 % of the band-top
  bandwidth but raised the core peaking at tt from 0.49 to 0.83 dB on the schematic, which the
  drawn core cannot take.

The drawn leg is 10 um in two 5 um fingers, with the smaller middle diffusion on fb. On the
extracted core it reads 0.972 dB of core peaking at tt, but the band-top bandwidth at ss is
0.8949 GHz, under its 0.9 GHz limit (``signoff sim signoff/sumrix.toml trim --corner ss_hot
--samples 0``). Besides the devices, the leg adds 5.7 fF of wiring to in and 2.3 fF to fb
(``python3 -m layout.net_caps build/extracted/sumrix_core.spice``), because in runs on the left edge
and the fb columns stand right of the network, 45 um away. A 6 um switch still read 0.8985 GHz, and
a TopMetal1 wire put 3 fF more on in than Metal5. A floorplan that brings in and fb together,
for example with XRA turned so that its in end lies by the node columns, would give some of it
back; the slice's drawing takes that up.

With the power-down header in the supply the band top read 0.8924 GHz at ss (code 5). The bandwidth
came back in two places instead:

- The pair's loads went from 36 to 34 um (about 480 Ohm), which moves the pm and pd pole up and
  gave 6 MHz at the band top. 31 um gave 15 MHz, but at ss_bcs_cold the CS devices then need more
  gate drive than VM leaves, and Mt's gate ran into the rail (1.08 V, drop 0.179 V against 0.183 V),
  also with Mt widened to 260 um. At 34 um ctlt sits at 0.79 V there.
- Codes 3 and 5, which carry the longest leg, end their bands at 7.110 and 7.720 ohm/sq instead of
  halfway between the code centres (7.133 and 7.840), so a part at the top of either runs less Rf.
  tt's 7.00 ohm/sq then lies 1.5 percent from the nearest threshold.

With the leg at 12 um (below) the band top reads 0.9029 GHz at ss_cold and ss_hot and 0.911 at
ss_bcs_cold (``signoff sim signoff/sumrix.toml trim --corner ss_hot --samples 0``).

With 10 um the step was 8.3 dB at ss_bcs_cold, 8.7 dB at ss_cold, 12.7 dB at tt and 15.4 dB at
ff_cold, so the 12 dB of the plan holds only near tt, and the zt_lg row takes the whole spread.

Low gain at the slow corners
----------------------------

The dummy sink's I0 flows through the dummy's Rf and holds td, and through the offset loop tm, some
20 to 30 mV above VM. The low-gain leg takes most of that lift away, so at ss_bcs_cold the CS
devices could not carry the pair's current in low gain: ``signoff sim signoff/sumrix.toml dc
--corner ss_bcs_cold --samples 0`` read ctlt at 1.080 V and the drop at 0.167 V at 500 uA of light,
and the mode-change bench never saw the drop loop settle. Switching on the dummy's copy of the
low-gain sink from nbs in low gain lifted the drop only to 0.171 V (schematic). The divider now
shorts 16 um of its top segment in low gain, so the drop loop holds 0.145 VDD there. ctlt reads
0.80 V at ss_bcs_cold and the drop 0.159 V, and low gain loses about 1 dB more.

The leg's NMOS conducts more as fb swings below in, which compresses the ones of a large input.
At 1 mA pp in low gain ``signoff sim signoff/sumrix.toml overload --corner ss_hot --samples 0 --at
lg=1 --at ipp=1m`` read -0.1035 UI of pulse-width distortion with the 10 um leg, against the
0.1 UI of the row. Scratch runs on the schematic at ss_hot (-0.085 UI with 10 um there):

- A longer switch has a lower threshold in this kit but a higher on-resistance at ss_hot, so the
  step shrinks and the swing grows: -0.093 UI at L 0.6 um and -0.108 at 1 um.
- 20 um with 40 squares of rsil in series, the same step as 10 um alone, read -0.026 UI, since the
  resistor takes most of the leg's resistance. It has twice the switch capacitance, which the band
  top cannot take.
- 14 um read -0.055 UI and 12 um -0.069 UI, at 0.16 percent of band-top bandwidth for 12 um.

The leg is 12 um. On the extracted core the distortion reads -0.085 UI at ss_hot and -0.078 UI at
ss_cold.

Overload and mode change
------------------------

The overload rows run ``benches/overload.sp`` (``signoff sim signoff/sumrix.toml overload --corner
CORNER --samples 0 --at ipp=AMPLITUDE --at lg=MODE``), which starts from the operating point at the
mean light, as the prbs bench does.

- In high gain at 1 mA pp the pulse-width distortion reads 0.263 UI at tt, 0.297 at ss_cold,
  0.525 at ss_hot, 0.151 at ff_cold, 0.304 at ff_hot and 0.294 at ss_bcs_cold, with the eye still
  open (124 mV at ss_hot, 261 to 433 mV elsewhere). That is what the low-gain mode is for; the
  rows overload_lg and overload_lg_pwd run in low gain.
- The first overload bench judged two repeats after a left-out one, as the prbs bench does, and
  took 120 s of CPU at 1 mA pp at tt. It now judges one period after the first 16 bits, which
  holds every 7-bit pattern, and takes 52 to 77 s at 1 mA pp and 25 to 32 s at 100 uA pp. The
  distortion at 1 mA pp moved from 0.282 to 0.263 UI at tt between the two windows, because the
  loops, lost at that light, drift during the run.
- The first mode-change run stepped lg at 0.35 us with 100 uA pp running (``--at
  tswitch=0.35u`` with the deck's tafter of 4 us, 9.1 CPU minutes at tt). Even with lg doing
  nothing, outp - outn, taken as its mean over one pattern period, left its 0.3 mV band until
  2.77 us after the step, because at 100 uA pp the compressed pattern has another mean than the
  operating point's light, and the output loop was still taking that out. The bench now runs
  20 uA pp. The first full-period means after the pattern starts are then 0.36 mV on pm - pd and
  0.15 mV on outp - outn at ss_bcs_cold, against 4.0 and 3.3 mV at 100 uA pp at tt, and the
  settling reads 0 us at ss_bcs_cold while lg does nothing (3.3 CPU minutes).
- The pattern was also tried as a B-source pwl() of time, which sets no breakpoints. It halved the
  time points of the mode-change run (6.6 against 12.8 thousand per microsecond at tt) but saved
  only 27 percent of the CPU time, and a step can then pass over an isolated bit, so the PWL
  source stays.
- With lg acting, the mode change at ss_bcs_cold first read 1000 us: the output loop needs some
  6 us, past the 2 us that the run lasted, and the drop loop had run into the rail (above). A 20 us
  run with the repeating pattern did not finish in 10 CPU minutes, because its corners set
  breakpoints to the end. The pattern is now a burst of seven periods (benches/prbs7_burst.inc), to
  0.91 us, after which the light holds at its mean, and the run lasts 20 us after the step: 6.2 us
  of settling at ss_bcs_cold in 78 CPU seconds.
- With the 12 um leg the mode-change run's operating point at ss_bcs_cold fell back to ngspice's
  transient one (clean-clone CI of 6edae71; the signoff note named the bench), while the overload
  bench at the same light converged. Its lg step came from a B-source that followed v(vdd). A plain
  PWL source at the parameter vdd converges, and the row mode_change_op now fails such a fallback.

Open limits
-----------

Every binding limit is met by ``signoff run signoff/sumrix.toml`` on the extracted core at the six
corners of signoff/sumrix.toml. eye_mismatch, which missed in some mismatch samples until the
output loop had its own OTA (above), keeps its three earlier attempts in ``doc/attempts/``.

The stretch bandwidth of 1.4 GHz is missed at every corner but ff_cold. It gates nothing.
The design space of this architecture (``make design-space``, ``doc/design_space.rst``) reaches at
most 0.99 GHz at ss_hot with the noise at most 400 nA at the worst corner and 10 mW at tt, and
1.28 GHz on its grid with no limit at all, so no attempt on transistors was made. Noise and zt
bind, because a faster TIA needs a lower Rf.

Block budgets missed
--------------------

The first follower (20 um) had its own pole, from a 1 kOhm source into 100 fF, at 3.7 to 4.8 GHz
at four corners against a 5 GHz budget. The 100 by 0.3 um follower that matching later asked for
(above) has a higher pole of its own, but it loads pm more, so the pair's pole falls instead and
ss_hot keeps only 1 percent of bandwidth margin.

The offset loop crosses at 113 to 337 kHz, inside its 100 to 500 kHz budget, with at least 87 deg
(``signoff sim signoff/sumrix.toml loop --samples 0``, figure crossover_khz). The drop loop crosses
at 33 kHz at ss_bcs_cold, where Mt runs near the rail, and at 196 kHz to 2 MHz elsewhere, with at
least 84 deg (``signoff sim signoff/sumrix.toml drop_loop --samples 0``). Its forward gain spreads
more than 50 times over the corners, so the budget's crossover near the offset loop's or above is
missed at ss_bcs_cold; start-up there still settles in under 5 us.
