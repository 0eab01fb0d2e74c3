Node-load study
===============

Every node of the CCRO must carry the same load, and none of it may depend on
another node's phase. After RC extraction neither holds exactly. This study
tells you how far the node totals may spread and how much capacitance between
ring nodes the array tolerates before the phases suffer. Its figures set the two
limits of the node load check (Node load check guide, section Limits). It does
not feed sign-off. The binding rows are judged by ``signoff run
signoff/ccro.toml`` on the sign-off netlist of the array.

Method
------

The study reads one flat extracted netlist of ``ccro`` (every resistor kept)
and writes derived netlists from it. Each derived netlist changes only
capacitors:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Case
     - Capacitors
   * - ``extracted``
     - as extracted
   * - ``moved``
     - every capacitor between two ring nodes moved to ground at both ends, so
       every node keeps its total
   * - ``equal``
     - ``moved``, and every node topped up at its port with a grounded
       capacitor to the largest node's total
   * - ``spread_X``
     - ``equal``, plus the input's own pattern of node totals scaled to a
       spread of X
   * - ``single_X``
     - ``equal``, plus X on P_2_3 alone
   * - ``coupling_F``
     - ``equal``, with the fraction F of every ring-to-ring capacitor put back
       between its nodes (above 1 the coupling is multiplied and nothing is
       moved)

Each netlist runs modes 3, 4 and 5 with the modes bench's seeds (ring 3 a tenth
of a mode step ahead), one sampler input gate on every port, crossings at the
trip point of a ``ccro_inv_main`` at the same corner, ``.options reltol=2e-3
klu``, a largest step of 12.3 ps and one thread a run. The figures come from
the last five full periods of node (0, 0), read with the phase counter.

A case passes when, in every mode, each of those periods reads the seeded mode
with 70 phases, and the step deviation is at most 0.1 tq above the ``equal``
case's in the same mode. The 0.1 tq is a fifth of the 0.5 tq step-deviation
row. The limit of a group is the largest value at or below which every tried
value passes.

Running it
----------

Extract the array and give the study a copy of its netlist, so that a later
extraction cannot change it under the runs::

   signoff extract signoff/ccro_rc.toml ccro
   mkdir -p build/load_study
   cp build/extracted/ccro.spice build/load_study/ccro.spice
   python -m urban_lattice.benches.load_study --netlist build/load_study/ccro.spice \
       --folder build/load_study --result doc/runs/load_limits_shielded_tt.txt \
       --cases extracted moved equal coupling_0.5 coupling_1 coupling_1.25 \
               coupling_1.5 coupling_2 single_0.15f single_0.3f \
       --jobs 3 --periods 48

The study's runs were made on signoff's RC extraction, which these commands
give. The sign-off netlist ``build/pex/ccro.spice`` from ``make pex`` also works
as the copy's source, because it carries the same capacitance.

``equal`` always runs, because every case is judged against it. ``--periods``
sets the run length in periods of each mode's guess; the shielded array is
about 12 % slower than the first layout, so it needs 48 to hold the 36 full
periods that a run must have. ``--corner sf_m40C_1v62`` runs at sf, -40 C,
1.62 V instead of tt, and ``--modes`` picks the seeded modes (2 to 5). Each run
takes 150 to 280 s on one core at tt; a folder that already holds a finished
run of the same deck is not run again, and ``--measure-only`` measures what is
there.

First layout
------------

``doc/runs/load_limits_tt.txt`` was made on the extracted netlist of the first
full layout (commit 7fc9939), whose ring wires ran side by side on their own
layers. Its node totals spread over 1.718 fF and each node carried 3.4 to
6.1 fF to other ring nodes.

.. list-table:: First layout at tt, step deviation in tq by mode
   :header-rows: 1

   * - Case
     - Mode 3
     - Mode 4
     - Mode 5
     - Passes
   * - ``extracted``
     - 0.933 (67 phases)
     - 1.421 (65)
     - 2.433 (61)
     - no
   * - ``moved``
     - 0.823 (68)
     - 0.971
     - 0.897 (63)
     - no
   * - ``equal``
     - 0.092
     - 0.219
     - 0.103
     - yes
   * - ``spread_0.15f``
     - 0.150
     - 0.266
     - 0.174
     - yes
   * - ``spread_0.2f``
     - 0.171
     - 0.285
     - 0.211
     - no
   * - ``single_0.3f``
     - 0.148
     - 0.248
     - 0.198
     - yes
   * - ``coupling_0.04`` (0.245 fF)
     - 0.106
     - 0.248
     - 0.187
     - yes
   * - ``coupling_0.05`` (0.307 fF)
     - 0.109
     - 0.256
     - 0.217
     - no

Every mode read 70 phases in the ``equal``, spread, single and coupling cases
up to 0.2. So the first layout failed on both counts: its spread was more than eleven
times the 0.15 fF that its pattern tolerates, and its coupling twenty times the
0.31 fF at which it failed.

Shielded layout
---------------

``doc/runs/load_limits_shielded_tt.txt`` was made on the extracted netlist of
the shielded layout that this repository builds: every ring and coupling wire
runs between static tracks, the IN and OUT strips lie under a VDD plane and
every coupling wire carries a trim stub (Array guide, section Routing). Its node
totals spread over 0.006 fF (15.272 to 15.279 fF), and each node carries 1.33
to 1.96 fF to other ring nodes where wires cross.

.. list-table:: Shielded layout at tt, step deviation in tq by mode
   :header-rows: 1

   * - Case
     - Largest coupling (fF)
     - Mode 3
     - Mode 4
     - Mode 5
     - Passes
   * - ``extracted``
     - 1.955
     - 0.104
     - 0.234
     - 0.145
     - yes
   * - ``moved``
     - 0
     - 0.058
     - 0.162
     - 0.072
     - yes
   * - ``equal``
     - 0
     - 0.060
     - 0.164
     - 0.072
     - yes
   * - ``single_0.3f``
     - 0
     - 0.066
     - 0.182
     - 0.119
     - yes
   * - ``coupling_0.5``
     - 0.977
     - 0.079
     - 0.195
     - 0.101
     - yes
   * - ``coupling_1.25``
     - 2.444
     - 0.117
     - 0.252
     - 0.165
     - yes
   * - ``coupling_1.5``
     - 2.932
     - 0.129
     - 0.268
     - 0.183
     - no
   * - ``coupling_2``
     - 3.910
     - 0.151
     - 0.300
     - 0.220
     - no

Every case read the seeded mode with 70 phases in each measured period. The
extracted array runs at 500.8, 735.7 and 972.6 MHz in modes 3, 4 and 5, 1 to 2 %
below its ``equal`` case; the coupling costs 0.04 to 0.07 tq of step deviation.

The two layouts tolerate coupling very differently. At the same largest
coupling of about 1.9 fF, the first layout's pattern (``coupling_0.3``,
1.841 fF) lost nine phases in mode 5, while the shielded layout passes with
0.03 tq to spare. In the first layout two ring nodes on facing tracks shared up
to 1.70 fF (P_0_2 and P_0_4); in the shielded layout a node's coupling is spread
over 9 to 21 other nodes at crossings, and no two nodes share more than
0.46 fF (P_0_4 and P_4_4), counted from the two extracted netlists. The study
scales one pattern; it does not say which feature of a pattern decides.

Mode 2 at sf, -40 C, 1.62 V
---------------------------

The ``make extracted`` run on the shielded layout found mode 2 stable at sf,
-40 C, 1.62 V (Extracted array guide). The study ran the mode-2 seed there with
``--corner sf_m40C_1v62 --modes 2`` on both layouts:

.. list-table:: Mode 2 at sf, -40 C, 1.62 V, last five periods
   :header-rows: 1

   * - Netlist and case
     - Periods run
     - Mode read
     - Phases
     - MHz
   * - shielded, ``extracted``
     - 45
     - 2
     - 37
     - 234.9
   * - shielded, ``moved``
     - 46
     - 2
     - 35
     - 239.7
   * - shielded, ``equal``
     - 46
     - 2
     - 35
     - 239.7
   * - first layout, ``equal`` (11.49 fF a node)
     - 53
     - 2
     - 35
     - 273.5

The shielded rows are in ``doc/runs/load_mode2_sf_m40C_1v62.txt`` and the
first layout's in ``doc/runs/load_mode2_first_sf_m40C_1v62.txt``. Mode 2 holds
in every case, so neither the coupling nor the spread keeps it alive: equal
nodes carrying either layout's wiring hold it at this corner.

Limits chosen
-------------

- Spread: 0.15 fF, the first layout's spread pattern (the shielded layout's
  single-node case passed at 0.3 fF, the largest tried).
- Coupling: 2.44 fF, 1.25 times the shielded layout's own largest coupling,
  the largest fraction that passed. It holds for the shielded pattern; a routing
  that brings ring wires side by side again needs a new study.

The ``missing_shield`` fault (Array guide, section Layout check) leaves out one
VDD shield line of the first row. Its ring wires then face each other, the
spread grows to 0.338 fF and the largest coupling to 2.43 fF, and the check
fails on the spread.
