Layout check
============

The layout check reads a GDS that Magic has written and tells you whether the
block is enclosed by one closed guard ring on VSS, and whether every row rail is
tied to the supply straps. It works on the SKY130 GDS layer numbers with the
KLayout Python module, so it needs neither Magic nor the PDK. The chosen cell is
flattened before anything is measured, so shapes inside device cells and other
instances count exactly as if they were drawn in the top cell.

Running the check
-----------------

Name the GDS and at least one of the two checks::

    python -m urban_lattice.checks.layout block.gds --guard
    python -m urban_lattice.checks.layout block.gds --straps --pitch 20

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Option
     - Meaning
   * - ``GDS``
     - file to check
   * - ``--cell NAME``
     - cell to check; without it the file must hold a single top cell
   * - ``--guard``
     - check the guard ring
   * - ``--straps``
     - check that every row rail is tied to the supply straps
   * - ``--pitch UM``
     - with ``--straps``, the longest stretch of a rail that may run without
       a tie

The check prints one line for every ring, strap and rail it finds and one
``problem:`` line for every fault, as it goes. The last line is
``layout check: PASS`` or ``layout check: FAIL (n problems)``.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Exit code
     - Meaning
   * - 0
     - every requested check passed
   * - 1
     - at least one problem was found
   * - 2
     - the check could not run: the file is missing, unreadable or not a
       layout, it holds no cells or an empty cell, the ``--cell`` name is
       wrong, there are several top cells and no ``--cell``, or no check was
       asked for

From Python, ``check(path, cell=None, guard=False, straps=False, pitch=None,
echo=None)`` in ``urban_lattice.checks.layout`` returns a ``Report`` with the
lists ``found`` and ``problems`` and the property ``passed``. It raises
``LayoutError`` wherever the command line exits with 2. Pass ``echo=print`` to
see the lines as they are found.

Guard ring
----------

The guard ring is p+ tap, which is the tap layer (65/44) where it is covered by
psdm (94/20). After the two are merged, some p+ tap polygon must have a hole,
and the polygon with the largest hole is taken as the ring. A ring with a gap
has no hole, so it is reported as open or missing. Every diff (65/20), poly
(66/20) and nwell (64/20) shape, and every tap shape that is not part of the
ring, must lie inside the hole. A shape may touch the inner edge of the ring.

The ring must also be on VSS. Its net is traced through licon, li1, mcon, met1,
via, met2, via2, met3, via3 and met4, from tap and diff alike. Diff and tap under
poly are cut away first, so that a transistor does not join its source to its
drain. A net is named by the texts on the label datatype 5 (or the pin datatype
16) of li1 up to met4 that sit on its metal. The ring's net must carry VSS and
must not carry VDD. Other labels on the ring's net are printed but not judged.

Rails and straps
----------------

A row rail is a merged met1 (68/20) polygon with a VDD or VSS text on it whose
bounding box is at least 4 times wider than tall. A strap is a merged met4
(71/20) polygon with a VDD or VSS text on it whose bounding box is at least 4
times taller than wide. A rail and a strap cross where their bounding boxes
overlap. The rail is tied to the strap when, inside that crossing box, a via
(68/44) lies on the rail under met2, a via2 (69/44) lies on that met2 under
met3, and a via3 (70/44) lies on that met3 under the strap.

A rail fails when it is tied to no strap at all, when it crosses a strap of its
own net without a tie, or when it is tied to a strap of the other net. A rail or
strap that carries both VDD and VSS texts is a short and fails too. Without any
rail or any strap the check fails, because there is then nothing to tie.

With ``--pitch``, the rail is cut at its two ends and at the centre of every
strap of its own net that it is tied to. The longest of those stretches must
not be longer than the pitch. A stretch exactly as long as the pitch passes.
This is what finds a strap missing from a regular grid, because the rail is
still tied to the others.

Messages
--------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Message
     - Cause
   * - ``guard ring is open or missing: no p+ tap (tap 65/44 and psdm 94/20)
       closes around a hole``
     - no ring, a ring with a gap, or a ring without psdm
   * - ``diff 65/20 lies outside the guard ring at (x0, y0)-(x1, y1) um``
     - a device shape outside the hole (also ``poly 66/20``,
       ``nwell 64/20``, ``tap 65/44``); the box encloses every such part
   * - ``guard ring is not on VSS (its net carries ...)``
     - the ring's net has no VSS text
   * - ``guard ring net carries VSS and also VDD, a short``
     - VSS and VDD meet on the ring's net
   * - ``no row rails: ...``, ``no supply straps: ...``
     - nothing to check ties on
   * - ``rail VDD at y=... um misses every strap``
     - the rail has no tie at all
   * - ``rail VDD at y=... um misses the VDD strap at x=... um``
     - the rail crosses a strap of its own net without a full via stack
   * - ``rail VDD at y=... um is tied to the VSS strap at x=... um, a short``
     - a via stack joins the rail to a strap of the other net
   * - ``rail at y=... um carries both VDD and VSS labels, a short``
     - two supply texts on one rail (also for a strap)
   * - ``rail VDD at y=... um runs ... um without a tie, from x=... to ... um,
       more than the ... um pitch``
     - the longest untied stretch of the rail is longer than ``--pitch``

Limits
------

The check looks only at the shapes that it names. A vertical met1 stub merged
into a short rail can raise its bounding box past the 1 to 4 ratio, and the rail
is then not seen at all. A tie that leaves the crossing box, for example through
a met2 jog, is not counted. The pitch is measured between strap centres, not
between the vias themselves.
