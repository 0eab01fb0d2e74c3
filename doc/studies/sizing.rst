Sizing study
============

The coupling gate decides which modes of the CCRO are stable, how fast an
unstable mode is left, and where the falling crossings land between the rising
ones. This study chooses its topology and strength, and the pull-up to
pull-down balance of the main gate, first by hand and then with the modes bench
at nine corners and under mismatch. Every run here is of the schematic 5x7 array
with one sampler gate on every port, as the modes bench runs it.

Hand analysis
-------------

Modes from the coupling angle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Node (k, j) is driven by its main gate from node (k-1, j) and by its coupling
gate from node (k, j-1). In mode i its rising crossing sits at phase
k (pi + pi/N) + j 2 pi i/M. The main gate pulls the node toward the inverse of
its input, which lies pi/N ahead of the node's own phase (one gate delay). The
coupling gate pulls it toward the inverse of the neighbouring ring's node, which
lies pi - 2 pi i/M away. Take both drives as phasors, the main one of unit
weight and the coupling one of weight 1/r. The angle between them is

   theta_i = pi - 2 pi i/M + pi/N

and its cosine tells whether the coupling helps or fights the main gate.

.. list-table:: Coupling angle at N = 5, M = 7
   :header-rows: 1

   * - Mode
     - theta (degrees)
     - cos theta
     - Coupling
   * - 1
     - 164.6
     - -0.96
     - fights
   * - 2
     - 113.1
     - -0.39
     - fights
   * - 3
     - 61.7
     - +0.47
     - helps
   * - 4
     - 10.3
     - +0.98
     - helps
   * - 5
     - -41.1
     - +0.75
     - helps
   * - 6
     - -92.6
     - -0.04
     - fights, barely

A mode in which the coupling helps the main gate is self-consistent, and a
small error of one ring's phase is pulled back. A mode in which it fights has
less drive at the node and grows an error, so that mode is left. This predicts
modes 3, 4 and 5 stable and 1, 2 and 6 unstable for any strength ratio, which is
what the bench finds at r = 6. The rate at which a ring's error shrinks or grows
scales with cos theta / r, so stronger coupling (smaller r) speeds up both the
settling of a stable mode and the escape from an unstable one. Mode 6 has
cos theta = -0.04, so it is left about ten times slower than mode 2 and 25
times slower than mode 1, and its fate is decided by effects that the phasor
picture leaves out (the shape of the edges and the nonlinear gates). Weak
coupling (large r) therefore lets mode 6 linger or hold, and only stronger
coupling makes it leave quickly. Mode 2 lies 23 degrees past the quadrature,
and a large-signal effect that rotates its angle by that much would let it
live. The plan's scratch runs found that at r near 3.

Frequency and the tq ratio
~~~~~~~~~~~~~~~~~~~~~~~~~~

The sum of the two phasors is rotated from the main drive by
psi_i = arg(1 + e^(j theta_i)/r), and its magnitude is |1 + e^(j theta_i)/r|.
The loop of N stages must still turn by pi + pi/N, so each gate delay covers
pi/N - psi_i of phase, and the delay grows as the summed drive shrinks. The
reference ring drives its coupling gate in phase (theta = 0), so against it

   f_i / f_ref = (1 - psi_i N / pi) |1 + e^(j theta_i)/r| / (1 + 1/r)

and the tq ratio of mode i is (1/M) f_ref / f_i. Mode 3 is the slowest stable
mode and sets the tq ratio row (at most 0.25).

.. list-table:: Phasor estimate of the tq ratio of mode 3
   :header-rows: 1

   * - r
     - 3
     - 4
     - 6
     - 8
     - 12
   * - f_3 / f_ref
     - 0.54
     - 0.63
     - 0.73
     - 0.79
     - 0.85
   * - tq ratio
     - 0.264
     - 0.227
     - 0.195
     - 0.181
     - 0.167

At r = 6 the estimate gives 0.195, against 0.190 simulated for mode 3 at tt
(tq 15.76 ps over td_ref 83.1 ps, Modes bench guide, section Results). The
estimate puts r = 3 above the 0.25 limit, so the sweep is expected to find the
tq ratio row failing at the strongest coupling.

Falling offsets
~~~~~~~~~~~~~~~

The falling crossing of a node lands half a period after its rising one only
when the node's pull-up and pull-down act alike. The coupling gate switches when
its input crosses its own trip point, which is not the main gate's. An offset of
the two trip points by dV moves the coupling's injection by dV over the input's
slew, later on one edge and earlier on the other, so it shifts the falling
crossing against the rising one in proportion to (1/r) dV/slew. Its weight in
each mode follows sin theta_i, which has the opposite sign in mode 5 to modes
3 and 4. That is why mode 5's falling offset sits apart from the other two
(-0.24 tq at tt, against +0.10 and 0.00 tq). Two predictions follow:

- Weaker coupling narrows the spread between the modes' falling offsets, and
  stronger coupling widens it.
- A coupling gate whose devices track the main gate's over process and
  temperature holds dV, and with it the spread, steadier over the corners. A
  minimum-length stack tracks the main gate. A 0.50 um channel does not, because
  its threshold voltage shows no short-channel roll-off and its mobility moves
  differently with temperature.

The balance of the main gate (its pFET width against its series nFETs) moves the
trip point that every crossing is read at and the duty cycle together, so it
shifts the falling offsets of every mode by about the same amount. It can centre
the window of offsets on zero, but it cannot narrow it.

Gate load of a node
~~~~~~~~~~~~~~~~~~~

Each node drives the input of the next main gate, the coupling gate of the next
ring and the sampler gate. Gate capacitance goes with gate area (about 8.3
fF/um2 for the 4.1 nm oxide of the 1.8 V devices).

.. list-table:: Gate area on one node
   :header-rows: 1

   * - Gate
     - Devices on the node
     - Area (um2)
   * - Main gate
     - 1.30/0.15 and 2.00/0.15
     - 0.50
   * - Long-channel coupling gate, r = 6
     - 0.52/0.50 and 2.31/0.50
     - 1.42
   * - Stacked coupling gate, r = 6
     - two of 0.42/0.195 and two of 1.035/0.15
     - 0.47
   * - Sampler gate
     - 1.00/0.15
     - 0.15

The long-channel gate is about two thirds of the gate load, so replacing it by
the stack cuts the node capacitance by about a third. The frequency then rises,
but the power stays near the same value, because the ring's power is set by the
drive current, P = C V^2 f with f going as I / (C V). The power row is met by a
smaller main gate, not by a lighter load. The stack's internal nodes and the
extra drains add some capacitance that this count leaves out.

Sweep
-----

``make sweep`` sizes each candidate at tt with the strength bench (both ratios
within 3 % of the aim and within 5 % of each other), writes its netlists, and
runs the modes deck at nine corners: tt, 27 C, 1.80 V; ss at 125 C and -40 C
with 1.62 V; ff, -40 C, 1.98 V; sf at -40 C with 1.62 V and at 125 C with
1.98 V; fs at 125 C and -40 C with 1.62 V; and fs, 125 C, 1.98 V. Every run is
the bench's own deck (one seed per mode, 43 counted periods), except that tt runs
for 60 counted periods, at least 70 array periods, so that the escape counts
there come from a long run. You can give your own candidates as
``TOPOLOGY:RATIO[:MAIN_P_WIDTH[:MAIN_N_WIDTH]]``::

   python -m urban_lattice.benches.sweep run --candidates stack:4 long:6 --jobs 8 --out table.txt

The escape count of an unstable seed is the start-up lock of the plan's
measurement rules, read from the seeded run: the periods of the final frequency
from the run's start to the first period of its final unbroken run of at least
three locked periods, in a mode other than the seeded one. A run that ends
unlocked, or still in its seeded mode, counts as not escaped. A corner where one
seed holds too few periods for the verdict is void, and the candidate fails it.

``doc/runs/sizing_sweep.txt`` holds every corner line and the summary below. It
was written by ``sweep run --measure-only`` over run folders that were made in
parts, in this order, with the sweep's own commands: ``stack:6``, ``stack:4``,
``stack:8`` and ``long:4`` at all nine corners; ``long:6`` and ``long:8`` at all
nine; ``stack:3``, ``stack:12``, ``long:3`` and ``long:12`` at four corners
only (tt, ss, -40 C, 1.62 V, fs, -40 C, 1.62 V and fs, 125 C, 1.98 V), because
the sweep had to fit the session; and the balance candidates at three corners
(tt, sf, 125 C, 1.98 V and fs, 125 C, 1.62 V), with ``stack:4:1.2:1.1`` at all
nine. The measuring pass refuses a folder whose deck differs from the one that
its candidate writes today.

.. list-table:: Sweep summary, pure schematic (doc/runs/sizing_sweep.txt)
   :header-rows: 1

   * - Candidate
     - Corners
     - Modes held at every corner
     - Fewest phases
     - Falling offsets (tq)
     - Step deviation at tt (tq)
     - Power at tt (mW)
     - Largest tq ratio
     - Slowest escape (periods)
     - Seeds not escaped
     - Void corners
   * - long, r = 3
     - 4
     - 3, 4, 5
     - 70
     - -0.51 to +0.71
     - 0.522
     - 3.80
     - 0.262
     - 93.4
     - 0
     - 2
   * - long, r = 4
     - 9
     - 3, 4, 5
     - 35
     - -1.00 to +0.51
     - 0.433
     - 3.46
     - 0.236
     - 80.3
     - 2
     - 0
   * - long, r = 6 (first cells)
     - 9
     - 3, 4, 5
     - 70
     - -0.68 to +0.40
     - 0.241
     - 3.09
     - 0.197
     - 74.5
     - 5
     - 0
   * - long, r = 8
     - 9
     - 3, 4, 5 (6 undecided at 5)
     - 58
     - -0.59 to +0.36
     - 0.762
     - 3.46
     - 0.183
     - 28.6
     - 2
     - 0
   * - long, r = 12
     - 4
     - 3, 4, 5, 6
     - 70
     - -0.43 to +0.25
     - 0.248
     - 3.06
     - 0.171
     - 59.9
     - 0
     - 0
   * - stack, r = 3
     - 4
     - 3, 4, 5
     - 70
     - +0.23 to +0.45
     - 0.451
     - 4.11
     - 0.253
     - 24.2
     - 0
     - 3
   * - stack, r = 4 (chosen)
     - 9
     - 3, 4, 5
     - 70
     - -0.01 to +0.59
     - 0.447
     - 3.72
     - 0.241
     - 39.4
     - 0
     - 0
   * - stack, r = 6
     - 9
     - 3, 4, 5
     - 70
     - +0.04 to +0.55
     - 0.418
     - 3.30
     - 0.204
     - 67.3
     - 6
     - 0
   * - stack, r = 8
     - 9
     - 3, 4, 5 (6 undecided at 9)
     - 60
     - -0.14 to +0.62
     - 0.624
     - 3.63
     - 0.189
     - 32.6
     - 0
     - 0
   * - stack, r = 12
     - 4
     - 3, 4, 5, 6
     - 70
     - -0.13 to +0.52
     - 0.527
     - 3.19
     - 0.172
     - 56.2
     - 0
     - 0
   * - stack, r = 4, main 1.10/1.20
     - 9
     - 3, 4, 5
     - 70
     - -0.45 to +0.35
     - 0.186
     - 2.58
     - 0.245
     - 39.7
     - 0
     - 1
   * - stack, r = 4, main 1.10/1.40
     - 3
     - 3, 4, 5
     - 70
     - -0.16 to +0.45
     - 0.295
     - 2.81
     - 0.229
     - 40.4
     - 0
     - 0
   * - stack, r = 4.5, main 1.10/1.20
     - 3
     - 3, 4, 5
     - 70
     - -0.15 to +0.34
     - 0.164
     - 2.49
     - 0.221
     - 44.5
     - 0
     - 1
   * - stack, r = 5, main 1.10/1.30
     - 3
     - 3, 4, 5
     - 70
     - -0.20 to +0.38
     - 0.200
     - 2.52
     - 0.208
     - 61.6
     - 0
     - 0
   * - stack, r = 6, main pFET 1.70
     - 3
     - 3, 4, 5
     - 70
     - -0.11 to +0.44
     - 0.279
     - 3.03
     - 0.194
     - 22.7
     - 3
     - 0

The figures are taken over the corners that each candidate ran, so a candidate
of three or four corners is not comparable in its worst values with one of nine.
The trends follow the hand analysis:

- Weak coupling lets mode 6 hold: at r = 12 it is stable at every corner run in
  both topologies, and at r = 8 it is undecided at most corners with phases
  merging to 58 or 60.
- Strong coupling lets mode 2 hold: at r = 3 its seed stays in mode 2 at a
  period of about 2.5 times mode 3's, so the run holds too few periods for the
  verdict and the corner is void (three of four corners for the stack, two for
  the long channel). The same slow mode 2 appeared at sf, -40 C, 1.62 V when
  the main gate was narrowed to 1.10/1.20 at r = 4 and 4.5.
- The tq ratio rises with the coupling as the phasor estimate says (0.204,
  0.241 and 0.253 at r = 6, 4 and 3 for the stack, against 0.195, 0.227 and
  0.264 estimated).
- The long channel does not track the main gate: at r = 4 its falling offsets
  span 1.5 tq and its phases merge to 35 at ss and fs, -40 C, 1.62 V, while the
  stack at r = 4 keeps 70 phases and a window of 0.60 tq at every corner.
- Mode 6 is left slowly, as cos theta = -0.04 predicts. At r = 6 the stack's
  mode-6 seed did not lock within the run at six corners: at tt it held mode 6
  for 45 periods and then read no mode for the remaining 85 periods of the run.
  At r = 4 every unstable seed locked, within 39.4 periods.
- The main gate's balance moves every offset together: narrowing its pFET from
  2.00 to 1.70 um at r = 6 moved the window from +0.04 to +0.55 tq down to
  -0.11 to +0.44 tq at the three corners run.

Escape counts, cross-checked
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mode-6 seed of the stack at r = 4, tt, escapes in 33.0 periods into mode 5
by the lock rule. Read period by period with the mode reader alone, the same run
holds mode 6 for 11 periods, reads no mode for 10, and reads mode 5 from period
21 (20.0 periods of the final frequency) to its end, 129 periods in all. The lock
comes 13 periods after the mode settles, while the phases converge to 70 unique
and the step deviation settles into its band, which is what the lock rule asks
for.

Mismatch
--------

``make mismatch CANDIDATE=NAME`` writes the candidate's deck with modes 3, 4 and
5 seeded and runs ten of signoff's fixed-seed samples at tt
(``signoff sim signoff/sizing.toml modes --samples 10 --schematic``). Each
sample gives its largest step deviation and fewest phases over the three modes.

.. list-table:: Mismatch at tt, ten fixed-seed samples
   :header-rows: 1

   * - Candidate
     - Samples measured
     - Mean step deviation (tq)
     - Mean + 3 sigma (tq)
     - Largest (tq)
     - Fewest phases
     - Samples with 70 phases
   * - stack, r = 4 (chosen)
     - 10
     - 1.144
     - 1.759
     - 1.480
     - 57
     - 0
   * - stack, r = 6
     - 8
     - 1.334
     - 1.932
     - 1.667
     - 54
     - 0

Two samples of the r = 6 candidate were voided by signoff's 30-minute run limit
while the machine was shared, and the statistics leave them out. The ten values of
the chosen candidate in ``doc/runs/sizing_mismatch_stack_r4.txt`` sum to 11.444,
which gives the reported mean of 1.144. Stronger
coupling stiffens the ring phases by about 15 % here, far short of the factor of
about three that the 0.5 tq stretch row at 3 sigma needs. Only the stack
candidates that held the nine corners at full count were sampled. The long
channel at r = 6 was not sampled here (the plan's scratch runs gave a mean near
1 tq), and no larger-area variant was run, so the trade-off of step deviation
against power per device area is not yet measured on the project's bench.

Chosen sizing
-------------

The design table now holds the stacked coupling gate at r = 4: two signal
devices and an enable device a side, nFETs 0.545/0.15 and pFETs 1.535/0.15,
with the first cells' main gate (nFETs 1.30/0.15, pFETs 2.00/0.15). It is the
only candidate of the sweep that kept 70 phases in modes 3, 4 and 5 and locked
every unstable seed at all nine corners with no void corner. Its margins on the
pure schematic are:

.. list-table:: Margins of the chosen sizing, pure schematic, nine corners
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Corner
   * - Unique phases
     - 70
     - 70
     - every corner
   * - Step deviation at tt
     - 0.5 tq
     - 0.447 tq
     - tt
   * - tq ratio
     - 0.25
     - 0.241
     - sf, -40 C, 1.62 V
   * - Frequency
     - 300 MHz
     - 725 MHz
     - ss, 125 C, 1.62 V
   * - Active power at tt (stretch)
     - 3 mW
     - 3.72 mW, unmet
     - tt
   * - Slowest escape
     - 50 periods (start-up row)
     - 39.4 periods
     - sf, 125 C, 1.98 V

The margins for extraction are small in step deviation and tq ratio. Power is
above the stretch row. A narrower main gate brings it under 3 mW (2.58 mW at
1.10/1.20) and centres the falling offsets, but it let mode 2 hold at 312 MHz at
sf, -40 C, 1.62 V, so it was not taken. The main gate's balance is therefore not
yet tuned, and the edge-balance study stays open.

Every corner
~~~~~~~~~~~~

``make corners`` ran the chosen table at the 35 corners of the specification
(``doc/runs/modes_corners_schematic.txt``). Note that signoff ran the ordinary
nodes of that schematic-held array with the extracted main gate, so these
figures are worse than the pure schematic's: the step deviation at tt is
0.710 tq against 0.447 tq. ``make corners`` now runs the laid-out array on its
sign-off netlist (Extracted array guide).

.. list-table:: Chosen sizing at 35 corners (make corners)
   :header-rows: 1

   * - Figure
     - Value
     - Corner
   * - Stable modes
     - 3, 4 and 5, none undecided
     - every corner
   * - Fewest phases
     - 67
     - ss, sf and tt at 1.98 V (twelve corners at 1.98 V below 70)
   * - Falling offsets
     - -0.090 to +0.583 tq
     - ff, -40 C, 1.62 V and sf, 125 C, 1.98 V
   * - Step deviation at tt
     - 0.710 tq
     - tt, 27 C, 1.80 V
   * - Largest step deviation
     - 0.897 tq
     - sf, 27 C, 1.98 V
   * - Power at tt
     - 3.90 mW
     - tt, 27 C, 1.80 V
   * - Lowest frequency
     - 730 MHz
     - ss, 125 C, 1.62 V
   * - Largest tq ratio
     - 0.233
     - sf, -40 C, 1.62 V
   * - Slowest escape
     - 44.3 periods (mode 6 to 5)
     - sf, 125 C, 1.98 V

At nine corners, all at 1.98 V, the mode-1 seed ends in a mode whose phases
merge, so it never locks by the lock rule within its 43 counted periods. Every
miss is listed in the pending list.

Corners proposed for CI
~~~~~~~~~~~~~~~~~~~~~~~

- ff, -40 C, 1.62 V: the lowest falling offset (-0.090 tq).
- sf, 125 C, 1.98 V: the highest falling offset (+0.583 tq) and the slowest
  escape (44.3 periods), with 67 phases.
- sf, 27 C, 1.98 V: the largest step deviation (0.897 tq) and 67 phases.
- sf, -40 C, 1.62 V: the largest tq ratio (0.233), already a CI corner.

Falling offsets against corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. image:: sizing_offsets.svg

The plot shows the falling offset of every stable mode at every corner of
``make corners``. It was written from ``doc/runs/sizing_offsets_corners.txt``
by::

   python -m urban_lattice.benches.sweep offsets --runs "make corners" --out doc/runs/sizing_offsets_corners.txt build/signoff/ccro_corners/spec/modes/*
   python -m urban_lattice.benches.sweep plot doc/runs/sizing_offsets_corners.txt --title "..." --out doc/studies/sizing_offsets.svg
