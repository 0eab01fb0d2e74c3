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
