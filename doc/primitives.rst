Primitives
==========

Every primitive is a Python class that checks its parameters, adds Magic Tcl to a
``cuecell.layout.magic.TclScript`` and leaves the drawing to the kit's own generators.
``cuecell.layout.magic.run`` runs the script with ``magic -dnull`` and the kit's
magicrc in a folder of its own, writes the GDS and the ``.mag`` files of the
top cell and of the units it generated, and fails
with Magic's message when Magic complains on stderr, when the Tcl raises, or
when the cell's own Magic DRC count (style ``drc(full)``) is not zero. The
library and structure dates of the GDS are cleared after the write, so two
builds of one source give the same bytes.

The GDS is written before the DRC check. After a ``drc(full)`` check, Magic
8.3.629 wrote the res_high_po segments without their RPM layer (86/20), and
LVS then read every segment as a res_generic_po.

A fixed cell of the kit, such as ``sky130_fd_pr__rf_pnp_05v5_W0p68L0p68``, is
never written back. Magic locks every ``.mag`` file that it reads, and a second
build that read the same kit cell opened it read-only and failed with ``Could
not write file``. Writing it back also rewrote the file under ``$PDK_ROOT``
whenever the build could.

Coordinates are integers in Magic's internal unit of 5 nm.

The package has three parts. ``cuecell.layout`` draws (the kit table, the Tcl
writer, the primitives and the cells built from them), ``cuecell.checks``
reads what was drawn (declarations, the geometry and unit-size checks, the
``match`` post-processing), and ``cuecell.analysis`` runs and reads ngspice
(sizing, the loop and wake-up measurements, the half-circuit study). The
netlist reader in ``cuecell.netlist`` serves all three. Every primitive takes
its metal routing (track and via sizes, ``via``, ``bounding_box`` and
``label_tracks``) from ``cuecell.layout.routing`` and its pattern check from
``cuecell.layout.pattern``. Kit rules that more than one primitive draws to,
such as the 0.18 µm n-well enclosure of p-diffusion and n-tap, and the one
W and L check of every MOS unit, are in ``cuecell.layout.kit``.

When the package was split, the nine cells were rebuilt and compared with the
GDS of the commit before. Seven were byte-identical. In ``gm_pmos_mirror`` and
``gm_io_sources`` the array's own n-well had been drawn 0.2 µm around the
array, against 0.18 µm in the guard ring. Both now use the kit's 0.18 µm, so
the array box, and the n-tap ring around it, moved 0.02 µm inward on the
left, right and bottom sides. Both cells sign off as before.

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

Every source, drain and gate strip ends 50 nm inside the pad it reaches, on
the side that faces its track. The generator's gate pad of an nfet lies
0.16 µm from the source and drain pads, and a gate strip run on through it came
within met1.2 of them at every L below 0.35 µm. The pair and the mirror draw
every size they accept clean in Magic's full rules, down to W 0.42 µm and
L 0.15 µm (L 0.35 µm for ``pfet_01v8_lvt``). A scan of the four kinds at seven
widths from 0.42 to 12.5 µm and eleven lengths from 0.15 to 20 µm drew all 560
accepted pairs and mirrors clean. ``signoff/limit_cases.toml`` signs off
nfet_01v8 and nfet_01v8_lvt pairs and 1:2:2:2 cascode mirrors at the least
size, drawn from ``tests/cases/limit_cells``.

In the limit mirrors the source track of the one-unit reference carries half
the current of the two-unit outputs, so the wire resistance of the shared
tracks parts the members as the current rises. The limit testbench runs about
1 µA a unit at tt and reads 0.078 % at ff_cold. At 2.2 µA a unit the same
cells read 0.087 % at tt and 0.17 % at ff_cold, over the 0.1 % row, and with
capacitance-only extraction exactly 0 %. A ratioed mirror at a few µA a unit
must therefore have its source routing sized for the ratio.

A build that fails, in Magic or after it, removes its GDS, its ``.mag`` files
and its declaration, and keeps the Tcl script and ``magic.out``.

Matched sets
~~~~~~~~~~~~

A pair declares its devices as one matched set. The members are told apart by
the gate when every member has its own gate net, otherwise by the drain. A set
whose members share both is refused. The build writes the declaration to
``build/layout/CELL/CELL.matched.json``, which the ``match`` testbench and the
geometry check read. The declaration also lists the cell's guard rings by net
and tap type.

Resistor string
---------------

``ResistorString(device, length, pattern, resistors, rail, taps=())`` places
equal res_high_po segments side by side in one or more rows and joins them into
resistors. Each letter of the pattern is one segment of the resistor that
``resistors`` maps it to, and rows are joined by ``/`` as for the pair. Every
segment is its own generator device with ``nx 1``, ``m 1`` and ``guard 0``, and
segments are placed at the generator's own pitch, the device width plus
0.48 µm.

A ``Resistor(name, nets, parallel=0)`` lists its nets in order along its chain,
from one end through every joint to the other end, so a resistor of n segments
in series has n + 1 nets. With ``parallel=n`` it has two nets, and all n
segments join them.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Rule
   * - ``device``
     - ``res_high_po_0p35``, ``res_high_po_0p69``, ``res_high_po_1p41``,
       ``res_high_po_2p85`` or ``res_high_po_5p73``, with or without the
       ``sky130_fd_pr__`` prefix
   * - ``length``
     - at least 0.51 µm, on the 0.005 µm manufacturing grid and a multiple of
       0.01 µm
   * - ``pattern``
     - rows of equal length in capital letters, every letter with a resistor
       and every resistor with a segment, ``D`` reserved, the centroids of all
       resistors on one point, and as many segments of each resistor as its
       nets give
   * - ``resistors``
     - distinct names, no net twice along one chain, no net on the rail, and
       every joint a net of its own resistor only (ends may be shared, which
       is how resistors form a string)
   * - ``rail``
     - the net of every dummy segment and of the guard ring
   * - ``taps``
     - joints of series resistors, each brought out as a port

The generator accepts a length of 0.5 µm, but it draws the resistor body
0.16 µm shorter than the length, and a 0.34 µm body fails Magic's 0.35 µm
minimum xhrpoly width (P+ poly.1a), so the least length is 0.51 µm. Given a
length that is an odd multiple of 0.005 µm, the generator rounds it to 0.01 µm
(10.005 µm was drawn and extracted as 10.01 µm).

Drawing
~~~~~~~

A dummy segment is placed at both ends of every row, with both heads on the
rail. Each row has a channel of metal2 tracks over the heads at its top and
another over the heads at its bottom. The segments of a series chain alternate
in direction, so two segments of one resistor that follow each other in a row
meet at one end, and every joint is a single track in one channel. A chain
runs through its segments in reading order or in reverse, whichever gives less
track length, which puts the joint between two resistors of a string on
neighbouring segments.

The rail takes the innermost track of every channel, and the other tracks are
packed onto as few levels as their spans allow, at a pitch of 0.6 µm. Three
levels lie over the 2.1 µm metal1 pad of a head, where each via sits on the
pad. A further level is reached by a metal1 strip from the pad. A net with pads
in more than one channel, such as a chain that continues in the next row, is
joined by a metal1 column to the right of the array.

The array sits in a p-tap ``GuardRing`` on the rail, 0.5 µm clear of every
shape and so beyond the 0.48 µm resistor to diffusion spacing (poly.9). The
ring ties the substrate, which is the body of res_high_po, to the rail, and
every rail track is strapped to its left side. Each port is labelled on the
first metal2 track of its net.

Segments from the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``string_in_ring`` builds a string from schematic segments. A resistor NAME is
drawn from the instances NAME_1, NAME_2 and so on, each a kit resistor with the
segment length and ``m=1``. The chain is followed from the first end that the
layout script names to the last, and the count of segments found must equal
the count in the pattern. A segment with ``m`` other than 1, another length or
model, or its body off the rail is refused, as is a chain that branches, breaks
or ends on another net. Schematic ports other than the ends and the rail are
taps. netgen merges series resistors before it compares them, so LVS checks the
total length of each resistor.

A string of two or more resistors declares them as one matched set of kind
``res``, told apart by their ends. Each member names its two ends and its body
(the rail).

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
``cuecell.layout.cells.mirror_in_ring`` reads the members and cascodes from the
schematic netlist, checks that every cascode has as many units as its member,
and puts the array in a guard ring on the rail.

Unit MiM array
--------------

``MimArray(device, w, l, pattern, capacitors, bottom)`` places equal units of
``sky130_fd_pr__cap_mim_m3_1`` in rows and columns from a pattern string and
assigns them to one or two capacitors. The capacitors have separate top plates
and a common bottom plate. Each letter of the pattern is one unit of the
capacitor that ``capacitors`` maps it to as ``Plates(name, top, bottom)``, and
every unit is its own generator device with ``nx 1 ny 1``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Rule
   * - ``device``
     - ``cap_mim_m3_1``
   * - ``w``, ``l``
     - 2 to 30 µm (the generator's limits), on the 0.005 µm manufacturing
       grid and a multiple of 0.01 µm
   * - ``pattern``
     - rows of equal length in capital letters, every letter with a
       capacitor and every capacitor with a unit, ``D`` reserved, and the
       centroids of both capacitors on one point
   * - ``capacitors``
     - one or two, each with a name and its own top net, and every bottom
       net equal to ``bottom``
   * - ``bottom``
     - the net of the common bottom plate and of every dummy

The generator draws the cap from its half width and half length, so a size
that is an odd multiple of 0.005 µm is rounded as it is for the pair. A W of
4.005 µm was drawn 4.01 µm wide.

``mim_array(cell, devices, ports, members, pattern, bottom, set_name)`` builds
the array from schematic devices. Every member must be a ``cap_mim_m3_1`` with
the same W and L, its unit count ``m`` must equal its units in the pattern,
and the cell's ports must be exactly the top nets and the bottom net.

Layout
~~~~~~

A ring of dummy units surrounds the pattern, a column at each end and a full
row above and below. Every unit keeps the generator's orientation, with the
via3 contact of its bottom plate and the metal4 strip over it on the right.
Units in a row abut, so the metal3 bottom plates of a row form one plate.
Rows are 2.28 µm apart between cap edges. Metal3 fills the row gaps inside the
two dummy columns and joins the rows, and the bottom port is labelled on the
first of these fills.

The top plate of each active unit is extended on metal4 into a row gap,
downward for the first capacitor in letter order and upward for the second,
and meets a 0.4 µm metal4 track along the row. The first capacitor's tracks
end in a metal4 column left of the array and the second capacitor's in a
column right of it, and each column carries its capacitor's top port label.
A row gap thus holds the first capacitor's track of the row above and the
second capacitor's track of the row below, and no track crosses a tap of the
other capacitor. Metal4 keeps 0.4 µm from the plates, which are wider than
3 µm (met4.5a, met4.5b). Each dummy has its plate joined on metal4 to its own
bottom-plate strip, so both of its terminals are on the bottom net and LVS
drops it.

The top plates stay on metal4 because Magic does not stack via4 on a cap
contact, and the whole plate of a unit is cap contact.

The unit extents that the routing uses are in ``cuecell.layout.mim.unit_shapes``.
They were read from units saved by the generator at sizes from 2 to 30 µm,
and a test compares them with the unit that each Magic build saves.

Matched sets
~~~~~~~~~~~~

An array of two capacitors declares one set of kind ``cap``, told apart by the
top plate. An array of one capacitor declares none.

Unit value
~~~~~~~~~~

The kit model gives a unit ``sw_cap_mim_ca (W + sw_cap_mim_dw)(L +
sw_cap_mim_dw)``, which is 2 fF/µm² × 7.9 µm × 7.9 µm = 124.82 fF at tt and
998.6 fF for eight units. A test simulates one kit unit of this size at tt and
gets the same value within 0.01 %. The generator's own terms (2 fF/µm² of area
and 0.19 fF/µm of perimeter) give 126.01 fF, about 1 % more.

pnp array
---------

``PnpArray(device, pattern, devices, rail)`` places units of a kit pnp from a
pattern string inside one ring of dummy units. The pattern follows the pair's
rules, and ``centred_pattern(ratio)`` writes the square pattern of a 1:ratio
pair with the single unit ``A`` in the middle and the other units ``B`` around
it (``BBB/BAB/BBB`` for 1:8). Each letter maps to a
``PnpTerminals(name, emitter, base, collector)``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Rule
   * - ``device``
     - ``pnp_05v5_W0p68L0p68`` or ``pnp_05v5_W3p40L3p40``, whose size the kit
       fixes
   * - ``pattern``
     - as for the pair, with the centroids of all devices on one point
   * - ``devices``
     - base and collector on the rail, every emitter on a net of its own, and
       no more devices than emitter tracks fit between two rows of units (4
       for W0p68L0p68, 5 for W3p40L3p40)
   * - ``rail``
     - the net of the substrate, of every collector and base and of every
       dummy terminal
   * - ``ratio``
     - a whole number with 1 + ratio the square of an odd side of 3 or more
       (8, 24, 48)

``pnp_array(cell, devices, ports, members, pattern, rail, set_name)`` draws a
cell from schematic devices. The members must use one kit model with three
terminals (collector, base, emitter), the pattern must hold exactly ``m``
units of each, and the cell's ports must be the emitters and the rail.

Units and pitch
~~~~~~~~~~~~~~~

Every unit is the kit's own cell (``sky130_fd_pr__rf_pnp_05v5_W0p68L0p68``,
3.98 µm square), placed by ``magic::gencell sky130::sky130_fd_pr__pnp_05v5_W0p68L0p68``
with the box at the unit's corner. ``sky130::fixed_draw`` places the kit cell
with ``getcell`` at the box of the edit cell. ``magic::gencell_makecell`` opens
a new cell before it calls the drawing procedure, so the box is not in that
cell, Magic prints an error and the new cell stays empty. Each unit is
therefore placed by ``magic::gencell``, which puts the kit cell itself into the
top cell. Instances are named after their device (``Q8_3``, ``dummy_12``).

Units are placed at the generator's array step (3.72 µm for W0p68L0p68,
6.44 µm for W3p40L3p40). At this pitch the collector rings of neighbours abut
and merge, and the bases (n-well) are 1.27 µm apart, the minimum n-well
spacing. At the cell's own width of 3.98 µm the collector taps would be
0.26 µm apart, and Magic reported diff/tap.3 errors there. A 1:8 array with its
dummies is 5 × 5 units and 18.86 µm on each side (4 × 3.72 + 3.98 µm).

Ties and routing
~~~~~~~~~~~~~~~~

In every unit, local interconnect joins the base ring to the collector ring
on all four sides. In every dummy, local interconnect also joins the emitter
to the base ring, so all three terminals of a dummy are on the rail and LVS
drops it. A metal1 rail with contacts runs on the outer collector ring of the
array and carries the rail's label on its left side.

Each emitter pad has a metal1 strip to a metal2 track of its net in the
channel between two rows of units. Rows in the upper half of the pattern use
the channel above them, the others the channel below, and the middle row of an
odd count goes up. A net with tracks in several channels is joined by a metal1
column in the channel between the last pattern column and the right-hand
dummies. Every emitter is labelled on its top track.

Matched set
~~~~~~~~~~~

The array declares its devices as one set of kind ``pnp``, told apart by the
emitter, with each member's emitter, base and collector nets.

Emitter voltages
~~~~~~~~~~~~~~~~

The emitter voltages were compared with a hand calculation at tt on the schematic
(``tests/cases/pnp/delta_vbe.sp``, 1 µA into each emitter). The run gave
V_BE1 - V_BE8 = 56.70 mV, against 53.78 mV for V_T ln 8. The difference
comes from the model. n_F = 1.028 gives 55.29 mV, the base charge from
I_KF = 33 µA and V_AR = 4.3 V adds 1.26 mV, and r_E = 219 Ω adds 0.19 mV,
which gives 56.74 mV. The test holds the run within 0.5 % of that figure.

Cells of gm_cell
----------------

``design/gm_cell/layout.py`` draws each matched group of the core and the load
capacitor as a primitive cell of its own, with the sizes read from the cell's
xschem netlist by instance name. The core schematic places the cells, so the
study and the layout read one set of sizes. Each side's output mirrors are one
cell placed twice.

.. list-table::
   :header-rows: 1

   * - Cell
     - Primitive
     - Devices
     - Unit (µm)
     - Units each
     - Pattern
     - Ports
     - Size (µm)
   * - ``gm_input_pair``
     - pair
     - M1A, M1B (nfet_01v8)
     - W 2.8, L 8.4
     - 2
     - ``ABBA``
     - XA XB INP INN VSS
     - 59.42 × 9.87
   * - ``gm_regulator_pair``
     - pair
     - M3A, M3B (nfet_01v8)
     - W 12.5, L 8
     - 8
     - ``ABBAABBAABBAABBA``
     - YA YB VCON XA XB VSS
     - 163.22 × 20.17
   * - ``gm_pmos_mirror``
     - cascode mirror
     - M2, M4, M9 with cascodes M6, M7 (pfet_01v8_lvt)
     - W 8.5, L 10 (cascodes W 4, L 1)
     - 2
     - ``ABCCBA``
     - Y VCP X P Q OUT N VDD
     - 92.43 × 25.06
   * - ``gm_nmos_mirror``
     - cascode mirror
     - M10, M11 with cascode M12 (nfet_01v8)
     - W 4, L 10 (cascode W 4, L 1)
     - 2
     - ``ABBA``
     - VCN N R OUT VSS
     - 70.22 × 18.36
   * - ``gm_io_sources``
     - pair
     - M5A, M5B, M5R (pfet_01v8)
     - W 3.3, L 20
     - 2
     - ``ABCCBA``
     - G5 SA SB SR VDD
     - 171.23 × 10.72
   * - ``gm_cm_sense``
     - resistor string
     - R1_1 to R1_18, R2_1 to R2_18 (res_high_po_0p35)
     - L 27
     - 18
     - ``ABBA`` nine times
     - A B C VSS
     - 33.18 × 33.23
   * - ``gm_bias_pnp``
     - pnp array
     - Q1, Q8 (pnp_05v5_W0p68L0p68)
     -
     - 1 and 8
     - ``BBB/BAB/BBB``
     - E1 E8 VSS
     - 18.86 × 18.86
   * - ``mim_load``
     - MiM array
     - C1 (cap_mim_m3_1)
     - W 7.75, L 7.75
     - 8
     - ``AAAA/AAAA``
     - TOP BOTTOM
     - 58.07 × 38.24
   * - ``mim_load_pair``
     - MiM array
     - C1A, C1B (cap_mim_m3_1)
     - W 7.75, L 7.75
     - 8
     - ``ABBA/BAAB/ABBA/BAAB``
     - TOPA TOPB BOTTOM
     - 58.84 × 58.30

The sizes of the MOS cells come from the half-circuit study. Over its units
M1 has W/L = 2/3 (47 µm² each) and M3 has W/L = 12.5 (800 µm² each), for
weak inversion at Io = 1.4 µA. The pMOS mirror sits in an n-tap ring on VDD and its M2 has a
dummy cascode over each unit, because its drain goes straight to X.

``gm_cm_sense`` is the sense string of the common-mode feedback. R1 runs from
A to the centre tap C and R2 from C to B, each of 18 segments in series.
ngspice runs of single segments 10 µm and 30 µm long at tt gave 963 Ω +
995 Ω/µm × L a segment, so each resistor is 500.9 kΩ at tt, at the low end of
the 500 kΩ to 1 MΩ chosen for the sense resistors until the whole-cell
schematic sizes them.
The kit's resistor corners give 570 kΩ at ss_hot and 430 kΩ at ff_cold.

``gm_bias_pnp`` holds the 1:8 pnps of the bias core, with base and collector
on VSS. ``mim_load`` is the 1 pF load that the testbenches of ``gm_cell`` put
on each output, bottom plate to VSS. ``mim_load_pair`` is the matched load of
a differential output, and each of its members is the same capacitor as
``mim_load``.

Match testbench
---------------

``benches/match.sp`` biases every matched set as the core uses it, with equal
terminal voltages for the members, and prints one ``match CELL SET MEMBER
VALUE`` line a member. ``python3 -m cuecell.checks.match`` reads the declarations of
the cells it is given and prints each set's 100 (max - min) / mean of the
magnitudes and the worst of them as ``systematic_mismatch_pct``.

.. list-table::
   :header-rows: 1

   * - Set
     - Bias
     - Value printed
   * - M1 (``gm_input_pair``)
     - INP = INN = 1.0 V, drains at 0.1 V
     - drain current
   * - M3 (``gm_regulator_pair``)
     - sources at 0.1 V, drains at 0.6 V, VCON at 0.624 V (about 1.4 µA a
       member at tt)
     - drain current
   * - M2_M4_M9 (``gm_pmos_mirror``)
     - Y at 1.0 V, X, P, Q and the cascode drains at 0.9 V, so the cascodes
       carry nothing
     - drain current
   * - M6_M7 (``gm_pmos_mirror``, a second copy)
     - Y at VDD, P and Q at 1.2 V, cascode drains at 0.6 V, VCP at 0.56 V
     - cascode drain current
   * - M10_M11 (``gm_nmos_mirror``)
     - N, R and the cascode drain at 0.7 V
     - drain current
   * - M5 (``gm_io_sources``)
     - G5 at 0.45 V (about 1.2 µA a member at tt), drains at 1.2 V
     - drain current
   * - R (``gm_cm_sense``)
     - 1 µA into A, B at 0.5 V, C open
     - (V(A) - V(C)) / I and (V(C) - V(B)) / I in ohms
   * - Q (``gm_bias_pnp``)
     - 1 µA into E1 and 8 µA into E8, so every unit carries the same current
     - emitter voltage, which is V_BE
   * - C1 (``mim_load_pair``)
     - both top plates driven by one 1 V source at 1 MHz through a 0 V source
       each, bottom plate on VSS
     - |i| / (2 pi f v) in pF

``mim_load`` is driven as the pair is and printed as ``mim_load_pf``. It
declares no matched set, so the post script does not read it.

The 0.1 % limit on V_BE is about 0.74 mV at tt. Since ΔI/I = exp(ΔV/(n_F V_T))
- 1 with the kit's n_F of 1.028, it stands for a current error of 2.8 % at tt,
2.1 % at ss_hot and 4.2 % at ff_cold. A Q8 of seven units
(``tests/cases/pnp/seven_units.spice``) reads 0.50 % at tt.

The deck is tested on ideal stand-ins of all nine cells
(``tests/cases/match/reference``), each member a resistor or a capacitor of a
value that the test sets. Every printed value agrees with the hand value
within 0.001 %, with the members of every set unequal in one order and then
in the other, and the worst set is the one with the largest step. The pnp
lines are also run on the kit model with eight and with seven units of Q8.
ngspice prints six significant digits, so a set that matches to better than
about 0.001 % reads 0.

Sign-off
--------

``signoff run signoff/primitives.toml`` gave SIGNOFF PASS with the figures
below on 2026-12-22, in the run that ``make test`` makes. Every cell except
``gm_bias_pnp`` is extracted with wire resistance (``parasitics = "rc"``).
``gm_bias_pnp`` is extracted with capacitance only, for the reason given under
*Extraction of the pnp array*.

.. list-table::
   :header-rows: 1

   * - Systematic mismatch (%)
     - tt
     - ss_hot
     - ff_cold
   * - M1, ``gm_input_pair``
     - 0.020623
     - 0.016397
     - 0.028276
   * - M3, ``gm_regulator_pair``
     - 0.001416
     - 0.001886
     - 0.000479
   * - M2_M4_M9, ``gm_pmos_mirror``
     - 0.015978
     - 0.014968
     - 0.017096
   * - M6_M7, ``gm_pmos_mirror``
     - 0.007178
     - 0.007732
     - 0.005674
   * - M10_M11, ``gm_nmos_mirror``
     - 0.005312
     - 0.003743
     - 0.006601
   * - M5, ``gm_io_sources``
     - 0.008338
     - 0.009177
     - 0.007877
   * - R, ``gm_cm_sense``
     - 0.000000
     - 0.000000
     - 0.000000
   * - Q, ``gm_bias_pnp``
     - 0.000000
     - 0.000000
     - 0.000000
   * - C1, ``mim_load_pair``
     - 0.017676
     - 0.014795
     - 0.019602
   * - worst (``systematic_mismatch_pct``)
     - 0.020623
     - 0.016397
     - 0.028276

``mim_load_pf`` read 1.06592, 1.20769 and 0.93483 pF at tt, ss_hot and
ff_cold. The extracted R1 and R2 of ``gm_cm_sense`` read 501.648, 570.404 and
430.472 kΩ, about 0.77 kΩ above the schematic at tt, which is about 43 Ω a
segment of contact and wire resistance and the same in both members. The
pnp units of Q1 and Q8 differ in nothing once extracted with capacitance only,
so that figure shows only that the unit counts and the emitter routing are
right.

The extracted ``mim_load`` holds the eight units and 67.36 fF of wiring
capacitance on TOP (65.40 fF to BOTTOM and 1.96 fF to the substrate). With
998.56 fF from the units this gives 1065.92 fF at tt, the figure measured.
The ss_hot and ff_cold figures follow in the same way from the kit's high and
low cap corners (2.23 fF/µm² with 0.245 µm of growth, 1.78 fF/µm² with
0.055 µm).

About 36.4 fF of that wiring capacitance is Magic's overlap of metal4 on
metal3 (84.03 aF/µm²) over the cap contact of each unit (54.17 µm² a unit).
A Magic extraction of one generator unit alone gave 5.87 fF between its plates
besides the device. Over the cap the top plate (capm) lies between metal3
and metal4, so this part is most likely counted on top of the kit device, and
the extracted load then reads about 3.6 % high at tt. In ``mim_load_pair`` the members
carry 76.23 fF (C1A) and 76.42 fF (C1B) of wiring capacitance, and this
difference of 0.19 fF is the mismatch measured.

Extraction of the pnp array
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic 8.3.629's resistance extraction of ``gm_bias_pnp`` puts the emitters of
the two end dummies of the upper pattern row on a node that no wire resistor
joins to VSS. The two dummies then read as a device of their own, and signoff
refuses the netlist (``pnp_05v5_w0p68l0p68: 3 in the layout, 2 in the
schematic``). It happened in every run, with signoff's settings and with
Magic's defaults. It depends on the whole cell: without any one of the four
emitter tracks, with the dummy emitters left open, or in arrays of 3 × 3,
3 × 5 and 4 × 4 units it does not happen, and in 5 × 5 arrays of either pnp
size and in a 7 × 7 array it does. A layout change that avoided it would hold only by
chance, so the layout is left as it is.

``signoff/primitives.toml`` therefore signs the array off with capacitance
only, and ``signoff/bias_pnp_rc.toml`` extracts the same layout with wire
resistance and stays open under two ``tool:`` rows of ``signoff/pending``. The
stand-in is the capacitance-only sign-off with the unit-size and geometry
checks, and a known miss in ``tests/test_pnp.py`` that extracts the array with
wire resistance and fails while a terminal is lost, beside a 2 × 2 pnp array
that extracts cleanly. The resistance left out is mostly emitter contact
resistance, about 156 Ω for Q1 and 25 Ω for the eight units of Q8 together
(0.13 mV on ΔV_BE at 1 µA a unit, if the model's own emitter resistance does
not already hold it).

``gm_cell`` is extracted flat with wire resistance, with the array inside it,
because its binding rows are measured on that netlist. Whether Magic loses the
dummy emitters there depends on the whole cell again, so it is tried on
``gm_cell`` as drawn. If it fails there, the row stays open with a ``tool:``
reason, and the cell is signed off on a netlist of the project's own through
signoff's ``extracted`` setting only if that netlist matches the schematic.

Geometry check
--------------

``cuecell.checks.geometry`` reads a built GDS with ``klayout.db`` and its matched-set
declaration, and shows two things that DRC, LVS and extraction do not: the
members of every matched set share a centroid, and every guard ring is closed
around the devices of its cell. ``make check-geometry`` runs it on every
built cell, and ``make test`` runs that target. It reads what is built and
remakes nothing, so a damaged GDS is checked as it is.

The cell is flattened and its conductors are traced into nets, from diffusion,
taps, poly and the n-well through the contacts and vias to metal5. A via3 over
capm joins the top plate to metal4, and one outside capm joins metal3 to
metal4. Poly under the res_high_po marker (66/13) is a resistor body, not a
wire. A net takes its name from the labels of the top cell, so the labels inside
kit cells (the pnp's ``Emitter``, for example) are ignored.

A member of a set is found from its terminal nets:

.. list-table::
   :header-rows: 1

   * - Kind
     - Device
     - The member's devices
   * - ``mos``
     - each gate (diffusion under poly)
     - gate net equal to the member's gate, and the diffusion on its two sides
       on the member's source and drain
   * - ``res``
     - each resistor body
     - bodies joined in series through unlabelled nets and the member's own
       taps, whose chain reaches exactly the member's two ends
   * - ``pnp``
     - each emitter (diffusion under the pnp marker 82/44)
     - emitter net equal to the member's
   * - ``cap``
     - each capm plate
     - top net equal to the member's and metal3 under it on the bottom net

The centroid of a member is the area-weighted centroid of its devices, and the
members of a set must lie within 5 nm of each other. The check reports the
largest distance between two members of each set.

A labelled net that is no declared end of the set, and on which exactly two
bodies meet, is a tap inside one resistor and joins its two bodies, so a tap
does not split a member. A chain that touches a declared end without running
between the two ends of exactly one member fails, and members whose ends are
the same pair of nets in either order, or a member with both ends on one net,
are refused. An unlabelled net on which three or more bodies meet still joins
them all, so a spur hung on one joint fails only through the centroid it moves,
and matching spurs on both members would pass. LVS compares those devices.

A guard ring is declared by its net and tap type. The ring is the largest
polygon of merged tap of that type (p outside the n-well, n inside it) on that
net. It must have a hole, and every gate, resistor body and emitter of the cell
must lie inside a hole of one declared ring. The pnp array has no ring of its
own, because the collector rings of its units merge into one mesh with a hole
around each unit, and that mesh is its declared ring. The MiM arrays declare no
ring and have no device of these kinds.

A missing or garbled declaration, an unreadable GDS, a top cell without
labels, a label on no metal, two names on one net, a declared net with no
label, a member with no devices and a set of fewer than two members each fail
the check. Every built cell passes with an offset of 0.000 nm (``make
check-geometry`` on the build of this change).

The planted fault ``guard_ring_gap`` (``tests/faults/guard_ring_gap.py``, an
entry of ``signoff/primitives.toml``) cuts the left side of the input pair's
ring out of the built GDS in signoff's copy of the project, and the check must
then report ``gm_input_pair: guard ring on VSS is open``.

Unit-size check
---------------

netgen merges parallel devices and series resistors before it compares sizes,
so LVS sees the total W of a device and not the size of its units.
``cuecell.checks.units`` compares every kit device of a cell's extracted netlist with
the xschem netlist, unit by unit. ``make check-units`` runs ``signoff extract
signoff/primitives.toml`` on every built cell, which writes the flat extracted
netlist with the schematic's port names to ``build/extracted/CELL.spice``, and
then the check. ``make test`` runs it.

Magic extracts each finger as a device of its own, and with ``parasitics =
"rc"`` a net is split into pieces joined by wire resistors (``Rw`` lines). The
pieces joined by wire resistors form one net, named by the port it holds, and
every other net is anonymous. A device with every terminal other than its body
on one net is a dummy, and dummies are counted but not compared.

The other devices are grouped by model and terminal nets, with source and drain
(and the two ends of a resistor) interchangeable. A schematic instance adds
``m × nf`` units of ``W/nf`` by ``L`` to its group, and an extracted device adds
one unit. Within each group, both sides must have the same units within 2.5 nm,
half the manufacturing grid. A pnp carries its size in its model name, and
res_high_po gives L only.

.. list-table::
   :header-rows: 1

   * - Output
     - Meaning
   * - ``CELL: N units matched, D dummies, pass``
     - every group matches
   * - ``CELL: N units matched, D dummies, FAIL (K mismatches)``
     - followed by one line for each group that differs, with its schematic
       instances and the units expected and found
   * - ``CELL: not checked: ...``
     - a missing file or cell, or a line that cannot be read

An extracted device outside every schematic group, two ports joined by wires
and port lists that differ are mismatches. The exit status is 1 when any cell
fails or is not checked.

The check compares sizes and counts, and LVS compares connections. The
anonymous joints of the resistor string look alike, so a segment moved to
another place in its chain is not seen here. A schematic instance with every
terminal on one net would be reported as missing rather than as a dummy, and
no schematic has one.

``make check-units`` on the build of this change matched every unit:

.. list-table::
   :header-rows: 1

   * - Cell
     - Units
     - Dummies
   * - gm_input_pair
     - 4
     - 2
   * - gm_regulator_pair
     - 16
     - 2
   * - gm_pmos_mirror
     - 10
     - 6
   * - gm_nmos_mirror
     - 6
     - 6
   * - gm_io_sources
     - 6
     - 2
   * - gm_cm_sense
     - 36
     - 2
   * - gm_bias_pnp
     - 9
     - 16
   * - mim_load
     - 8
     - 16
   * - mim_load_pair
     - 16
     - 20
