The CSA core's layout
=====================

``csa_core`` is drawn by a script, ``layout/csa_core.py``, in the klayout
Python module with the kit's PCells (library SG13_dev): every transistor,
MIM capacitor, tap and via stack is a PCell, joined by straight wires and
rectangles. The script reads the devices, their sizes and nets from
``circuits/csa_core.spice`` each time it runs, so a new finger count or unit
count moves the floorplan with it; a device that it does not know stops it.

.. code-block:: sh

   make gds          # build/gds/csa_core.gds
   make layout_png   # doc/layout.png, from that GDS
   signoff run signoff/csa_core.toml

The sign-off configuration judges the drawn core alone: DRC in the kit's
KLayout decks, LVS against ``circuits/csa_core.spice``, capacitance-only
extraction, and the CSA loop with no detector on the extracted core (the
rest of the channel stays schematic in that bench). A planted fault, one
feedback-capacitor unit with the via under its bottom plate left out, must
fail LVS.

.. image:: layout.png
   :width: 100%

The picture is made by ``make layout_png`` from the GDS that ``make gds``
built from the netlist of the same commit (NWell light blue, Activ green,
GatPoly red, Metal1 to Metal4 blue, purple, teal and orange, MIM plates in
brown and gold, port names in black).

Floorplan
---------

From the bottom up on the left, and the capacitor array on the right:

Input row
   M1, then Mf among its 20 copies on one n-well, then the recovery switch
   XMSW on the substrate beside that well, with its own substrate tie. M1's
   fingers (10 um wide, L = 0.5 um) stand in one row, or in two rows above 64
   fingers; with 76 fingers there are two rows of 38, their gate bars face
   each other under one Metal1 bar, and each row has a dummy finger at each
   end. The input line runs under the Mf row on Metal2, from M1's gate bar to
   the injection units; a VDD line between it and the pz line above it
   shields it.

NMOS mirror
   The units of M2 with its two references (XMNP, XMBS) in one row of
   upright units (W = 2 um, L = 16 um), drains down to three Metal2 lines
   (fold, vbp, boost), sources up to a VSS bus with substrate ties.

Middle row
   C_L, the cascode M3, the boost device MB in its own n-well, C_B, the
   follower's NMOS XMSN, its sink group, and the follower's PMOS XMSP in an
   n-well tied to its source, ``out``. Metal4 tracks above them carry VDD,
   hiz, fold, boost, mid and vbp; the switch's gate rises to the boost
   track.

PMOS mirror
   The load units, the diode, XMPN and the follower's sink XMSPS (W = 18 um,
   L = 8 um) in one row along the top, sources down to a VDD bus with n-well
   ties, gates up to one Metal1 line, drains on Metal2 lines across the row.

Capacitor array
   A column of the seven injection units, six columns of the 8.11 um units
   (Cf and Cpz), and a ring of dummy units. ``out``, ``fb``, the injection
   plates and the ring leave it on Metal4 to the left, the input on Metal4
   downwards, and ``pz`` on TopMetal2 downwards.

Metal3 runs vertically and Metal4 horizontally between the blocks; VDD,
fold, vbp and boost rise at the left edge, and ``out``, ``fb`` and
``plate_big`` in a channel left of the array.

Matching
--------

.. list-table::
   :header-rows: 1

   * - group
     - arrangement (left to right)
     - dummies
   * - NMOS mirror, 30 units
     - 14 of M2, XMNP, XMBS, 14 of M2: M2's centroid on the row's centre,
       the two references half a pitch (1.5 um) either side of it
     - one at each end, all terminals on VSS
   * - PMOS mirror, 9 units
     - sink, load, sink, diode, load, XMPN, sink, load, sink: the load's and
       the sink's centroids on the centre, the diode and XMPN either side
     - one at each end, all terminals on VDD
   * - follower sink, 5 units of W = 4 um, L = 2 um
     - two of XMSNS, XMN2, two of XMSNS
     - one at each end, on VSS
   * - Mf and Mpz, 21 units
     - 10 of Mpz, Mf, 10 of Mpz, on one n-well
     - one at each end, on VDD
   * - M1
     - fingers in one or two rows
     - one finger at each end of each row, on VDD
   * - capacitor array
     - injection column: plate_small's unit in the middle row, plate_big's
       six around it; the two Cf units in the first big column, one row
       either side of the middle row; the 40 Cpz units in the other places
     - a ring of 32 units (30 big, 2 small) with both plates on VSS

The injection units' bottom plates meet outside the array rather than by
Metal5 straps in their column, so that the input's TopMetal1 straps pass
over no plate but their own. Dummy transistors have drain, gate and source
on one net, and dummy capacitors both plates on one net, so LVS drops them;
the extracted netlist keeps them.

The injection unit is 3.215 um square, on the 5 nm grid, in the netlist and
the drawing alike.

Size and extraction
-------------------

From ``signoff run signoff/csa_core.toml`` (M1 with 76 fingers, M2 with 28
units of 2 um):

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - outline (csa_core.area_um2)
     - 194.7 um by 101.3 um, 19,717 um2
   * - capacitor array
     - 80.6 um by 85.5 um
   * - extracted devices
     - 163 MOS (12 of them dummies), 83 MIM (32 of them dummies)
   * - wiring capacitance (csa_core.wiring_fF)
     - 872 fF in 78 capacitors

Couplings to the input in the extracted netlist (``signoff extract
signoff/csa_core.toml csa_core``): 64 fF to VDD and 14 fF to VSS, 19 fF to
fold (M1's gate bar beside its drains), 5.7 fF to pz (mostly the two Cf
units' top plates beside Cpz top plates), 2.7 fF to plate_big and 0.4 fF to
plate_small (0.45 fF and 0.41 fF for each injection unit), and 1.6 fF to fb.
Next to Cf (200 fF) the input's coupling to pz is 2.9%. ``fb`` and ``out``
share 17 fF; the channel joins the two.

CSA loop on the extracted core
------------------------------

The row ``csa_loop_no_detector_extracted`` of ``signoff run
signoff/csa_core.toml`` in the CI run of commit 6a11715, with the
schematic's margins from ``signoff sim signoff/csa_core.toml csa_loop
--schematic`` on commit ef2930d (the same circuit) for comparison:

.. list-table::
   :header-rows: 1

   * - corner
     - crossing, extracted (MHz)
     - margin, extracted (deg)
     - crossing, schematic (MHz)
     - margin, schematic (deg)
   * - tt
     - 10.0
     - 63.8
     - 11.2
     - 67.8
   * - ss, 0 C
     - 9.5
     - 61.3
     - 10.7
     - 65.6
   * - ss, 70 C
     - 9.0
     - 62.1
     - 10.2
     - 66.2
   * - ff, 0 C
     - 10.7
     - 66.2
     - 11.9
     - 69.7
   * - ff, 70 C
     - 9.7
     - 67.0
     - 10.9
     - 70.0

The wiring lowers the crossing by 10 to 11% and the margin by 3.0 to 4.3
degrees; the limit is 45 degrees.

The channel benches simulate Magic's netlist as it is extracted, one device
for each finger. A netlist with the fingers merged back was tried and
dropped, because the kit's model gives a merged device less gate
capacitance than its fingers (1.28 against 1.43 pF for M1), and it read the
no-detector margin 5.5 degrees high.
