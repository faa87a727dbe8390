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

From ``signoff run signoff/csa_core.toml`` on commit 85e3042 (M1 with 76
fingers, M2 with 28 units of 2 um):

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - outline (csa_core.area_um2)
     - 194.9 um by 101.3 um, 19,741 um2
   * - capacitor array
     - 80.8 um by 85.7 um
   * - extracted devices
     - 163 MOS (12 of them dummies), 83 MIM (32 of them dummies)
   * - wiring capacitance (csa_core.wiring_fF)
     - 898 fF in 100 capacitors

Couplings to the input in the extracted netlist (``signoff extract
signoff/csa_core.toml csa_core``): 64 fF to VDD and 14 fF to VSS, 19 fF to
fold (M1's gate bar beside its drains), 5.8 fF to pz (mostly the two Cf
units' top plates beside Cpz top plates), 2.7 fF to plate_big and 0.4 fF to
plate_small (0.45 fF and 0.41 fF for each injection unit), and 1.6 fF to fb.
Next to Cf (200 fF) the input's coupling to pz is 2.9%. ``fb`` and ``out``
share 16 fF; the channel joins the two.

CSA loop on the extracted core
------------------------------

The row ``csa_loop_no_detector_extracted`` of ``signoff run
signoff/csa_core.toml`` on commit 85e3042, with the schematic's margins
from ``signoff sim signoff/csa_core.toml csa_loop --schematic`` on the same
commit for comparison:

.. list-table::
   :header-rows: 1

   * - corner
     - crossing, extracted (MHz)
     - margin, extracted (deg)
     - crossing, schematic (MHz)
     - margin, schematic (deg)
   * - tt
     - 10.0
     - 64.1
     - 11.2
     - 68.0
   * - ss, 0 C
     - 9.5
     - 61.5
     - 10.7
     - 65.9
   * - ss, 70 C
     - 9.0
     - 62.4
     - 10.2
     - 66.5
   * - ff, 0 C
     - 10.6
     - 66.6
     - 11.9
     - 69.9
   * - ff, 70 C
     - 9.7
     - 67.4
     - 10.9
     - 70.2

The wiring lowers the crossing by 10 to 12% and the margin by 2.9 to 4.4
degrees; the limit is 45 degrees.

The channel benches simulate Magic's netlist as it is extracted, one device
for each finger. A netlist with the fingers merged back was tried and
dropped, because the kit's model gives a merged device less gate
capacitance than its fingers (1.28 against 1.43 pF for M1), and it read the
no-detector margin 5.5 degrees high.


The channel's layout
====================

``maaqfe_channel`` is the whole channel as one hard macro. Its script,
``layout/maaqfe_channel.py``, reads the seven leaves from the GDS files that
``make gds`` writes, places each leaf cell as an instance, and joins them
with straight wires between named pins. Each leaf brings its ports to its
top or bottom edge as labelled Metal3 stubs, and the script reads the pins
from those labels, so a leaf that moves a pin moves its wires with it. The
wires run on Metal3 across the gaps between the rows and on Metal4 up and
down, over the leaves where needed, because the leaves keep Metal4 free.

.. code-block:: sh

   make gds           # the leaves, build/gds/maaqfe_channel.gds, and the XOR check
   make channel_png   # doc/channel.png, from that GDS
   signoff run signoff/maaqfe_channel.toml

``make gds`` compares every placed leaf with its own GDS by XOR
(``layout/xor_check.py``) and stops on the first difference. Each leaf
keeps its own cell names, so a leaf's sub-cells can't merge with another
leaf's on reading.

.. image:: channel.png
   :width: 60%

The picture is made by ``make channel_png`` (colours as in the core's
picture above; the input is at the bottom edge, the digital pins at the
top edge).

Floorplan
---------

The leaves stand in five rows, from the bottom edge up:

.. list-table::
   :header-rows: 1

   * - row
     - leaf
     - placement
     - reason
   * - 1
     - ``csa_core``
     - 0.66 um from the left edge
     - ``in`` on the bottom edge, toward the pixel; every other port of
       the core leaves at its top edge
   * - 2
     - ``shaper``
     - centred, ``pz`` down
     - ``pz`` runs from the core's top edge straight into the shaper's
       bottom edge (47 um of track); ``ga`` and ``fb`` are joined in the
       gap above it
   * - 3
     - ``bias_filter``
     - centred, pins up
     - ``vbn`` rises from the core over the shaper
   * - 4
     - ``reset_bias``
     - centred, upside down
     - ``vgf`` faces the core, ``ib`` faces ``bias_ref``
   * - 5
     - ``disc``, ``bias_ref``, ``inject``
     - left to right, sharing the top edge of the row, all upside down
     - ``hit``, ``inj_small`` and ``inj_big`` face the channel's top edge,
       as far from the input as the channel allows; ``bias_ref``'s outputs
       face the blocks that they feed

The digital nets (``hit``, ``inj_small``, ``inj_big``, ``test_level``) and
``VDDD`` stay in the top row and the two gaps beside it. The nearest of
them, ``test_level``'s track under the top row, lies more than 170 um above
``csa_core``, and none runs beside or over ``in``, ``out``, ``fb``, ``pz``
or the shaper's ``vg``. ``shaped`` and ``vth`` leave at the top-left corner,
33 um from ``hit``.

Wiring
------

Each gap between two rows holds Metal3 tracks, one for each net that changes
x there. A pin's stub is carried 0.9 um into the gap, where a via takes it to
Metal4, which runs to the net's track. Nets that join leaves in different
rows run on Metal4 at the x of one of their pins, or beside it: ``vgf`` and ``vbn`` from
the core's pins, the injection plates from the core's pins to the top row,
``shaped`` and ``ib_shaper`` from the shaper's pins. Signal wires are
0.5 um wide on a 1.1 um track pitch.

``VDD`` and ``VSS`` are 2 um Metal3 straps across the whole width in every
gap where a leaf has a supply pin, joined by one 2 um Metal4 vertical each
along the channel's sides (``VDD`` at x = 0.3 to 2.3 um, ``VSS`` at 194.0 to
196.0 um). ``VDDD`` is a strap of its own in the top gap, for ``disc`` and
``inject`` only. Every strap reaches both side edges, so channels placed
side by side at a pitch of 196.3 um join their supplies by abutment. Two
channels side by side (commit 85e3042) were run through the kit's three
KLayout decks with the settings that sign-off uses, with no violation.

Sign-off's LVS merges R2's ten series segments, which would leave R2's nine
joins unnamed in the flat extraction. The top cell therefore labels them
``xshaper_r2s1`` to ``xshaper_r2s9`` on Metal1, the names that the pulse
bench's operating-point hints use.

Pins
----

Every pin is a labelled Metal3 shape on the outline, in the top cell.

.. list-table::
   :header-rows: 1

   * - pin
     - edge
     - position (um)
   * - ``in``
     - bottom
     - x = 106.86
   * - ``vth``
     - top
     - x = 3.30
   * - ``shaped``
     - top
     - x = 4.60
   * - ``hit``
     - top
     - x = 37.94
   * - ``inj_small``
     - top
     - x = 124.47
   * - ``inj_big``
     - top
     - x = 127.35
   * - ``test_level``
     - top
     - x = 133.06
   * - ``VDD``
     - left and right
     - y = 105.78, 239.60, 278.83, 373.64 (2 um straps)
   * - ``VSS``
     - left and right
     - y = 108.38, 242.20, 276.23, 376.24 (2 um straps)
   * - ``VDDD``
     - left and right
     - y = 378.84 (2 um strap)

The signal pins are 0.8 um wide.

Sign-off of the extracted channel
---------------------------------

The figures in this section come from ``signoff run
signoff/maaqfe_channel.toml`` on commit 85e3042, which extracts the whole
channel flat from its GDS (capacitance only) and simulates that netlist.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - outline (maaqfe_channel.area_um2)
     - 196.3 um by 381.1 um, 74,818 um2
   * - DRC, LVS
     - no violation; 248 devices and 10 ports match
   * - extracted devices
     - 538 MOS and 101 MIM, one device for each finger and unit
   * - wiring capacitance (maaqfe_channel.wiring_fF)
     - 3,038 fF in 835 capacitors
   * - planted fault (``tests/faults/channel_via.patch``)
     - caught by LVS: the shaper's ``pz`` pin left without its via to the
       ``pz`` track

The row ``charge_gain_drawn_channel`` is the pulse bench's gain for a
90,000-electron event with 50 pF at the input, on the extracted channel.
Its limits are 16.64 to 24.97 mV/fC.

.. list-table::
   :header-rows: 1

   * - corner
     - peak (mV)
     - peaking time (us)
     - charge gain (mV/fC)
   * - tt
     - 301.3
     - 1.033
     - 20.90
   * - ss, 0 C
     - 285.7
     - 1.392
     - 19.82
   * - ss, 70 C
     - 275.1
     - 1.251
     - 19.08
   * - ff, 0 C
     - 319.9
     - 0.798
     - 22.19
   * - ff, 70 C
     - 293.1
     - 0.730
     - 20.32

Couplings to the input
----------------------

A coupling C from a digital net to ``in`` injects C times 1.2 V at each of
its edges, about 7.5 electrons for each aF. The extracted netlist of the
same run (``build/signoff/maaqfe_channel/netlists/maaqfe_channel.spice``, or
``signoff extract signoff/maaqfe_channel.toml maaqfe_channel``) gives:

.. list-table::
   :header-rows: 1

   * - net
     - coupling to ``in`` (fF)
     - electrons per edge at 1.2 V
   * - ``hit``
     - 0
     - 0
   * - ``inj_small``
     - 0
     - 0
   * - ``inj_big``
     - 0
     - 0
   * - ``test_level``
     - 0
     - 0
   * - ``VDDD``
     - 0
     - 0

The extraction keeps every coupling capacitor, however small (the netlist
holds 2 aF from ``in`` to the core's ``vbp``), so these zeros are not
rounded. The same netlist has no coupling either from a digital net to
``out``, ``pz`` or the shaper's ``vg``. The largest couplings of ``VDDD`` to
an analog net are 0.31 fF to ``shaped`` and 0.30 fF to ``vth``, where their
pins cross the ``VDDD`` strap in the top gap. ``in`` itself couples to
nothing that the channel draws: its couplings are those of the extracted
core (64 fF to ``VDD``, 19 fF to ``fold``, 14 fF to ``VSS``, 5.8 fF to
``pz``, 2.7 fF each to ``plate_big`` and to ``out``, which the channel joins
to ``fb``).
