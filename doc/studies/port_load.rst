Port-load study
===============

Every one of the 35 nodes of the CCRO is a port (P_k_j for stage k of ring j),
and the sampling bank of a later release will be wired straight to them. The
routes from the nodes to the edge of the array will differ by 10 to 20 um, about
2 fF. This study shows what such a load does to the crossings, on the schematic
5x7 array at tt, 27 C, 1.8 V. It answers the second review of the plan, case 2.

The study reads its crossings, steps, unique phases and mode with the project's
phase counter (``urban_lattice.phases``), so they follow the definitions of the
Phase counter guide, section Figures of one period. Its figures do not feed
sign-off.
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
linearly at the trip point, and tq is the period over 70. A crossing within
0.25 tq of the period's boundary is taken once. A step is the gap between two
crossings adjacent in time, the step deviation is the largest \|step - tq\| / tq,
and crossings closer than 0.25 tq count as one phase. The mode is read from the
rising-crossing offsets of ring j against ring j-1 in every column, and a mode
is read only when every offset rounds to the same whole number from 1 to 6. The
offset error is the largest distance of an offset from the mode, in tq, with
10 tq to a mode step. The shift of a loaded node is the move of its crossings
against the unloaded run of the same mode, less the median move of all 70
crossings. Power is the average VDD supply power over the same period.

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
stops it with a message. A case in which no mode is read is kept. Its row gives
mode ``none``, nan for the offset errors and shifts, and a comment line below it
gives the reason. The study has its own tests::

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
     - no mode read
     -
     -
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
     - no mode read
     -
     -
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
     - no mode read
     -
     -
     - 0.959
     - 60

At 20 fF no mode is read in any of the three runs, so the result file lists
them as unmeasured and gives no shift. Ring 3, which holds P_2_3,
lags so far that its offset against ring 2 rounds to the next mode while every
other offset rounds to the seeded one. In the run seeded in mode 3, every column
reads 4 from ring 2 to ring 3 (offsets 3.50 to 3.85 mode steps). In the runs
seeded in modes 4 and 5, three of the five columns read 5 there (offsets 4.28 to
4.66). The run seeded in mode 5 ends with the period, step deviation and phases
of the run seeded in mode 4 (857.5 ps, 0.96 tq, 60 phases).

These rows hold the only figures that changed when the study moved from its own
crossing analysis onto the phase counter. The former analysis took the median
offset as the mode. It read modes 3, 4 and 4 in the three 20 fF runs, with offset
errors of 8.47, 6.62 and 6.62 tq, and gave node shifts of +8.529 tq (+126.99 ps)
in mode 3 and +3.863 tq (+47.32 ps) in mode 4. Every other figure in the four
result files is unchanged to the last printed digit. In every run each node
crossed exactly once each way inside the measured period, so the handling of a
crossing on the period's boundary changed nothing.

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
     - no mode read
   * - 4
     - 0.18
     - 0.18
     - no mode read
   * - 5
     - 0.36
     - 0.38
     - no mode read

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

Buffered ports
--------------

A fix at the cause is a small output buffer in every node cell and in the
enable cell, whose output Q_k_j is the port. The ring then sees 35 identical
buffer inputs, and a longer route moves only the buffer's own delay. The
variant below is drawn in the study deck only, and the project's cells are
unchanged. Every node P_k_j drives a buffer ``port_buffer`` whose output is
Q_k_j, and every Q_k_j carries 5 fF to VSS for the sampler's input and route.
The mismatch case puts 7 fF (2 fF more) on Q_2_3.

.. list-table:: Buffer candidates (every FET L = 0.15 um, ``nfet_01v8`` and ``pfet_01v8``)
   :header-rows: 1

   * - Buffer
     - Stages (nFET / pFET width, um)
     - Output
     - Port crossing level (V)
   * - ``inv1``
     - 0.42 / 0.84
     - inverted
     - 0.8829
   * - ``inv2``
     - 0.84 / 1.68
     - inverted
     - 0.8728
   * - ``chain``
     - 0.42 / 0.84, then 1.26 / 2.52
     - in phase
     - 0.8639

The buffers are plain SPICE subcircuits written into each deck, with the
diffusion areas and perimeters of the project's netlists. The node crossings
are still taken at the main gate's trip point. The port crossings are taken at
the trip point of the buffer's last stage, from one extra copy of that inverter
with its input tied to its output, on its own supply. The supply power includes
the buffers but not the two trip-point gates.

An inverting buffer answers a rising node with a falling port. Its falling
crossing is therefore paired with the node's rising crossing, and its rising
crossing with the node's falling one, to give the buffer delays. A port edge
that comes more than half a period after its node edge stops the run with a
message, which catches a wrong inversion sense. The step deviation and unique
phases of the ports use all 70 port crossings, so they do not depend on this
pairing, and the shift of Q_2_3 compares each of its edges with the same edge
of the nominal run. The shift, less the median shift of all 70 port crossings,
is the larger of the rising and falling shifts, and the sensitivity is that
shift over the 2 fF.

The largest mismatch that a candidate tolerates is interpolated, not simulated.
Every crossing is moved in proportion to the extra load, from its place in the
nominal run to its place in the 2 fF run, and the load at which the step
deviation of the nodes or of the ports first passes 0.5 tq is found. At 2 fF
this gives the simulated figures exactly. Applied to the bare node it gives
0.55, 1.71 and 0.17 fF in modes 3, 4 and 5, close to the straight-line figures
of the section above.

You run the study with::

   python -m urban_lattice.benches.port_load --study buffer --out build/port_buffer --result doc/runs/port_buffer_tt.txt

It runs 21 decks (a reference with 5 fF straight on every node, then each buffer
nominal and mismatched, in modes 3, 4 and 5), two at a time at 14 to 27 s each,
with the same seed, 30 periods and 5 ps step as the load study. It does not run
the bare cases again but measures the load study's runs in ``build/port_load``
(``--reuse`` names another folder, ``--no-reuse`` leaves them out), so the load
study must be run first. ``--buffers`` picks candidates, and an unknown name
stops it with a message.

Cost
~~~~

The ring's frequency depends only on the first stage, so ``inv1`` and
``chain`` slow it alike and ``inv2``, with twice the input, slows it twice as
much. The row "bare, 5 fF" wires the 5 fF load straight to every node and is
given for comparison. Delays are from a node edge to the port edge that it
causes (command above, ``doc/runs/port_buffer_tt.txt``).

.. list-table:: Nominal runs, 5 fF on every port
   :header-rows: 1

   * - Mode
     - Ports
     - Frequency (MHz)
     - Change
     - Power (mW)
     - Node step deviation (tq)
     - Port step deviation (tq)
     - Delay after node rise / fall (ps)
   * - 3
     - bare, no load
     - 967.5
     -
     - 2.822
     - 0.020
     - 0.020
     -
   * - 3
     - bare, 5 fF
     - 764.4
     - -21.0 %
     - 2.777
     - 0.071
     - 0.071
     -
   * - 3
     - ``inv1``
     - 895.6
     - -7.4 %
     - 3.437
     - 0.007
     - 0.132
     - 80.4 / 82.4
   * - 3
     - ``inv2``
     - 830.3
     - -14.2 %
     - 3.459
     - 0.033
     - 0.027
     - 59.5 / 59.4
   * - 3
     - ``chain``
     - 895.2
     - -7.5 %
     - 4.216
     - 0.010
     - 0.348
     - 113.3 / 118.7
   * - 4
     - bare, no load
     - 1195.3
     -
     - 2.794
     - 0.076
     - 0.076
     -
   * - 4
     - bare, 5 fF
     - 947.4
     - -20.7 %
     - 2.761
     - 0.072
     - 0.072
     -
   * - 4
     - ``inv1``
     - 1109.7
     - -7.2 %
     - 3.573
     - 0.089
     - 0.067
     - 72.5 / 72.8
   * - 4
     - ``inv2``
     - 1031.0
     - -13.7 %
     - 3.610
     - 0.093
     - 0.104
     - 52.6 / 52.4
   * - 4
     - ``chain``
     - 1109.1
     - -7.2 %
     - 4.541
     - 0.088
     - 0.154
     - 105.2 / 108.2
   * - 5
     - bare, no load
     - 1599.0
     -
     - 3.084
     - 0.358
     - 0.358
     -
   * - 5
     - bare, 5 fF
     - 1232.4
     - -22.9 %
     - 3.121
     - 0.297
     - 0.297
     -
   * - 5
     - ``inv1``
     - 1471.2
     - -8.0 %
     - 4.142
     - 0.349
     - 0.185
     - 71.3 / 72.9
   * - 5
     - ``inv2``
     - 1356.5
     - -15.2 %
     - 4.212
     - 0.342
     - 0.245
     - 51.8 / 52.8
   * - 5
     - ``chain``
     - 1470.6
     - -8.0 %
     - 5.427
     - 0.347
     - 0.115
     - 104.0 / 108.3

Every buffered run draws more than the 3 mW stretch row, from 3.44 mW
(``inv1``, mode 3) to 5.43 mW (``chain``, mode 5). A hand calculation of the
5 fF loads alone gives 35 x 5 fF x (1.8 V)^2 x 895.6 MHz = 0.51 mW for
``inv1`` in mode 3, against the 0.62 mW that it adds to the bare array. The
rest is the buffer's own capacitance and its short-circuit current on the
slow node edges, less the slower ring. The lowest frequency, 830 MHz
(``inv2``, mode 3), is 2.8 times the 300 MHz row at tt, but that row holds at
every corner and no other corner was run.

Rising and falling node crossings alternate in time, so a buffer whose rise
and fall delays differ moves every second port crossing by the difference.
This sets most of the port step deviation in the nominal runs. The
``chain``'s 5.4 ps in mode 3 is 0.34 tq, against 0.348 tq measured. In mode 5
the same skew partly offsets the ring's own 0.35 tq, and the ports read
0.115 tq.

Mismatch
~~~~~~~~

With 2 fF more on one port, the node P_2_3 behind a buffer moves by at most
0.013 tq, and the node step deviation stays at 0.37 tq or less in every run.
The buffer keeps the mismatch out of the ring. The port itself still moves by
the change in the buffer's delay, which is set by the drive of its last stage
and is nearly the same number of picoseconds in every mode. The tolerated load
is that of the ports, the smaller of the two in every buffered run. Figures are
from the command above, in ``doc/runs/port_buffer_tt.txt``, and the number of
port phases is in parentheses.

.. list-table:: 2 fF more on one port (P_2_3 bare, Q_2_3 buffered)
   :header-rows: 1

   * - Mode
     - Ports
     - Node step deviation (tq)
     - Port step deviation (tq)
     - Port shift (ps)
     - Port shift (tq)
     - Sensitivity (ps/fF)
     - Sensitivity (tq/fF)
     - Tolerated mismatch, interpolated (fF)
   * - 3
     - bare
     - 0.972
     - 0.972 (70)
     - +21.33
     - +1.441
     - 10.66
     - 0.720
     - 0.55
   * - 3
     - ``inv1``
     - 0.031
     - 1.002 (68)
     - +16.61
     - +1.041
     - 8.30
     - 0.521
     - 0.71
   * - 3
     - ``inv2``
     - 0.070
     - 0.593 (70)
     - +9.84
     - +0.572
     - 4.92
     - 0.286
     - 1.67
   * - 3
     - ``chain``
     - 0.011
     - 0.680 (70)
     - +5.48
     - +0.344
     - 2.74
     - 0.172
     - 0.92
   * - 4
     - bare
     - 0.573
     - 0.573 (70)
     - +4.43
     - +0.370
     - 2.22
     - 0.185
     - 1.71
   * - 4
     - ``inv1``
     - 0.092
     - 1.000 (68)
     - +15.36
     - +1.193
     - 7.68
     - 0.596
     - 0.80
   * - 4
     - ``inv2``
     - 0.104
     - 0.680 (70)
     - +8.92
     - +0.644
     - 4.46
     - 0.322
     - 1.38
   * - 4
     - ``chain``
     - 0.089
     - 0.553 (70)
     - +5.45
     - +0.423
     - 2.73
     - 0.212
     - 1.74
   * - 5
     - bare
     - 2.008
     - 2.008 (64)
     - +6.73
     - +0.750
     - 3.36
     - 0.375
     - 0.17
   * - 5
     - ``inv1``
     - 0.359
     - 0.990 (70)
     - +15.22
     - +1.568
     - 7.61
     - 0.784
     - 0.46
   * - 5
     - ``inv2``
     - 0.365
     - 0.996 (69)
     - +8.83
     - +0.839
     - 4.42
     - 0.419
     - 0.68
   * - 5
     - ``chain``
     - 0.348
     - 0.648 (70)
     - +5.44
     - +0.560
     - 2.72
     - 0.280
     - 1.45

The bare rows are the load study's runs with no nominal load, so their
sensitivity is that of an unloaded node.

Reading
~~~~~~~

Every candidate keeps the ring's step deviation within 0.5 tq with a 2 fF
mismatch in all three modes, but none keeps the ports within it. The ports of
``chain`` come closest at 0.680, 0.553 and 0.648 tq, ``inv2`` reads 0.593,
0.680 and 0.996 tq, and ``inv1`` about 1.0 tq in every mode, with 68 phases in
modes 3 and 4. Taken over the three modes, the largest mismatch that each one
tolerates (interpolated) is 0.46 fF for ``inv1``, 0.68 fF for ``inv2`` and
0.92 fF for ``chain``, against 0.17 fF for the bare node. Each is set by
mode 5, except that of ``chain``, which is set by mode 3 because of its rise
and fall skew there.

The buffer is the right kind of fix, because the ring no longer sees the
mismatch. None of these three candidates is recommended, though, for a 2 fF
mismatch. The best of them, ``chain``, still passes the limit by up to 0.18 tq,
costs 7.2 to 8.0 % of frequency, and adds 1.39 to 2.34 mW, for 4.22 to
5.43 mW in all. If the routes can be matched to within 0.9 fF, the
interpolation says that ``chain`` would hold the limit at tt. Otherwise its last stage needs about 2.2 times the
drive (0.92 of 2 fF) at the same rise and fall skew, or a smaller skew. Both
are estimates from these runs and were not simulated, and the wider last stage
would add power again.

Accuracy of the buffered runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Four of the runs with a largest time step of 2 ps gave the same figures within
0.2 ps of period, 0.1 ps of delay, 0.005 tq of step deviation and 0.02 fF of
tolerated mismatch. That run was made by::

   python -m urban_lattice.benches.port_load --study buffer --out build/port_buffer_step2 --cases inv1_m3 inv1_2f_m3 chain_m5 chain_2f_m5 --step 2e-12 --no-reuse --result doc/runs/port_buffer_tt_step2ps.txt

What this study does not cover
------------------------------

It was run at tt, 27 C, 1.8 V only, on the schematic array without wire or
layout parasitics, with a load on one node (P_2_3) and on one column (stage 2).
A mode was taken as held when the mode read at the end matched the seed and its
offset error had shrunk. The stability rule of the second review of the plan
(case 1) was not applied.

The buffered ports were run at tt only, with ideal buffers drawn in the study
deck rather than in the project's cells, ideal 5 fF and 7 fF loads, and one
mismatched port (Q_2_3).
