Phase counter
=============

Every bench of the CCRO turns node waveforms into threshold crossings and then
into phases, steps and a mode with one module, ``urban_lattice.phases``. The
crossing level is the trip point of the main gate at the same corner, which the
bench finds from an operating point of one extra ``ccro_inv_main`` with its input
tied to its output. Every phase figure holds at this level. Read at VDD/2, mode 3
fails the unique-phase row at the corners named in the README, so the sampling
bank's replica reference must reproduce the trip point. The module itself takes
any level that you give it.

Crossings
---------

``crossings_from_waves(time, waves, level)`` takes the sampled waveform of every
node, keyed by (stage, ring), and returns each crossing of the level with its
ring, stage and edge. A crossing time is interpolated linearly between the two
samples around it. A sample that lies exactly on the level keeps the side of the
sample before it, so a waveform that only touches the level gives no crossing.
Time must increase and every value must be finite, or the call fails.

A crossing list on disk is a CSV file with the header ``time,ring,stage,edge``,
time in seconds and edge ``rise`` or ``fall``. Blank lines and lines that begin
with ``#`` are skipped. Every node must alternate its edges in time, because a
list made from one waveform always does.

Figures of one period
---------------------

A period runs from one rising crossing of node (0, 0) to the next, and
``measure`` takes the last full one in the list. That period must hold exactly
one rising and one falling crossing of every node, or the call fails. A node
that crosses with node (0, 0) can jitter across the boundary, so that a period
holds its crossing twice or not at all. Within 0.25 tq of the boundary, the
counter then takes the crossing once, from just inside or just outside. The
figures are defined as follows.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Definition
   * - tq
     - period / 2NM
   * - steps
     - gaps between crossings adjacent in time, in tq, the last one wrapping
       to the first crossing of the next period
   * - unique phases
     - groups of crossings, where crossings closer than 0.25 tq are one phase
   * - in-phase pairs
     - node pairs whose rising crossings lie closer than 0.25 tq
   * - antiphase pairs
     - node pairs whose rising crossings lie closer than 0.25 tq to half a
       period apart
   * - step deviation
     - largest \|step - tq\| / tq
   * - mode
     - every ring-to-ring offset of every column, in units of 2 pi / M with the
       last one wrapping from ring M-1 to ring 0, rounded to the nearest whole
       number; the mode is that number when all agree on one from 1 to M-1,
       and none otherwise
   * - offset error
     - largest distance of an offset from its nearest whole number, in mode
       steps
   * - falling offset
     - falling crossing minus the midpoint between its node's rising
       crossings just before and just after it, in tq, signed; mean, least
       and greatest over the nodes. Where the list holds no rising crossing
       of the node on one side, or the two lie less than half or more than
       one and a half periods apart, the node's rising crossing in the
       period plus half the period stands in for the midpoint
   * - locked
     - a mode, an offset error of 0.2 or less and all 2NM phases unique

The pair terms come from rising crossings alone, so a duty-cycle error cannot
hide an antiphase pair. They use the merge tolerance exactly as the unique count
does, so an in-phase pair always costs a phase. A gap of exactly 0.25 tq does not
merge, and an offset error of exactly 0.2 or a step band of exactly 0.1 tq still
locks. Every comparison allows 1e-9 of a tq or a mode step for rounding, so a
list gives the same figures in seconds or in picoseconds. Mode 0, with every ring in phase, is never a mode. A
pattern that has settled far from its ideal offsets still reads its mode, up to
half a mode step, and the offset error says how far it is.

Run the counter on a list from the command line::

    python -m urban_lattice.phases tests/cases/ideal_5x7_mode4.csv --stages 5 --rings 7

It prints ``period_ps``, ``tq_ps``, ``unique_phases``, ``inphase_pairs``,
``antiphase_pairs``, ``step_dev``, ``locked`` (1 or 0), ``mode`` (a number or
``none``), ``offset_error`` (``none`` where there is no mode) and
``falling_offset_mean`` as ``name = value`` lines. Note that ``locked`` is the
check of one period, not start-up lock. A missing or unreadable file, a garbled line, a ring or stage outside the
shape, edges out of order or a last period that does not hold every node stops
it with a message on standard error and exit code 2, and nothing is printed on
standard output.

Stability of a seeded mode
--------------------------

The ``modes`` bench seeds every mode once, with the middle ring a tenth of a
mode step ahead of its place, and ``stability(crossings, stages, rings, mode,
settle, window, factor, span)`` judges that one run by its own change from
period to period. For each period of node (0, 0), the run's pattern is the
rising phase of every node in tq, taken from its first rising crossing at or
after the start of the period, so a node that slips across the boundary still
has a phase. The change of a period is the largest shift of any node's phase
from the period before, around the period of 2NM tq. You can compute it for
any list of patterns with ``changes(patterns(crossings, stages, rings), stages,
rings)``, which returns one value fewer than it is given.

The window holds the periods ``settle`` to ``settle + window - 1``. The start
change is the largest change over the first ``span`` periods of the window, and
the end change the largest over its last ``span`` periods. Periods between the
two spans are checked for their mode only. A span of several periods keeps one
quiet period of a beating run from deciding the verdict on its own. The rules
below are taken in order, and the first that holds gives the verdict.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Verdict
     - Condition
     - Reason given
   * - unstable
     - a period of the window reads another mode, or none
     - ``reads mode 5 in period 9``, for the first such period
   * - stable
     - the end change is 0.01 tq or less
     - ``change ends at 0.0080 tq, at or below the floor of 0.01 tq``
   * - unstable
     - the end change is at least ``factor`` times the start change
     - ``change grew from 0.039 to 0.149 tq``
   * - stable
     - the end change is at most the start change over ``factor``
     - ``change shrank from 0.103 to 0.012 tq``
   * - undecided
     - anything else; the mode enters the figures as if stable and is flagged
     - ``change went from 0.300 to 0.250 tq, within the factor 2``

The 0.01 tq floor is the amount by which a simulator setting may move a figure,
so a smaller change is taken as converged. It is applied before the factor, so
a change that grows fourfold from 0.002 tq to 0.008 tq is stable, and a run that
holds still is stable whatever its start. Stability is judged by convergence
alone, so a pattern that settles with one ring 2.1 tq late (offset error 0.21,
60 phases) is stable, and its figures count against the rows. A run that leaves
its mode for a single period is unstable even if it returns and holds still.

The settling count, window and span are counts of periods, never times, and
the ``modes`` bench chooses them and the factor from its mode-rate runs. The call refuses a
settling count below 1, because the first period of the window is compared with
the one before it, a span below 1, a window shorter than two spans, a factor
that is not a real number above 1, and a floor that is negative or not finite.
A run with fewer periods than the settling count and the window together is
unstable if the part of the window that it covers reads another mode (or none)
in any period, since no later period can undo that. Otherwise it fails with a
message such as ``the run covers 9 periods, the verdict needs 2 + 10``.

Start-up lock
-------------

``startup_lock(crossings, stages, rings, enable)`` reads a start-up run from
the crossing of EN. A period is locked when it reads a mode with an offset error
below 0.2, all 2NM phases are unique, it is in the mode of the last period, and
its step deviation lies within 0.1 tq of the last period's. Lock is the first
period of the final unbroken run of at least three locked periods, counted in
periods of the final frequency from EN to the start of that period. A run whose
last period is incomplete or not locked, or whose final run is shorter than three
periods, is not locked, and the bench must lengthen it. The result also gives
the drift, the largest change of a ring-to-ring offset over the last period in
tq, from which the bench decides whether a start is still moving.

Tests
-----

``tests/test_phases.py`` runs the counter on the hand-placed lists of
``tests/cases/``, which ``tests/cases/make_cases.py`` writes (``make cases``),
and checks one figure of each kind against a hand calculation in the test. The
lists place every crossing on a whole tq slot of an ideal mode and then move the
crossings that the list's name gives.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - List
     - What it holds
   * - ``ideal_5x7_mode4``
     - mode 4 at 700 ps (tq = 10 ps), every figure ideal
   * - ``coincident_5x7_mode4``, ``coincident_rising_5x7_mode4``
     - two taps on one time, 69 phases and a step deviation of 1.0
   * - ``swapped_5x7_mode4``
     - two taps that trade places, still 70 phases with every step 1 tq
   * - ``merge_inside_5x7_mode4``, ``merge_outside_5x7_mode4``
     - two crossings 0.24 and 0.26 tq apart
   * - ``offset_inside_9x7_mode4``, ``offset_outside_9x7_mode4``
     - one ring 0.197 and 0.203 of a mode step off, with every phase unique
   * - ``round_inside_5x7_mode4``, ``round_outside_5x7_mode4``
     - one ring 0.49 and 0.51 of a mode step off
   * - ``duty_5x6_mode3``
     - 5x6 mode 3 with every falling crossing 0.5 tq late, which still gives
       45 antiphase pairs
   * - ``inphase_all_5x7``
     - every ring in phase, never a mode
   * - ``converge_far_5x7_mode4``
     - one run that converges with ring 3 2.1 tq late, stable with its errors
       in the figures
   * - ``grow_5x7_mode6``
     - one run whose change grows by 1.25 a period while it holds mode 6
   * - ``slip_5x7_mode6``
     - one run that slides through no mode into mode 5 and holds still there
   * - ``startup_settling_5x7_mode4``, ``startup_broken_5x7_mode4``
     - start-up runs whose phases separate after the offsets settle, one with
       a period that breaks the locked run
