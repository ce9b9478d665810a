Core layout
===========

The core (``sumrix_core``: both TIAs, the dummy cmim, the two input sinks and the pair) is drawn by
``layout/core.py`` from the kit's PCells in KLayout. Every device size comes from the PARAMETERS
block at the top of the script, which copies the schematic's, and the routing is drawn by hand in
the script. ``make layout`` writes ``build/layout/sumrix_core.gds``.

The outline is 76.2 x 46.6 um (3546 um2, the area figure of ``signoff run signoff/core.toml``;
the drawing before the dummy fingers, guard rings and the vddi rails was 75.7 x 42.8 um, 3241 um2).
The 70 um feedback resistors set the width. The 19.1 um cmim sets the height of the lower band, and
the stack of three inverter rows with their rails that of the upper band.

.. image:: layout_core.png
   :width: 100%

The picture is made by ``make layout-png``.

Floorplan
---------

The core has three bands, from the bottom, separated by two vss rails that run across the whole
width (ptap; the upper one, at y = 30, also on a 1 um Metal2 strap). A ptap column along the left
edge joins every vss rail on the left and guards the ``in`` and ``ind`` spines from the edge.

- Bottom band (y = 0 to 20.6). The two sinks sit one above the other at the left, each in its own
  ptap ring (the left column, a ptap rail above and below, and a column at x = 21.2), the main sink
  on top. Each sink has its rppd on its right. Then come the dummy cmim (x = 24.6 to 43.7) and the
  tail device Mt (two rows of 20 units), which reaches ``cs`` through one Metal3 spine that crosses
  the resistor band on the right.
- Resistor band (y = 20.6 to 30). The feedback resistors, with their ``in`` and ``ind`` ends on the
  left next to the spines and their ``fb`` and ``td`` ends on the right. Above them run the ``td``
  and ``tm`` wires from the inverters to the right edge, 2 um apart, and 2 um under the upper vss
  rail.
- Upper band (y = 30 to 46.6). On the left the inverters in a ptap ring (the upper vss rail, the left
  column, a column at x = 30.8 and a ptap rail on top). Inside the ring, from the bottom: a vddi
  ntap rail, the lower PMOS row, the NMOS row, the upper PMOS row and a second vddi ntap rail. Each
  PMOS row has an n-well of its own that holds its ntap rail. On the right the common-source pair,
  with its two RD loads and their dummy strips above it.

At the top of the core run the supplies: vddi on 1 um of Metal2 over the upper ntap rail, vdd on
1 um of Metal2 over the ring's top ptap and, right of the ring, on Metal1 as well, where the RD
loads meet it. All three supplies (vdd, vddi, vss) are pins at both edges. The PMOS sources reach
both vddi rails through a Metal3 riser right of the rows; the NMOS sources reach both ring columns
on their Metal2 track.

``in`` and ``ind`` each run on one Metal3 spine at the left, 1.2 um apart, ``in`` outside, between
the guard column and ``ind``. ``in`` goes from its inverter straps past the resistor end down to the
main sink's drains, so it stays short; ``ind`` goes on to the dummy sink and from its drain track to
the cmim's top plate. ``fb`` is a pin of its own and is not joined to ``tm`` inside the core. The top
level makes that link.

Matching
--------

- Every matched row ends in a dummy finger at each end: the three inverter rows, the pair and both
  sinks (the tail too). A dummy finger is a one-finger PCell of the row's finger size that shares
  the row's end source diffusion; its gate and its outer diffusion are tied to that source, so all
  its terminals are on one net and LVS drops it. That net is the rail in the inverter rows (vss, or
  vddi for the PMOS, whose dummy gates go to the ntap rail beside them), ``cs`` in the pair and
  ``sm`` or ``sd`` in the sinks, where the dummy is off at zero gate-source voltage.
- The n-well ends 1.2 um beyond the Activ of the PMOS dummy fingers on the right and 2.8 um on the
  left, so the last main finger is 1.78 um or more from the well's edge (0.31 um before). Between a
  PMOS row and the NMOS row the well edge lies in the middle of the 0.82 um gap.
- Main and dummy inverters are built from two-finger units that share their source diffusion. Each
  of the three rows holds the pattern ABBA five times (A main, B dummy) and the rows are aligned, so
  main and dummy share a centroid on each device type.
- Gate straps are Metal1 lines as tall as their contacts, 0.18 um from the strips' ends, with a poly
  pad on each gate. The two inner straps are shared by the rows on either side, so from the bottom
  the straps are ``in`` (by the lower vddi rail), ``ind`` (between the lower PMOS and the NMOS row),
  ``in`` (between the NMOS and the upper PMOS row) and ``ind`` (by the upper vddi rail). Each side
  has one strap by a vddi rail and one between rows, and the stack turned upside down with main and
  dummy swapped is the same stack. Over each row the source track runs between the ``tm`` track (at
  the top) and the ``td`` track, so ``in`` lies by ``td`` wherever ``ind`` lies by ``tm``.
- The main and dummy Rf lie side by side at 0.8 um pitch between two dummy strips whose ends are
  tied to vss. The RD loads lie likewise between two dummy strips whose ends are tied to vdd. LVS
  drops the shorted dummies.
- The CS pair holds ABBA seven times in one row, with every source on ``cs``. Its ``tm`` strap lies
  above the row by the ``pd`` track and its ``td`` strap below it by the ``pm`` track, with ``cs``
  between ``pm`` and ``pd``.
- The two sinks are drawn alike, each with its rppd on the same side and its gate strap below.

Ports
-----

Positions are label centres in um from the lower left corner of the outline.

======== ====== ============================ ======
Port     Edge   Position (x, y)              Metal
======== ====== ============================ ======
``in``   left   0.95, 23.98                  Metal3
``ctlm`` left   0.15, 14.74                  Metal2
``vdd``  both   0.30, 46.05 and 75.88, 46.05 Metal2
``vddi`` both   0.30, 44.42 and 75.88, 44.42 Metal2
``vss``  both   0.30, 30.48 and 75.88, 30.48 Metal2
``nbs``  bottom 15.46, 0.15                  Metal3
``ctlt`` bottom 45.06, 0.15                  Metal3
``fb``   right  75.95, 23.98                 Metal1
``tm``   right  75.95, 27.98                 Metal2
``pm``   right  75.95, 37.10                 Metal2
``pd``   right  75.95, 38.40                 Metal2
======== ====== ============================ ======

The supply pins are 1 um tall, on the ends of 1 um Metal2 rails that cross the core. Each supply's
pins are joined inside the core, so one connection is enough; both sides are there for the level
above. vddi is a net of its own: the inverters' sources and n-wells only.

Capacitance
-----------

``make layout-caps`` runs ``signoff extract signoff/core.toml sumrix_core`` and ``python3 -m
layout.net_caps build/extracted/sumrix_core.spice``. The extracted figure is the sum of every
capacitor on the net in the extracted netlist, to the supplies and to the other signals, and
includes the fringe between gate fingers and the strips beside them. Magic gives each resistor
body a node of its own, so the capacitance of the Rf and RD bodies is on none of these nets. Main
against dummy side:

===== ======= ========== =========== ============ =========== ====================== =====================
Side  Net     Total (fF) To vdd (fF) To vddi (fF) To vss (fF) To the other side (fF) To other signals (fF)
===== ======= ========== =========== ============ =========== ====================== =====================
main  ``in``  22.79      0.00        8.35         5.57        2.53                   6.35
dummy ``ind`` 28.10      0.00        8.21         10.09       2.53                   7.28
main  ``tm``  45.07      0.22        15.99        14.45       5.21                   9.20
dummy ``td``  44.29      0.04        14.86        15.01       5.21                   9.17
main  ``pm``  15.27      0.10        0.01         1.54        0.95                   12.67
dummy ``pd``  15.01      0.11        0.31         1.09        0.95                   12.55
===== ======= ========== =========== ============ =========== ====================== =====================

The two sides see the same neighbours: ``in`` couples 2.82 fF to ``tm`` and 1.60 fF to ``td``,
``ind`` 2.83 fF to ``td`` and 1.57 fF to ``tm``; ``tm`` couples 1.23 fF to ``pm`` and ``td`` 1.14 fF to
``pd``. 4.3 fF of ``ind``'s 10.09 fF to vss comes with the cmim: Magic extracts capacitance around its
plates beside the cap_cmim device, whose model already counts 3 fF of edge (an extraction of the
drawing without the cmim reads 23.9 fF on ``ind``). The 1.1 fF left between the sides is ``ind``'s longer spine, which
reaches down to the lower sink and up to the topmost strap. ``in`` couples 2.5 fF to ``ind`` (4.6 fF
before), which loads ``in`` like a capacitor to ground because ``ind`` carries the 550 fF cmim.

Against the loads that the schematic carried before the core was drawn, and the figures of the
drawing before this one:

======= ======================= ============== ===================== =====================
Net     Schematic estimate (fF) Extracted (fF) Previous drawing (fF) Estimate from
======= ======================= ============== ===================== =====================
``in``  15                      22.8           26.2                  XCWI
``ind`` 15                      28.1           32.1                  XCWID
``tm``  20                      45.1           45.4                  XCWTM and XCWO of XTM
``td``  20                      44.3           46.3                  XCWTD and XCWO of XTD
``pm``  8                       15.3           15.7                  XCWM
``pd``  8                       15.0           15.4                  XCWD
``cs``  10                      55.5           54.6                  XCWS
======= ======================= ============== ===================== =====================

Most of ``tm`` and ``td`` sits in the device rows, where drain strips and their tracks run beside
the source strips and tracks, and in the wires to the right edge. ``cs`` carries the 80 fingers of
Mt. Magic also lumps the whole junction perimeter of ``cs``, ``sm`` and ``sd`` onto one tied-off dummy
finger on each (for example ps = 368 um on a pair dummy), counting it twice in the simulated
netlist; an extraction edited to remove it moves ac at ss_hot by 0.4 MHz, noise at ss_bcs_cold by
0.03 nA and psr by 0.02 dB.

Checks
------

``signoff run signoff/core.toml`` finds no DRC error and an LVS match, and judges the ``core_ac``
bench on the extracted netlist. That bench drives the core from the photodiode fixture with ``fb``
tied to ``tm``, vddi tied to vdd, and fixed levels on the control gates. The main TIA's bandwidth
from ``in`` to ``tm`` is:

======= =============== ==============================
Corner  Extracted (GHz) Schematic, no wire loads (GHz)
======= =============== ==============================
tt      1.61            1.65
ss_hot  1.08            1.13
ff_cold 2.11            2.13
======= =============== ==============================

The extracted column is from ``signoff run signoff/core.toml``, the schematic column from
``signoff sim signoff/core.toml core_ac --corner CORNER --schematic``. The row asks for at least
1.0 GHz; peaking is 0.01 dB at most. The planted fault ``tests/faults/crossed_pmos_gates.patch``
lands the main strap under the lower PMOS row on the ``ind`` spine and the dummy strap over the
upper PMOS row on the ``in`` spine; the drawing still passes DRC and LVS catches it. The kit's
antenna deck finds nothing on the core::

    klayout -b -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc \
        -rd input=build/layout/sumrix_core.gds -rd report=antenna.lyrdb -rd threads=1

Every row of ``signoff/sumrix.toml`` simulates this extraction (capacitance only, ``parasitics =
"c"``), at every corner and in the mismatch samples. The cells around the core stay schematic with
their own wire loads. On this drawing, with ``--samples 0``: ac at ss_hot 0.920 GHz (0.914 on the
drawing before), noise at ss_bcs_cold 373.4 nA (374.7), balance at tt 0.049 percent (the balance
bench holds no core). Before the supply filter, psr read -33.3 dB at tt and
-13.5 dB worst (ff_hot) on this drawing, against -14.6 dB on the drawing before. With ``in`` and
``ind`` now coupled alike to the supply (before, ``in`` had 2.3 fF more to vdd than ``ind``), what
is left near 1 GHz is the difference between the two input nodes' totals at tt: 582.8 fF on the
main side (photodiode and pad 550 fF, the top level's 10 fF wire, 22.8 fF in the core) against
578.1 fF on the dummy side (cmim 550 fF, 28.1 fF in the core). With the supply filter in, a 19.2 um
cmim (5.75 fF more on ``ind``) reads -22.6 dB worst against -23.1 dB for 19.1 um: the fast corners
gain 0.9 dB and the slow ones lose 1.2 dB, so the cmim stays 19.1 um (``signoff sim
signoff/sumrix.toml psr --samples 0`` with both drawings).

The wires between cells are estimated in ``spice/sumrix.sp`` at about 0.1 fF/um for Metal2 and
Metal3 with their neighbours (the kit's Magic extraction rules give 75 aF/um to substrate for a
0.3 um Metal2 wire):

============== ========= ====================================================================
Net            Load (fF) Wire
============== ========= ====================================================================
``in``         10        about 100 um from the pad to the core's left edge
``pm``, ``pd`` 6 each    about 60 um along the core's right edge to the follower gate and the
                         offset OTA's and the loop network's resistors
``tm``         1         the link from ``tm`` to ``fb`` at the core's right edge
============== ========= ====================================================================
