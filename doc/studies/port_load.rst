Port-load study
===============

Every one of the 35 nodes of the CCRO is a port (P_k_j for stage k of ring j),
and the sampling bank of a later release will be wired straight to them. The
routes from the nodes to the edge of the array will differ by 10 to 20 um, about
2 fF. This study shows what such a load does to the crossings, on the schematic
5x7 array at tt, 27 C, 1.8 V. It answers the second review of the plan, case 2.

The study has its own small crossing analysis
(``urban_lattice.benches.port_load``). It is not the project's phase counter
or ``modes`` bench, which are built later, and its figures do not feed sign-off.
The load is an ideal capacitor from the node to VSS, which stands for the
sampler's input and its route. That is enough for a study, but a bench that
holds a row must load the ports with the sampler and its extracted route.

Testbench
---------

The array is built from the netlists of ``ccro_node`` and ``ccro_enable``
written by ``urban_lattice.netlist`` from the design table. Node (k, j) is
driven by its main gate from node (k-1, j) and by its coupling gate from node
(k, j-1), both cyclic. The figures below hold for the sizes that the result file
records in its third line (main gate nFET 1.30/0.15 and pFET 2.00/0.15, coupling
gate nFET 0.52/0.50 and pFET 2.31/0.50), and must be made again when the design
table changes.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Setting
   * - Instance of node (k, j)
     - IN = P_{k-1}_{j}, CIN = P_{k}_{j-1}, OUT = P_{k}_{j}
   * - Enable cells
     - ``ccro_enable`` of ring j at stage (j d) mod 5 with the design table's
       stagger d = 1, ``ccro_node`` everywhere else
   * - EN, ENB
     - EN tied to VDD. The seven enable buffers drive one common ENB net.
   * - Crossing level
     - Trip point of one extra ``ccro_inv_main`` with IN tied to OUT, on its
       own supply so that it draws nothing from VDD (0.8629 V)
   * - Seed
     - ``.ic`` from a half-sine whose rising crossing at node (k, j) sits at
       phase k (pi + pi/5) + j 2 pi i/7 for mode i, with ring 3 a tenth of a
       mode step (1 tq) late
   * - Run
     - 30 periods of a 700 ps guess (21 ns, 20 to 34 true periods), largest
       time step 5 ps, one ngspice process with one thread in its own folder
   * - Load
     - Ideal capacitor to VSS on P_2_3 (0.5, 2 and 20 fF), or 2 fF on every
       node of stage 2

Every figure is read from the last full period of node (0, 0), from one of its
rising crossings to the next. The 70 crossings of that window are interpolated
linearly at the trip point, and tq is the period over 70. A step is the gap
between two crossings adjacent in time, the step deviation is the largest
\|step - tq\| / tq, and crossings closer than 0.25 tq count as one phase. The mode
is read from the rising-crossing offsets of ring j against ring j-1 in every
column, and the offset error is the largest distance of an offset from the mode,
in tq. The shift of a loaded node is the move of its crossings against the
unloaded run of the same mode, less the median move of all 70 crossings. Power is
the average VDD supply power over the same period.

Running it
----------

Set ``PDK_ROOT`` to the folder that holds ``sky130A`` and run, from the
repository root with the project's Python::

   python -m urban_lattice.benches.port_load --result doc/runs/port_load_tt.txt

It writes the netlists and one deck per case under ``build/port_load/``, runs
two ngspice processes at a time (about 25 s each), prints one line per case, and
writes the result file. ``--cases`` picks cases by name (for example
``bare_m4 node_2f_m4``), ``--modes`` the seeded modes, ``--step`` the largest
time step, and ``--measure-only`` measures the waveforms already in the run
folder. A missing, garbled or non-increasing waveform file, a node that does not
cross exactly once each way in the measured period, or a trip level that moves
stops it with a message. The analysis has its own tests::

   python -m pytest tests/test_port_load.py

The unloaded array
------------------

Every seeded mode held. The mode read at the end equals the seeded one, and the
offset error fell from 1 tq at the seed to 0.01 tq or less. These figures were
made by the command above, in ``doc/runs/port_load_tt.txt``.

.. list-table:: Unloaded array at tt, 27 C, 1.8 V
   :header-rows: 1

   * - Mode
     - Period (ps)
     - Frequency (MHz)
     - tq (ps)
     - Power (mW)
     - Step deviation (tq)
     - Unique phases
   * - 3
     - 1033.6
     - 967.5
     - 14.77
     - 2.822
     - 0.020
     - 70
   * - 4
     - 836.6
     - 1195.3
     - 11.95
     - 2.794
     - 0.076
     - 70
   * - 5
     - 625.4
     - 1599.0
     - 8.93
     - 3.084
     - 0.358
     - 70

Note that mode 5 draws 3.08 mW, above the 3 mW stretch row, and has the largest
step deviation.

One loaded node
---------------

A load on one node slows its ring, so the coupling moves the rest of that ring
and its neighbours as well as the loaded node. The ring column gives the mean
move of the five rising crossings of ring 3, which is about 0.9 of the node
shift in mode 3, 0.6 in mode 4 and 0.75 in mode 5. Shifts are positive when the
crossing comes later.

.. list-table:: Load on P_2_3 (command above, ``doc/runs/port_load_tt.txt``)
   :header-rows: 1

   * - Mode
     - Load (fF)
     - Node shift (tq)
     - Node shift (ps)
     - Ring 3 shift (tq)
     - Step deviation (tq)
     - Unique phases
   * - 3
     - 0.5
     - +0.362
     - +5.35
     - +0.326
     - 0.478
     - 70
   * - 3
     - 2
     - +1.388
     - +20.54
     - +1.244
     - 0.972
     - 70
   * - 3
     - 20
     - +8.529
     - +126.99
     - +7.074
     - 2.474
     - 41
   * - 4
     - 0.5
     - +0.090
     - +1.08
     - +0.051
     - 0.200
     - 70
   * - 4
     - 2
     - +0.367
     - +4.40
     - +0.210
     - 0.573
     - 70
   * - 4
     - 20
     - +3.863
     - +47.32
     - +2.317
     - 0.960
     - 60
   * - 5
     - 0.5
     - +0.178
     - +1.59
     - +0.133
     - 0.761
     - 70
   * - 5
     - 2
     - +0.750
     - +6.73
     - +0.576
     - 2.008
     - 64
   * - 5
     - 20
     - fell into mode 4
     -
     -
     - 0.959
     - 60

At 0.5 and 2 fF the falling crossings move by the same amount within 0.06 tq
(see the result file). The sensitivity of the node shift is then as follows.

.. list-table:: Node shift per fF of load
   :header-rows: 1

   * - Mode
     - At 0.5 fF (tq/fF)
     - At 2 fF (tq/fF)
     - At 20 fF (tq/fF)
   * - 3
     - 0.72
     - 0.69
     - 0.43
   * - 4
     - 0.18
     - 0.18
     - 0.19
   * - 5
     - 0.36
     - 0.38
     - fell into mode 4

The claim of the second review of the plan holds. With 2 fF on one node the step
deviation exceeds the 0.5 tq limit in every stable mode (0.97, 0.57 and 2.01 tq
in modes 3, 4 and 5), and mode 5 loses 6 phases. The plan's figure of 0.07 tq per
1 % of stage delay gives about 0.7 tq for 2 fF. The simulated node shift is half
of that in mode 4, about the same in mode 5 and twice it in mode 3, which is the
mode that the array starts in with d = 1. Even 0.5 fF takes mode 5 to 0.76 tq and
mode 3 to 0.48 tq. A straight line through the unloaded run and the 0.5 fF run
reaches 0.5 tq at about 0.5 fF in mode 3, 1.7 fF in mode 4 and 0.2 fF in
mode 5. These three loads are interpolated, not simulated.

One loaded column
-----------------

With 2 fF on every node of stage 2, every ring is slowed alike, so the loaded
nodes move only 0.09 to 0.11 tq against the median. The stage delays are no
longer equal, though, and the step deviation still grows.

.. list-table:: 2 fF on every node of stage 2 (command above, ``doc/runs/port_load_tt.txt``)
   :header-rows: 1

   * - Mode
     - Period (ps)
     - Period change
     - Step deviation (tq)
     - Unique phases
   * - 3
     - 1055.4
     - +2.1 %
     - 0.439
     - 70
   * - 4
     - 854.0
     - +2.1 %
     - 0.584
     - 70
   * - 5
     - 640.2
     - +2.4 %
     - 0.916
     - 63

If the delay of a stage grows in proportion to its load, one loaded stage in five
that lengthens the period by 2.1 % has 10.5 % more load, so a node carries about
19 fF and 2 fF is about a tenth of it, as the claim assumed. This is an estimate
from the periods above, not a measured node capacitance.

Accuracy
--------

The same two cases with a largest time step of 2 ps gave the same figures within
0.2 ps of period and 0.001 tq of shift and step deviation. That run was made
by::

   python -m urban_lattice.benches.port_load --out build/port_load_step2 --cases bare_m3 node_2f_m3 --step 2e-12 --result doc/runs/port_load_tt_step2ps.txt

Mode 5 settles slowest. In its runs the offset error halfway through and at the
end of the run differ by up to 0.03 tq (``middle_error_tq`` and
``last_error_tq`` in the result file), against at most 0.01 tq in modes 3
and 4. That is well below every effect reported here.

What this study does not cover
------------------------------

It was run at tt, 27 C, 1.8 V only, on the schematic array without wire or
layout parasitics, with a load on one node (P_2_3) and on one column (stage 2).
A mode was taken as held when the mode read at the end matched the seed and its
offset error had shrunk. The stability rule of the second review of the plan
(case 1) was not applied.
