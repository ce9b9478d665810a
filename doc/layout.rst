Core layout
===========

The core (``sumrix_core``: both TIAs, the dummy cmim, the two input sinks and the pair) is drawn by
``layout/core.py`` from the kit's PCells in KLayout. Every device size is the schematic's, and the
routing is drawn by hand in the script. ``make layout`` writes ``build/layout/sumrix_core.gds``.

The outline is 75.7 x 42.8 um (3241 um2, the area figure of ``signoff run signoff/core.toml``).
The 70 um feedback resistors set the width. The 19.1 um cmim sets the height of the lower band,
which holds only the sinks and the tail device beside it, so most of that band is empty.

.. image:: layout_core.png
   :width: 100%

The picture is made by ``make layout-png``.

Floorplan
---------

The core has three bands, from the top:

- The inverters on the left (one NMOS row under two PMOS rows in one n-well, ntap rail on top),
  then the common-source pair with its two RD loads above it. A ptap rail closes the band below.
- The feedback resistors, with their ``in`` and ``ind`` ends on the left next to the inverter
  gates and their ``fb`` and ``td`` ends on the right. Above them run the ``td`` and ``tm`` wires
  from the inverters to the right edge, 2 um apart.
- Under a second ptap rail hang the two sinks with their rppd, the dummy cmim and the tail device
  Mt (two rows of 20 units). Mt reaches ``cs`` through one Metal3 spine that crosses the resistor
  band on the right.

``in`` and ``ind`` each run on one Metal3 spine at the left edge, from the inverter gate straps
past the resistor ends down to the sink drains, so ``in`` stays short. ``fb`` is a pin of its own
and is not joined to ``tm`` inside the core. The top level makes that link.

Matching
--------

- Main and dummy inverters are built from two-finger units that share their source diffusion. The
  NMOS row and each PMOS row hold the pattern ABBA five times (A main, B dummy), and the three rows
  are aligned, so main and dummy share a centroid on each device type. The main gates go to the
  straps above the NMOS row and above the upper PMOS row, the dummy gates to the other two.
- The main and dummy Rf lie side by side at 0.8 um pitch between two dummy strips whose ends are
  tied to vss. LVS drops the shorted dummies.
- The CS pair holds ABBA seven times in one row, with every source on ``cs``.
- The RD loads lie side by side, as do the two sinks, each with its rppd on the outer side.
- Over each inverter row the source track runs between the ``tm`` and ``td`` tracks, and over the
  pair the ``cs`` track runs between ``pm`` and ``pd``. This keeps the coupling between the two
  sides low and gives ``pm`` and ``pd`` equal loads.

Ports
-----

Positions are label centres in um from the lower left corner of the outline.

======== ====== =============== ======
Port     Edge   Position (x, y) Metal
======== ====== =============== ======
``in``   left   0.5, 24.0       Metal3
``ctlm`` left   0.2, 14.5       Metal1
``vdd``  left   0.3, 42.2       Metal1
``vss``  left   0.3, 29.0       Metal1
``nbs``  bottom 23.1, 0.2       Metal3
``ctlt`` bottom 47.2, 0.2       Metal3
``fb``   right  75.4, 24.0      Metal1
``tm``   right  75.4, 28.0      Metal2
``pm``   right  75.4, 30.7      Metal2
``pd``   right  75.4, 32.0      Metal2
======== ====== =============== ======

Both vss rails are joined inside the core, so ``vss`` needs one connection.

Wire loads
----------

The drawn cells no longer carry cparasitic wire loads. The table sets the loads that the schematic
carried against the capacitance in the extracted netlist (``make layout-caps``, which runs
``signoff extract signoff/core.toml sumrix_core`` and ``python3 -m layout.net_caps``). The extracted
figure is the sum of every capacitor on the net, to ground, to the supplies and to the other
signals. It therefore includes the fringe between gate fingers and the contact strips beside
them, while the estimates were for wires alone. Magic gives each resistor body a node of its own,
so the capacitance of the Rf and RD bodies is on none of these nets.

======= ======================= ============== =====================
Net     Schematic estimate (fF) Extracted (fF) Estimate from
======= ======================= ============== =====================
``in``  15                      26.2           XCWI
``ind`` 15                      32.1           XCWID
``tm``  20                      45.4           XCWTM and XCWO of XTM
``td``  20                      46.3           XCWTD and XCWO of XTD
``pm``  8                       15.7           XCWM
``pd``  8                       15.4           XCWD
``cs``  10                      54.6           XCWS
======= ======================= ============== =====================

The wires from the inverters to the right edge add about 4 fF each to ``tm`` and ``td`` (41.2 fF
on ``tm`` from an extraction of a copy of the script with that wire cut short). The rest sits in the device rows, where
drain strips and their tracks run beside the source strips and tracks, and on ``cs`` in the 80
fingers of Mt. ``in`` couples 4.6 fF to ``ind`` (adjacent gate fingers and the two spines), which
loads ``in`` like a capacitor to ground because ``ind`` carries the 547 fF cmim.

Checks
------

``signoff run signoff/core.toml`` finds no DRC error and an LVS match, and judges the ``core_ac``
bench on the extracted netlist. That bench drives the core from the photodiode fixture with ``fb``
tied to ``tm`` and fixed levels on the control gates. The main TIA's bandwidth from ``in`` to
``tm`` is:

======= =============== ==============================
Corner  Extracted (GHz) Schematic, no wire loads (GHz)
======= =============== ==============================
tt      1.60            1.65
ss_hot  1.07            1.13
ff_cold 2.10            2.13
======= =============== ==============================

The extracted column is from ``signoff run signoff/core.toml``, the schematic column from
``signoff sim signoff/core.toml core_ac --corner CORNER --schematic``. The row asks for at least
1.0 GHz. The planted fault ``tests/faults/crossed_pmos_gates.patch`` crosses the main and dummy
gates of the upper PMOS row and is caught by LVS.

Every row of ``signoff/sumrix.toml`` simulates this extraction (capacitance only, ``parasitics =
"c"``), at every corner and in the mismatch samples. The cells around the core stay schematic with
their own wire loads, and the wires between cells are estimated in ``spice/sumrix.sp`` at about
0.1 fF/um for Metal2 and Metal3 with their neighbours (the kit's Magic extraction rules give 75 aF/um
to substrate for a 0.3 um Metal2 wire):

============== ========= ====================================================================
Net            Load (fF) Wire
============== ========= ====================================================================
``in``         10        about 100 um from the pad to the core's left edge
``pm``, ``pd`` 6 each    about 60 um along the core's right edge to the follower gate and the
                         offset OTA's and the loop network's resistors
``tm``         1         the link from ``tm`` to ``fb`` at the core's right edge
============== ========= ====================================================================
