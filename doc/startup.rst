Start-up and leakage benches
============================

The start-up bench enables the CCRO array from 27 starting states at each corner
and reads how many periods each start takes to lock into a stable mode. The
leakage bench reads the array's supply current with EN low. signoff runs both
as ``[[bench]] startup`` and ``[[bench]] leakage`` in ``signoff/ccro.toml``, on
the sign-off netlist of the laid-out array, and they hold the rows
``startup``, ``startup_unlocked`` and ``disabled_current``.

Starts
------

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Start
     - Count
     - State at time 0
   * - ``random01`` to ``random20``
     - 20
     - every array node at a random fraction of the supply (NumPy generator
       seeded with 24 and the start's number), EN high from the first instant
   * - ``disabled``
     - 1
     - the stopped pattern of the disabled array, EN held low for two
       reference periods and then ramped up in 10 ps
   * - ``mode1`` to ``mode6``
     - 6
     - the modes bench's own seed of each mode, one ring a tenth of a mode step
       ahead, EN high from the first instant

The random levels are fractions of the supply, so every corner starts from the
same states. A disabled ring erases any state within about a nanosecond, so a
random state loaded while EN is low would only repeat the disabled start. The
bench checks that every node of the disabled start lies within 10 mV of the
rail of its stopped pattern before EN moves.

The deck ``startup.sp`` holds the array, the reference ring and the trip-point
gate on their own sources, as the modes deck does. A start lasts 55 counted
periods of 1.75 T_ref from the crossing of EN, with the modes bench's time step
(T_ref / 85) and solver settings.

Lock
----

A period of node (0, 0) is locked when it meets every condition below. The
phase counter (``phases.startup_lock``) applies them.

- Every column's ring-to-ring offset lies within 0.2 of one mode step from the
  same mode i, with i from 1 to M-1, so the all-in-phase state never locks.
- All 70 phases are unique and the step deviation lies within 0.1 tq of its
  value in the last period.
- The mode is one that the modes bench's rule judges stable at this corner.
- The change from the previous period (the largest circular shift of any
  node's rising phase) is at most the modes bench's floor of 0.01 tq.

Lock is the first period of the final unbroken run of at least three locked
periods, counted in periods of the final frequency from the crossing of EN. A
start whose last period is not locked, for example one still drifting, counts
as unlocked.

Every 5x7 mode gives 70 unique phases, and a start seeded next to mode 6 can hold
that mode for about 36 periods while its change grows slowly. The last two
conditions stop such a start from reading locked in an unstable mode.

Running the starts
------------------

signoff hands a command bench only the cell that it names, so the bench runs as
``python -m urban_lattice.benches.startup signoff`` with the array's netlist from
signoff, the reference ring's sign-off netlist from ``build/pex`` and the
trip-point gate's schematic (a DC level, which no parasitic moves). signoff
allows one run of a bench a corner, so the command splits the starts itself
into parts of at most five starts (275 counted periods at full length). Each
part is one ngspice process with one thread in its own folder, and the parts
run side by side.

The corner runs in two steps.

1. The six mode starts run in two parts, in full. Each mode's verdict comes
   from its own start by the modes bench's rule (settling count 6, window 35,
   factor 1.4, floor 0.01 tq), so the stable modes are known at this corner
   without waiting for the modes bench. A mode start runs past 55 counted
   periods when it needs more periods for its verdict.
2. The random and disabled starts run in five parts with those stable modes.
   Each part drives ngspice through its shared library and halts once a
   counted period with ``stop after`` a count of time points, which leaves the
   time grid as an uninterrupted run has it. At each halt the lock rule reads
   the crossings so far. A start stops at the halt after the one where it
   first reads locked. Every other start runs its full 55 counted periods.

The judgement is then made again on each written waveform file, up to 55
counted periods after EN. A stopped start was already locked with a change
under the floor in a stable mode, so the periods it did not run would not
change its lock period.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``periods_max``
     - most periods to lock over the locked starts
   * - ``unlocked_starts``
     - starts that did not lock within their 55 counted periods
   * - ``unique_phases_min``
     - fewest unique phases in the last period of any start
   * - ``counted_periods``
     - counted periods run at the corner, the bench's cost
   * - ``modeN_verdict``
     - the verdict on mode N from its start (0 stable, 1 undecided, 2 unstable)
   * - ``NAME_locked``, ``NAME_mode``, ``NAME_lock_periods``
     - each start's lock, the mode it reached (0 for none) and its lock period

Each corner's folder also holds ``starts.txt`` (one row per start with the
reason for its verdict) and ``histogram.txt`` (locked starts per period of lock
time) for the datasheet. ``python -m urban_lattice.benches.startup table``
gathers the corners into one table.

Results at the CI corners
-------------------------

``signoff run signoff/ccro.toml`` in the clean-clone ``.ci/run`` of e5d8f87 gave
the figures below (``doc/runs/startup_signoff.txt`` holds every start at every
corner and the histogram of lock periods). The first five corners read the same
figures as before ss, -40 C, 1.62 V joined the CI corners. The verdicts of the
mode starts matched the modes bench at all six corners: modes 3, 4 and 5
stable, and mode 2 as well at sf, -40 C, 1.62 V.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 16 16 16

   * - Corner
     - ``periods_max``
     - slowest start
     - random and disabled, slowest
     - ``disabled``
     - unlocked
   * - tt, 27 C, 1.80 V
     - 23.35
     - ``mode2``
     - 13.62
     - 8.45, mode 3
     - 0
   * - ss, 125 C, 1.62 V
     - 27.95
     - ``mode2``
     - 13.67
     - 8.45, mode 3
     - 0
   * - ff, -40 C, 1.98 V
     - 18.09
     - ``mode6``
     - 13.49
     - 7.45, mode 3
     - 0
   * - sf, -40 C, 1.62 V
     - 15.99
     - ``mode5``
     - 14.69
     - 5.44, mode 3
     - 1 (``mode2``)
   * - sf, 125 C, 1.98 V
     - 40.33
     - ``mode6``
     - 13.60
     - 9.45, mode 3
     - 0
   * - ss, -40 C, 1.62 V
     - 26.01
     - ``mode2``
     - 15.65
     - 6.44, mode 3
     - 0

The ``startup`` row (50 periods) is met at every CI corner. The
``startup_unlocked`` row fails at sf, -40 C, 1.62 V, where the start seeded next
to mode 2 stays in mode 2. That mode holds there with 47 to 48 merged phases
(modes bench), so it can never lock, and the row stays open with the mode 2
rows. The random starts all reach mode 3 or 4 and the disabled start mode 3.
The stretch row ``startup_fast`` (10 periods) is missed by every corner's
slowest start, a start next to an unstable mode.

Each corner ran 574 to 587 counted periods, against 1,485 with every start at
its full length: the six mode starts run in full (330 counted periods or more),
and the 21 others stopped 10.0 to 14.1 counted periods after time 0.

A second reading checks the lock period on the waveforms by another route
(``urban_lattice.checks.lock_route``): it reads the mode from rings 0 and 1
alone with its own crossing finder, and takes a period as locked when their
five offsets read a stable mode and move by at most 0.01 tq. At tt it agreed
with the bench on lock and mode for all 27 starts and read lock 0 to 4 periods
earlier, never later (``doc/runs/startup_second_route_tt.txt``). Every period
that it took as locked and the bench did not had a change of 0.011 to 0.032 tq
in some ring other than rings 0 and 1.

Leakage bench
-------------

The deck ``build/benches/leakage.sp`` holds the array alone, with EN at 0 V, its
own source ``VARRAY`` and a sampler gate on every port. It has no trip-point
gate, which draws 1.2 to 88 uA over the corners. The transient starts from the
operating point, which with EN low is already the stopped state, runs 4 ns to
settle and averages the current of ``VARRAY`` over the next 4 ns. The deck
prints ``idd_disabled_ua`` only when every node stays within 5 mV of the rail
of its stopped pattern over the whole run.

At tt, 27 C, 1.80 V it reads 0.0121 uA (``signoff sim signoff/ccro.toml leakage
--corner tt_27C_1v80``), against the row's 1 uA. The hand estimate
(``make leakage``, ``doc/runs/leakage_estimate_tt.txt``) adds the off current of
each device with the full supply across it, from one ngspice operating point of
a single device: 28 main-gate pFETs of the low nodes give 11.89 nA of the 12.04
nA, and the stacked coupling gates, off main-gate nFETs and the enable buffer
the rest. The bench reads 1.005 times the estimate. The command fails outside
0.7 to 1.4.

The row binds at tt, 27 C only. ``make leakage`` also runs the bench at all 35
corners of ``signoff/ccro_corners.limits.toml`` (``doc/runs/leakage_corners.txt``).
The current rises steeply with temperature. It is 10.5 uA at ff, 125 C, 1.98 V,
and above 1 uA at five corners, all at 125 C (ff 1.98 V and 1.62 V, fs 1.98 V
and 1.62 V, tt 1.98 V). A duty-cycled system that counts on a 1 uA disabled
current must keep the die well below 125 C.
