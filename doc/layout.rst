Core layout
===========

The core (``sumrix_core``: both TIAs with their trimmed feedback networks and low-gain legs, the
trim and mode inverters, the dummy cmim, the input sinks with their low-gain sinks and the pair) is
drawn by
``layout/core.py`` from the kit's PCells in KLayout. Every device size comes from the PARAMETERS
block at the top of the script, which copies the schematic's, and the routing is drawn by hand in
the script. ``make layout`` writes ``build/layout/sumrix_core.gds``.

The outline is 80.1 x 86.9 um (6954 um2, the area figure of ``signoff run signoff/core.toml``;
it was 75.0 x 86.9 um before the low-gain parts, and the drawing with a single 70 um Rf in each TIA
was 76.2 x 46.6 um, 3546 um2). The 62 rows of the
feedback networks set the height of the middle band. The 19.1 um cmim sets the height of the lower
band, and the stack of three inverter rows with their rails that of the upper band.

.. image:: layout_core.png
   :width: 100%

The picture is made by ``make layout-png``.

Floorplan
---------

The core has three bands, from the bottom, separated by two vss rails that run across the whole
width (ptap; the upper one, at y = 70.3, also on a 1 um Metal2 strap). A ptap column along the left
edge joins every vss rail on the left and guards the ``in`` and ``ind`` spines from the edge.

- Bottom band (y = 0 to 20.6). The two sinks sit one above the other at the left, each in its own
  ptap ring (the left column, a ptap rail above and below, and a column at x = 21.2), the main sink
  on top. Each sink has its rppd on its right. Then come the dummy cmim (x = 24.6 to 43.7) and the
  tail device Mt (two rows of 20 units), which reaches ``cs`` through one Metal3 spine that crosses
  the network band on the right.
- Network band (y = 20.6 to 70.3). On the left the two feedback networks as one group of rsil
  strips, from x = 4.2 to the end of the longest segment (leg 0, 31.85 um). Right of the group come the Metal2 node columns, six switch slots, and
  the trim inverters in one row on the lower rail. A ptap column between the node columns and the
  slots ties the switches' substrate (LU.b asks a tie within 20 um). Above the group run the ``td``
  and ``tm`` wires from the inverters, 2 um apart, and 2 um under the upper vss rail.
- Upper band (y = 70.3 to 86.9). On the left the inverters in a ptap ring (the upper vss rail, the left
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
the guard column and ``ind``. ``in`` goes from its inverter straps past the end of XRA down to the
main sink's drains; ``ind`` goes on to the dummy sink and from its drain track to the cmim's top
plate. The spines now cross the 50 um network band, which adds about 3 fF to each. ``fb`` is a pin
of its own and is not joined to ``tm`` inside the core. The top level makes that link.

Feedback network
----------------

Each segment of the schematic is one straight rsil PCell laid along x, so LVS sees the same series
devices. The group holds 62 rows at 0.7 um pitch: a strip tied to vss at each end and, between
them, the 30 segments of each TIA with main and dummy alternating row by row. Every segment of a
string has the same length, so main and dummy rows match pair by pair.

- From the bottom the strings are leg 0 (16 x 31.85 um), XRB1 and XRB2 (29.97 um), leg 2
  (3 x 26.465 um), XRA (24.24 um) and leg 1 (8 x 31.11 um). The strings are aligned on the right,
  where their ends meet the switches. XRA alone is aligned on the left, so that ``in`` reaches it
  with a 2.1 um stub from its spine.
- Each string is a serpentine. Consecutive segments are joined at alternate ends by a Metal1 stub
  from each head to a Metal2 column beside the heads, 0.6 um out for main and 1.2 um for dummy, so
  the two sides cross only on different metals.
- Leg 0 runs up to ``fb`` and leg 1 away from it, so that every ``fb`` end lies in the middle of the
  group and the ``fb`` column is short. ``x`` runs the full height of the group instead, on a column
  with an empty column on either side (13.5 fF on the main side).
- Leg 2 has three segments, so one end lies on the left. That end is its ``x`` end, which comes back
  over the group on Metal4.
- A switch slot holds the four transmission-gate devices of one leg end, main beside dummy. Each has
  its NMOS (2 um fingers) below and its PMOS (0.5 um fingers) above with the strips joined, so the
  two lie in parallel. The NMOS gates share a strap below the slot and the PMOS gates one above it,
  on ``tk`` and ``tkn``. Main S and D leave on Metal3, dummy S and D on Metal4, both to the node
  columns on the left. Each slot's n-well has an ntap on its left, tied to a vddi riser on Metal4.
- The trim inverters lie in one row on the lower rail. Each bit has two: the first makes ``tkn``
  from ``trimk``, the second ``tk`` from ``tkn``. Their outputs rise on Metal2 gate columns to the
  slots. vddi comes down on a Metal3 riser from the vddi rail near the right edge.
- ``fb`` leaves the group on Metal5 to its pin at the right edge. ``td`` runs up its column to the
  ``td`` wire above the group, where the inverters' ``td`` spine lands.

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
- The main and dummy feedback networks alternate row by row in one group between two dummy strips
  whose ends are tied to vss, and the switches of main and dummy sit side by side in each slot (see
  Feedback network). The RD loads lie at 0.8 um pitch between two dummy strips whose ends are tied
  to vdd. LVS drops the shorted dummies.
- The CS pair holds ABBA seven times in one row, with every source on ``cs``. Its ``tm`` strap lies
  above the row by the ``pd`` track and its ``td`` strap below it by the ``pm`` track, with ``cs``
  between ``pm`` and ``pd``.
- The two sinks are drawn alike, each with its rppd on the same side and its gate strap below.
  Each low-gain sink and its source switch lie right of that sink's rppd; the dummy's copy, whose
  switch is held off, keeps ``in`` and ``ind`` loaded alike.
- The low-gain switches of main and dummy sit side by side in a slot below the ``fb`` slots and
  reach the ``in`` and ``ind`` spines on Metal5, with the smaller middle diffusion on ``fb``. One
  column between the two ``fb`` columns stays empty, which keeps ``fb`` to ``td`` coupling off
  the 3.5 fF that adjacent columns gave. ``lgb`` reaches the low-gain sink's switch on Metal5.
  Connecting the leg adds about 5.7 fF of wire to ``in`` and 2.3 fF to ``fb``, because ``in`` runs
  on the left edge and the ``fb`` columns stand 45 um to the right.

Ports
-----

Positions are label centres in um from the lower left corner of the outline.

========= ====== ============================ ======
Port      Edge   Position (x, y)              Metal
========= ====== ============================ ======
``in``    left   0.95, 52.48                  Metal3
``ctlm``  left   0.15, 14.74                  Metal2
``vdd``   both   0.30, 86.35 and 79.77, 86.35 Metal2
``vddi``  both   0.30, 84.72 and 79.77, 84.72 Metal2
``vss``   both   0.30, 70.78 and 79.77, 70.78 Metal2
``nbs``   bottom 15.46, 0.15                  Metal3
``ctlt``  bottom 50.76, 0.15                  Metal3
``trim0`` bottom 55.97, 0.15                  Metal3
``trim1`` bottom 60.37, 0.15                  Metal3
``trim2`` bottom 64.77, 0.15                  Metal3
``lg``    bottom 69.17, 0.15                  Metal3
``fb``    right  79.84, 46.98                 Metal5
``tm``    right  79.84, 68.28                 Metal2
``pm``    right  79.84, 77.40                 Metal2
``pd``    right  79.84, 78.70                 Metal2
========= ====== ============================ ======

The supply pins are 1 um tall, on the ends of 1 um Metal2 rails that cross the core. Each supply's
pins are joined inside the core, so one connection is enough; both sides are there for the level
above. vddi is a net of its own: the TIA inverters' sources and n-wells, the switches' n-wells and
the trim inverters.

Capacitance
-----------

``make layout-caps`` runs ``signoff extract signoff/core.toml sumrix_core`` and ``python3 -m
layout.net_caps build/extracted/sumrix_core.spice``. The extracted figure is the sum of every
capacitor on the net in the extracted netlist, to the supplies and to the other signals, and
includes the fringe between gate fingers and the strips beside them. Magic gives each resistor
body a node of its own, so the capacitance of the rsil and RD bodies is on none of these nets. In
the core ``td`` is both the dummy TIA's output and the far end of its network, so it is held
against ``fb`` and against ``tm``. Main against dummy side:

===== ======= ========== =========== ============ =========== ====================== =====================
Side  Net     Total (fF) To vdd (fF) To vddi (fF) To vss (fF) To the other side (fF) To other signals (fF)
===== ======= ========== =========== ============ =========== ====================== =====================
main  ``in``  32.05      0.00        8.36         9.26        4.60                   9.83
dummy ``ind`` 38.23      0.00        8.22         12.95       4.60                   12.45
main  ``fb``  12.85      0.00        0.59         3.56        1.83                   6.87
dummy ``td``  56.34      0.04        18.11        15.56       1.83                   20.81
main  ``tm``  45.46      0.23        16.14        15.37       4.43                   9.30
dummy ``td``  56.34      0.04        18.11        15.56       4.43                   18.22
main  ``pm``  16.11      0.10        0.06         1.66        0.88                   13.41
dummy ``pd``  15.85      0.11        0.41         1.15        0.88                   13.29
===== ======= ========== =========== ============ =========== ====================== =====================

The low-gain parts added about 6 fF to each input, 2.6 fF to ``fb`` and 2.5 fF to ``td``, against
26.1, 32.0, 10.3 and 53.8 fF before, mostly the leg switches' Metal5 wires to the spines and their
diffusion. The inputs see the same neighbours: each couples about 2.8 fF to its own TIA's output and 1.6 fF
to the other's. 4.3 fF of ``ind``'s 11.04 fF to vss comes with the cmim:
Magic extracts capacitance around its plates beside the cap_cmim device, whose model already counts
3 fF of edge. The rest of the difference between the inputs is ``ind``'s longer spine, which
reaches down to the lower sink and up to the topmost strap. Both inputs gained about 3.5 fF over the
single-Rf drawing (22.8 and 28.1 fF), from the longer spines and 1.3 fF more coupling between them.

``fb`` and ``td`` cannot match in the core, because ``td`` also carries the dummy inverters' drains
and the pair's gate. ``fb`` is the short column in the middle of the group and its Metal5 exit;
``td`` adds its column up to the wire above the group. ``fb`` is tied to ``tm`` at the top level, so
its 10.3 fF adds to the main TIA's output.

Against the loads that the schematic carried before the core was drawn, and the figures of the
single-Rf drawing:

======= ======================= ============== ====================== =====================
Net     Schematic estimate (fF) Extracted (fF) Single-Rf drawing (fF) Estimate from
======= ======================= ============== ====================== =====================
``in``  15                      32.0           22.8                   XCWI
``ind`` 15                      38.2           28.1                   XCWID
``tm``  20                      45.5           45.1                   XCWTM and XCWO of XTM
``td``  20                      56.3           44.3                   XCWTD and XCWO of XTD
``pm``  8                       16.1           15.3                   XCWM
``pd``  8                       15.8           15.0                   XCWD
``cs``  10                      61.3           55.5                   XCWS
======= ======================= ============== ====================== =====================

Most of ``tm`` and ``td`` sits in the device rows, where drain strips and their tracks run beside
the source strips and tracks, and in the wires to the right edge. ``cs`` carries the 80 fingers of
Mt, and its spine now crosses the network band. Magic also lumps the whole junction perimeter of
``cs``, ``sm`` and ``sd`` onto one tied-off dummy finger on each (for example ps = 368 um on a pair
dummy), counting it twice in the simulated netlist.

Checks
------

``signoff run signoff/core.toml`` finds no DRC error and an LVS match, and judges the ``core_ac``
bench on the extracted netlist. That bench drives the core from the photodiode fixture with ``fb``
tied to ``tm``, vddi tied to vdd, fixed levels on the control gates and the trim code that
``benches/trim.inc`` takes from the corner's rsil. The main TIA's bandwidth and peaking from ``in``
to ``tm`` are:

======= =============== ============== ========================= ========================
Corner  Extracted (GHz) Extracted (dB) Schematic, no wires (GHz) Schematic, no wires (dB)
======= =============== ============== ========================= ========================
tt      1.459           0.99           1.545                     0.57
ss_hot  1.013           0.86           1.097                     0.49
ff_cold 1.795           0.00           1.792                     0.00
======= =============== ============== ========================= ========================

The extracted columns are from ``signoff run signoff/core.toml``, the schematic columns from
``signoff sim signoff/core.toml core_ac --corner CORNER --schematic``. The rows ask for at least
1.0 GHz and at most 1.0 dB, so both pass with little margin: bandwidth at ss_hot and peaking at tt.
Removing every capacitor of one net from the extracted netlist shows where they come from. At
ss_hot, ``tm`` is worth 0.045 GHz, ``in`` 0.03 GHz and ``fb`` 0.02 GHz. At tt the capacitance on
``x`` raises the peaking by 0.11 dB, and that on ``in`` lowers it. With no capacitors at all the
extracted netlist reads 1.093 GHz at ss_hot, close to the schematic.

The planted fault ``tests/faults/crossed_pmos_gates.patch`` lands the main strap under the lower
PMOS row on the ``ind`` spine and the dummy strap over the upper PMOS row on the ``in`` spine. The
drawing still passes DRC and LVS catches it. The kit's
antenna deck finds nothing on the core::

    klayout -b -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/antenna.drc \
        -rd input=build/layout/sumrix_core.gds -rd report=antenna.lyrdb -rd threads=1

Every row of ``signoff/sumrix.toml`` simulates this extraction (capacitance only, ``parasitics =
"c"``), at every corner and in the mismatch samples. The cells around the core stay schematic with
their own wire loads. The figures of this paragraph were taken on the single-Rf drawing and have
not been repeated on the drawing with the trimmed networks. With ``--samples 0``: ac at ss_hot
0.920 GHz (0.914 on the drawing before), noise at ss_bcs_cold 373.4 nA (374.7), balance at tt 0.049 percent (the balance
bench holds no core). Before the supply filter, psr read -33.3 dB at tt and
-13.5 dB worst (ff_hot) on that drawing, against -14.6 dB on the drawing before. With ``in`` and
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
