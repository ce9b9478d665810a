Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through it by hand at the worst corner and reported only faults they could show. A later
review of the plan added one case on the model. The landed first-cut channel was reviewed again
before the core was drawn (cases 14 to 18), with simulations of the crossings and of the supply
rejection. Cases 19 to 21 came from the first runs of the channel model. Cases 22 to 29 come from
a review of the signed-off channel, which read the netlists and benches, swept scratch copies of
the benches wider and drew further mismatch samples; cases 30 to 34 from a reading of the plan
for the modes and the drawn slice, of which 31 and 32 bear on the margin and are kept here. Cases
35 to 38 and 42 to 44 come from the measurements of the margin landing and a reading of the plan
for the feedback trim, and cases 45 to 48 from a reading of the plan for the output loop's own
OTA; case 49 came from the runs of that OTA. Cases 30, 33, 34, 39 and 41 are the plan reading's
cases on the modes, and cases 50 to 56 came from the runs of the modes. The
table keeps each failing case, its severity, the fix and the run that now covers it. Runs are ``signoff run signoff/sumrix.toml``, whose rows simulate the extracted core with the
other cells on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - The pair's current follows VM - Vtn and spreads more than 20 times over the corners, so
       sinks that lift the CS gates would need 140 to 270 uA at ss_cold, and a capped drop leaves
       zt near 53 dBOhm.
     - blocks zt, main, mc_offset
     - The CS sources share ``cs``, returned through Mt, whose gate the drop OTA drives. The CS
       devices (56 um, L 0.2 um) with a 200 um Mt carry the target current at ss_cold with ctlt
       0.57 V, and at ss_bcs_cold with 0.85 V, below the rail. The sinks carry only I0 and the
       photocurrent.
     - dc at every corner (drop_v 0.18 to 0.22 V, ctlt_v); row drop_pm
   * - 2
     - At ss_cold Vtn + abs(Vtp) is above the 1.08 V supply. A TIA sized at typical falls near
       0.6 GHz and its noise near 450 nA.
     - blocks bw, mc_flat, noise
     - Sized at ss_cold first: L 0.2 um for a lower Vt, inverter 50/100 um, more gain in the pair.
       Rf is 140 squares since case 14. ss_cold reads 1.01 GHz and 336 nA on the extracted core.
     - rows bw, noise and mc_flat at ss_cold; ``python3 -m model.budget --corner ss_cold``
   * - 3
     - rsil's temperature coefficient outweighs its process corner, so a corner set that paired fast
       passives with 85 C kept every corner within 4 percent of typical Rf.
     - degrades margin
     - The locked corners pair the passives with the process corner at both temperatures.
       ff_cold carries the lowest Rf of the locked corners (zt 63.8 dBOhm).
     - the locked corners; ``make crossings`` (``doc/crossings.rst``)
   * - 4
     - In the dark both halves are identical, so a dead bias with railed OTAs still reads pm = pd
       and passes the start-up row.
     - false pass on startup
     - The start-up bench runs with 10 uA at ``in`` and needs both abs(pm - pd) < 6 mV and
       abs(pd - vref) < 10 mV to the end of the run.
     - planted fault ``tests/faults/dead_bias.patch`` must fail row startup
   * - 5
     - A follower at 0.5 mA from pm = 0.9 V leaves its sink in triode at ss_cold.
     - degrades zt and bw at ss_cold
     - Followers at L 0.15 um and 0.32 mA. outp sits at 0.30 V at ss_cold.
     - project row out_cm (at least 0.2 V) at every corner
   * - 6
     - A failed operating point silently becomes an unsettled transient one, so offset or ac bias
       could be read before the loops settle.
     - false fail or pass on mc_offset, mc_flat
     - dc reads the last microsecond of a 20 us transient. The ac, noise and loop benches print
       op_fallback from their logs.
     - project rows ac_op and noise_op; dc prints offset_drift_mv
   * - 7
     - ss_cold was budgeted at exactly 0.9 GHz, so mismatch would fail half the samples.
     - blocks mc_flat
     - ss_cold is designed for more than 1.0 GHz (1.01 GHz on the extracted core).
     - row mc_flat; project row bw_spread (sigma/mean 0.28 percent over 40 samples)
   * - 8
     - The noise budget undercounted the pair and the sinks.
     - degrades noise margin
     - The noise bench prints each block's share from the .noise device totals. The pair was
       rebuilt at half the load resistance and twice the current after it read 205 nA. The
       extracted core's devices are grouped by the nets on their terminals.
     - noise bench figures noise_*_na at every corner
   * - 9
     - The eye budget of 59 percent sat under the 60 percent row.
     - blocks eye
     - ISI and noise were budgeted at 12 percent and 0.3 uA rms. The model bench now computes both
       from the fitted blocks at every corner: ISI 1.4 to 2.6 percent, noise 19 to 25 percent, with
       sigma the output noise in the noise row's band (case 21).
     - row eye, ``signoff sim signoff/sumrix.toml model --samples 0``
   * - 10
     - An 80 nA sink noise line at 150 uA needs a degeneration drop larger than V(in) at ss_cold.
     - blocks the sink at ss_cold
     - Sinks are 20/2 um with about 1.6 kOhm of rppd and carry I0 plus the photocurrent.
     - project row sink_headroom at 0 and 50 uA (at least 0.38 V)
   * - 11
     - With Cm = 0 a Butterworth TIA needs Av near 13, which a minimum-length inverter does not give.
     - degrades bandwidth
     - The budget reports the Q it reaches and tries the Cy and Cm levers. The simulated inverter
       gives Av near 20, and its Miller capacitance, not Av, holds Q down.
     - ``python3 -m model.budget --corner ss_cold`` and ``--corner tt``
   * - 12
     - A PRBS bench that settles the offset loop with the pattern running needs over 140,000 time
       points a corner.
     - CI time
     - The photocurrent holds its mean during a 1 us supply ramp and 7 us of settling, then the
       pattern runs. The simulator takes long steps while nothing moves (about 20 s a corner).
     - prbs run time in the CI log
   * - 13
     - The model's noise comes from equations and leaves out the followers, so the eye row could
       pass at 64 percent while the true figure is 57 percent.
     - false pass on eye
     - The model bench runs .noise of each block at its operating point in the channel (the main
       TIA at tm, the pair with its dummy side at pm - pd with tm held, the followers at the
       outputs with pm and pd held) and carries each density through the fitted stages that
       follow. It prints the total against .noise of the whole channel.
     - project row model_noise (at most 10 percent, 1 MHz to 10 GHz) at every corner
   * - 14
     - Slow MOS with the lowest rsil (bcs) at 0 C and 1.08 V read 416.9 nA of noise, zt 60.01
       dBOhm, and a railed drop loop (ctlt 1.0765 V, drop 0.174 V). Rf fell near 660 Ohm, and RD
       asked for more current than the CS devices passed with Mt fully on.
     - blocks noise and drop_pm at a crossing
     - Mt widened from 80 to 200 um, Rf lengthened from 120 to 140 squares (three attempts in
       ``doc/failures.rst``). The crossing is corner ss_bcs_cold of ``signoff/sumrix.toml``, where
       the extracted core reads 374.7 nA, 61.8 dBOhm and drop_pm 89.7 deg.
       The other three crossings break no row but psr (``doc/crossings.rst``).
     - every row at corner ss_bcs_cold in CI; ``make crossings``
   * - 15
     - A core that joins ``tm`` and ``fb`` inside fails LVS, and one that shorts the pins can no
       longer be opened by tia_loop.
     - blocks lvs or tia_pm on the extraction
     - ``fb`` is a pin of its own on the core's right edge, beside ``tm``. The top level links them
       and carries 1 fF for the link.
     - lvs of ``signoff/core.toml``; row tia_pm on the extracted core (64.0 to 74.6 deg)
   * - 16
     - Once the drawn cells lose their cparasitic, the wires between cells are counted nowhere.
     - false pass on bw
     - ``spice/sumrix.sp`` and ``benches/channel_open.sp`` carry estimates for the pad to ``in``
       (10 fF), ``pm`` and ``pd`` (6 fF each) and the ``tm`` to ``fb`` link (1 fF), sized from the
       floorplan in ``doc/layout.rst``.
     - row bw on the extracted core: 0.914 GHz at ss_hot
   * - 17
     - A 25-finger inverter NMOS cannot share a centroid with its dummy in one row.
     - degrades matching
     - The inverters have 20 and 40 fingers at the same widths, drawn as two-finger units in ABBA
       on every row, so main and dummy share a centroid.
     - rows mc_offset (1.94 mV worst of 40) and bw_spread (0.28 percent) on the extracted core
   * - 18
     - The offset OTA's PMOS output stage and its Miller capacitor make ctlm follow vdd above the
       dominant pole, while nbs stays with vss, so a supply move becomes a differential input
       current: -10.7 dB from vdd to outp - outn at 1 MHz at tt.
     - blocks supply rejection
     - The OTA's output stage is an NMOS common source, so ctlm and ctlt are referred to vss; ctlm
       carries the same 2.4 pF to vss as nbs, in the loop network; the drop OTA senses the mean of
       pm and pd, so both pair outputs carry the same load. tt reads -39.0 dB and every corner
       -32 dB or better at 1 MHz. Near 1 GHz the cap corners still read -14.6 dB, from the dummy
       cmim against the fixed photodiode capacitance, which neither loop reaches; the supply
       filter of case 28 closes it.
     - project rows psr and balance at every corner, by ``signoff sim signoff/sumrix.toml psr
       --samples 0`` and ``... balance --samples 0``
   * - 19
     - The followers lie outside the offset loop, so their Vt mismatch lands on the limiting
       amplifier's 0 V decision level: 3.16 mV rms and 7.7 mV worst at outp - outn over the 40
       samples at ss_cold, which closes the model eye to about 35 percent.
     - blocks eye under mismatch
     - Followers 100 by 0.3 um and an offset OTA with a three times wider input stage (a cell
       parameter, so the drop OTA keeps its poles): 1.19 mV rms and 2.85 mV worst. ss_hot keeps
       0.91 GHz, 1 percent above the bw row, so the followers can grow no further
       (``doc/failures.rst``).
     - project row eye_mismatch (model eye of each of the 40 samples, at least 60 percent)
   * - 20
     - A one-pole fit of the pair on its complex response takes the gain 5 percent high, because
       the pair's response rises slightly before its pole, and the model's bandwidth reads 9.3
       percent off the channel at ff_cold.
     - false fail on model_bw
     - The gain is taken at 10 MHz and the pole fits the magnitude to 3 GHz.
     - row model_bw at every corner and over the 40 samples
   * - 21
     - The eye's noise sigma depends on the band. Integrated to 10 GHz, the output noise closes the
       model eye by up to 42 percent at ss_bcs_cold (eye 57 percent), while the specification's
       noise figure, and the 400 nA row that the eye's 60 percent assumes, end at 1 GHz.
     - false fail or pass on eye, depending on the limiting amplifier
     - First fixed by taking sigma in the noise row's band. Revised by case 23: the limiting
       amplifier sees the whole output noise, so sigma is now taken from 1 MHz to 10 GHz, and
       the eye with the 1 GHz noise is printed beside it (eye_1ghz_pct).
     - rows eye and eye_mismatch; figure eye_1ghz_pct of the model bench at every corner
   * - 22
     - The offset loop is not flat above its crossover: its sensitivity peaks at 1.38 to 1.47 dB
       between 0.5 and 3 MHz, and the ac bench, swept from 1 MHz with peaking taken above 10 MHz,
       did not see it. From 1 kHz the channel's gain rises 1.12 to 1.39 dB over its 10 MHz value.
     - degrades peaking margin; not maximally flat
     - The ac bench sweeps from 1 kHz and takes peaking over the whole sweep. The loop bench
       prints the sensitivity peak (row loop_flat, at most 0.5 dB). The OTA was rebuilt so that
       its poles lie well above the crossover: input pair at 1 um, the tail at four times the
       current with first-stage copies of a sixth of it, the second stage at ten times its
       current against the 2.4 pF on ctlm, Rz 11.5 kOhm. The sensitivity peak reads 0.26 to 0.40
       dB and the channel's peaking 0.11 to 0.35 dB over the whole sweep.
     - row peaking (whole sweep from 1 kHz) and project row loop_flat at every corner
   * - 23
     - The eye took its sigma to 1 GHz, while the output noise density peaks near 1 GHz and the
       channel reaches 1.76 GHz at ff_cold. With the whole output noise the eye reads 57.0 percent
       at ss_bcs_cold and 59.3 at ff_cold.
     - false pass on eye and eye_mismatch
     - sigma is the whole output noise from 1 MHz to 10 GHz (case 21). Three attempts to win the
       margin back (a longer Rf, a lighter pm for a longer Rf, a wider inverter) each cost ss_hot
       its bandwidth row or ended lower; the records are in ``doc/attempts/`` and the eye rows stay
       open in ``signoff/pending`` with their best figures (``doc/failures.rst``).
     - rows eye and eye_mismatch, ``signoff run signoff/sumrix.toml``
   * - 24
     - The followers lie outside the offset loop: one sample with 1.02 mV at the pair had 2.99 mV
       at outp - outn, which takes 16 points of eye alone.
     - degrades eye under mismatch
     - An output loop (a third OTA, outp against outn, on trim sinks of the followers) takes the
       followers' offset out while the offset loop still senses pm and pd. Over the 40 samples at
       ss_cold on the schematic the worst output offset fell from 3.07 to 1.84 mV and the worst
       model eye rose from 49.8 to 55.5 percent. The output loop crosses at 28 to 86 kHz with 88
       deg of margin and costs 1.4 MHz at ss_hot.
     - project rows out_loop_pm and out_offset; row eye_mismatch; planted fault
       ``tests/faults/follower_sink_length.patch`` on out_offset
   * - 25
     - sink_headroom passes a sink that has lost the offset loop: sinks 20 times too narrow read
       a better headroom than the real design, with ctlm at the rail and 21 mV of offset.
     - false pass on sink_headroom
     - At 50 uA the dc bench also prints the offset and vdd - ctlm, with project rows
       offset_light (at most 6 mV) and ctlm_headroom (at least 0.15 V) at every corner. Sinks ten
       times too narrow (the PCell's 0.3 um finger rules out four fingers of 1 um) leave 0.12 V at
       ss_cold and 0.015 V at ss_hot.
     - planted fault ``tests/faults/narrow_input_sinks.patch`` on row ctlm_headroom
   * - 26
     - The drawn core's matching: no dummy fingers at the row ends, the ``in`` straps by vdd and
       the ``ind`` straps by vss (``in`` 26.2 fF against ``ind`` 32.1 fF), tm to pm 1.70 fF against
       td to pd 0.95 fF, no RD dummies, no guard ring, supplies at one edge only.
     - degrades matching and supply rejection
     - Redrawn: a dummy finger at both ends of every matched row, one strap of each side by a
       vddi rail and one between rows, RD dummy strips, ptap rings round the inverters and the
       sinks, vdd, vddi and vss on both edges. ``in`` 22.8 fF against ``ind`` 28.1 fF, of which
       4.3 fF is the cmim's own fringe; tm to pm 1.23 fF against td to pd 1.14 fF.
     - rows mc_offset, psr and balance on the extraction; ``doc/layout.rst``
   * - 27
     - ``make typical`` stopped on a fresh clone for want of the layout, ``make datasheet`` for
       want of a signoff run, and the README gave bw_stretch missed at three corners of five.
     - blocks first use
     - ``make typical`` builds the layout; ``make datasheet`` makes the signoff run it reads when
       it is missing; the README's statuses come from the run.
     - each README command in order on a fresh clone
   * - 28
     - psr was left open without a supply filter, which MOS gate capacitance (ten times denser
       than cmim) makes affordable, and without a trimmed dummy capacitance.
     - row left open without its cheaper fixes
     - A filter for the inverters' supply (cell ``sumrix_supply``: 84 um of rppd, 5,000 um2 of
       NMOS gate with cmim over it) meets psr at every corner. A 19.2 um dummy cmim was tried on
       the extraction and lost 1.2 dB at the slow corners for 0.9 dB at the fast ones, so it stays
       19.1 um.
     - row psr at every corner; ``doc/failures.rst``
   * - 29
     - The dummy-sink replica had one finger where the sinks have four, so I0 was 17 to 33 uA, not
       30 uA; the OTA's comment on its pair's saturation failed at ss_hot.
     - cosmetic; small budget error
     - The replica has four fingers: the dummy sink carries 29 uA at tt (22 to 37 uA over the
       corners), within 5 percent of the replica. The OTA's pair comment now gives its operating point: at the
       edge of saturation at ss_hot (vds 0.127 to 0.133 V against vdsat 0.127 V).
     - dc operating points with ``--schematic``
   * - 30
     - A low-gain switch across Rf sits at VM, with 0.5 to 0.6 V of gate drive at ss less body
       effect, so 100 Ohm needs millimetres of width whose off capacitance stays on ``in`` in high
       gain.
     - blocks the low-gain rows or the noise row
     - The leg is a lone NMOS of 12 um at L 0.3 um from ``in`` to ``fb`` in both TIAs, about
       560 Ohm at ss_cold, so low gain is about 11 dB down at the slow corners, 15 dB at tt and
       18 dB at the fast ones rather than 12 dB everywhere. What bounds it is the high-gain band-top bandwidth at ss,
       not the noise: the leg and its wires cost 1.2 percent there, taken back by 34 um pair loads
       and lower band ends for codes 3 and 5 (case 53). High-gain noise at ss_bcs_cold moved from
       343.4 to 347.5 nA.
     - rows noise, bw and trim_band_top_bw at every corner; zt_lg, bw_lg, peaking_lg, tia_pm_lg
       and loop_pm_lg at every corner
   * - 31
     - No fixed pole narrows the noise bandwidth at the fast-passive corners while sparing
       ss_hot, since every rsil, cmim or MOS pole is slowest there.
     - blocks eye at ss_bcs_cold
     - Confirmed by the attempts of case 23. The one element that moves the other way is a trim of
       Rf against rsil's process spread, set per part at test. Its switches sit at the inverters'
       trip point with 0.5 to 0.6 V of gate drive at ss (case 30), so a leg of a few hundred Ohm
       puts tens of fF on ``in`` or ``tm``. The trim is built (case 35).
     - row eye at every corner
   * - 32
     - ss_hot has 11 MHz of bandwidth left, and the supply filter and the wires of the slice
       spend it.
     - blocks bw at ss_hot
     - A budget at ss_hot in MHz (``doc/failures.rst``): 1.9 MHz per fF on each of pm and pd and
       0.95 MHz per mV off vddi on the schematic. The redrawn core gave 6 MHz back, the supply
       filter took 7.9 and the output loop 1.4, so the extraction reads 0.917 GHz. The offset
       OTA's input resistors must sit at the core's edge when the slice is drawn.
     - row bw at ss_hot
   * - 33
     - With the tail and the follower sinks off, pm and pd rise to vdd and the outputs float near
       vdd - Vt, equal within a few mV: the limiting amplifier sits at its decision point and
       toggles on its own noise, while a standby-current row passes.
     - false pass of power-down
     - With ``en`` low, outp is pulled to vss and outn to vdd, each follower's drain is cut from
       vdd (case 39), and a row asks outn - outp of at least 0.5 V. An output left undriven floated
       0.21 V above the other on leakage, so a 0.2 V bar would pass it (case 50).
     - row standby_output at every corner (1.08 V or more on the schematic)
   * - 34
     - A header driven by a static ``en`` charges some 31 pF of decoupling with a time constant
       near 0.2 ns: about 0.2 A peak on a rail shared with other lanes. A bench on an ideal vdd
       passes it.
     - false pass of power-up
     - The header's gate is pulled down through four stacked nb units and falls over 1.3 to 1.7 us,
       so vddi rises over 0.3 to 0.4 us. The powerdown bench feeds vdd through 1 Ohm and 1 nH and
       prints the supply current above its settled value and the dip of vdd during each wake. With
       the ramp bypassed by a plain pull-down the bench read 65 mA and a 194 mV dip at tt.
     - rows inrush and inrush_dip at every corner
   * - 35
     - With sigma from the whole output noise the eye read 56.5 percent at ss_bcs_cold and 57.8 at
       ff_cold on the extracted core. rsil spreads 1.71 times from ss_bcs_cold to ss_hot, 1.33 of
       it from the process, so the Rf that keeps ss_hot's bandwidth is 759 Ohm at ss_bcs_cold.
     - blocks eye
     - Rf is trimmed per part: a tapped rsil network with three switched legs in both TIAs, code 0
       for the lowest rsil (``doc/failures.rst``, section The feedback trim). Rf at 27 C is near
       1,029 Ohm at every code centre, so ss_bcs_cold runs near 940 Ohm.
     - row eye at every corner; trim bench
   * - 36
     - A code searched at the corner's own temperature would also take out rsil's 3100 ppm/K,
       which no fused code can follow.
     - false pass on eye and bw
     - The trim bench searches at 27 C and 1.2 V on the corner's process and passives, and every
       bench takes its code from one include that maps rsil's sheet resistance as the test would,
       held over temperature.
     - rows trim_code and trim_residual
   * - 37
     - An off leg hangs on ``in`` or ``tm`` as an RC stub, and no locked corner runs a part at the
       top of a code's band at 85 C on slow MOS.
     - blocks bw; false pass at ss_hot
     - A transmission gate at each end of every leg, so an off leg floats. The legs sit across the
       tap's lower part, so neither legs nor switches load ``in``. The trim bench runs each code's
       band top at 85 C and 1.08 V on the corner's transistors.
     - row trim_band_top_bw at every corner
   * - 38
     - The plan's ohms were drawn squares, but rsil is drawn 0.01 um wider, and with binary legs
       tt's 7.00 ohm/sq sat 0.23 percent from a code boundary.
     - false fail of the trim row at tt
     - Lengths are calibrated by simulation in the kit's ohms. Eight codes with unequal steps put
       6.02, 7.00 and 7.98 ohm/sq 2.2, 1.5 and 1.6 percent from the nearest threshold (case 53 moved two band ends).
     - trim bench figure boundary_margin_pct; row trim_code
   * - 39
     - With ``en`` low the tail is off and pm = pd = vdd, so a pull-down on outp fights a 100 um
       follower with 1.3 V of gate drive, and pulling pm low instead draws 3.4 mA through RD.
     - blocks the standby row or the en-low output row
     - Each follower's drain has its own 40 um PMOS switch (about 21 mV of drop), so no path runs
       from outn's pull-up through both followers to outp's pull-down. The switches' own drop moved
       out_cm by under 1 mV and ss_hot's bandwidth by 3 MHz with the supply header (case 32).
       tests/faults/follower_drain_uncut.patch feeds outp's follower from vdd past its switch.
     - rows standby and standby_output at every corner; the fault fails standby
   * - 41
     - A dynamic-range search of about 7 PRBS runs per mode and corner, and the ``lg`` change with
       the pattern running, would add some 100 CPU minutes to CI.
     - degrades CI time
     - ``make dynamic-range`` and ``make mode-change`` record their runs in
       ``doc/dynamic_range.rst`` and ``doc/mode_change.rst``. CI keeps one large-input eye per mode
       (100 uA pp in high gain, 1 mA pp in low gain) and the mode change at ss_hot, whose
       pattern stops after seven periods (case 56).
     - rows overload_hg, overload_lg and mode_change; CI wall time in the README
   * - 42
     - ``signoff sim ... model --corner ff_cold`` called out_offset "not measured", since 0.0075 mV
       reads like volts.
     - cosmetic
     - The model bench lists offset_out_abs_mv as printed.
     - ``signoff sim signoff/sumrix.toml model --corner ff_cold --samples 0``
   * - 43
     - ``make typical``, the README's first command, stopped on a fresh clone: it ran the model
       over 40 samples, where eye_mismatch misses.
     - blocks first use
     - ``make typical`` runs every bench at tt with ``--samples 0``, the nominal channel. The
       mismatch rows run in ``make test``.
     - a fresh clone, ``make typical``
   * - 44
     - eye_mismatch ran only at ss_cold, where the nominal eye has the most room.
     - false comfort on eye_mismatch
     - eye_mismatch also runs at the corner whose nominal eye is lowest after the trim, and its
       pending entry gives both.
     - row eye_mismatch at two corners
   * - 45
     - The two-stage OTA's output loop crossed at 21 to 86 kHz because its gm/6 worked into 4.1 pF.
       A single stage at the same tail current puts its whole gm on ctlf, 22 times faster, where
       the loop's high-pass costs eye and the input RC and mirror doublet cost margin.
     - blocks eye and out_loop_pm if built at that current
     - The single-stage OTA's tail (1.3 to 2.5 uA) and ctlf's 3.3 pF gate capacitor are sized
       together from f_c = k gm / (2 pi C), k near 0.10: 76 kHz at ss_hot to 159 kHz at ff_cold,
       with the mirror pole at 204 to 336 kHz, 2.1 to 2.7 times above. The crossing sits above the
       plan's 30 to 90 kHz because the start-up row at ss_hot needs it (``doc/failures.rst``,
       section The output loop's own OTA).
     - row out_loop_pm at every corner (75 deg or more on the schematic)
   * - 46
     - A single stage balances where ctlf equals its mirror's diode level, while outn's trim sink
       took nb through a filter: the level difference over a gain of 34 to 60 lands on
       outp - outn in every sample.
     - blocks eye_mismatch
     - outn's trim sink takes its gate from the OTA's diode node ctlr, so both trim gates balance at
       one level, referred to vss through the same mirror. The out_loop bench prints ctlf - ctlr.
     - out_loop figure level_mv and row out_offset at every corner; row eye_mismatch
   * - 47
     - After the trim the swing at the lowest corner is near 33 mV, so 1 mV of output offset costs
       6 points there, and the worst of 40 samples needs near 0.5 mV.
     - blocks eye_mismatch at the lowest corner
     - The output OTA is sized for 0.13 mV sigma at its input: a PMOS pair of 1152 um2 a device in
       weak inversion over a mirror of 270 um2 a side at gm_m / gm_p near 0.25. ``doc/budget.rst``,
       section Output offset, gives the budget term by term against the 40 samples.
     - row eye_mismatch at ss_cold and ff_cold
   * - 48
     - ctlf starts at 0 V after a supply ramp, and a weakly inverted stage slews for tens of us;
       the start-up bench counted outp - outn settled within 6 mV, which a slow or dead output loop
       never leaves.
     - false pass on the start-up rows
     - A timer in the output OTA ties ctlf to its diode level until 5 to 11 us after the ramp, past
       the offset loop's own transient. The start-up bench counts outp - outn settled within
       0.3 mV of its final value, which must itself lie within 0.3 mV of zero, and draws 10 uA from
       outp alone, so that a dead output loop ends 1.6 to 2.3 mV away. tests/faults/dead_output_tail.patch
       cuts the OTA's tail. ``en`` low empties the timer and clamps ctlf and its diode level to
       vss, so every power-up holds ctlf again.
     - rows startup, startup_dark and startup_slow, wake and wake_again at every corner; the fault
       fails startup
   * - 49
     - The prbs bench ramped the supply and read the eye from 8 us on, while at ss_hot the offset
       loop settles in 9 us and the output loop's hold lasts 10.8 us: the eye read 25.8 mV there
       against 41.3 mV with the loops at balance.
     - understated the eye at the slow corners
     - The prbs bench starts from the operating point at the mean photocurrent, and the row
       prbs_op fails it if that point falls back to a transient one; start-up stays with the
       start-up bench.
     - rows main, main_tt and prbs_op at every corner
   * - 50
     - The first planted power-down slip, outn's pull-up of the wrong polarity, left outn floating
       on leakage 0.21 V above outp at tt, and a 0.2 V bar on the standby output passed it.
     - false pass of power-down
     - The standby_output row asks for 0.5 V, half the lowest supply, so that only a driven output
       passes (case 33).
     - row standby_output at every corner
   * - 51
     - The first follower enable switched both drain switches within a fraction of a nanosecond:
       outp and the drains charged from vdd at once, pm kicked to 1.31 V and the 1 nH ahead of vdd
       rang, a dip of 8.6 mV at ss_cold against the 10 mV bar.
     - degrades the shared rail
     - A weak NMOS in the switches' inverter spreads their turn-on over 7 to 10 ns, and the dip
       reads under 1 mV at every corner.
     - row inrush_dip at every corner
   * - 52
     - Clamps on nb, nbs, ctlm, ctlt and the output OTA's diode node drawn 1 to 2 um long leak more
       in this kit, not less (5.5 nA against 0.6 nA at 0.13 um, ff_hot). On the diode node the leak
       moved outp - outn at ff_hot to -0.19 mV, near the start-up rows' 0.3 mV band.
     - degrades out_offset and the start-up rows
     - Every clamp is 0.13 um long, and the OTA's output has a clamp matching the diode node's, so
       their leakage cancels (-0.07 mV).
     - row startup_dark at ff_hot (operating point), row out_offset
   * - 53
     - The low-gain leg and its wires took the high-gain bandwidth at the top of code 5's band at
       85 C on slow MOS to 0.895 GHz, and with the power-down header 0.892 GHz, under the 0.9 GHz of
       the trim_band_top_bw row.
     - blocks trim_band_top_bw
     - The pair loads went from 36 to 34 um, which moves the pm and pd pole up (31 um would run
       Mt's gate into the rail at ss_bcs_cold), and codes 3 and 5, which carry the longest leg,
       end their bands at 7.110 and 7.720 ohm/sq. tt's 7.00 ohm/sq stays 1.5 percent from a
       threshold.
     - row trim_band_top_bw at every corner (0.903 GHz at ss on the extraction)
   * - 54
     - In low gain the dummy sink's I0 no longer lifts tm and td 20 to 30 mV above VM, so at
       ss_bcs_cold the CS devices cannot carry the pair's current: Mt's gate sat at the rail and the
       drop loop never settled after a mode change.
     - blocks mode_change; degrades the pair in low gain
     - The divider shorts 16 um of its top segment in low gain, so the drop loop holds 0.145 VDD
       there. ctlt reads 0.80 V at ss_bcs_cold in low gain.
     - row mode_change; dc bench figure ctlt_v with ``--at lg=1``
   * - 55
     - The leg's NMOS conducts more as fb swings below ``in``, which compresses the ones of a
       large input: 10 um read -0.104 UI of pulse-width distortion at 1 mA pp at ss_hot.
     - blocks overload_lg_pwd
     - 12 um, a larger step and so a smaller swing: -0.085 UI at ss_hot. A series rsil in the leg
       linearises it better but needs twice the switch (``doc/failures.rst``, section Low gain at
       the slow corners).
     - row overload_lg_pwd at every corner
   * - 56
     - A mode-change run of 20 us with a repeating PRBS pattern costs some 25 CPU minutes, because
       the pattern's corners set breakpoints to the end of the run, and the 2 us run that CI could
       afford ended before the output loop settles (about 6 us).
     - blocks mode_change in CI
     - The pattern is a burst of seven periods across the step, after which the light holds at its
       mean; the loops see only the mean, whose lowest line lies 30 times above their crossings.
       The run lasts 20 us after the step and costs 78 CPU seconds at ss_bcs_cold.
     - row mode_change
