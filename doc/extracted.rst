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
extracted netlists at the four CI corners. It takes 30 to 40 minutes on 8 cores
and runs outside CI. CI runs the same configuration with
``--only drc,lvs,pex,faults``, which checks both layouts and the
``cut_coupling_wire`` fault (LVS of ``ccro`` must fail) in about 20 seconds.

``make node-caps`` extracts both cells with ``signoff extract`` and writes the
wiring capacitance of every node, ``doc/runs/node_caps_ccro.txt`` and
``doc/runs/node_caps_ccro_ref.txt``.

Results at the CI corners
-------------------------

The run of ``make extracted`` on the chosen sizing (``doc/runs/modes_extracted.txt``, spec group 2,227 s)
passed drc, lvs and pex on all eight cells. The table compares it with the pure
schematic of the sizing study (``doc/runs/sizing_sweep.txt``, candidate
``stack_r4``). Figures are over the stable modes; step deviation is the
specification's row at tt only, shown here at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stable modes
     - Fewest phases
     - Antiphase pairs
     - Step deviation (tq)
     - Lowest MHz
     - Largest tq ratio
     - td_ref (ps)
   * - tt, 27 C, 1.80 V
     - 3, 4, 5 (3, 4, 5)
     - 59 (70)
     - 4 (0)
     - 2.437 (0.447)
     - 565.5 (1049.2)
     - 0.2415 (0.2213)
     - 104.6 (61.5)
   * - ss, 125 C, 1.62 V
     - 3, 4, 5 (3, 4, 5)
     - 59 (70)
     - 4 (0)
     - 2.449 (0.421)
     - 406.7 (725.4)
     - 0.2370 (0.2200)
     - 148.2 (89.5)
   * - ff, -40 C, 1.98 V
     - 3, 4, 5 (3, 4, 5)
     - 57 (70)
     - 6 (0)
     - 2.304 (0.404)
     - 734.4 (1406.6)
     - 0.2514 (0.2267)
     - 77.4 (44.8)
   * - sf, -40 C, 1.62 V
     - 3, 4, 5 (3, 4, 5)
     - 56 (70)
     - 6 (0)
     - 2.334 (0.457)
     - 397.7 (780.6)
     - 0.2694 (0.2412)
     - 133.3 (75.9)

The schematic figure is in brackets. The run length assumes that the array's
period is at most 1.75 T_ref (1.38 at most on the schematic). The extracted
array's mode 3 runs at 1.69 T_ref at tt and slower than 1.75 T_ref at sf,
-40 C, 1.62 V, where a first run of ``make extracted`` gave no figure: its
seeded runs held 37 or 38 periods of node (0, 0) where the verdict needs 41.
The bench now runs such a seed once more, stretched (modes bench guide). In the
run above five seeds ran twice: three with 42 rises and, at sf, -40 C, 1.62 V,
the mode-2 and mode-3 seeds with 38 and 39. Its figures at tt, ss and ff are
the first run's to the last digit.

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
     - 565.5 (1049.2)
     - 68 (70)
     - 0.933 (0.249)
     - +0.080 (+0.248)
     - 2.673 (2.849)
   * - 4
     - 830.7 (1508.5)
     - 64 (70)
     - 1.419 (0.447)
     - +0.198 (+0.445)
     - 2.716 (2.920)
   * - 5
     - 1094.8 (1993.2)
     - 59 (70)
     - 2.437 (0.241)
     - +0.087 (+0.238)
     - 3.542 (3.719)

The schematic column here is the settings run on the schematic
(``doc/runs/modes_settings_klu_schematic.txt``, setting
``steps85_reltol2e-3_klu``, which is the bench's).

What the figures say
--------------------

- **Speed.** The extracted ring runs at 0.54 times the schematic's frequency.
  A side-by-side run of the same deck on three netlists of the array at tt
  (mode 3 seed, 12 ns) gave periods of 953 ps on the schematic, 1492 ps with
  capacitance only and 1768 ps with RC. Wire capacitance costs most of it. The
  rest is series resistance in the supply connections of the devices: merging
  the well and substrate mesh of VDD and VSS into one node each, while keeping
  every resistor that ends on a device's source or drain, moved the period by
  0.9 %, and merging those too shortened it by 13 %. The effective resistance from
  a source or drain to its rail is 136 to 320 ohm.
- **Step deviation and phases.** The step deviation grows with the mode number,
  from 0.93 tq in mode 3 to 2.44 tq in mode 5, which points at the coupling
  path. Every node has the same drawn wire length (array guide), but the
  extracted wiring capacitance spreads over 1.718 fF between nodes, from
  9.771 fF at P_0_0 to 11.489 fF at P_1_1 (``doc/runs/node_caps_ccro.txt``),
  ten times the 0.17 fF that a bare port tolerates in the port-load study.
  The part to other nodes spreads most (3.36 to 6.14 fF): each wire has
  different neighbours on its own layer at 0.30 um spacing.
- **tq ratio.** It passes 0.25 at ff, -40 C, 1.98 V (0.2514) and at sf,
  -40 C, 1.62 V (0.2694), and reads low everywhere, because td_ref does (next
  point).
- **Reference ring.** Its nodes carry 9.013 fF of wiring on average
  (``doc/runs/node_caps_ccro_ref.txt``), 1.65 fF less than the array's, because
  each node's coupling spur has no neighbouring wires. td_ref therefore reads
  short, which moves the tq ratio up and the counted period down.

Node capacitance
----------------

``urban_lattice.benches.node_caps`` sums every capacitor of the extracted
netlist that has a terminal on a piece of the node's net (``NET`` or
``NET__*``); coupling capacitors count in full and capacitors between two
pieces of one net count zero. Its hand estimate takes the drawn lengths of
``doc/runs/array_lengths.txt`` and the area and edge capacitance of metal 2, 3
and 4 from the kit's Magic tech file: 2.429 fF a node. The node's wiring drawn
alone and extracted by Magic gave 2.489 fF (ratio 1.02, tested). The whole
node reads 4.4 times the estimate, because the estimate leaves out the cells'
own terminal wiring (about 3.2 fF) and the coupling to neighbouring wires.

Cost
----

Each of these runs was made side by side on the same loaded machine, at tt,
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

``make extracted`` took 1,782 s for its spec group, the four corners side by
side, and 2,227 s with the second seeded runs, on a machine that also ran
``signoff run -j 2`` for part of that time. An M = 9 fault copy runs its four corners one after another, each with
eight seeds on 45 nodes: at 6.8 s a counted period, scaled by 45/35 nodes, that is
about 3.4 hours on a machine loaded as in these runs, and still past an hour if an
idle machine ran twice as fast (not measured), against signoff's 60 minutes for a
copy. That is why CI still simulates the schematic.

Limits of these figures
-----------------------

- The local settings runs read 67 phases and 0.945 tq in mode 3 at tt, where
  ``make extracted`` read 68 and 0.933 tq; the local runs load the models
  through the kit's library file and the signoff runs through its own header,
  and the two extractions were made apart.
- No start-up, leakage or mismatch bench exists yet, so none runs here.
