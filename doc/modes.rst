Modes bench
===========

The modes bench seeds the CCRO array in every mode i = 1 to M-1, judges each
mode stable, unstable or undecided, and measures every mode that is not
unstable. It also measures the single-ring inverter delay on the reference ring
``ccro_ref`` at the same corner, which the tq-ratio row needs. signoff runs it
as ``[[bench]] modes`` at every corner of ``signoff/ccro.toml``, and
``make corners`` runs it at every corner of ``signoff/ccro_corners.toml``.

Deck
----

``make benches`` writes the deck ``build/benches/modes.sp`` from the design
table, so a copy with another N or M gets its own seeds and its own probes.
The deck holds three blocks, each on its own supply source at ``{vdd}``.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Block
     - Source
     - Use
   * - ``ccro``
     - ``VARRAY``, ``VEN``
     - the array under test, with EN held high; power is read from ``VARRAY``
       alone
   * - ``ccro_ref``
     - ``VREF``, ``VENREF``
     - the reference ring, which runs in its own transient while the array's
       sources sit at 0 V
   * - ``ccro_inv_main``
     - ``VTRIP``
     - the trip-point gate, input tied to output, on for every transient

The trip-point gate draws tens of microamps and the reference ring about half a
milliwatt, so neither may share the array's source. The idle block's sources
and seeds are scaled to zero by the parameters ``array_on`` and ``ref_on``, so
one ngspice process runs the reference ring and then every seed with
``alterparam`` and ``reset``, and the models load once per corner.

Every array node and every reference node carries the gate of one sampler input
device (``sampler_n`` in the design table, nFET W 1.00 um, L 0.15 um), with
drain, source and body on VSS. It stands in for one input of the
sense-amplifier flip-flop that a later release places in each node's tile, so
that every bench sees the port load that the array will drive. Its 0.15 um2 of
gate is about a twelfth of the gate area that a node already drives in the next
stage's main gate and the next ring's coupling gate. The size is a placeholder
until the sampling bank is designed, and every figure must be run again when it
changes. The sampler must also switch at the main gate's trip point, because
the phase figures hold at that level alone (Phase counter guide).

Seeds
-----

Each mode is seeded once by ``.ic`` on the array nodes. Node (k, j) starts at
VDD/2 (1 - sin(phase)), which puts its rising crossing at its phase in mode i,
``k (pi + pi/N) + j 2 pi i / M``. Ring M // 2 (ring 3 of 7) starts a tenth of a
mode step ahead, so that no run starts on the exactly symmetric pattern that
can hold an unstable mode. The transient has no ``uic``, so the seeded values
enter the operating point from which it starts. This matters for the extracted
array, whose nodes are split into pieces named ``NET__*`` that ``.ic`` reaches
only through that operating point.

The reference ring runs first, for a count of its own periods. Its first pass
lasts 2 ns. A pass that holds fewer than seven rising crossings of R_0 is run
again, to half a period past the seventh crossing as the pass saw the period,
or four times as long when it saw fewer than two crossings, and the loop gives
up after four passes, which fails the bench. Every pass steps at a hundredth
of the period that it expects. The deck measures T_ref between the third and
fifth rising crossings, and the post script takes td from the last full period.

Each seeded run lasts 43 counted periods of 1.75 T_ref: the settling count and
the window of the stability rule plus two spare periods. ngspice cannot count
periods while it runs, so the stop time is set from the measured T_ref. The
array's period was at most 1.38 T_ref in every mode at the four CI corners
(mode 3 at sf, -40 C, 1.62 V), so a run holds at least 54 array periods. The
largest time step is T_ref / 85, about td / 8.5 (see Simulator settings).

A seeded run stops as soon as its verdict cannot change. ngspice halts the run
about once a counted period (``stop after`` a count of time points, then
``resume``), counts the rises of P_0_0 and, once the window can hold the
period, reads the mode of the period that begins at the third-last rise of
P_0_0 on stage 0, taking each node's first rising crossing after that start as
the post script does. A stage-0 offset off the seeded mode is a stray for the
post script too, so the run ends there and the post script judges the short run
unstable from the period it reads. A stray that stage 0 misses lets the run go
on, which costs time but never a verdict. A run that reads the seeded mode ends
once P_0_0 has risen 45 times, two rises past period 40, from which the verdict
and the figures come; the next halt is set just after that rise from the period
seen so far. The fast modes used to run about twice the periods that the window
needs, so this halves the bench (124 counted periods a corner at tt against 264
at full length, Extracted array guide, section Cost). A halt at a count of
points leaves the time grid as an uninterrupted run has it. A first form halted
at times (``stop when time > ...``), which adds a point at each halt, and moved
the step deviation of mode 5 at sf, -40 C, 1.62 V by 0.0125 tq, past the 0.01
tq that a simulator setting may move a figure. Against the same deck without
halts, the bench's halts moved no figure of modes 3, 4 and 5 at all
(``doc/runs/modes_settings_early_stop_*.txt``, tt and sf, -40 C, 1.62 V on the
sign-off netlist). The ``study`` command's long runs never halt.

After each seeded run the deck counts the rises of P_0_0. Below 43 it runs the
seed once more, at the same time step, for the first stop times 45 over the
rises it saw, and writes that run (a run that stopped early is never run
again). This costs a second run only for a mode
slower than 1.75 T_ref: in the clean-clone CI run of 6e981c1 the design table's
seeds rose 43 to 94 times, and only the mode-2 seed of the M = 6 copy and the
mode-3 seed of the M = 9 copies at sf, -40 C, 1.62 V rose 37 times. In those
copies the corner gave no figure before; with the second run (``signoff sim``
of each patched copy at that corner) it reads 43 antiphase pairs and 37
in-phase pairs. A run that still ends too early fails the bench with the count
of periods it holds, unless the part of the window that it covers already reads
another mode, which makes it unstable (phase counter guide).

Stability
---------

The post script reads the crossings of every node at the trip point with the
phase counter (``urban_lattice.phases``, see Phase counter) and gives the
rising phase of every node in each period of node (0, 0), in tq. The change of
a period is the largest circular shift of any node's phase from the period
before. A stable mode relaxes towards its pattern, so its change shrinks. An
unstable one leaves it, so its change grows until the run reads another mode.

The window holds periods 6 to 40. The change at the start of the window is its
largest value over periods 6 to 12, and the change at the end its largest value
over periods 34 to 40. Mode 6 beats with a period of 6 to 7 periods, and a
single period can fall in a dip, which the span of seven periods covers.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Verdict
     - Rule, tried in this order
   * - unstable
     - the run reads another mode (or none) in any period of the window
   * - stable
     - the change at the end is at most 0.01 tq (the floor)
   * - unstable
     - the change at the end is at least 1.4 times the change at the start
   * - stable
     - the change at the end is at most the change at the start over 1.4
   * - undecided
     - anything else; the mode enters the figures as if stable, and the bench
       prints ``undecided_modes``

The floor is the 0.01 tq by which a simulator setting may move a figure, so a
smaller change is noise. It is applied before the growth test, so a change
that grows from 0.002 to 0.008 tq is not unstable.

The settling count, the window and the factor come from the mode-rate runs,
which seeded every mode ahead and behind for 80 counted periods at the four CI
corners and at fs, 125 C, 1.98 V (``doc/runs/mode_rates_*.txt``, each with the
command that wrote it). Each file holds, for every mode and period, the change
of both runs, their distance and the mode that each reads. Its first table
gives, for every window from 14 to 60 periods after a settling count of 6, each
mode's verdict and the ratio of its end change to its start change under the
one-run rule, or the period in which it strayed. The rule of the plan keeps the
one-run verdict only where a run of at most 45 counted periods lets every
unstable mode grow by at least 1.5 times the factor and every stable mode shrink
by as much, at all five corners.

* Modes 1 and 2 read another mode before period 6 at every corner.
* Modes 3 and 4 reach the floor inside the window at every corner. Mode 5
  ends at the floor at tt, ss and sf, and shrinks to 0.039 (ff) and 0.063
  (fs, 125 C, 1.98 V) of its start change elsewhere.
* Mode 6 strays in period 23 (ff), 24 (sf) and 34 (tt). At ss, 125 C, 1.62 V
  its change grows 6.6 times over the window. At fs, 125 C, 1.98 V it leaves
  slowest, growing 1.20 times over a window of 14 periods and 2.25 times over
  the window of 35. With a factor of 2, no settling count and window give it
  a growth of 3 in less than 54 counted periods, and the two-run distance,
  compared the same way, needs 54 as well.

The mode-rate runs were made again on the sign-off netlist of the laid-out
array at the five CI corners of the time
(``doc/runs/mode_rates_extracted_*.txt``, 80 counted periods a seed). There every unstable mode strays by period 14: modes 1
and 6 at period 6 to 8 at every corner and mode 2 by period 14, except at sf,
-40 C, 1.62 V, where mode 2 shrinks and is stable. Modes 3, 4 and 5 reach the
floor within a window of 16 at four corners and within 44 at sf, -40 C, 1.62 V,
where mode 2 shrinks to 0.062 of its start change over the window of 35. Every
window from 14 to 60 is clear at all five corners. The bench keeps the settling
count of 6, the window of 35 and the factor of 1.4. A shorter window would save
only on stable seeds, since a stray now stops its run, and the factor was set at
35 corners on the schematic, where mode 6 left by growth alone at 13 corners;
``make corners`` on the sign-off netlist has to show the same before the window
can shrink.

With a factor of 1.5, the growth of 2.25 that the rule asks for is first met at
every corner by a settling count of 6 and a window of 35 periods, 43 counted
periods with the spare, and the two-run rule needs 54 counted periods for twice
the seeds, so the bench keeps one run per mode with those counts. The factor
is then set by the bench's own runs at all 35 corners (see Results). There,
mode 6 leaves by growth alone at 13 corners, most slowly at ff, 125 C, 1.98 V
(2.11 times) and fs, 125 C, 1.98 V (2.23 times), and the stable mode that
shrinks least is mode 4 at ff, -40 C, 1.62 V (0.17 times). The factor is 1.4,
the largest that leaves every mode at every corner 1.5 times beyond it on its
own side. At the five study corners the rule of the plan still holds with it,
since 43 counted periods give every unstable mode at least 2.25 against the
2.1 asked for.

Simulator settings
------------------

The bench keeps a setting only where no figure moves by more than 0.01 tq and
no frequency by more than 0.1 % against today's setting, on modes 3, 4 and 5 at
tt and at sf, -40 C, 1.62 V, the CI corner with the widest falling offset.
``python -m urban_lattice.benches.modes settings`` runs every candidate and
writes ``doc/runs/modes_settings_*.txt``.

Every candidate ran with the bench's own seeds and counts, one ngspice process
each. The table gives the largest move of a time figure (step deviation,
falling offset, offset error at 10 tq a mode step) and of a frequency (a mode's
or the reference ring's) against T_ref / 100 with the default tolerances, over
both corners.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Setting
     - Largest move (tq)
     - Largest frequency move
     - Kept
   * - T_ref / 75
     - 0.0104 (sf, mode 5 offset error)
     - 0.078 %
     - no
   * - T_ref / 50
     - 0.0227
     - 0.33 %, and mode 4 undecided at tt
     - no
   * - ``method=gear``
     - 0.0141
     - 0.24 %
     - no
   * - ``reltol=2e-3``
     - 0.0008
     - 0.003 %
     - yes
   * - T_ref / 90
     - 0.0019
     - 0.023 %
     - yes
   * - T_ref / 85
     - 0.0031
     - 0.035 %
     - yes
   * - T_ref / 85 and ``reltol=2e-3``
     - 0.0031
     - 0.032 %
     - yes

The bench therefore runs at T_ref / 85 with ``reltol=2e-3``, which it writes on
one ``.options`` line of the deck. At T_ref / 50 the change of a stable mode no
longer falls below the 0.01 tq floor, which is why mode 4 turned undecided
there. The wall times in the files compare only runs made side by side, because
the first six candidates ran twelve to a machine and the last four eight to a
machine. Alone on one core, one corner of the bench at tt took 231 s with these
settings, against 492 s for the two-run deck at T_ref / 100 (see Results).

The same ``.options`` line also selects ngspice's KLU solver. On the schematic
it moved no figure at all against the default solver
(``doc/runs/modes_settings_klu_schematic.txt``), and on the RC-extracted array
it factors about seven times faster; there, T_ref / 85 with ``reltol=2e-3``
moved no figure by more than 0.003 tq against T_ref / 100
(``doc/runs/modes_settings_extracted.txt``, extracted array guide).

Figures
-------

A mode that is not unstable enters the figures, whatever its offset error and
however many of its phases merge. Its figures come from the last period of the
window (period 40).

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Printed name
     - Figure
   * - ``unique_phases_min``
     - fewest unique phases over the modes that enter the figures
   * - ``inphase_pairs_max``
     - most node pairs whose rising crossings lie within 0.25 tq
   * - ``antiphase_pairs_max``
     - most node pairs whose rising crossings lie half a period apart, within
       0.25 tq
   * - ``stable_modes``
     - modes that enter the figures, stable or undecided
   * - ``undecided_modes``
     - those of them that are undecided
   * - ``tq_ratio_max``
     - largest tq over td of the reference ring at the same corner
   * - ``freq_mhz_min``
     - lowest frequency
   * - ``step_dev_max``
     - largest step deviation, in tq
   * - ``power_mw_max``
     - largest mean power from ``VARRAY`` over the measured period
   * - ``td_ref_ps``
     - reference ring period over 2N, from the last full period of its run
   * - ``modeI_verdict``
     - 0 stable, 1 undecided, 2 unstable, for each mode I; the reason is
       printed on a comment line above the figures
   * - ``modeI_freq_mhz``, ``modeI_tq_ps``, ``modeI_unique_phases``,
       ``modeI_step_dev``, ``modeI_offset_error``, ``modeI_falling_offset_tq``,
       ``modeI_power_mw``
     - the figures of each mode that enters them; the offset error is in mode
       steps, and the falling offset is the signed mean over the nodes of the
       falling crossing against the midpoint of the rising crossings around
       it

The post script also writes ``histogram.txt`` into the run folder, the count of
steps in bins of 0.1 tq over every mode that enters the figures, for the
datasheet.

Running it
----------

Run the bench through signoff on the schematic while you design::

    make build
    signoff sim signoff/ccro.toml modes --corner tt_27C_1v80 --schematic

or without signoff, which writes the same deck with a local header::

    python -m urban_lattice.benches.modes run --corner ss --temp 125 --vdd 1.62 \
        --folder build/modes/ss

``python -m urban_lattice.benches.modes post --folder F`` measures a finished
run folder again, and ``study`` writes the mode-rate tables.

Results
-------

The table below gives every mode that enters the figures at the four CI
corners and at fs, -40 C, 1.62 V, on the pure schematic with the first cells'
design table (long-channel coupling gate, r = 6). The sizing study replaced that
gate by the stacked one at r = 4, whose figures at every corner are in the
Sizing study, section Chosen sizing, and in
``doc/runs/modes_corners_schematic.txt``, which now holds the new table's
``make corners`` run. The first cells' table came from the bench's run at all 35 corners,
``signoff sim signoff/ccro_corners.toml modes -j 8 --schematic --out
build/sim_corners``. Modes 1, 2 and 6 are unstable at these corners, and the
offset error is in mode steps.

.. list-table::
   :header-rows: 1
   :widths: 18 6 10 10 8 8 9 9 10 9

   * - Corner
     - Mode
     - Verdict
     - MHz
     - tq (ps)
     - Phases
     - Step dev. (tq)
     - Offset error
     - Falling offset (tq)
     - Power (mW)
   * - tt, 27 C, 1.80 V
     - 3
     - stable
     - 906.2
     - 15.76
     - 70
     - 0.095
     - 0.0001
     - +0.094
     - 2.807
   * -
     - 4
     - stable
     - 1120.1
     - 12.75
     - 70
     - 0.005
     - 0.0002
     - +0.002
     - 2.783
   * -
     - 5
     - stable
     - 1485.9
     - 9.61
     - 70
     - 0.241
     - 0.0003
     - -0.238
     - 3.094
   * - ss, 125 C, 1.62 V
     - 3
     - stable
     - 626.1
     - 22.82
     - 70
     - 0.127
     - 0.0001
     - +0.125
     - 1.603
   * -
     - 4
     - stable
     - 771.0
     - 18.53
     - 70
     - 0.065
     - 0.0001
     - +0.063
     - 1.590
   * -
     - 5
     - stable
     - 1012.2
     - 14.11
     - 70
     - 0.202
     - 0.0001
     - -0.200
     - 1.764
   * - ff, -40 C, 1.98 V
     - 3
     - stable
     - 1205.7
     - 11.85
     - 70
     - 0.045
     - 0.0001
     - +0.044
     - 4.609
   * -
     - 4
     - stable
     - 1531.1
     - 9.33
     - 70
     - 0.106
     - 0.0003
     - -0.100
     - 4.580
   * -
     - 5
     - stable
     - 2086.0
     - 6.85
     - 70
     - 0.257
     - 0.0005
     - -0.252
     - 5.191
   * - sf, -40 C, 1.62 V
     - 3
     - stable
     - 712.6
     - 20.05
     - 70
     - 0.171
     - 0.0001
     - +0.169
     - 1.680
   * -
     - 4
     - stable
     - 924.2
     - 15.46
     - 70
     - 0.087
     - 0.0007
     - -0.080
     - 1.701
   * -
     - 5
     - stable
     - 1212.8
     - 11.78
     - 70
     - 0.348
     - 0.0007
     - -0.345
     - 1.877
   * - fs, -40 C, 1.62 V
     - 3
     - stable
     - 799.0
     - 17.88
     - 70
     - 0.182
     - 0.0001
     - -0.181
     - 1.871
   * -
     - 4
     - stable
     - 989.1
     - 14.44
     - 70
     - 0.207
     - 0.0009
     - -0.203
     - 1.862
   * -
     - 5
     - stable
     - 1293.5
     - 11.04
     - 70
     - 0.681
     - 0.0006
     - -0.675
     - 2.052

The reference ring gave td = 83.2, 121.0, 60.4, 101.9 and 95.0 ps at these five
corners, so the tq ratio is at most 0.197 (sf, -40 C, 1.62 V). Every binding
row of the bench is met on the schematic at the CI corners. Mode 5 draws
3.09 mW at tt, above the 3 mW stretch row. At fs, -40 C, 1.62 V, mode 5 still
has 70 phases, but its falling crossings sit 0.68 tq early, which would break
the 0.5 tq step row if it applied there. That corner is not a CI corner, and
the sizing study must centre mode 5. Against the two-run bench at T_ref / 100
(the previous revision of this guide), no step deviation or falling offset of
these five corners moved by more than 0.008 tq and no frequency by more than
0.04 %. The offset errors, which that bench took from the worse of two runs,
are up to 0.0013 mode steps smaller.

The step deviation of each mode is almost exactly the size of its mean falling
offset, because the rising crossings are evenly spread and the falling ones
move together. The histogram of a corner therefore has up to six narrow peaks,
two for each stable mode.

The same run covers all 35 corners of ``signoff/ccro_corners.toml``, and
``doc/runs/modes_corners_schematic.txt`` gives one line per corner. Modes 3, 4
and 5 are stable and modes 1, 2 and 6 unstable at every corner. Against the
two-run bench, whose run of the same corners that file held before, one
verdict changed: mode 6 at fs, 125 C, 1.98 V was undecided and is now unstable,
because its change grows 2.23 times over the longer window. It no longer enters
the figures there, so the 55 phases and 8 antiphase pairs it brought are gone
and every corner has 70 phases. The falling offsets of the stable modes run
from -0.675 to +0.401 tq, and mode 5 at 1.62 V sits below -0.5 tq at ff and fs
from -40 to 27 C and at tt, -40 C. The step-deviation row applies at tt only,
but these corners show where the sizing study must centre mode 5. The frequency
is at least 626 MHz (ss, 125 C, 1.62 V) and the tq ratio at most 0.199. The four
RC corners give the figures of their process corner, because the schematic has
no wiring.

One corner of the bench takes 231 s at tt alone on one core (``python -m
urban_lattice.benches.modes run --corner tt``), against 492 s for the two-run
deck of 12 seeds of 30 counted periods at T_ref / 100 on the same machine, so
the bench costs 0.47 of what it did. Through ``signoff sim`` the same corner
took 209 s. Eight corners side by side each take about 2.7 times as long,
because the machine's throughput does not grow with the number of runs: the 35
corners took 1,427 s at ``-j 8``. A clean-clone ``.ci/run`` at ``-j 8`` took
1,794 s, of which ``signoff run`` took 1,617 s (spec 223 s, faults 1,393 s),
and ``signoff run -j 2`` on the same built tree took 3,024 s (spec 451 s,
faults 2,557 s).

In ``signoff run`` the same bench gives other figures at tt (step deviation
0.373 tq, offset errors near 0.02 mode steps, 3.27 mW).
signoff hands the deck the extracted ``ccro_inv_main`` for the trip-point gate
ahead of the schematics of ``ccro`` and ``ccro_ref``, and ngspice keeps the
first definition of a subcircuit. The ordinary nodes then run with extracted
main gates and the enable nodes with schematic ones, which splits the rings.
The item is listed in ``signoff/pending`` and closes once the array is laid out
and extracted whole. Until then, use ``signoff sim ... --schematic`` for the
figures of the schematic.

Planted faults
--------------

Four faults of ``signoff/ccro.toml`` patch a copy of the project, rebuild the
netlists and the deck with ``make netlists benches``, and must fail one row of
this bench. Each was first run on the schematic at tt with
``signoff sim signoff/ccro.toml modes --corner tt_27C_1v80 --schematic`` in a
patched copy, which gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 20 30 20 30

   * - Fault
     - Patch
     - Must fail
     - Schematic at tt
   * - ``m9_merges_phases``
     - M = 9
     - ``unique_phases_typical``
     - modes 4, 5 and 6 stable, 7 and 8 undecided; fewest phases 30 (mode 6)
   * - ``m9_inphase_term``
     - M = 9
     - ``unique_phases_inphase_typical``
     - 45 in-phase pairs in mode 6
   * - ``m6_antiphase``
     - M = 6
     - ``unique_phases_antiphase_typical``
     - modes 3 and 4 stable; 45 antiphase pairs and 10 phases in mode 3
   * - ``min_size_column``
     - every coupling device of stage 2 at W 0.42 um, L 0.15 um
     - ``step_deviation``
     - step deviation 1.22 tq (modes 3, 4 and 5 stable)

The deck is written from the design table, so the M = 9 and M = 6 copies are
seeded in their own modes (8 and 5 runs) and probe their own nodes. In the
clean-clone ``.ci/run`` of the one-run bench every copy was caught:
``min_size_column`` with 1.55 tq at tt, ``m6_antiphase`` and ``m9_inphase_term``
with 45 pairs and ``m9_merges_phases`` with 30 phases. Those figures come from
``signoff run``, whose tt figures differ from the pure schematic (see
Results). Each M = 9 copy then ran its four corners one after another in about
22 minutes.

The three unique-phase faults are now held to the rows' tt twins in the locked
limits, so each copy runs tt alone. In ``signoff run signoff/ccro.toml -j 3``
on a clone of 7fc9939 with the renewed lock, ``m9_merges_phases`` was caught
with 31 phases, ``m9_inphase_term`` with 38 in-phase pairs and
``m6_antiphase`` with 43 antiphase pairs, each at tt, in about 239 s, 239 s
and 110 s a copy.
In the clean-clone ``.ci/run`` of the shielded layout, whose cells are taller
and whose trip-point gate is extracted from the new ``ccro_inv_main``, they were
caught with 37 phases, 27 in-phase pairs and 43 antiphase pairs, and the whole
faults group took 297 s at ``-j 8``.

Since CI simulates the sign-off netlist, every spec fault rebuilds and extracts
its own layout. In the clean-clone ``.ci/run`` of ef2e2f7, ``m9_inphase_term``
was caught with 10 in-phase pairs, ``m6_antiphase`` with 45 antiphase pairs and
``min_size_column``, now that the step row passes at tt, with 1.240 tq of step
deviation. ``m9_merges_phases`` was not caught: the extracted 5x9 copy's stable
modes 3 to 7 read 82, 90, 80, 70 and 79 phases, and the fewest, 70, meets the
twin row, which asks for exactly 70 (``signoff/pending``,
``ccro:faults:m9_merges_phases``). The faults group took 390 s.

Limits
------

* The run length rests on the array's period being at most 1.75 reference
  periods; a slower seed costs a second, longer run. A seed that is still short
  after it fails the bench with the count of periods that its run holds.
* Mode 6 at ff, 125 C, 1.98 V grows by 2.11 times over the window, 1.51 times
  the factor. A sizing or an extraction that slows its departure will turn it
  undecided there first, so measure the rates again (``modes study``) and run
  every corner whenever either changes.
* The counts were chosen from the run ahead alone at five corners. The run
  behind, which the bench no longer makes, gives the same verdicts at those
  corners, and its mode 6 at fs, 125 C, 1.98 V grows 2.18 times over the
  window against 2.25 for the run ahead (the mode-rate files hold both runs).
* A corner whose reference ring needs more than four passes to hold seven
  rising crossings fails the bench, which takes a reference period above about
  16 ns.
