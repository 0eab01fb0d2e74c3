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
changes.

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
largest time step is T_ref / 85, about td / 8.5 (see Simulator settings). A run
that ends too early fails the bench with the count of periods it holds.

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
     - the change at the end is at least 1.5 times the change at the start
   * - stable
     - the change at the end is at most the change at the start over 1.5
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
  the window of 35. No settling count and window with the factor of 2 reach a
  growth of 3 there in less than 54 counted periods, and the two-run distance,
  compared the same way, needs 54 as well, so the factor is 1.5 and the
  growth it needs is 2.25.

The shortest run that meets the rule at every corner with the factor of 1.5 is
a settling count of 6 and a window of 35 periods, 43 counted periods with the
spare. Mode 6 at fs, 125 C, 1.98 V meets it with 2.25 and no margin to spare,
so it is the case to watch when the array or its sizing changes. The two-run
rule needs 54 counted periods for twice the seeds, so the bench keeps one run
per mode.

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

The table below gives every mode at the four CI corners and at fs, -40 C,
1.62 V, on the pure schematic with the current design table. It was made by
``signoff sim signoff/ccro.toml modes -j 4 --schematic`` and
``signoff sim signoff/ccro_corners.toml modes --corner fs_m40C_1v62
--schematic``. Modes 1, 2 and 6 are unstable everywhere, and the offset error is
in mode steps.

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
     - 906.4
     - 15.76
     - 70
     - 0.096
     - 0.0000
     - +0.095
     - 2.807
   * -
     - 4
     - stable
     - 1120.5
     - 12.75
     - 70
     - 0.004
     - 0.0002
     - +0.002
     - 2.783
   * -
     - 5
     - stable
     - 1486.3
     - 9.61
     - 70
     - 0.244
     - 0.0008
     - -0.238
     - 3.095
   * - ss, 125 C, 1.62 V
     - 3
     - stable
     - 626.2
     - 22.81
     - 70
     - 0.127
     - 0.0001
     - +0.126
     - 1.603
   * -
     - 4
     - stable
     - 771.2
     - 18.52
     - 70
     - 0.065
     - 0.0001
     - +0.063
     - 1.590
   * -
     - 5
     - stable
     - 1012.5
     - 14.11
     - 70
     - 0.205
     - 0.0006
     - -0.200
     - 1.764
   * - ff, -40 C, 1.98 V
     - 3
     - stable
     - 1205.9
     - 11.85
     - 70
     - 0.046
     - 0.0002
     - +0.045
     - 4.609
   * -
     - 4
     - stable
     - 1531.5
     - 9.33
     - 70
     - 0.104
     - 0.0002
     - -0.101
     - 4.580
   * -
     - 5
     - stable
     - 2086.3
     - 6.85
     - 70
     - 0.265
     - 0.0018
     - -0.253
     - 5.192
   * - sf, -40 C, 1.62 V
     - 3
     - stable
     - 712.6
     - 20.05
     - 70
     - 0.171
     - 0.0001
     - +0.170
     - 1.680
   * -
     - 4
     - stable
     - 924.4
     - 15.46
     - 70
     - 0.084
     - 0.0006
     - -0.081
     - 1.701
   * -
     - 5
     - stable
     - 1213.0
     - 11.78
     - 70
     - 0.353
     - 0.0005
     - -0.347
     - 1.878
   * - fs, -40 C, 1.62 V
     - 3
     - stable
     - 799.1
     - 17.88
     - 70
     - 0.184
     - 0.0002
     - -0.181
     - 1.871
   * -
     - 4
     - stable
     - 989.2
     - 14.44
     - 70
     - 0.206
     - 0.0007
     - -0.203
     - 1.863
   * -
     - 5
     - stable
     - 1293.7
     - 11.04
     - 70
     - 0.680
     - 0.0007
     - -0.675
     - 2.053

The reference ring gave td = 83.1, 120.9, 60.4, 101.8 and 94.9 ps at these five
corners, so the tq ratio is at most 0.197 (mode 3 at sf, -40 C, 1.62 V). Every
binding row of the bench is met on the schematic at the CI corners. Mode 5
draws 3.09 mW at tt, above the 3 mW stretch row. At fs, -40 C, 1.62 V, mode 5
still has 70 phases, but its falling crossings sit 0.68 tq early, which would
break the 0.5 tq step row if it applied there. That corner is not a CI corner,
and the sizing study must centre mode 5.

The step deviation of each mode is almost exactly the size of its mean falling
offset, because the rising crossings are evenly spread and the falling ones
move together. The histogram of a corner therefore has up to six narrow peaks,
two for each stable mode.

A seeded run of 52.5 reference periods takes about 15 s at tt on one core
(5,250 time steps, 2.9 ms a step), so one schematic period costs 0.38 s in
mode 3 and 0.24 s in mode 5. One corner, with its model load, the reference
ring and 12 seeds, takes about 3.2 minutes. A whole ``signoff run -j 2`` of the
schematic array took 2,865 s, of which 2,334 s were the planted faults, most of
them the two M = 9 copies at about 5.5 minutes a corner. A run with 200 steps per reference
period moved no figure by more than 0.0012 tq against 100 steps, while 50 steps
moved the step deviation of mode 4 by 0.009 tq
(``doc/runs/modes_tt_steps100.txt`` and ``doc/runs/modes_tt_steps200.txt``).

The bench was also run once at all 35 corners of ``signoff/ccro_corners.toml``
on the schematic (``signoff sim signoff/ccro_corners.toml modes -j 6
--schematic``), and ``doc/runs/modes_corners_schematic.txt`` gives one line per
corner. Modes 3, 4 and 5 are stable and modes 1 and 2 unstable at every corner.
Mode 6 is unstable at 34 corners and undecided at fs, 125 C, 1.98 V, where it
enters the figures with 55 phases and 8 antiphase pairs, so the unique-phase
row is missed there. The falling offsets of the stable modes run from -0.675 to
+0.402 tq, and mode 5 at 1.62 V sits below -0.5 tq at ff and fs from -40 to
27 C and at tt, -40 C. The step-deviation row applies at tt only, but these
corners show where the sizing study must centre mode 5. The frequency is at
least 626 MHz (ss, 125 C, 1.62 V) and the tq ratio at most 0.199. The four RC
corners give the figures of their process corner, because the schematic has no
wiring.

In ``signoff run`` the same bench gives other figures at tt (step deviation
0.37 tq, offset errors near 0.02 mode steps, 3.27 mW). signoff hands the deck
the extracted ``ccro_inv_main`` for the trip-point gate ahead of the
schematics of ``ccro`` and ``ccro_ref``, and ngspice keeps the first
definition of a subcircuit. The ordinary nodes then run with extracted main
gates and the enable nodes with schematic ones, which splits the rings. The
item is listed in ``signoff/pending`` and closes once the array is laid out and
extracted whole. Until then, use ``signoff sim ... --schematic`` for the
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
     - ``unique_phases``
     - modes 4, 5 and 6 stable, 7 and 8 undecided; fewest phases 30 (mode 6)
   * - ``m9_inphase_term``
     - M = 9
     - ``unique_phases_inphase``
     - 45 in-phase pairs in mode 6
   * - ``m6_antiphase``
     - M = 6
     - ``unique_phases_antiphase``
     - modes 3 and 4 stable; 45 antiphase pairs and 10 phases in mode 3
   * - ``min_size_column``
     - every coupling device of stage 2 at W 0.42 um, L 0.15 um
     - ``step_deviation``
     - step deviation 1.22 tq (modes 3, 4 and 5 stable)

The deck is written from the design table, so the M = 9 and M = 6 copies are
seeded in their own modes (8 and 5 runs) and probe their own nodes.

Limits
------

* The run length rests on the array's period being at most 1.75 reference
  periods. A design that breaks this fails the bench with the count of periods
  that a run holds, and the ratio must then be raised.
* Mode 6 at fs, 125 C, 1.98 V grows by 2.25 times over the window, exactly the
  1.5 times the factor that the choice of counts asks for. A sizing or an
  extraction that slows its departure will turn it undecided there first, so
  measure the rates again (``modes study``) whenever either changes.
* The counts were chosen from the run ahead alone at five corners. The run
  behind, which the bench no longer makes, gives the same verdicts at those
  corners, but its mode 6 at fs, 125 C, 1.98 V grows only 2.18 times over the
  window, so the margin depends on the side of the seed (the mode-rate files
  hold both runs).
* A corner whose reference ring needs more than four passes to hold seven
  rising crossings fails the bench, which takes a reference period above about
  16 ns.
