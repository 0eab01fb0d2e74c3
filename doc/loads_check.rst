Node load check
===============

Every node of the CCRO should carry the same wiring load, and the reference ring
that sets td_ref should carry the load of an array node. The node load check
reads the sign-off netlists of the array (``ccro``) and of the reference ring
(``ccro_ref``) in one run and tells you whether they do. It needs neither Magic
nor ngspice, only the two flat SPICE netlists in ``build/pex`` that ``make pex``
writes (``make build`` runs it too).

For every node the check sums each capacitor with a terminal on the node's net.
RC extraction splits a net into pieces (``P_2_3`` and ``P_2_3__n32``),
and each piece counts to its net. A capacitor between two pieces of one net
counts zero. The load is split by what the far terminal is:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Part
     - Far terminal
   * - coupling
     - another ring node of the same cell (a ``P_k_j`` port of ``ccro``, a
       ``P_k`` port of ``ccro_ref``)
   * - rest
     - VDD, VSS, the substrate and all other nets, EN and the coupling
       stacks' inner nets included

Running the check
-----------------

After ``make build`` you run it with ``make check-loads``, which calls::

    python -m urban_lattice.checks.loads --array build/pex/ccro.spice \
        --ref build/pex/ccro_ref.spice --out doc/runs/loads.txt

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Option
     - Meaning
   * - ``--array PATH``
     - extracted netlist of the array
   * - ``--ref PATH``
     - extracted netlist of the reference ring (may be the same file)
   * - ``--array-cell``, ``--ref-cell``
     - subckt names, ``ccro`` and ``ccro_ref`` unless given
   * - ``--grid 5x7``
     - stages and rings of the array, from the design table unless given
   * - ``--spread-limit FF``, ``--coupling-limit FF``
     - override the limits
   * - ``--lengths PATH``
     - adds a routing estimate column from the array's length table
       (``doc/runs/array_lengths.txt``)
   * - ``--out PATH``
     - report file

The report has one row for each node of both cells with its total, coupling
and rest in fF, then the mean, least and most of each cell and one line for
each condition below. The last line is ``load check: PASS`` or
``load check: FAIL (n problems)``, and each problem is repeated on stderr. The
report file starts with the command that wrote it, with paths relative to the
project root.

Fail conditions
---------------

The check exits with 1 when any of these holds:

- the array's spread (its most loaded node's total minus its least loaded
  node's) is above the spread limit,
- the coupling of any node of the array or of the reference ring is above the
  coupling limit,
- the reference ring's mean total lies outside the array's range, from its
  least to its most loaded node (a mean on a bound is inside),
- an input cannot be checked: a netlist is missing, a capacitor line is
  garbled, the subckt is not in the file, a node has no capacitor, or the
  nodes are not exactly ``P_0_0`` to ``P_4_6`` and ``P_0`` to ``P_4``.

A value exactly on a limit passes. From Python, ``check(array_path, ref_path)``
returns a ``Report`` with ``lines``, ``problems`` and ``passed``, and raises
``LoadError`` where the command line reports an input that cannot be checked.

Limits
------

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Constant in ``urban_lattice/checks/loads.py``
     - Limit
     - Where it comes from
   * - ``SPREAD_LIMIT_FF``
     - 0.15 fF, largest spread of the array's totals
     - the first layout's own pattern of node totals, scaled to a spread,
       kept every mode within 0.1 tq of equal loads up to 0.15 fF
       (``doc/runs/load_limits_tt.txt``)
   * - ``COUPLING_LIMIT_FF``
     - 2.44 fF, largest coupling of one node to the other ring nodes of its
       cell
     - the shielded layout's coupling passed at 1.25 times its own 1.955 fF
       and failed at 1.5 times (``doc/runs/load_limits_shielded_tt.txt``)

Both come from the node-load study. The coupling limit holds for the shielded
layout's pattern, in which a node's coupling is spread over 9 to 21 other nodes
at crossings. The first layout's pattern of facing tracks failed at 0.31 fF, so
a routing that brings ring wires side by side again needs the study again. The
binding rows are judged in CI by ``signoff run signoff/ccro.toml`` on the
sign-off netlists. Each limit is held in one constant that the command line and
the report read, so a new limit is a single edit.

Hand estimates
--------------

Two estimates tell you whether an extracted figure is of the right size. The
routing estimate takes a node's drawn length on metal 2, 3 and 4 and the
nominal ``defaultareacap`` and ``defaultperimeter`` of each layer from the
kit's Magic tech file.

The coupling estimate takes the nominal ``defaultsidewall`` line of the layer,
for metal 3 ``defaultsidewall allm3 metal3 74.0 0.40``. Magic divides the first
number (aF per um of facing edge) by the spacing plus the second (um), so two
tracks 0.30 um apart couple 74.0 / (0.30 + 0.40) = 105.7 aF per um of facing
length. Two metal 3 tracks of the array drawn alone, 0.34 um wide, 10 um long
and 0.30 um apart (``tests/cases/loads/wire_pair.tcl``), extract to 1.057 fF,
the same as the estimate. A VSS track between them, 0.30 um from each, takes
all of it: the two nodes no longer couple, and each carries the 1.057 fF to
VSS instead. The tests hold the ratio of extraction to estimate between 0.7
and 1.4 and the shielded coupling below 5 % of the bare one.
