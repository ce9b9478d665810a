SUMRIX datasheet
================

SUMRIX is the receiver front end of one optical-link lane in IHP SG13G2. It turns the current of a
500 fF photodiode into a differential voltage for a limiting amplifier, with 61.8 dBOhm or more of
transimpedance and 0.91 GHz or more of bandwidth over the process, supply (1.08 to 1.32 V) and
temperature (0 to 85 C) corners, for NRZ data at 1.25 Gb/s.

A self-biased CMOS inverter with an rsil feedback resistor is the TIA. A matched dummy TIA, whose
input carries a 550 fF cmim in place of the photodiode and its pad, gives the reference level, so
that supply and temperature move both sides alike. A pseudo-differential pair of rsil-loaded NMOS
common-source stages amplifies the difference of the two TIA outputs, and NMOS source followers
drive the outputs. Two slow loops hold the operating point. The offset loop senses the pair
outputs and drives an NMOS sink at the TIA input, which takes the average photocurrent. The drop
loop holds the pair's load drop at 0.17 VDD through the pair's tail device. No trim is needed.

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
     - Held by the TIA at its trip point: 0.51 V (slow corners) to 0.61 V (fast corners),
       0.56 V at tt. The photodiode's anode connects here and its cathode to a bias at or above
       ``vdd``, so that the photocurrent flows into ``in``.
     - Photocurrent 0 to 50 uA average (sink headroom row), 20 uA peak to peak of signal
   * - ``outp``, ``outn``
     - output
     - Common mode 0.44 V (ss_bcs_cold) to 0.73 V (ff_hot). Light raises ``outp`` against
       ``outn``, by zt times the photocurrent about its average.
     - Source followers biased at about 0.33 mA (tt). Each output drives a 100 fF limiting-amplifier
       input. No DC current may be drawn.
   * - ``vdd``
     - supply
     - 1.08 to 1.32 V
     - 4.05 mA at tt (4.87 mW dark, power row), 1.9 to 7.9 mA over the corners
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
     - 0 to 50 uA
   * - Signal
     - 20 uA peak to peak, NRZ at 1.25 Gb/s
   * - Load per output
     - 100 fF
   * - Corners
     - tt; ss and ff MOS with the passives at their matching extreme (wcs with ss, bcs with ff) at
       0 and 85 C; ss MOS with bcs passives at 0 C and 1.08 V (ss_bcs_cold)
   * - Supply ramp
     - 1 to 100 us from 0 V; no start-up circuit is needed

Results
-------

Every row below is held by ``signoff run signoff/sumrix.toml``. Its benches simulate the extracted
core (``build/layout/sumrix_core.gds``, capacitance only) with the follower, both OTAs, the loop
network and the bias cell on the schematic, and with estimated loads for the wires between cells.
The rows of the bench ``model`` are figures of the channel model, whose parameters that bench fits
from the same netlist at the same corner.

.. include:: datasheet_results.rst

The drawn core alone is signed off by ``signoff run signoff/core.toml`` (DRC, LVS, and its
bandwidth from ``in`` to ``tm`` on the extraction). ``doc/crossings.rst`` gives every bench at
three further crossings of the ranges (``make crossings``).

Two rows are not met:

- psr, the differential output's response to a supply move, reads -14.6 dB near 1 GHz at ff_hot
  against -20 dB, and -32 dB or better at 1 MHz. The dummy's cmim follows the cap corner while the
  off-chip photodiode does not. It is listed as out of reach after three recorded attempts
  (``doc/failures.rst``, ``doc/attempts/``).
- bw_stretch, a stretch row of 1.4 GHz, reads 0.91 GHz at ss_hot. The design space below shows
  that this architecture cannot reach it within the noise limit.

Curves
------

The differential transimpedance at the six corners, from the whole channel's ac run in the model
bench (extracted core). The model's response is dashed at the corner of lowest bandwidth.

.. image:: datasheet_zt.png

The input-referred noise current density, from .noise of the whole channel in the model bench
(extracted core). The noise row integrates it from 1 MHz to 1 GHz.

.. image:: datasheet_noise.png

The eye at the corner of the lowest model eye (ss_bcs_cold). On the left is the model's output for
a long PRBS7 (100 repeats of 127 bits, 20 uA peak to peak with 50 ps edges), with the offset at
that corner and the band of 7 sigma of output noise about the 0 V decision level. On the right is
the transistor channel's own PRBS7 run (bench prbs, extracted core, no noise).

.. image:: datasheet_eye.png

Bandwidth and offset over the 40 mismatch samples at ss_cold (1.08 V, slow, 0 C). The offset at
the pair outputs is the dc bench's figure of the mc_offset row. The offset at ``outp - outn``,
which the limiting amplifier sees, is the model bench's operating point and includes the
followers' mismatch.

.. image:: datasheet_mismatch.png

Start-up from a 1 us supply ramp with 10 uA of light (bench startup, extracted core): the pair
outputs and the drop loop's reference.

.. image:: datasheet_startup.png

The curves and the two tables are made by ``make datasheet`` (``model/datasheet.py``) from the
spec folders of ``signoff run signoff/sumrix.toml`` and ``signoff sim signoff/sumrix.toml model
--samples 0``.

Channel model
-------------

The model (``model/channel.py``) is a cascade. The TIA is the second-order transimpedance of
"Predictive design space exploration of maximum bandwidth CMOS photoreceiver preamplifiers"
(Section 2), with Zg0, w0 and Q from Av, Ro, Rf, Cx, Cy and Cm. The pair and the followers have a
gain and a pole each, and the offset loop is a high-pass at its crossover. The drop loop acts on
the common mode of the pair outputs only, so its corner is given but does not enter the
differential response.

The bench ``model`` (``python3 -m model.bench``) fits these parameters at every corner and sample
from the signoff netlist, so the extracted core is used:

- the two-port of the main TIA at its operating point in the channel, from two current-driven ac
  runs at ``in`` and ``tm`` with both loops held open, gives Av, Ro, Rf, Cx, Cy and Cm;
- the same run gives the pair's gain and pole from ``tm`` to ``pm - pd`` and the followers' from
  ``pm - pd`` to the outputs;
- two double-injection runs at each loop give the loop gains and their crossovers;
- .noise of each block at its operating point: the main TIA at ``tm``, the pair with its dummy
  side at ``pm - pd`` with ``tm`` held, the followers at the outputs with ``pm`` and ``pd`` held.
  The model carries each density through the fitted stages that follow;
- the offset is the channel's own operating point at the outputs, after the offset loop.

The bench also runs the whole channel's ac and .noise and prints the model's bandwidth error (row
model_bw, 4.9 percent or less) and its output-noise error from 1 MHz to 10 GHz (row model_noise,
1.4 percent or less). The eye is decided about 0 V with the offset, less 7 sigma of output noise
on each side, as a percentage of zt times 20 uA. Sigma is the output noise from 1 MHz to 1 GHz,
the band of the noise row. With the noise integrated to 10 GHz the eye reads 57.0 to 71.0
percent, under 60 at ff_cold and ss_bcs_cold, which a limiting amplifier much wider than 1 GHz
would see (figure eye_wide_pct).

.. include:: datasheet_model.rst

The line "TIA against the transimpedance limit" sets |Zg0| against Sackinger's limit,
R_T <= A f_A / (2 pi C_T f^2), with A the fitted Av, f_A = 1 / (2 pi Ro Cy), C_T = Cx and f the
TIA's own bandwidth. The built TIA reaches 43 to 77 percent of the limit.

Design space
------------

The error budget (``model/budget.py``) sizes the TIA by the Butterworth mapping of the same paper
(Section 3). ``doc/budget.rst`` (``make budget``) sets its proposal against the circuit as built
at every corner. ``doc/design_space.rst`` (``make design-space``) sweeps the sizes of this
architecture as in the paper's Section 4 (Figure 5), calibrated to the extracted channel. With
the noise at most 400 nA at the worst corner and 10 mW at tt, the chain reaches at most about
1.00 GHz at ss_hot, so the stretch row of 1.4 GHz is out of reach. Noise and zt bind.

.. image:: design_space.png

Layout
------

The core is 75.7 by 42.8 um (``doc/layout.rst``). The main and dummy inverters are common-centroid
on every row, and the pair is common-centroid about its source node.

.. image:: layout_core.png
   :width: 100%
