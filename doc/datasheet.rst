SUMRIX datasheet
================

SUMRIX is the receiver front end of one optical-link lane in IHP SG13G2. It turns the current of a
500 fF photodiode into a differential voltage for a limiting amplifier, with 63.9 dBOhm or more of
transimpedance and 0.915 GHz or more of bandwidth over the process, supply (1.08 to 1.32 V) and
temperature (0 to 85 C) corners, for NRZ data at 1.25 Gb/s. A three-bit code, set per part at
test, trims the feedback resistor against rsil's process spread. Two static pins power the slice
down and select a low-gain mode for short links with strong light (Modes, below).

A self-biased CMOS inverter with an rsil feedback network is the TIA. The network is tapped, and
three switched rsil legs across its lower part take out rsil's process spread (Feedback trim,
below). A matched dummy TIA, whose
input carries a 550 fF cmim in place of the photodiode and its pad, gives the reference level, so
that supply and temperature move both sides alike. Both inverters run from a supply filtered on
chip (84 um of rppd and about 70 pF of MOS and cmim decoupling), so that a supply move near the
TIA's bandwidth, where the dummy cannot match the off-chip photodiode, reaches them attenuated. A
pseudo-differential pair of rsil-loaded NMOS common-source stages amplifies the difference of the
two TIA outputs, and NMOS source followers drive the outputs. Three slow loops hold the operating
point. The offset loop senses the pair outputs and drives an NMOS sink at the TIA input, which
takes the average photocurrent. The drop loop holds the pair's load drop at 0.17 VDD through the
pair's tail device. The output loop senses the outputs and moves current between the followers'
trim sinks, which takes out the followers' offset. The offset and drop loops share a two-stage
Miller OTA; the output loop has a single-stage OTA of its own, sized for offset: a weakly inverted
PMOS pair (192 by 6 um) over an NMOS mirror of 20 stacked 4.5 by 3 um units a side, whose diode
level drives outn's trim sink, so that both trim gates balance at one level. A timer in that OTA
ties ctlf to the diode level while the supply ramps and the other loops settle.

Ports and levels
----------------

The levels are the operating point of the model bench at each corner, with 10 uA of average light
(``signoff run signoff/sumrix.toml``, figures in_v, out_cm_v and supply_ma; ``doc/datasheet_model.rst``).

.. list-table::
   :header-rows: 1
   :widths: 10 12 40 38

   * - Pin
     - Direction
     - Level
     - Current
   * - ``in``
     - input
     - Held by the TIA at its trip point: 0.50 V (slow corners) to 0.59 V (fast corners),
       0.55 V at tt. The photodiode's anode connects here and its cathode to a bias at or above
       ``vdd``, so that the photocurrent flows into ``in``.
     - Photocurrent 0 to 50 uA average in high gain (sink headroom row) and up to 500 uA in low
       gain (sink_headroom_lg row), 20 uA peak to peak of signal in high gain
   * - ``outp``, ``outn``
     - output
     - Common mode 0.43 V (ss_bcs_cold) to 0.72 V (ff_hot). Light raises ``outp`` against
       ``outn``, by zt times the photocurrent about its average.
     - Source followers biased at about 0.33 mA (tt). Each output drives a 100 fF limiting-amplifier
       input. No DC current may be drawn.
   * - ``trim0``, ``trim1``, ``trim2``
     - static CMOS input
     - 0 or ``vdd``, held for the life of the part. ``trim0`` is the lowest bit. The code is chosen
       at test from the rsil sheet resistance (Feedback trim).
     - Gates only, no dc current
   * - ``en``
     - static CMOS input
     - 0 or ``vdd``. High runs the slice, low powers it down (Modes).
     - Gates only, no dc current
   * - ``lg``
     - static CMOS input
     - 0 or ``vdd``. High selects low gain (Modes).
     - Gates only, no dc current
   * - ``vdd``
     - supply
     - 1.08 to 1.32 V
     - 4.13 mA at tt (4.96 mW dark, power row), 2.0 to 7.7 mA over the corners; with ``en`` low
       2.54 uA or less (Modes)
   * - ``vss``
     - ground
     - 0 V
     - return of ``vdd``

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply ``vdd``
     - 1.08 to 1.32 V
   * - Junction temperature
     - 0 to 85 C
   * - Photodiode capacitance
     - 500 fF, behind a bond pad of about 50 fF and 10 fF of wire
   * - Average photocurrent
     - 0 to 50 uA in high gain, up to 500 uA in low gain
   * - Signal
     - 20 uA peak to peak, NRZ at 1.25 Gb/s
   * - Load per output
     - 100 fF
   * - Corners
     - tt; ss and ff MOS with the passives at their matching extreme (wcs with ss, bcs with ff) at
       0 and 85 C; ss MOS with bcs passives at 0 C and 1.08 V (ss_bcs_cold)
   * - Supply ramp
     - 1 to 100 us from 0 V, with the output OTA's timer capacitor discharged. After a 1 us ramp
       the timer holds ctlf at its balance level until 5.2 us (ff_cold) to 11.4 us (ss_cold) from
       the start of the ramp; the bias and the offset and drop loops need no start-up circuit

Results
-------

Every row below is held by ``signoff run signoff/sumrix.toml``. Its benches simulate the extracted
core (``build/layout/sumrix_core.gds``, capacitance only) with the supply filter, the followers,
the three OTAs, the loop network and the bias cell on the schematic, and with estimated loads for
the wires between cells.
The rows of the bench ``model`` are figures of the channel model, whose parameters that bench fits
from the same netlist at the same corner.

.. include:: datasheet_results.rst

The drawn core alone is signed off by ``signoff run signoff/core.toml`` (DRC, LVS, and its
bandwidth from ``in`` to ``tm`` on the extraction). ``doc/crossings.rst`` gives every bench at
three further crossings of the ranges (``make crossings``).

Every binding row is met. eye_mismatch, the eye with the noise at 7 sigma of the whole output
noise from 1 MHz to 10 GHz in each of the 40 mismatch samples at ss_cold and at ff_cold (the corner
of the lowest nominal eye), was open until the output loop had an OTA of its own sized for offset
(``doc/failures.rst``, section The output loop's own OTA; ``doc/budget.rst``, section Output
offset).

The stretch row bw_stretch (1.4 GHz) is met at ff_cold alone. The design space below shows that
this architecture cannot reach it within the noise limit.

Feedback trim
-------------

rsil's sheet resistance spreads from 6.02 to 7.98 ohm/sq over the process at 27 C, and by
3100 ppm/K more over temperature. Rf in both TIAs is therefore a network with three switched legs,
and the code is set per part from the sheet resistance that the test reads at 27 C, then held over
temperature. At the centre of its band every code gives Rf near 1,029 Ohm at 27 C, so a slow-passive
part at 85 C keeps the bandwidth and a fast-passive part at 0 C keeps the noise low. The bands are
taken on slow MOS, where the bandwidth is scarce; on typical MOS a part at the top of a band may get
one leg more than it needs, which lowers its Rf by about 4 percent. ``benches/trim.inc`` holds the
same table for every testbench.

.. list-table::
   :header-rows: 1

   * - Code
     - ``trim2 trim1 trim0``
     - rsil sheet resistance at 27 C (ohm/sq)
     - Main TIA transimpedance at 10 MHz, tt MOS at 7.00 ohm/sq (Ohm)
     - Locked corners that run it
   * - 0
     - 0 0 0
     - below 6.155
     - 1111
     - ff_cold, ff_hot, ss_bcs_cold
   * - 1
     - 0 0 1
     - 6.155 to 6.439
     - 1057
     - 
   * - 2
     - 0 1 0
     - 6.439 to 6.722
     - 1008
     - 
   * - 3
     - 0 1 1
     - 6.722 to 7.110
     - 965
     - tt
   * - 4
     - 1 0 0
     - 7.110 to 7.566
     - 890
     - 
   * - 5
     - 1 0 1
     - 7.566 to 7.720
     - 860
     - 
   * - 6
     - 1 1 0
     - 7.720 to 8.109
     - 831
     - ss_cold, ss_hot
   * - 7
     - 1 1 1
     - 8.109 and above
     - 806
     - 

The transimpedance column is the trim bench at tt (``signoff sim signoff/sumrix.toml trim --corner
tt --samples 0``, figures zt_ohm_0 to zt_ohm_7). At each corner that bench also searches the code
at 27 C and 1.2 V on the corner's process and passives and finds the code of the table (row
trim_code), and it runs every code at the top of its band at 85 C and 1.08 V on the corner's
transistors: the lowest bandwidth of those parts is 0.903 GHz (code 5 on slow MOS; row
trim_band_top_bw). Main and dummy stay within 0.11 percent of each other at every code (row
trim_match).

The eye of the model at each corner, with its code (``signoff run signoff/sumrix.toml``, extracted
core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Eye, whole noise at 7 sigma (%)
     - Bandwidth (GHz)
   * - tt
     - 3
     - 66.1
     - 1.287
   * - ss_cold
     - 6
     - 67.9
     - 0.936
   * - ss_hot
     - 6
     - 69.3
     - 0.915
   * - ff_cold
     - 0
     - 62.7
     - 1.549
   * - ff_hot
     - 0
     - 67.2
     - 1.203
   * - ss_bcs_cold
     - 0
     - 64.7
     - 1.045

Before the trim the eye read 56.5 percent at ss_bcs_cold and 57.8 percent at ff_cold, with Rf near
760 Ohm there; the code-0 network puts about 940 Ohm there.

Modes
-----

Two static pins set the mode. They are CMOS levels, 0 or ``vdd``, with no logic behind them.

.. list-table::
   :header-rows: 1
   :widths: 8 8 16 68

   * - ``en``
     - ``lg``
     - Mode
     - What the slice does
   * - 1
     - 0
     - high gain
     - The channel of the rows above: 60 dBOhm or more for up to 50 uA of average light.
   * - 1
     - 1
     - low gain
     - A 12 um NMOS switch across Rf in both TIAs, main and dummy alike, lowers the
       transimpedance by 11 to 18 dB (zt_lg 48.0 to
       54.5 dBOhm). A short sink beside the main one, its source switched to vss, lets the
       offset loop hold up to 500 uA of average light (1 mA pp), and the drop loop holds the pair's
       drop at 0.145 VDD instead of 0.17 VDD, because without the dummy's I0 Rf lift the CS
       devices cannot carry the high-gain current at ss_bcs_cold.
   * - 0
     - either
     - power-down
     - The reference, the replica, the divider, all three OTAs, the pair's tail, the follower
       sinks and the inverters' supply are off. ``outp`` is pulled to vss and ``outn`` to ``vdd``,
       so the limiting amplifier reads a steady zero (1.08 V or more, row
       standby_output). Each follower's drain is cut from ``vdd`` by its own PMOS, so the pull-ups
       and pull-downs carry no current through the followers.

Power-down and wake-up (bench powerdown, ``signoff run signoff/sumrix.toml``, extracted core):

- Standby current with ``en`` low is 2.54 uA at ff_hot, the highest corner, and
  0.003 uA at the slow cold corners. Most of it is the supply header's off current; the
  decoupling on vddi is discharged while the header is off, so its gate leakage (19 uA at 1.32 V)
  is not drawn.
- The header's gate falls over 1.3 to 1.7 us when ``en`` rises, so vddi and its decoupling charge
  over 0.3 to 0.4 us. With ``vdd`` fed through 1 Ohm and 1 nH, the supply current rises at most
  0.018 mA above its settled value and ``vdd`` dips at most 0.82 mV.
- Wake-up, from ``en`` rising with 10 uA of light until the offset, drop and output loops stay
  settled as the startup row counts them, takes 5.6 us (ff_cold) to 15.9 us
  (ss_hot); a second power-up in the same run takes at most 14.3 us. ``en`` low
  empties the output OTA's timer, so every power-up holds ctlf at its balance level again.

Low gain (``at lg=1`` rows of the results table, extracted core): the bandwidth is 1.20 GHz
or more, the peaking at most 0.82 dB, the TIA's phase margin 67 deg or more
and the offset loop's 89 deg or more. At 500 uA of light the pair offset after the
loop is at most 0.73 mV.

Changing ``lg`` with data running at 20 uA pp, the three loops settle again within
11.7 us at ss_hot, where the output loop is slowest (row mode_change). ``make mode-change``
records both directions at every corner in ``doc/mode_change.rst``: 3.5 to 11.7 us.

Overload and dynamic range
~~~~~~~~~~~~~~~~~~~~~~~~~~

The overload bench runs PRBS7 at a large peak-to-peak input from the operating point at its mean
and reads the eye about 0 V and the pulse-width distortion, the mean width of the isolated ones
less one unit interval. CI holds two points: 100 uA pp in high gain and 1 mA pp in low gain, each
with an eye of at least 12 mV and at most 0.1 UI of distortion at every corner.

.. list-table::
   :header-rows: 1

   * - Input
     - Eye, worst corner
     - Distortion, worst corner
   * - 100 uA pp, high gain
     - 131 mV (ss_bcs_cold)
     - -0.004 UI (tt)
   * - 1 mA pp, low gain
     - 212 mV (ff_cold)
     - -0.085 UI (ss_hot)

The dynamic range of each mode, the band of inputs in uA pp over which the overload rows hold,
comes from ``make dynamic-range`` (``doc/dynamic_range.rst``, which lists every run):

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

The eye and the distortion against the input at tt in both modes (``make dynamic-range``,
extracted core):

.. image:: dynamic_range.png

Distortion, not the eye, ends each band at the top. In low gain the 12 mV eye bar sets its
bottom (29 to 63 uA pp), so the two bands overlap from 63 to 431 uA pp at every corner. The bench starts from the
operating point at the pattern's mean and judges one period 16 bits later, so it does not see the
loops drift under clipped data.

Supply rejection
----------------

The row psr takes the largest (outp - outn) / vdd from 1 MHz to 1 GHz in the dark. It depends on
how well the dummy's 550 fF cmim matches the photodiode and its pad, since near 1 GHz the two TIA
inputs must follow the inverters' trip point through Rf. At tt, on the extracted core
(``signoff sim signoff/sumrix.toml psr --corner tt --samples 0 --at cpd=450f,500f,550f``):

.. list-table::
   :header-rows: 1

   * - Photodiode capacitance
     - Worst, 1 MHz to 1 GHz
     - At 1 MHz
     - At 1 GHz
   * - 450 fF
     - -22.6 dB
     - -32.6 dB
     - -24.1 dB
   * - 500 fF
     - -32.5 dB
     - -32.5 dB
     - -37.9 dB
   * - 550 fF
     - -20.2 dB
     - -32.4 dB
     - -21.5 dB

A photodiode within 10 percent of 500 fF therefore keeps -20 dB at tt. The cap corners move the
dummy's cmim by about the same amount, which the supply filter covers (the psr row at every
corner).

Curves
------

The differential transimpedance at the six corners, from the whole channel's ac run in the model
bench (extracted core). The model's response is dashed at the corner of lowest bandwidth.

.. image:: datasheet_zt.png

The input-referred noise current density, from .noise of the whole channel in the model bench
(extracted core). The noise row integrates it from 1 MHz to 1 GHz.

.. image:: datasheet_noise.png

The eye at the corner of the lowest model eye after the trim (ff_cold, code 0). On the left is the model's output for
a long PRBS7 (100 repeats of 127 bits, 20 uA peak to peak with 50 ps edges), with the offset at
that corner and the band of 7 sigma of the whole output noise (1 MHz to 10 GHz) about the 0 V
decision level. On the right is the transistor channel's own PRBS7 run (bench prbs, extracted
core, no noise), folded about the middle of its opening.

.. image:: datasheet_eye.png

Bandwidth and offset over the 40 mismatch samples at ss_cold (1.08 V, slow, 0 C). The offset at
the pair outputs is the dc bench's figure of the mc_offset row. The offset at ``outp - outn``,
which the limiting amplifier sees, is the model bench's operating point: the output OTA's own
offset, its weakly inverted pair and its mirror in about equal parts, and what the loop leaves of
the followers' mismatch. Without mismatch it is 0.03 mV or less at every corner (row out_offset).

.. image:: datasheet_mismatch.png

Start-up from a 1 us supply ramp with 10 uA of light and 10 uA drawn from outp alone (bench
startup, extracted core): the pair outputs, the drop loop's reference and outp - outn, which the
row counts as settled within 0.3 mV of its final value. As the offset loop settles, outp - outn
falls to the 1.5 mV that the extra current puts on outp; once the timer releases ctlf, 5 to 11 us
after the ramp, the output loop takes it out.

.. image:: datasheet_startup.png

The curves and the two tables are made by ``make datasheet`` (``model/datasheet.py``) from the
spec folders of ``signoff run signoff/sumrix.toml`` and ``signoff sim signoff/sumrix.toml model
--samples 0``.

Channel model
-------------

The model (``model/channel.py``) is a cascade. The TIA is the second-order transimpedance of
"Predictive design space exploration of maximum bandwidth CMOS photoreceiver preamplifiers"
(Section 2), with Zg0, w0 and Q from Av, Ro, Rf, Cx, Cy and Cm. The pair and the followers have a
gain and a pole each, and the offset and output loops are high-passes at their crossovers. The
drop loop acts on the common mode of the pair outputs only, so its corner is given but does not
enter the differential response. A loop held at a rail has no crossover and is modelled with no
high-pass, so that its offset reaches the eye.

The bench ``model`` (``python3 -m model.bench``) fits these parameters at every corner and sample
from the signoff netlist, so the extracted core is used:

- the two-port of the main TIA at its operating point in the channel, from two current-driven ac
  runs at ``in`` and ``tm`` with both loops held open, gives Av, Ro, Rf, Cx, Cy and Cm;
- the same run gives the pair's gain and pole from ``tm`` to ``pm - pd`` and the followers' from
  ``pm - pd`` to the outputs;
- two double-injection runs at each of the three loops give the loop gains and their crossovers;
- .noise of each block at its operating point: the main TIA at ``tm``, the pair with its dummy
  side at ``pm - pd`` with ``tm`` held, the followers at the outputs with ``pm`` and ``pd`` held.
  The model carries each density through the fitted stages that follow;
- the offset is the channel's own operating point at the outputs, after the offset loop.

The bench also runs the whole channel's ac and .noise and prints the model's bandwidth error (row
model_bw) and its output-noise error from 1 MHz to 10 GHz (row model_noise). The eye is decided
about 0 V with the offset, less 7 sigma of output noise on each side, as a percentage of zt times
20 uA. Sigma is the whole output noise from 1 MHz to 10 GHz, where it has converged, since the
limiting amplifier for 1.25 Gb/s is not narrower than the channel. The eye with the noise of the
noise row's band alone (1 MHz to 1 GHz) is printed beside it as eye_1ghz_pct.

.. include:: datasheet_model.rst

The line "TIA against the transimpedance limit" sets the magnitude of Zg0 against Sackinger's limit,
R_T <= A f_A / (2 pi C_T f^2), with A the fitted Av, f_A = 1 / (2 pi Ro Cy), C_T = Cx and f the
TIA's own bandwidth. The built TIA reaches 43 to 77 percent of the limit.

Design space
------------

The error budget (``model/budget.py``) sizes the TIA by the Butterworth mapping of the same paper
(Section 3). ``doc/budget.rst`` (``make budget``) sets its proposal against the circuit as built
at every corner. ``doc/design_space.rst`` (``make design-space``) sweeps the sizes of this
architecture as in the paper's Section 4 (Figure 5) with one rsil Rf, calibrated to the extracted
channel as it was before the trim. With
the noise at most 400 nA at the worst corner and 10 mW at tt, the chain reaches at most about
0.99 GHz at ss_hot, so the stretch row of 1.4 GHz is out of reach. Noise and zt bind.

.. image:: design_space.png

Layout
------

The core is about 6,500 um2 (``doc/layout.rst``; 6,516 um2 by ``signoff run signoff/core.toml``),
of which the two feedback networks and their switches take the middle band. The main and dummy feedback networks alternate row by
row in one group, and the main and dummy inverters are common-centroid on every row, with a dummy finger at both ends of every matched row and guard rings round the
inverters and the sinks, and the pair is common-centroid about its source node. The supply
filter, the followers, the OTAs, the bias and the loop network are not drawn yet; the supply
filter's decoupling (5,000 um2 of gate, with cmim over it) is the largest of them.

.. image:: layout_core.png
   :width: 100%
