Array layout
============

The array is tiled from unit node cells by ``urban_lattice.layout.array``, which
reads the design table and writes Magic Tcl like every other cell. The same
generator draws the dummy edge cells, the supply strap grid and the guard ring.
Three small cells show each part on its own and are signed off like every
other cell:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Cell
     - Contents
   * - ``ccro_tile_demo``
     - the top left 2 by 2 window of the 5x7 array (stages 0 and 4, rings 0
       and 6) with its dummy edge cells and the enable buffer
   * - ``ccro_strap_demo``
     - the same window under the supply strap grid
   * - ``ccro_guard_demo``
     - one ``ccro_node`` inside the guard ring, the ring tied to the cell's
       VSS rail

The same generator draws the two cells that the benches simulate:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Cell
     - Contents
   * - ``ccro``
     - the whole 5x7 array with its dummy edge cells and enable buffer, under
       the strap grid, inside the guard ring
   * - ``ccro_ref``
     - the reference ring: the array's top row (ring 0, with its enable cell
       at the same stage) under its own strap grid and guard ring

Placement
---------

Stages run left to right and rings top to bottom, both in folded order
(0, N-1, 1, N-2, ...). For 5x7 that is stages 0, 4, 1, 3, 2 and rings 0, 6, 1,
5, 2, 4, 3, so every ring wire and every coupling wire spans one or two cell
pitches, whatever N and M are. Ring j has its enable node at stage
``(j*d) mod N``. The array uses ``ccro_enable_node``, which is the enable cell
without its buffer and has exactly the footprint of ``ccro_node``. A single
``ccro_enable_buffer`` makes ENB for the whole array.

Rows alternate in orientation, so neighbouring rows share a rail, and taps
reach the cell edge so that the two taps of a shared rail merge. Around the
array you find, from the left:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Column or row
     - Cells
   * - buffer column
     - ``ccro_enable_buffer`` in the top array row, ``ccro_fill_buffer``
       (rails and taps only) elsewhere
   * - left dummy column
     - ``ccro_dummy_left``: one nFET and one pFET finger of the main gate's
       sizes, facing the main gate at the left of every node cell
   * - right dummy column
     - ``ccro_dummy_right``: one finger of each coupling device size, facing
       the coupling gate's enable devices
   * - top and bottom dummy rows
     - ``ccro_dummy_p`` or ``ccro_dummy_n``: one finger of the main gate's
       pFET or nFET under every column, whichever device row of the array faces
       it across the shared rail; ``ccro_fill_left`` and ``ccro_fill_right`` in
       the corners

Every terminal of a dummy finger (gate, drain and source) is tied to its own
rail, VSS for an nFET and VDD for a pFET. The dummies are shorted devices, so
LVS drops them, while an extracted netlist still holds them.

Routing
-------

The routing gives every node the same load and keeps each node's wires between
static ones, so that a node's capacitance goes to VDD and VSS and does not
depend on another node's phase.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Layer
     - Use
   * - metal 1
     - the cells' own wiring, pins and rails
   * - metal 2
     - vertical strips from each pin to its metal 3 track, and a static plane
       under the ring tracks of every node cell
   * - metal 3
     - horizontal tracks in every row, signal and static in turn: ring wires,
       coupling jogs, the EN and ENB lines and the shields between them
   * - metal 4
     - vertical coupling wires within each column with a shield between each
       two, the EN and ENB trunks in the buffer column, and the supply straps

A row is 7.68 um high and holds thirteen metal 3 track positions at a 0.64 um
pitch from rail to rail. The even positions are static and the odd ones carry
signals:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Row-local height (um)
     - Track
   * - 0 and 7.68
     - the row edges, on the net of the rail below them
   * - 1.28, 3.84
     - the EN line and the ENB line
   * - 2.56
     - VSS shield
   * - 5.12, 6.40
     - VDD shields
   * - 1.92
     - the coupling jog into CIN
   * - 3.20
     - the coupling jog out of OUT
   * - 4.48, 5.76, 7.04
     - ring wires
   * - 0.64
     - free

All three ring tracks lie above the pads, so every OUT strip runs up from its
via and never beside the CIN strip below the pads. Every shield runs over the
whole block and is tied by a via 3 to every strap and metal 4 shield of its
net. Between the IN and the OUT strip of every node cell, a metal 2 plane
covers the ring tracks (row-local 4.20 um to 7.30 um) and is tied by via 2 to
the VDD shields above it. A ring wire that passes over a cell then faces static
metal, not that cell's gates and OUT column.

A column is 3.90 um wide. Between its two straps it holds five metal 4
positions at a 0.64 um pitch: coupling tracks at column-local 0.67, 1.95 and
3.23 um, a VSS shield at 1.31 um and a VDD shield at 2.59 um. The coupling
wires take the tracks at 1.95 and 3.23 um first, because jogs to them cross no
other strip.

The strips have the same shape in every cell. The IN strip leaves the IN pad
upward for 0.52 um past the upper pad row, turns left to column-local 0.35 um
and runs on to its ring track, so its first leg beside the OUT column is the
same length in every cell. The OUT strip starts from a via on the OUT column
just below the pFET row, bridges to column-local 2.625 um (midway between the
CIN and EN pads) and runs up to the farthest track that it feeds. IN and OUT
strips are 0.14 um wide where ring wires cross them.

For each row the tiler tries every assignment of the three ring tracks to the
row's five ring wires, keeps the one whose wires can best be lengthened toward
the longest, and then lengthens each wire into the room its track leaves,
outward first. The coupling wires are drawn to one length. The drawn lengths
are in ``doc/runs/array_lengths.txt`` (written by
``python -m urban_lattice.layout.array --lengths``).

Equal lengths do not give equal loads, because the wires that cross a node's
wire differ from stage to stage. Each coupling wire therefore carries a trim
stub that brings its node to the load of the heaviest node after extraction.
The stubs are in ``urban_lattice/layout/trims.txt``, which
``python -m urban_lattice.layout.trim`` (``make trims``) writes from the
extracted netlists. You run it, rebuild and run it again until the node load
check passes. A change to the cells or to the routing needs new trims. The
committed table was settled in seven passes. Its stubs run from 0.85 to 3.59 um in the
array (2.20 um on average) and up to 4.45 um in the reference ring.

Two kinds of crossing are left bare. A coupling wire on metal 4 crosses the
ring wires of the rows it passes on metal 3, and a ring wire crosses the IN and
OUT strips of the cells it passes where they leave the plane. These crossings
leave 1.3 to 2.0 fF of each node's load on other ring nodes, and it differs
from stage to stage. The node load check measures it, and the load study shows
that the array tolerates it (node load study).

A window such as the tile demo is cut from the full array's routing: it has the
same tracks and stubs, it draws only the wires whose ends both lie inside, and
each input from outside ends on a labelled metal 2 pad named after its source
node (for example ``P_3_0`` at the IN pin of node (4, 0)). A window without
straps has no shields and no plane.

Reference ring
--------------

``ccro_ref`` is the array's top row cut out as a window, so its ring wires,
shields and plane are the array's own. Each node's coupling input is joined to
its own main input on the CIN jog track (metal 3, with a metal 2 strip down to
each pad). In place of the coupling wire, each OUT strip feeds a spur: the
array's OUT jog and a metal 4 run in the node's column, as long as the array's
coupling wire before its trim. Each spur then carries a trim stub of its own
that brings its node to the array's mean load, so that td_ref is measured on
the array's node load.

Ports
-----

Every node is labelled ``P_k_j`` (``P_k`` in ``ccro_ref``) on metal 2 over its
OUT pin in the top cell.
EN is labelled on its metal 4 trunk. With straps, VDD and VSS are labelled on
the straps. Without them each rail is labelled, and sign-off takes the pieces of
one supply as joined by the level above.

Straps and guard ring
---------------------

A metal 4 strap, 0.40 um wide, sits on every column edge of the array, VSS and
VDD in turn, and runs over the whole block. Each strap is tied to every rail of
its net by a stack of via, via 2 and via 3. A rail therefore runs at most two
column pitches (7.88 um for the design table) between two straps of its net,
and ``python -m urban_lattice.layout.array --strap-pitch`` prints that figure
for the layout check.

The guard ring is a closed p+ tap ring, 0.34 um wide, with contacts, local
interconnect and metal 1 along its whole length, 0.60 um outside the box that
it guards. In ``ccro_guard_demo`` the cell's VSS rail runs out to the ring on
metal 1 at both sides. In ``ccro`` and ``ccro_ref`` the ring encloses the block
and the n-well that reaches past its outer rows, and every VSS rail runs out to
it on metal 1 at both sides.

Layout check
------------

``make check-layout`` runs the project's layout check (see the layout check
guide) on the built demonstrations: the guard ring check on
``ccro_guard_demo``, and the strap check on ``ccro_strap_demo`` with the strap
pitch above. It runs both checks on ``ccro`` and ``ccro_ref``. CI runs it after
the build.

Sign-off plants four faults of these generators, each a patch in
``tests/faults/``:

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Fault
     - Patch
     - Must fail
   * - ``no_guard_ring``
     - the guard ring generator draws nothing
     - ``make check-layout``
   * - ``missing_strap``
     - the strap grid leaves out its first strap
     - ``make check-layout``
   * - ``cut_coupling_wire``
     - the tiler leaves out the via from the first coupling wire's OUT jog to
       its metal 4 run
     - LVS of ``ccro_tile_demo`` and of ``ccro`` (``signoff/ccro.toml``)
   * - ``missing_shield``
     - the VDD shield line on the static track at 5.12 um of the array's first
       row is left out, with its ties to the plane
     - ``make check-loads`` (the array's spread)

The ``min_size_column`` fault of the modes bench also patches this generator:
every node of stage 2 in ``ccro`` is drawn with six minimum coupling devices,
matching the patched netlist, while ``ccro_ref`` keeps its own.

Sizes
-----

The areas and wiring capacitances below are ``CELL.area_um2`` and
``CELL.wiring_fF``: the demonstrations from
``signoff run signoff/ccro.toml --only drc,lvs,pex`` and the array and the
reference ring from the ``make extracted`` run on signoff's RC extraction (the
one that ``signoff extract signoff/ccro_rc.toml`` gives today), both on the
design table of the sizing study and the shielded layout. Every cell passed
DRC, LVS and extraction in those runs. The area is that of the bounding box,
which includes the n-well beyond the outer VDD rail.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Wiring capacitance (fF)
   * - ``ccro_tile_demo``
     - 376.22
     - 67.36
   * - ``ccro_strap_demo``
     - 376.22
     - 101.49
   * - ``ccro_guard_demo``
     - 60.24
     - 8.16
   * - ``ccro``
     - 1839.66
     - 782.94
   * - ``ccro_ref``
     - 655.87
     - 155.72

Magic draws ``ccro`` at 25.44 um by 71.36 um to the guard ring's outer edge,
against the 2500 um2 stretch row. The first layout, without shields, planes
and trim stubs, was 1451.06 um2 (24.34 um by 58.76 um). The routed cell is now
7.68 um tall (6.28 um before) and at least 3.90 um wide, so that it holds the
static tracks between the ring tracks and the column shields between the
coupling wires.
