Extracted array
===============

CI signs off the laid-out ``ccro`` and ``ccro_ref`` on the project's own RC
extraction, the sign-off netlists ``build/pex/ccro.spice`` and
``build/pex/ccro_ref.spice``. This guide tells you how they are made, how
their figures compare with signoff's own RC netlist, what a counted period
costs on them, and what the extracted array reads at the CI corners.

Making the sign-off netlist
---------------------------

``make pex`` runs for both cells as part of ``make build``, in about 10 s:

1. Magic runs ``urban_lattice/extraction.tcl`` in ``build/pex/CELL``. It
   flattens the cell with ``flatten -dotoplabels``, which keeps the top cell's
   labels and drops the subcells' (with those, ``extresist`` crashes, and with
   ``-nolabels`` the ports are lost), makes every label a port, and writes a
   capacitance-only netlist ``CELL.cap.spice`` and then, with ``extresist``
   (threshold 0, tolerance 1e-6, simplify off), an RC netlist
   ``CELL.rc.spice`` that holds every resistor, the rails' included.
2. ``python -m urban_lattice.extraction`` writes ``build/pex/CELL.spice`` in
   the schematic's port order. It keeps Magic's signal-net resistors and
   shorts those under 5 ohm, reduces each rail to a resistor tree (next
   section), and takes every capacitor from the capacitance-only netlist.
   Each net's capacitance sits on its port node, or on its piece with the most
   substrate capacitance when it has no port, and its capacitance to a rail is
   split over the points where the rail terminals of the devices on the net
   join the rail's tree. The command fails when any net's total or any net
   pair's capacitance differs from the capacitance-only netlist by more than
   0.1 %.

Magic's own RC capacitors are not used, because ``extresist`` keeps every
coupling capacitor and also adds it to each plate's substrate capacitance. In
its RC netlist of the shielded layout P_0_0 carries 25.7 fF against 15.28 fF
in the capacitance-only netlist, and the array 1,217 fF against 783 fF with the
rails' resistance left out. signoff's own RC netlist holds the
capacitance-only total, and so does the sign-off netlist.

.. list-table::
   :header-rows: 1

   * - Netlist of ``ccro``
     - Resistors
     - of them on VDD and VSS
     - Capacitors
     - Capacitance
   * - signoff's RC (``signoff extract signoff/ccro_rc.toml``)
     - 10,164
     - 8,858
     - 4,428
     - 782.9 fF
   * - sign-off netlist (``make pex``)
     - 2,882
     - 920
     - 1,675
     - 782.9 fF

signoff takes the netlist through the cell's ``extracted`` key in
``signoff/ccro.toml`` and ``signoff/ccro_corners.toml``, runs LVS on the layout
and checks that the netlist matches the schematic.

Supply resistance
-----------------

The plan's supply rule asks that shorting every VDD and VSS resistance move
frequency, td_ref and power by at most 0.25 %. The shielded layout is far from
it: with every rail resistor shorted, mode 3 at tt runs 13.8 % faster and
draws 11 % more power (``doc/runs/extraction_variants_tt.txt``, forms
``rails_shorted_spread`` against ``one_resistor_spread``). The rule asks for
about 5 ohm from a source to its rail, and the contacts alone keep that out of
reach. The kit's Magic tech file gives 185 ohm a cut for a diffusion contact
on n+ and 585 ohm on p+, so the main gate's nFET source (W 1.30 um, about four
cuts) cannot go below about 46 ohm and its pFET source (W 2.00 um, about six
cuts) below about 98 ohm. Magic extracts 152.6 to 158.9 ohm and 297.1 to
303.8 ohm for them, and 279 ohm and 314 ohm for the coupling gate's sources
(``doc/runs/rails_ccro.txt``, by device and terminal). The sign-off netlist
therefore keeps the rail resistance, reduced, and no static supply
measurement is needed: every ``make pex`` reduces the network that Magic
extracts from the layout as it is.

The plan's reduced form, one resistor from each terminal to its port of the
terminal's effective resistance, read 0.5 to 0.9 % more power than signoff's
RC netlist at every corner (``doc/runs/extraction_comparison_one_resistor.txt``),
because it drops the part of the path that terminals share. Magic's whole rail
network with the same capacitors gave power within 0.06 % at tt
(``full_rails_spread``). The sign-off netlist therefore reduces each rail to a
tree. ``urban_lattice.extraction`` solves the rail network for the transfer
resistance between every two terminals that carry current (source, drain or
gate), joins terminals in order of the largest mean transfer resistance between
their groups and places each join that far from the port. Every terminal keeps
its effective resistance exactly, and the shared part of the path is off by at
most 0.38 ohm on VDD and 0.5 ohm on VSS over the array's terminals, whose
median shares are 0.6 and 1.1 ohm and largest 490 and 88 ohm. A body terminal
carries no current and gets one resistor of its own.

Comparison with signoff's RC netlist
------------------------------------

``make compare`` extracts both cells with ``signoff extract
signoff/ccro_rc.toml`` (every resistor kept), runs the modes bench on that
netlist, on the sign-off netlist and on the schematic at the CI corners, and
writes ``doc/runs/extraction_comparison.txt``. The committed run was made at
the five corners that CI had then, so ss, -40 C, 1.62 V has not been compared
yet. It runs outside CI: the reference runs take 790 to 1,390 s a corner.
Agreement asks for equal verdicts, phase and pair counts, step deviation and falling offsets within 0.02 tq, and
frequency, td_ref and power within 0.5 %. Both sides of the committed runs used
the bench's first halting form (``stop when time``), which a later form
replaced without moving any figure of the stable modes (Modes bench guide,
section Seeds).

The sign-off netlist agrees in every verdict, in the phase and pair counts of
modes 3, 4 and 5, in frequency (within 0.073 %), td_ref (within 0.080 %),
power (within 0.082 %) and falling offsets (within 0.003 tq). It fails on two
figures:

- The step deviation of mode 5 reads 0.025 to 0.046 tq above signoff's at
  every corner (0.204 against 0.158 tq at tt), and that of mode 3 at ff,
  -40 C, 1.98 V 0.029 tq above.
- Mode 2 holds at sf, -40 C, 1.62 V on both netlists, with 48 phases and
  1.52 tq of step deviation against 38 phases and 1.16 tq.

Four forms of the netlist were compared, and none passed:

.. list-table::
   :header-rows: 1

   * - Rails
     - Capacitance
     - Figures failed
     - Largest misses
   * - one resistor a terminal
     - spread over the pieces by substrate capacitance
     - 14
     - power 0.88 %, mode 5 step 0.029 tq
   * - tree
     - on the port node, rail side on the rail port
     - 9
     - mode 5 step 0.053 tq
   * - tree
     - spread over the pieces, rail side on the rail port
     - 9
     - mode 5 step 0.040 tq, mode 4 undecided at sf, -40 C
   * - tree (sign-off netlist)
     - on the port node, rail side on the nearby joins
     - 8
     - mode 5 step 0.046 tq

The first three tables are kept as ``extraction_comparison_one_resistor.txt``,
``extraction_comparison_tree_port.txt`` and
``extraction_comparison_tree_spread.txt``. Over those forms and the tt runs of
``doc/runs/extraction_variants_tt.txt``, mode 5's step deviation at tt ranged
from 0.129 to 0.211 tq against signoff's 0.158 tq, and with Magic's whole rail
network it read 0.187 tq. It follows where each net's capacitance sits and how
the rails share current, and no form tried matches signoff's own placement,
which splits each net's capacitors over a few of its pieces. The rail form
sets the power, and the tree meets it. The miss therefore lies in the
placement of capacitance, not in the supply rule, and it stays open in
``signoff/pending`` (``project:check:own_extraction``). The sign-off netlist
is the form with the fewest misses.

Cost
----

The price lines of ``doc/runs/extraction_comparison.txt`` give each run's
ngspice time over the counted periods that it simulated. The own and schematic
runs ran together, ten processes on the 8 cores.

.. list-table::
   :header-rows: 1

   * - Netlists
     - s a counted period
     - Counted periods a corner
   * - schematic
     - 0.88 to 0.93
     - 118 to 125
   * - sign-off netlist
     - 1.49 to 1.54
     - 120 to 181
   * - signoff's RC (run earlier, five corners side by side with the others)
     - 6.6 to 8.0
     - 120 to 181

The sign-off netlist costs 1.7 times the schematic, inside the budget's twice.
Shorting the signal resistors under 5 ohm saved about 30 % on mode 4 at tt,
and dropping every signal resistor would have saved only about 10 % more
(scratch runs of mode 4, side by side). A corner simulates about 124 counted
periods where it simulated 264 before seeded runs stopped early (Modes bench
guide, section Seeds); the 181 at sf, -40 C, 1.62 V come from the held mode 2.

In the clean-clone ``.ci/run`` of ef2e2f7 at ``-j 8`` the whole job took
740 s and ``signoff run signoff/ccro.toml`` 607 s: drc, lvs and pex 9 s, the
spec group 217 s for the five corners side by side, and the faults group 390 s,
against the 45-minute target. The slowest fault copies set the faults group:

.. list-table::
   :header-rows: 1

   * - Fault copy
     - Patch to verdict (s)
     - Caught by
   * - ``m9_merges_phases``
     - 385
     - not caught (next section)
   * - ``m9_inphase_term``
     - 365
     - 10 in-phase pairs at tt
   * - ``m6_antiphase``
     - 158
     - 45 antiphase pairs at tt
   * - ``min_size_column``
     - 153
     - step deviation 1.240 tq at tt
   * - ``missing_shield``
     - 21
     - array spread 0.338 fF
   * - ``cut_coupling_wire``
     - 16
     - LVS of ``ccro_tile_demo``
   * - ``no_guard_ring``, ``missing_strap``
     - 10 each
     - the layout check

Each time runs from the copy's patch to the end of its run, read from the
times of its files in ``build/signoff/ccro/faults``.

``signoff run signoff/ccro.toml -j 2`` on a clean clone of 6db0fad (built
first, not timed) took 904 s: drc, lvs and pex 10 s, the spec group 370 s and
the faults group 534 s, with the copies at 339 s (``m9_inphase_term``), 337 s
(``m9_merges_phases``), 160 s (``m6_antiphase`` and ``min_size_column``) and
8 to 17 s for the others. The sign-off netlist's price of 1.7 times the
schematic and the early stops keep both runs well inside the 45-minute target.

With the start-up and leakage benches and the sixth CI corner, the clean-clone
``.ci/run`` of e5d8f87 at ``-j 8`` took 1,986 s, and ``signoff run
signoff/ccro.toml`` 1,830 s of it (spec group 1,177 s, faults group 652 s).
``signoff run -j 2`` has not been timed on this version.

Faults
------

Every spec fault rebuilds ``make build`` in its copy, so signoff simulates the
copy's own sign-off netlist: the M = 9 and M = 6 copies extract their own 5x9
and 5x6 arrays, and ``min_size_column`` its array with 42 devices of
0.42/0.15. ``missing_shield`` rebuilds ``make layout pex`` and must fail
``make check-loads`` (spread 0.338 fF in the copy), and ``cut_coupling_wire``
must fail LVS.

Seven of the eight faults are caught after extraction. ``m9_merges_phases``
is not: the extracted 5x9 copy holds modes 3 to 7 stable at tt with 82, 90,
80, 70 and 79 phases, so its fewest is 70 (mode 6), and
``unique_phases_typical``, which asks for exactly 70, passes. On the schematic
the same copy read 31 to 37 phases. The M = 9 table is still caught by
``m9_inphase_term``, and the miss stands in ``signoff/pending``
(``ccro:faults:m9_merges_phases``).

Results at the CI corners
-------------------------

``signoff run signoff/ccro.toml`` in the clean-clone ``.ci/run`` of e5d8f87
(``doc/runs/modes_signoff.txt``). The first five corners read the same figures
as in the clean-clone run of ef2e2f7, before ss, -40 C, 1.62 V joined the CI
corners. Figures are over the stable modes; pairs are
the in-phase and antiphase pairs; step deviation is the specification's row at
tt only, shown here at every corner.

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
     - 3, 4, 5
     - 70
     - 0
     - 0.250
     - 500.7
     - 0.2246
     - 127.0
   * - ss, 125 C, 1.62 V
     - 3, 4, 5
     - 70
     - 0
     - 0.227
     - 360.5
     - 0.2205
     - 179.7
   * - ff, -40 C, 1.98 V
     - 3, 4, 5
     - 70
     - 0
     - 0.206
     - 650.1
     - 0.2338
     - 94.0
   * - sf, -40 C, 1.62 V
     - 2, 3, 4, 5
     - 48
     - 0
     - 1.524
     - 235.0
     - 0.3725
     - 163.2
   * - sf, 125 C, 1.98 V
     - 3, 4, 5
     - 70
     - 0
     - 0.371
     - 545.0
     - 0.2292
     - 114.4
   * - ss, -40 C, 1.62 V
     - 3, 4, 5
     - 70
     - 0
     - 0.259
     - 343.1
     - 0.2248
     - 185.2

At tt, modes 3, 4 and 5 run at 500.7, 735.4 and 972.6 MHz with 0.132, 0.250
and 0.206 tq of step deviation, +0.047, +0.160 and +0.048 tq of falling offset
and 2.677, 2.706 and 3.550 mW (post log of the tt corner). Every binding row of
the modes bench passes at five corners. At sf, -40 C, 1.62 V mode 2 holds, with
48 phases, 235.0 MHz and a tq ratio of 0.3725, so the unique-phase, frequency
and tq-ratio rows fail there; without it that corner reads 70 phases,
352.0 MHz and 0.2487. signoff's own RC netlist holds mode 2 there as well
(38 phases, 234.9 MHz), with every ring-to-ring capacitor moved to ground and
with equal loads (``doc/runs/load_mode2_sf_m40C_1v62.txt``), so the margin of
mode 2 is one of the sizing at the wired node load, which the sizing study on
the schematic did not include. The array's power at tt (3.55 mW) is above the
3 mW stretch row, and its area (1839.7 um2) meets the 2500 um2 one.

Every corner
------------

``make corners`` ran the modes bench on the sign-off netlists at all 35
corners of the specification in 697 s at ``-j 8`` on a clean clone of ef2e2f7
(``doc/runs/modes_corners_extracted.txt``). Modes 3, 4 and 5 enter the
figures at every corner with 70 phases and no pairs. Mode 4 is undecided at
fs, 125 C, 1.98 V and enters the figures as if stable. The one corner that
misses rows is sf, -40 C, 1.62 V, where mode 2 holds as in CI (48 phases,
235.0 MHz, tq ratio 0.3725). Elsewhere the lowest frequency is 343.1 MHz
(ss, -40 C, 1.62 V), the largest tq ratio 0.2387 (sf, -40 C, 1.98 V), the
step deviation runs from 0.161 to 0.422 tq and the falling offsets from
-0.252 to +0.294 tq. The four RC crossings read exactly their nominal
corners' figures, because signoff simulates the same sign-off netlist there
(``signoff/pending``, ``project:tool:rc_corners``), so the wiring's own
corners are not covered.

Node loads
----------

``doc/runs/loads.txt`` is written by ``make check-loads`` from the sign-off
netlists, whose nets carry the capacitance-only totals. The array's 35 nodes
carry 15.272 fF (P_4_6) to 15.279 fF (P_3_5), a spread of 0.006 fF against the
0.15 fF limit. Their coupling to other ring nodes runs from 1.33 fF (P_2_3) to
1.96 fF (P_3_6), against the 2.44 fF limit. It is left where a coupling wire
crosses the ring wires of other rows and where a ring wire crosses the IN and
OUT strips of the cells it passes (Array guide, section Routing). The reference
ring's five nodes carry 15.275 to 15.277 fF (mean 15.276 fF) with 1.16 to
1.35 fF of coupling.

Limits of these figures
-----------------------

- Magic numbers the pieces of a net differently from run to run, so two
  extractions of one layout give the same resistors and capacitors under other
  names, and ngspice may order its matrix differently.
- The price was measured on a loaded machine. The ratio to the schematic holds
  between runs made side by side, the seconds do not.
- No mismatch bench exists yet, so none runs here.
