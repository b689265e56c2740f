Primitives
==========

Every primitive is a Python class that checks its parameters, adds Magic Tcl to a
``cuecell.magic.TclScript`` and leaves the drawing to the kit's own generators.
``cuecell.magic.run`` runs the script with ``magic -dnull`` and the kit's
magicrc in a folder of its own, writes the ``.mag`` files and a GDS, and fails
with Magic's message when Magic complains on stderr, when the Tcl raises, or
when the cell's own Magic DRC count (style ``drc(full)``) is not zero. The
library and structure dates of the GDS are cleared after the write, so two
builds of one source give the same bytes.

Coordinates are integers in Magic's internal unit of 5 nm.

Common-centroid pair
--------------------

``CommonCentroidPair(device, w, l, pattern, devices, rail)`` places unit
devices of one kind from a pattern string. Each letter of the pattern is one
unit of the device that ``devices`` maps it to, and rows are joined by ``/``
(``ABBA``, ``AB/BA``, ``ABBAABBA``). Every unit is its own generator device
with ``nf 1`` and ``guard 0``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Rule
   * - ``device``
     - ``nfet_01v8``, ``nfet_01v8_lvt``, ``pfet_01v8`` or ``pfet_01v8_lvt``
   * - ``w``, ``l``
     - at least the kit minimum (W 0.42 µm, L 0.15 µm, L 0.35 µm for
       ``pfet_01v8_lvt``), on the 0.005 µm manufacturing grid and a multiple
       of 0.01 µm
   * - ``pattern``
     - rows of equal length in capital letters, every letter with a device
       and every device with a unit, ``D`` reserved, and the centroids of all
       devices on one point
   * - ``rail``
     - the net of every dummy terminal and of the body taps

The 0.01 µm rule comes from the generator. Given a size that is an odd
multiple of 0.005 µm, it draws the device rounded to 0.01 µm and says nothing,
so a W of 6.915 µm and an L of 1.005 µm were drawn exactly like 6.92 µm and
1.01 µm, and the layout would no longer match its schematic.

Dummies are placed at both ends of every row and, for a two-dimensional
pattern, as a full row above and below. Rows alternate in orientation. An
upright row has its source and drain contacts facing up and its gate contacts
facing down, and the next row is mirrored, so gate channels and source-drain
channels alternate down the array. The source of every unit is on its left
and its drain on its right.

Each row has its own metal2 tracks on each side, one per net, and every
source, drain and gate strip runs in metal1 from its device to the track of
its net. A net with tracks in several channels is joined by a metal1 column at
the right of the array. A substrate tap strip (an n-tap strip in an n-well for
pfets) runs under every downward gate channel and is tied to the rail tracks
beside it at both ends, so every diffusion lies within the unit width and one
gate channel of a tap, well inside the 15 µm of rule LU.2 for the sizes drawn
here.

Matched sets
~~~~~~~~~~~~

A pair declares its devices as one matched set. The members are told apart by
the gate when every member has its own gate net, otherwise by the drain. A set
whose members share both is refused. The build writes the declaration to
``build/layout/CELL/CELL.matched.json``, which the ``match`` testbench reads.

Guard ring
----------

``GuardRing(box, tap, net, width=0.41, enclose=None)`` draws a closed ring
outside ``box`` (in µm). ``tap`` is ``p`` for a substrate ring or ``n`` for an
n-tap ring, whose n-well covers the ring and the whole box. Tap diffusion,
local interconnect and metal1 run the full length at the same width, and the
contacts run along the centre line of each side, stopped 0.55 µm short of the
corners so that the cut arrays never meet there. The width must be at least
0.23 µm. When ``enclose`` is given, the box must hold it with 0.3 µm to spare
on every side.

``strap`` extends a metal2 track to the left side of the ring and drops a via
there, which is how a cell ties its pair's rail to the ring.

Cascode mirror
--------------

``CascodeMirror(unit, cascode_unit, members, cascodes, rail, pattern=None)``
places a reference and its outputs in one row and each member's cascode
directly beside it in a second row, so that every cascode shares the centroid
of the unit it sits on. ``unit`` and ``cascode_unit`` are ``(device, w, l)``
and are checked as the pair's sizes are. The two rows may differ in W, L and
device but not in polarity. Units take a common column pitch set by the longer
L, and a dummy closes both ends of both rows. A member without a cascode (M2
of the pMOS mirror, whose drain is X) gets a dummy cascode over each of its
units, so the second row sees the same neighbours everywhere.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Rule
   * - ``members``
     - ``(letter, Terminals, units)`` for the reference first and then each
       output, all on one gate net, each with a drain of its own off the rail,
       and each output a whole multiple of the reference's units
   * - ``cascodes``
     - a member letter to the ``Terminals`` of its cascode, whose source must
       be that member's drain and whose drain must be its own
   * - ``pattern``
     - one row (no ``/``) with the members' unit counts and a common centroid,
       or none for the mirror-symmetric row the class chooses
   * - ``rail``
     - the net of every dummy terminal, the bodies and the guard ring

Without a pattern, the row is built from its middle outwards, taking in turn
the member with the largest share of its units still to place. A member with
an odd count takes the middle unit, so a row can hold only one such member and
a ratio such as 1:3 is refused. The row for 2:2:2 is ``ABCCBA`` and for 1:8 is
``BBBBABBBB``.

The mirror declares two matched sets. The members are told apart by the drain.
The cascodes form a second set when there are two or more of them, and they
must then share a gate.

The units are routed as the pair's are. The first row is upright, with source
and drain tracks above it and gate tracks below, and the cascode row is
mirrored under it, so the two gate channels meet with a tap strip between them.
A net that appears in both rows (the drain of an output and the source of its
cascode) is joined by a metal1 column at the right of the array.
``cuecell.cells.mirror_in_ring`` reads the members and cascodes from the
schematic netlist, checks that every cascode has as many units as its member,
and puts the array in a guard ring on the rail.

Cells of gm_cell
----------------

``design/gm_cell/layout.py`` places a pair inside a guard ring for each cell,
with the sizes read from the xschem netlist by instance name.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Unit W / L (µm)
     - Units each
     - Pattern
     - Ports
   * - ``gm_input_pair``
     - M1A, M1B (nfet_01v8)
     - 2.8 / 8.4
     - 2
     - ``ABBA``
     - XA XB INP INN VSS
   * - ``gm_regulator_pair``
     - M3A, M3B (nfet_01v8)
     - 12.5 / 8
     - 8
     - ``ABBAABBAABBAABBA``
     - YA YB VCON XA XB VSS

The sizes come from the half-circuit study. M1 has W/L = 2/3 (47 µm² each) and
M3 has W/L = 12.5 (800 µm² each), for weak inversion at Io = 1.4 µA.

Sign-off
~~~~~~~~

``signoff run signoff/primitives.toml`` gave SIGNOFF PASS with the figures
below, on 2026-12-21 in the run that ``make test`` makes, with the sizes of the
half-circuit study.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - systematic mismatch, gm_input_pair (%)
     - 0.020623
     - 0.016397
     - 0.028276
   * - systematic mismatch, gm_regulator_pair (%)
     - 0.001416
     - 0.001886
     - 0.000479
   * - area, gm_input_pair (µm²)
     - 586.48
     -
     -
   * - area, gm_regulator_pair (µm²)
     - 3292.1
     -
     -

The ``match`` testbench biases the input pair at INP = INN = 1.0 V with both
drains at 0.1 V, and the regulator pair with both sources at 0.1 V, both
drains at 0.6 V and VCON at 0.624 V (about Io = 1.4 µA a member at tt). It prints
each member's drain current, and ``python3 -m cuecell.match`` prints the worst
of 100 (max - min) / mean over every set. ngspice prints six significant
digits, so a set that matches to better than about 0.001 % reads 0.
