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

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Layer
     - Use
   * - metal 1
     - the cells' own wiring, pins and rails
   * - metal 2
     - short vertical strips from each pin to its metal 3 track
   * - metal 3
     - horizontal tracks in every row: ring wires, the EN and ENB lines, and
       the jogs of the coupling wires
   * - metal 4
     - vertical coupling wires within each column, the EN and ENB trunks in
       the buffer column, and the supply straps

Each row has eight metal 3 tracks at a 0.64 um pitch. Two are the EN line
(below the lower pad row) and the ENB line (above the upper one), two carry the
coupling jogs (one from OUT, one to CIN), and four carry the five ring wires.
Each column has five metal 4 tracks for its coupling wires.

Every node carries the same length of wire. A wire of one pitch gets a stub of
about one pitch, run beyond its outer end toward the array's edge, over the
dummy cells, and the rest of a stub that does not fit there goes beyond the
other end. The OUT strips are lengthened to one common length as well. For the
5x7 design table each node drives 9.795 um of ring wire, 16.745 um of coupling
wire and a 3.840 um OUT strip, the same for all 35 nodes within 0.01 um
(``doc/runs/array_lengths.txt``, written by
``python -m urban_lattice.layout.array --lengths``). The lengths are taken along
the wire centre lines, so equal lengths do not mean equal capacitance where the
layers differ, nor where the neighbouring wires differ: the extracted wiring
capacitance of the 35 nodes spreads over 1.718 fF (extracted array guide,
section Node capacitance).

A window such as the tile demo is cut from the full array's routing: it has the
same tracks and stubs, it draws only the wires whose ends both lie inside, and
each input from outside ends on a labelled metal 2 pad named after its source
node (for example ``P_3_0`` at the IN pin of node (4, 0)).

Reference ring
--------------

``ccro_ref`` is the array's top row cut out as a window, so its ring wires are
the array's own, with the same tracks and stubs. Each node's coupling input is
joined to its own main input on the free coupling-jog track (metal 3, with a
metal 2 strip down to each pad). In place of the coupling wire, each OUT strip
feeds a spur: the array's OUT jog and a metal 4 run in the node's column, long
enough that the spur and the CIN link together have the drawn length of the
array's coupling wire. Each node therefore carries the array node's drawn
length of wire and the same gate load. Its extracted capacitance is still
1.65 fF lower on average, because the spur has no neighbouring wires
(extracted array guide).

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

Sign-off plants three faults of these generators, each a patch in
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
     - LVS of ``ccro_tile_demo`` (``signoff/ccro.toml``) and of ``ccro``
       (``signoff/ccro_extracted.toml``)

The ``min_size_column`` fault of the modes bench also patches this generator:
every node of stage 2 in ``ccro`` is drawn with six minimum coupling devices,
matching the patched netlist, while ``ccro_ref`` keeps its own.

Sizes
-----

The areas and wiring capacitances below are ``CELL.area_um2`` and
``CELL.wiring_fF``: the demonstrations from
``signoff run signoff/ccro.toml --only drc,lvs,pex`` and the array and the
reference ring from ``make extracted``, both on the design table of the sizing
study. Every cell passed DRC, LVS and extraction in those runs. The area is
that of the bounding box, which includes the n-well beyond the outer VDD rail.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Wiring capacitance (fF)
   * - ``ccro_tile_demo``
     - 290.98
     - 54.27
   * - ``ccro_strap_demo``
     - 290.98
     - 59.24
   * - ``ccro_guard_demo``
     - 49.91
     - 6.49
   * - ``ccro``
     - 1451.06
     - 453.56
   * - ``ccro_ref``
     - 524.50
     - 84.40

Magic draws ``ccro`` at 24.34 um by 58.76 um to the guard ring's outer edge,
against the 2500 um2 stretch row.
