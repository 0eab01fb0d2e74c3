Extracted array
===============

This guide gives the figures of the laid-out ``ccro`` and ``ccro_ref`` after
Magic's RC extraction, against the schematic figures of the sizing study, and
what one counted period of the extracted array costs. Use it to see how far
the layout is from the specification and why CI still simulates the schematic.

How to run it
-------------

``make extracted`` runs ``signoff run signoff/ccro_extracted.toml``. That
configuration includes the locked limits, lists ``ccro`` and ``ccro_ref`` with
their layouts and ``parasitics = "rc"``, and runs the modes bench on their
extracted netlists at the five CI corners. It runs outside CI: the run below
took 2,150 s at ``-j 5``, 2,135 s of it for the spec group, with a
three-process study running beside it on the same 8 cores. CI runs the same
configuration with ``--only drc,lvs,pex,faults``, which checks both layouts and
the ``cut_coupling_wire`` fault (LVS of ``ccro`` must fail) in about
20 seconds.

``make check-loads`` extracts both cells with ``signoff extract`` and runs the
node load check on them (Node load check guide). It writes the wiring
capacitance of every node to ``doc/runs/loads.txt`` and fails when the array's
loads spread too far, when a node couples too strongly to other ring nodes or
when the reference ring's mean load lies outside the array's range. CI runs it
after the layout check.

Results at the CI corners
-------------------------

The run of ``make extracted`` on the shielded layout
(``doc/runs/modes_extracted.txt``) passed drc, lvs and pex on all eight cells
and the ``cut_coupling_wire`` fault. The table compares it with the pure
schematic of the sizing study (``doc/runs/sizing_sweep.txt``, candidate
``stack_r4``), in brackets. Figures are over the stable modes; step deviation is
the specification's row at tt only, shown here at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stable modes
     - Fewest phases
     - Pairs
     - Step deviation (tq)
     - Lowest MHz
     - Largest tq ratio
     - td_ref (ps)
   * - tt, 27 C, 1.80 V
     - 3, 4, 5 (3, 4, 5)
     - 70 (70)
     - 0 (0)
     - 0.243 (0.447)
     - 500.7 (1049.2)
     - 0.2248 (0.2213)
     - 126.9 (61.5)
   * - ss, 125 C, 1.62 V
     - 3, 4, 5 (3, 4, 5)
     - 70 (70)
     - 0 (0)
     - 0.223 (0.421)
     - 360.6 (725.4)
     - 0.2206 (0.2200)
     - 179.6 (89.5)
   * - ff, -40 C, 1.98 V
     - 3, 4, 5 (3, 4, 5)
     - 70 (70)
     - 0 (0)
     - 0.196 (0.404)
     - 649.9 (1406.6)
     - 0.2340 (0.2267)
     - 93.9 (44.8)
   * - sf, -40 C, 1.62 V
     - 2, 3, 4, 5 (3, 4, 5)
     - 38 (70)
     - 0 (0)
     - 1.162 (0.457)
     - 234.9 (780.6)
     - 0.3728 (0.2412)
     - 163.1 (75.9)
   * - sf, 125 C, 1.98 V
     - 3, 4, 5 (3, 4, 5)
     - 70 (70)
     - 0 (0)
     - 0.363 (0.593)
     - 545.0 (1108.8)
     - 0.2293 (0.2256)
     - 114.3 (57.1)

Pairs are the in-phase and 180-degree pairs; both are 0 at every corner. One
seed, at sf, -40 C, 1.62 V, ran a second time, stretched (modes bench guide).

At four corners every binding row of the modes bench passes: modes 3, 4 and 5
are stable with 70 phases and no pairs, the step deviation at tt is 0.243 tq
against the 0.5 tq row, and the tq ratio stays at or below 0.234. At sf, -40 C,
1.62 V mode 2 holds as well. It has 38 phases, a step deviation of 1.16 tq and
a tq ratio of 0.3728, so it fails the unique-phase, frequency (234.9 MHz
against 300 MHz) and tq-ratio rows there. Without mode 2 that corner would read
70 phases, 352.0 MHz and 0.2488.

By mode at tt (``make extracted``, post log of the tt corner):

.. list-table::
   :header-rows: 1

   * - Mode
     - MHz
     - Phases
     - Step deviation (tq)
     - Falling offset (tq)
     - Power (mW)
   * - 3
     - 500.8 (1049.2)
     - 70 (70)
     - 0.117 (0.249)
     - +0.047 (+0.248)
     - 2.677 (2.849)
   * - 4
     - 735.4 (1508.5)
     - 70 (70)
     - 0.243 (0.447)
     - +0.158 (+0.445)
     - 2.706 (2.920)
   * - 5
     - 972.3 (1993.2)
     - 70 (70)
     - 0.155 (0.241)
     - +0.049 (+0.238)
     - 3.549 (3.719)

The schematic column here is the settings run on the schematic
(``doc/runs/modes_settings_klu_schematic.txt``, setting
``steps85_reltol2e-3_klu``, which is the bench's).

What the figures say
--------------------

- **Equal loads restore the phases.** The first layout read 59 phases and
  2.44 tq at tt. With every node at 15.27 to 15.28 fF and the wires shielded,
  the extracted array reads 70 phases in every stable mode at four corners, and
  its step deviation at tt (0.243 tq) is below the schematic's (0.447 tq). The node-load
  study at tt gives figures within 0.013 tq from its own deck (0.104, 0.234
  and 0.145 tq in modes 3, 4 and 5, node-load study, section Shielded layout).
- **Mode 2 at sf, -40 C, 1.62 V.** On the schematic a mode-2 seed leaves for
  mode 4 after about 30 periods at this corner, the slowest escape of mode 2
  at any corner of the sizing study. On the extracted array it settles: its
  change falls from 0.17 tq to 0.004 tq over 44 periods. The node-load study
  ran the same seed at this corner (``doc/runs/load_mode2_sf_m40C_1v62.txt``):
  mode 2 also holds, with 35 phases, when every ring-to-ring capacitor is moved
  to ground and when every node is topped up to one load. The coupling between
  ring nodes is therefore not the cause. The first layout's mode-2 seed left at
  this corner in ``make extracted``, but with its nodes topped up to one load
  of 11.49 fF and its coupling moved to ground, mode 2 held there as well, for
  53 periods with 35 phases (``doc/runs/load_mode2_first_sf_m40C_1v62.txt``).
  An array of equal nodes with either layout's wiring load holds mode 2 at this
  corner, and the schematic, which has no wiring, does not; the first layout
  escaped with its unequal loads and coupling in place. The margin of mode 2 is therefore a
  matter of the sizing at the wired node load, which the sizing study, run on
  the schematic, did not see (signoff/pending, ``ccro_extracted`` rows).
- **Speed.** The extracted ring runs at 0.48 times the schematic's frequency at
  tt, and 11 % below the first layout (565.5 MHz), because the shields, the
  plane and the trim stubs raise a node's mean wiring load by about 4.6 fF. On
  the first layout a side-by-side run split the loss into wire capacitance
  (most of it) and series resistance in the devices' supply connections, 136 to
  320 ohm from a source or drain to its rail, which cost 13 % of the period.
  The supply resistance of the shielded layout has not been measured.
- **Reference ring.** Its nodes carry 15.276 fF on average, inside the array's
  range, so td_ref is measured on an array node's load. The tq ratio now sits
  between 0.2206 and 0.2340 at the corners without mode 2, against 0.2370 to
  0.2694 on the first layout, where td_ref read short.

Node loads
----------

``doc/runs/loads.txt`` is written by ``make check-loads``. The array's 35 nodes
carry 15.272 fF (P_4_6) to 15.279 fF (P_3_5), a spread of 0.006 fF against the
0.15 fF limit. Their coupling to other ring nodes runs from 1.33 fF (P_2_3) to
1.96 fF (P_3_6), against the 2.44 fF limit; it is left where a coupling wire
crosses the ring wires of other rows and where a ring wire crosses the IN and
OUT strips of the cells it passes (Array guide, section Routing). The reference
ring's five nodes carry 15.275 to 15.277 fF (mean 15.276 fF) with 1.16 to
1.35 fF of coupling. On the first layout the array's nodes spread from 9.771 to
11.489 fF, 3.4 to 6.1 fF of it to other ring nodes, and the reference ring's
mean was 9.013 fF; those figures came from the earlier node-capacitance script,
whose run files have been removed with it.

The node load check's hand estimates are in its guide (section Hand
estimates): the facing-wire coupling of two metal 3 tracks extracts to within
1 % of ``defaultsidewall``, and a VSS track between them takes all of it.

Cost
----

These runs were made on the first layout; the shielded layout has not been
timed this way. Each of these runs was made side by side on the same loaded machine, at tt,
with the bench's own deck for the reference ring and modes 3, 4 and 5 (about
133 counted periods), through ``python -m urban_lattice.benches.modes settings``:

.. list-table::
   :header-rows: 1

   * - Netlists
     - ngspice s
     - s a counted period
   * - schematic
     - 82.8
     - 0.62
   * - RC-extracted
     - 905.4
     - 6.8
   * - RC-extracted, dummy devices removed
     - 984.3
     - 7.4

The extracted netlists were ``build/extracted/ccro.spice`` and
``ccro_ref.spice`` from ``signoff extract signoff/ccro_extracted.toml ccro
ccro_ref`` and ``ccro_inv_main.spice`` from ``signoff extract`` (capacitance
only, as signoff extracts the trip-point gate), copied into one folder that
``--netlists`` named. The copy without dummies dropped every device whose
drain, gate and source all lie on one supply net (38 in ``ccro``, 14 in
``ccro_ref``); that one-off edit is not committed.

The extracted array costs about 11 times the schematic a counted period. The
38 dummy devices cost nothing measurable (the run without them was slower, on a
machine whose load moved), and they moved no figure. The solver matters more:
with ngspice's default Sparse 1.3 the RC netlist took 117 s for 2.5 ns of the
array, with KLU 16 s, and both gave the same waveforms to 1e-9 V. The RC
network of VDD and VSS (7,700 of its 9,136 resistors, a mesh over the wells and
substrate) makes most of the factoring time: 6.3 s of 8.3 s for 2 ns.

The modes bench therefore sets ``.options klu``. The settings comparison on the
extracted netlist (``doc/runs/modes_settings_extracted.txt``) keeps the bench's
time step and tolerance against T_ref / 100 with KLU: no figure moved by more
than 0.003 tq. On the schematic, KLU moved no figure at all
(``doc/runs/modes_settings_klu_schematic.txt``).

On the first layout ``make extracted`` took 1,782 s for its spec group, the four corners side by
side, and 2,227 s with the second seeded runs, on a machine that also ran
``signoff run -j 2`` for part of that time. An M = 9 fault copy runs its four corners one after another, each with
eight seeds on 45 nodes: at 6.8 s a counted period, scaled by 45/35 nodes, that is
about 3.4 hours on a machine loaded as in these runs, and still past an hour if an
idle machine ran twice as fast (not measured), against signoff's 60 minutes for a
copy. That is why CI still simulates the schematic.

Limits of these figures
-----------------------

- The node-load study's own deck at tt read 0.104, 0.234 and 0.145 tq in
  modes 3, 4 and 5 where ``make extracted`` read 0.117, 0.243 and 0.155 tq, and
  the same frequencies to 0.1 MHz. The study loads the models through the
  kit's library file and has no reference ring, the signoff runs load them
  through signoff's own header; the two extractions of the same layout were
  made apart.
- No start-up, leakage or mismatch bench exists yet, so none runs here.
