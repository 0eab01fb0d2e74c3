Design review
=============

The CCRO is an array of N = 5 stages by M = 7 rings, whose 35 nodes must give 70
distinct threshold crossings in every period. Before any design work, its plan
(urban-lattice architecture) was put through a design review against the
requirements and the locked limits. Each finding was shown with a concrete
failing case, from schematic ngspice runs of the starting-point array or from
arithmetic on the plan, and the plan was then changed. The tables below list
every finding, so you can see why a rule of the plan exists and which test or
run will hold it.

No finding relaxed a requirement or a limit. The 0.25 tq tolerance for merged
crossings and every locked row stand as they were, and one CI corner was added.

Reading the tables
------------------

Each row gives the failing case, the severity that the review gave it, the fix
now in the plan (or the reason why none was taken) and the test or run that
covers it. Where that test or run is not built yet, the last column says so and
names, in parentheses, the piece of work that will build it.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 32 26

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 1
     - Read at half the supply, the offset of the falling edges spans 2.0 tq
       over the corners (mode 4 of the starting point sits at -1.40 tq at sf,
       -40 C, 1.62 V and at +0.61 tq at fs, 125 C, 1.62 V), so no single sizing
       holds 70 phases everywhere. At tt, mode 5 counts only 36 phases.
     - high
     - Every crossing is taken at the trip point of the main gate at the same
       corner, found from an operating point of one extra main gate with its
       input tied to its output. The mode-4 offset then lies between -0.12 and
       -0.28 tq at the five corners run. The pull-up to pull-down balance is
       centred on the signed offsets of every stable mode at every corner.
     - Phase counter test with every falling crossing 0.5 tq late
       (``tests/test_phases.py``, list ``duty_5x6_mode3``). The sizing study
       ran the main gate's balance at three corners and kept the first cells'
       main gate; the balance over the 35 corners is still open (edge-balance
       study).
   * - 2
     - Taking the 180-degree term from a rising crossing near a falling one
       misses true antiphase pairs once the duty cycle is off. A 5x6 array in
       mode 3 shows a nearest rising-to-falling gap of 0.53 tq at tt and 1.0 tq
       at ff, -40 C, 1.98 V, so the term reads zero while 20 phases are counted
       against 10 from theory. The M = 6 fault would then pass.
     - high
     - Both terms use rising crossings alone. An in-phase pair is two rising
       crossings within 0.25 tq, and an antiphase pair is two rising crossings
       half a period apart within 0.25 tq.
     - Phase counter test with an M = 6 crossing list offset by 0.5 tq in duty
       cycle, which reads 45 antiphase pairs (``tests/test_phases.py``), and
       the ``m6_antiphase`` fault, which ``signoff run`` catches with 45
       antiphase pairs (Modes bench, section Planted faults).
   * - 3
     - If the folded placement lists are read as a left-to-right order, the
       coupling wires span 6, 5, 4, 3, 2, 1 and 3 pitches. At 0.12 fF/um this
       gives 2.05 tq of step deviation and 63 phases at tt.
     - high
     - Stages are placed 0, 4, 1, 3, 2 from left to right and rings 0, 6, 1,
       5, 2, 4, 3 from top to bottom. Wires of one pitch are stretched to the
       two-pitch length.
     - Tiler tests in ``tests/test_tiler.py``: every wire spans one or two
       pitches for the design table and for the M = 6 and M = 9 copies, and
       every node of those arrays carries the same drawn length of ring wire,
       coupling wire and output strip, within 0.01 um.
   * - 4
     - A seed that is exactly symmetric keeps an unstable mode alive long
       enough to be taken for a stable one. Mode 6 at tt lasted 28 periods and
       fell into mode 5 at period 45. At period 16 it read 59 phases, 0.98 tq of
       step deviation and 6.36 mW.
     - high
     - Every seed places one ring a tenth of a mode step off. A mode is stable
       only when its ring-offset error shrinks and it ends in the mode that was
       seeded, and the figures are taken over stable modes alone.
     - Stability tests in ``tests/test_phases.py``: runs whose distance grows
       and runs that slip into mode 5 are unstable. The rule itself was
       replaced by the second review, case 1. The ``stable_modes`` row of the
       ``modes`` bench and the 5x5 and 5x9 runs are not built yet (modes bench,
       theory against simulation).
   * - 5
     - The CI budget overruns the 60-minute limit. One model load costs 10.5 s,
       and the NAND2 and tri-state cell costs 1.23 s per period as a schematic
       with a 2 ps step (3.55 s with full dummy cells). The earlier plan added
       up to about 180 CPU minutes, near 90 minutes on 2 cores.
     - high
     - All seeds of one corner share one ngspice process, each seed runs about
       6 periods, start-up and mismatch runs stop 3 periods after lock, the time
       step is near tq (0.8 s per period, no figure moved by more than
       0.01 tq), and edge cells carry one dummy finger per row. The estimate is
       now about 90 CPU minutes at four CI corners, to be measured on the first
       extracted array.
     - The dummy edge cells carry one finger for each facing device row
       (``tests/test_layout.py`` and ``tests/test_array_layout.py``); the 38
       dummy devices of ``ccro`` cost nothing measurable (extracted array
       guide, section Cost). The timed ``signoff run -j 2`` with the extracted
       array in the bench is not made yet, since CI still simulates the
       schematic.
   * - 6
     - The lock rule accepts mode 0, so a start-up study would favour a stagger
       that restarts every ring in phase. With d = 0 every offset reads 0.000
       and lock is reported 0.6 periods after EN, with 10 phases.
     - medium
     - Lock requires a mode i from 1 to M-1. The design table refuses a
       stagger d that is a multiple of N, and the start-up bench reports the
       phases of the mode it reaches.
     - Design-table test of the stagger in ``tests/test_design.py``, and the
       mode reader tests with every ring in phase, which read no mode and never
       lock, also with the stable modes given (``tests/test_phases.py``,
       ``tests/test_startup.py``). The start-up bench prints the unique phases
       of the last period of every start.
   * - 7
     - Roughly half of the 20 random start-up states turn out to be one state.
       A disabled ring settles to its stopped pattern within 0.3 ns (41 mV left
       at 250 ps, 5 mV at 300 ps), so any EN edge more than half a period after
       the start sees the same state.
     - medium
     - Random starts hold EN high from the first instant, and the settled
       disabled state is a start of its own.
     - The ``startup`` bench (Start-up and leakage benches, section Starts),
       which checks that the disabled start's nodes lie within 10 mV of their
       stopped rails before EN moves. The leakage bench's ``settle`` command
       found that a stopping array takes up to 1.2 ns to come within 5 mV of
       its rails at tt, ss, 125 C, 1.62 V and ff, -40 C, 1.98 V, longer than
       the 0.3 ns of the finding, so the disabled start holds EN low for two
       reference periods from its stopped pattern.
   * - 8
     - The M = 9 fault always fails the unique-phase row on its upper bound,
       so it never tests the merging of phases. A mode with 90 good phases
       fails a maximum of 70 even with a counter that never merges, and 5x9
       mode 3 is stable at tt with 30 phases.
     - medium
     - A second M = 9 fault entry must fail the in-phase term of the
       unique-phase row.
     - The ``m9_inphase_term`` fault, which ``signoff run`` catches with 45
       in-phase pairs (Modes bench, section Planted faults).
   * - 9
     - Slowing the ring does not cut its power, and the worst stable mode sets
       the power row. The starting point at tt draws 4.06, 4.12 and 4.98 mW in
       modes 3, 4 and 5. Adding 2.3 fF to every node moves the period from
       290.6 to 355.6 ps with the power unchanged. At equal drive the NAND2 and
       tri-state cell draws 4.72 mW in mode 4 and 5.46 mW in mode 5.
     - medium
     - The drive is sized from the supply current of the worst mode at tt,
       with widths near 0.55 of the equal-drive cell. The coupling gate gets its
       weakness from channel length.
     - The ``active_power`` row of the ``modes`` bench. Not built yet (modes
       bench).
   * - 10
     - The minimum-size column fault makes the column stronger when the
       design's coupling devices have long channels. At tt a 0.42/0.15 device
       drives 29 % more current than a 0.42/0.30 one.
     - low
     - The fault is named ``min_size_column``, and its patch states that it sets
       the minimum size rather than weakening the column.
     - The ``min_size_column`` fault, which ``signoff run`` catches with a
       step deviation of 1.55 tq at tt (Modes bench, section Planted faults).
   * - 11
     - The strength ratio of the starting point is not the r = 6 that the
       sweep starts from. Its pull-down ratio is 4.3 and its pull-up ratio 6.2
       at a gate-source voltage of 1.8 V and a drain-source voltage of 0.9 V.
     - low
     - The ratio r is defined on pull-down currents, and the pull-up ratio must
       match it.
     - The DC strength-ratio bench (``urban_lattice.benches.strength``), with
       its results in CCRO cells, section Strength ratio, and ``make sweep``
       over r = 3 to 12 in both topologies (Sizing study, section Sweep).
   * - 12
     - With d = 1 the array starts in mode 3, not in mode 4 as the plan
       suggested. From the stopped state the starting-point array locked in
       mode 3 after 1.4 periods.
     - low
     - The plan names no target mode. The start-up study records the mode
       that the array reaches.
     - The stagger study (``doc/studies/stagger.rst``): with d = 1 the
       extracted array locks in mode 3 from the disabled state at the five CI
       corners that it ran, and the ``startup`` bench reports the mode of every start.
   * - 13
     - The CI corners are the frequency extremes, not the extremes of edge
       balance, so a merge would appear only in ``make corners``. Plain
       inverters centred at tt give 70 phases at the three CI corners but 35 at
       sf, -40 C, 1.62 V and at fs, 125 C, 1.62 V. With the planned cell read
       at the trip point, mode 5 sits at -0.61 tq at sf, -40 C, 1.62 V and at
       -0.73 tq (62 phases) at ss, -40 C, 1.62 V, against at most -0.44 tq at
       the three CI corners.
     - high
     - The sf, -40 C, 1.62 V corner is added to the CI corners. A trim of the
       pull-up was also proposed and not taken. The trip-point crossing level
       and the centring leave margin in the scratch runs, while a trim would add
       a port and a calibration that the specification does not have.
     - The corner is in the locked CI corner list. The benches that sign-off
       runs there and the ``make corners`` run are not built yet (modes bench,
       corner run).
   * - 14
     - Start-up lock fires on a transient while phases are still merging.
       With d = 1 at tt, lock is read at period 1, while periods 1 to 3 show
       66, 64 and 56 unique phases and all 70 appear only at period 6. The
       same happens at ff, -40 C, 1.98 V and at ss, 125 C, 1.62 V.
     - medium
     - A start-up period is locked only when all 2NM phases are unique and
       the step deviation is within 0.1 tq of its final value. Lock is the
       first period of the last unbroken run of three locked periods, and a
       start that is still moving at the end of its window is lengthened.
     - Lock detection tests with settling crossing lists, one of them with a
       period that breaks the locked run (``tests/test_phases.py``). The
       ``startup`` bench counts a start still moving at the end of its 55
       counted periods as unlocked, since a locked period needs its change
       under the floor; it does not lengthen the start.

After these fixes, a scratch run of the planned cells (urban-lattice
architecture, section Starting point, second table) gave 70 phases in modes 3,
4 and 5 at seven of the eight corners run. Mode 5 at ss, -40 C, 1.62 V gave 62
phases at an offset of -0.73 tq. That offset is the open design question for the
edge-balance and ratio studies.

Findings of the second review of the plan
-----------------------------------------

The second review of the plan found two more failing cases. The port-load study
measured the second one on the schematic array.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 32 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Status
   * - 1
     - The stability test throws out stable modes that settle with a large
       phase error. A seed starts 1 tq off (a tenth of the 10 tq mode step).
       A mode that settles stably 1.2 tq away from its ideal offsets, where
       crossings merge, reads as "error grew" and drops out of every figure,
       and so does any stable state more than 2 tq off. The rows need only one
       stable mode, so they pass while the array can still start in the bad
       mode.
     - high
     - Stability is judged by convergence to the run's own steady pattern.
       Two opposite perturbations of the seed must converge to the same
       pattern, and every converged pattern enters the figures whatever its
       phase error.
     - The rule is ``urban_lattice.phases.stability``, now judged on one run
       per mode, and tested with a run that converges with one ring 2.1 tq
       late and counts as stable with its errors (``tests/test_phases.py``).
       The modes bench uses it.
   * - 2
     - All 35 ports are bare ring nodes, and the sampling bank of a later
       release will be wired straight to them. Routes to the edge of the array
       will differ by 10 to 20 um, about 2 fF, near 10 % of a node's load. At
       0.07 tq per 1 % of stage delay this would move the loaded node by about
       0.7 tq, past the 0.5 tq step-deviation limit. The schematic array at tt
       bears this out. A load on one node moves it by 0.69 tq/fF in mode 3,
       0.18 tq/fF in mode 4 and 0.38 tq/fF in mode 5, and 2 fF raises the step
       deviation to 0.97, 0.57 and 2.01 tq, with 64 phases left in mode 5.
       2 fF on every node of one stage gives 0.44, 0.58 and 0.92 tq.
     - high
     - Every bench loads each port with the sampling bank's input and routing
       load, the array routes every port with the same load, and the datasheet
       states the load difference that the ports allow. A small output buffer
       in every node cell was simulated and not taken. It keeps the ring within
       0.37 tq, but its own delay moves by 2.7 to 8 ps/fF, so no candidate
       holds the outputs within 0.5 tq at a 2 fF difference, and it adds 0.6
       to 2.3 mW. The difference the ports tolerate is about 0.17 fF bare and
       0.9 fF behind the best buffer (interpolated), so matched port loads are
       the fix.
     - Measured by the port-load study (Port-load study, sections One loaded
       node, One loaded column and Buffered ports). Still open: the matched
       port routing (array tiler), the port loads in the benches and the
       allowed load in the datasheet are not built yet (modes bench,
       datasheet). The item is listed in ``signoff/pending``.

Findings of the review of the first revision
--------------------------------------------

The plan was revised once the first cells existed. The coupling gate became a
stack of minimum-length devices, stability was judged by the convergence of two
oppositely seeded runs (one run per mode since the second revision), each bench is one deck that signoff hands every cell it
instantiates, and every port carries a sampler load. A reviewer who had no part
in the plan found five more faults.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 32 26

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 15
     - The budget left about 8 periods for each seed, while the runs made for
       the plan needed 15 to 80 periods to show a mode leaving. At 15 periods
       a seed, and with the M = 9 copies at 45 nodes, CI would need about 215
       CPU minutes, and one corner stretched to 80 periods a seed would pass
       the 30-minute limit of one bench run.
     - high
     - The verdict comes from a fixed settling count and a fixed window. The
       run's change between periods must shrink by a stated factor for a
       stable mode or grow by it for an unstable one, and anything else is
       undecided and still enters the figures. Simulator settings that move no
       figure are chosen first, and the budget is settled from the measured
       cost per period.
     - The mode-rate runs at the four CI corners and at fs, 125 C, 1.98 V
       (Modes bench, section Stability) set the settling count to 6, the
       window to 35 periods, and the bench's runs at all 35 corners set the
       factor to 1.4. On the extracted array (``make extracted``) every mode
       got a clear verdict at the four CI corners, each stable mode's change
       ending at or below the floor, once a seed slower than the counted
       period runs a second time (extracted array guide). The timed ``signoff run -j 2``
       with the extracted array in the bench is not made yet.
   * - 16
     - The stability test still measured the distance from the ideal offsets.
       Two runs that both converge with one ring 2.1 tq late read offsets of
       i +- 0.21 and counted as unstable, so a mode with 60 phases and 1.0 tq
       of step deviation left every figure, while the same ring 1.9 tq late
       counted and failed.
     - high
     - The mode is the nearest whole offset, the same in every column.
       Stability is judged by convergence alone, every converged pattern
       enters the figures, and each mode's largest offset error is reported.
       The 0.2 window is kept for start-up lock only.
     - ``urban_lattice.phases.stability`` and its tests, with a run that
       converges with one ring 2.1 tq off and counts as stable with its merged
       phases (``tests/test_phases.py``). The bench prints each mode's offset
       error.
   * - 17
     - No CI corner is one at which a merge was recorded. Merges were seen in
       mode 5 at ss, -40 C, 1.62 V (62 phases) and with the long-channel
       coupling gate at fs, -40 C, 1.62 V (35 phases). The widest offsets of
       the new gate, +0.46 tq at ss, 125 C, 1.98 V and -0.38 tq at ff, -40 C,
       1.62 V, are not CI corners either.
     - high
     - The sizing study names the corners of the chosen sizing that give the
       widest falling offsets, and those corners join the locked CI list. The
       list grows and no limit changes.
     - One run of the modes bench at fs, -40 C, 1.62 V from
       ``signoff/ccro_corners.toml`` (Modes bench, section Results). The
       sizing study proposes ff, -40 C, 1.62 V, sf, 125 C, 1.98 V and
       sf, 27 C, 1.98 V for the locked list (Sizing study, section Corners
       proposed for CI). The renewed lock took sf, 125 C, 1.98 V as the fifth
       CI corner; the other two are not in the locked list. A later lock took
       ss, -40 C, 1.62 V as the sixth, where the clean-clone ``.ci/run`` of
       e5d8f87 reads 70 phases in modes 3, 4 and 5 (Extracted array guide,
       section Results at the CI corners).
   * - 18
     - The trip-point gate and the reference ring shared the supply on which
       power and disabled current are read. The gate alone draws 27 uA at tt
       (1.2 to 88 uA over the corners) against the 1 uA disabled-current row,
       and the reference ring would add about 0.5 mW to the array's power.
     - medium
     - The array, the reference ring and the trip-point gate each have their
       own source. The leakage deck has no trip-point gate on the array's
       supply, and the reference ring runs in its own transient.
     - The modes deck feeds the three blocks from three sources, reads power
       from the array's source alone and runs the reference ring with the
       array's sources at zero (``tests/test_modes_deck.py``). The leakage
       deck holds the array alone on its own source (``tests/test_leakage.py``),
       and the start-up deck keeps the modes deck's three sources.
   * - 19
     - A sense-amplifier sampler does not resolve at the main gate's trip
       point, which moves from 0.42 to 0.56 of VDD over the corners. Read at a
       fixed VDD/2, the first starting-point table's offsets run from -1.40 to
       +0.61 tq, with 35 phases at ff, -40 C, 1.98 V.
     - medium
     - The bank's reference is a replica of ``ccro_inv_main`` with its input
       tied to its output, switched off with EN, and its input gates are part
       of the port load.
     - The benches load every port with one sampler input gate of the size in
       the design table. The bank and its replica reference are not built yet
       (sampling-bank release, listed in ``signoff/pending``). The README and
       the Phase counter guide state that every phase figure holds at the trip
       point alone, and name the corners where phases merge at VDD/2.

Findings of the review of the second revision
---------------------------------------------

The plan was revised again once the modes bench existed. Each mode is seeded
once and judged by its own change from one period to the next, every start-up
run lasts a fixed count of periods, and the budget was worked out again from
measured figures. A reviewer who had no part in the plan found five more
faults, none of which relaxed a requirement or a limit.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 32 26

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 20
     - A start that lands near an unstable mode may not lock in time, and 20
       random states may never land there. After mode 6 breaks at tt, both
       seeded runs read no mode from period 36 to 148, at ss the same holds
       from period 52, and at ff mode 5 is reached only at period 54. Such a
       start misses the 50-period start-up row.
     - high
     - The start-up bench adds one start a tenth of a step off each mode 1 to
       M-1. The sizing study reports, for each unstable mode, how many periods
       a seeded run takes to lock into a stable mode.
     - The mode-rate runs record the mode read in every period of 80 counted
       periods (Modes bench, section Stability), and the sizing sweep's escape
       counts (Sizing study, section Sweep): at most 39.4 periods on the pure
       schematic and 44.3 periods at 35 corners for the chosen sizing. The
       start-up bench runs one start a tenth of a step off every mode at each
       CI corner (Start-up and leakage benches).
   * - 21
     - The budget priced an average array period, while every run is set in
       counted periods of 1.75 T_ref, and it took wall time for CPU time over
       the cores. Priced right, 1.75 x 0.286 s x 2.5 gives 1.25 s a counted
       period extracted, about 167 CPU minutes. The schematic job ran only
       1.7 times faster at ``-j 8`` than at ``-j 2``, and one corner's starts
       in one process would take about 31 minutes, past the 30-minute limit
       of one run.
     - high
     - Every run is priced in counted periods, with its model loads and fault
       rebuilds. Simulator settings are chosen for each bench first, one
       corner's starts are split into parts that run side by side, and wall
       time comes from a timed ``-j 8`` run.
     - The modes bench now runs 6 seeds of 43 counted periods a corner in
       place of 12 of 30, and its settings were compared on modes 3 to 5
       (Modes bench, sections Stability, Simulator settings and Results). The
       start-up bench splits a corner's starts into parts of at most five
       (Start-up and leakage benches, section Running the starts). The extracted array
       costs 6.8 s a counted period at tt against 0.62 s for the schematic,
       side by side with KLU, so an M = 9 copy would run about 3.4 hours
       (extracted array guide, section Cost).
   * - 22
     - A start-up run sized from the slowest lock seen fails starts that meet
       the row. A run of 25 counted periods holds 31.7 periods of mode 3 at
       sf, -40 C, 1.62 V, so a start that locks at period 30 meets the
       50-period row and still ends unlocked.
     - medium
     - Every start runs for 55 counted periods: the 50 of the row, the
       three-period lock run and two spare.
     - The ``startup`` bench runs each start for 55 counted periods from the
       crossing of EN unless it stops after lock, and a mode start longer when
       its verdict needs more periods.
   * - 23
     - At the budgeted window the single seed barely rejects mode 6. Over
       periods 4 to 32 the run ahead grows 2.13 times at ss, and scaled to the
       bench's own deck, whose mode 6 leaves more slowly, about 1.94, under
       the factor of 2. Mode 6 would be undecided at a CI corner and enter the
       figures half departed.
     - medium
     - The one-run rule is measured with the bench's own deck at the CI
       corners and at fs, 125 C, 1.98 V. The change is compared as its largest
       value over the first and the last seven periods of the window, the
       floor is applied first, and the two-run rule stays if one run needs
       more than 45 counted periods for a growth of 1.5 times the factor.
     - The mode-rate runs (``doc/runs/mode_rates_*.txt``) and the choice they
       gave (Modes bench, section Stability). Mode 6 grows 6.6 times over the
       window at ss, 125 C, 1.62 V, and 2.25 times at fs, 125 C, 1.98 V, and
       no less than 2.11 times at any of the 35 corners, which sets the factor
       of 1.4. The span and floor rules are tested on small
       waveform files (``tests/test_modes.py``) and crossing lists
       (``tests/test_phases.py``).
   * - 24
     - The minimum-size column copy keeps an unpatched layout. Its patch edits
       the netlist generator only and rebuilds the netlists and the deck. Once
       ``ccro`` is laid out, signoff simulates the copy's extracted netlist,
       which is the design's own array, so the fault can never fail the step
       row.
     - medium
     - Every spec fault changes the layout as well as the netlist and
       rebuilds both, and the M = 9 and M = 6 copies rebuild their layouts.
     - The ``min_size_column`` patch now shrinks the stage-2 coupling devices
       in the layout generator too, and every spec fault rebuilds
       ``make netlists benches layout``; the patched copy's ``ccro`` passes LVS
       with 42 devices of 0.42/0.15 (``signoff extract``, run while the patch
       was made). Every spec fault now rebuilds ``make build``, which writes
       the copy's own sign-off netlist (``make pex``), and signoff simulates
       that netlist (Extracted array guide, section Faults).

Findings of the review of the third revision
--------------------------------------------

The plan was revised a third time after the first full layout had been
extracted. Every node's wiring is shielded and drawn to one shape, the
reference ring carries the wiring of an array node, and the supply network must
add no resistance that moves a figure. The project may sign off on its own
Magic RC extraction once that agrees with signoff's, a fifth CI corner was
added, a start-up start may stop early, and the budget was worked out again from
the measured cost of the extracted array. A reviewer who had no part in the plan
raised five more items. Four were faults and were fixed, and none of the fixes
relaxed a requirement or a limit.

.. list-table::
   :header-rows: 1
   :widths: 3 32 7 32 26

   * - #
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 25
     - Stopping a start early can read a held unstable mode as a lock. Seeded
       a tenth of a step off mode 6 at tt, a start stays in mode 6 for about 36
       periods. Like every 5x7 mode it shows 70 phases, and its change grows by
       only about 5 % a period, so three periods agree within 0.1 tq near
       period 5. A stop there ends the run with a lock, while the same start
       run for the full 55 periods ends unlocked.
     - high
     - A start counts as locked only in a mode that the modes bench judges
       stable at that corner, and only if its change stays under the modes
       bench's floor in all three lock periods. Only such a start may stop
       early, and every other start runs to its full length.
     - The start-up bench (``tests/test_startup.py``: a held mode 6 that must
       not lock, a change just over the floor, a lock run broken in its third
       period, and an ngspice run on ideal sources that stops early only in a
       stable mode), with the start ``mode6`` at every CI corner.
   * - 26
     - The supply rule was four to seven times looser than the extraction
       comparison, and the fallback was too slow for CI. A layout whose period
       moves by 1.5 % when its supply resistance is shorted meets a 2 % rule
       but fails the 0.5 % comparison, and on VSS such a shift moves every
       falling offset by about 0.14 tq. Falling back to signoff's own RC
       netlist would cost 6.8 s a counted period, at which no fault copy
       finishes within 60 minutes.
     - high
     - The supply rule is set in the comparison's own figures at half its
       tolerance. Shorting every VDD and VSS resistance may move frequency,
       td_ref and power by at most 0.25 % and every falling offset and step by
       at most 0.01 tq, at each of the five CI corners. The comparison also runs
       at all five corners, and a failed comparison is a layout fault to mend
       rather than a reason to fall back.
     - The extraction comparison ran at the five CI corners of its time (``make
       compare``, Extracted array guide, section Comparison). Shorting every
       rail resistance moves the frequency by 13.8 % at tt, and the contacts
       alone keep the 5 ohm of the rule out of reach, so the sign-off netlist
       keeps the rail resistance in reduced form. The comparison agrees on
       frequency, td_ref, power, falling offsets, verdicts and counts of the
       stable modes, and fails on the step deviation of mode 5 by up to
       0.046 tq and on the held mode 2 at sf, -40 C, 1.62 V (signoff/pending,
       ``project:check:own_extraction``).
   * - 27
     - At the plan's own price, the longest path through CI took more than 60
       minutes. One M = 9 copy at five corners, run one after another, is 2,210
       counted periods, or 46 minutes at 1.25 s each. Stopping seeds that stray
       saves at most 31 % of that, because a seed can stop only inside its
       window. The mismatch bench as one process added 1,125 s, and the theory
       runs had been priced at 200 counted periods where they need 565.
     - high
     - Each of the three unique-phase rows gets a twin at tt in the locked
       limits, and the M = 9 and M = 6 faults are held to the twins (442 and
       184 counted periods). Mismatch samples and start-up starts run in parts
       of at most about 300 counted periods, the theory runs are priced at 565,
       and the sign-off netlist is priced again under the bench's own settings.
     - The locked limits hold the twins ``unique_phases_typical``,
       ``unique_phases_inphase_typical`` and
       ``unique_phases_antiphase_typical``, and ``signoff/ccro.toml`` holds
       ``m9_merges_phases``, ``m9_inphase_term`` and ``m6_antiphase`` to them,
       so each of those copies runs tt alone. A seeded run now stops once its
       verdict cannot change, and the sign-off netlist costs 1.7 times the
       schematic a counted period. The timed runs are in the Extracted array
       guide, section Cost.
   * - 28
     - Once the own extraction had passed its comparison, nothing in CI kept
       it valid. If a later change trims a cell's contacts, DRC, LVS and the
       layout check still pass while the resistance from a source to its rail
       drifts back toward the 136 to 320 ohm of the first layout, which cost
       13 % of the period there. The sign-off netlist leaves that resistance
       out and still passes.
     - high
     - A static measurement in CI extracts the VDD and VSS resistance with
       Magic and fails when the resistance from any source to its rail exceeds
       the largest value recorded with the last passing comparison. The
       comparison is run again whenever the wiring, contacts or rails change.
     - Not needed in the form built. The sign-off netlist keeps the rail
       resistance, reduced from Magic's network at every ``make pex``, so a
       change to a cell's contacts or rails reaches the simulated netlist
       (Extracted array guide, section Supply resistance).
   * - 29
     - The review took the mismatch and modes benches to report the same
       figure name at tt. That is not a fault. The locked limits name
       ``mismatch.step_dev_max`` and ``modes.step_dev_max``, two figures of two
       benches, and the stretch row reads the mismatch figure at the
       three-sigma point over its samples.
     - none
     - No change.
     - The locked limits, rows ``step_deviation`` and ``step_deviation_mc``.

Once finding 26's rule was priced, 0.25 % of the period turned out to ask for
about 5 ohm from a source to its rail, against 136 to 320 ohm in the first
layout, and the contacts themselves may keep that out of reach. The plan
therefore allows a second way that relaxes nothing. The sign-off netlist keeps
one resistor from each device terminal on VDD or VSS to its rail port, equal to
its effective resistance through Magic's network, and the same five-corner
comparison gates it. The static measurement of finding 28 is then not needed.

The wiring part of the third revision is built. Every ring and coupling wire of
``ccro`` runs between static tracks, each node carries a trim stub, and the
reference ring's nodes are trimmed to the array's mean load. ``make
check-loads`` holds the extracted loads in CI (spread 0.006 fF, largest
coupling 1.955 fF), and the planted ``missing_shield`` fault must fail it. Two
parts of the plan's wiring rule are not met: where a coupling wire on metal 4
crosses the ring wires of other rows, and where a ring wire crosses the IN and
OUT strips, no static layer lies between the two nodes, and 1.3 to 2.0 fF of
each node's load stays on other ring nodes (Array guide, section Routing).

The sign-off part is built as well. CI simulates ``ccro`` and ``ccro_ref`` on
the project's own RC extraction at the CI corners, and each seeded run
stops once its verdict cannot change. The plan's one resistor a rail terminal
read 0.5 to 0.9 % more power than signoff's RC netlist, because it drops the
part of the path that terminals share, so the sign-off netlist reduces each rail
to a tree that keeps both. Mode 2 holds at sf, -40 C, 1.62 V on both netlists,
which the review did not foresee (signoff/pending, ``ccro:spec`` rows).
