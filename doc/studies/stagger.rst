Stagger study
=============

When EN falls, the enable cell of ring j forces its node high and every ring
stops. The enable cell of ring j sits at stage ``(j * d) mod N``, so the stopped
rings are offset from each other by the stagger d. This study runs the start
from the settled disabled state for every d from 1 to N-1 at five of the CI
corners (all but ss, -40 C, 1.62 V, which joined them later), records the mode
that the array reaches and its lock period, and chooses d.

Why each d gives its mode
-------------------------

In a stopped ring the enable node (stage e) is high, and the four stages after
it alternate low, high, low, high. When EN rises, the enable NAND sees its input
(stage e-1) high and pulls its node low, so the first edge of ring j is a falling
edge at stage ``e_j = (j * d) mod N``, at the same instant in every ring.

In a running mode node (k, j) falls at phase ``k * (pi + pi/N) + pi`` plus the
ring's own offset. A first falling edge at stage ``e_j`` and time 0 therefore
sets the ring's offset to ``-e_j * (pi + pi/N)``, and the offset from ring j-1
to ring j to ``-d * (pi + pi/N)`` (mod 2 pi), which is ``d * 144`` degrees at
N = 5. Mode i places ring j at ``i * 360 / 7`` degrees from ring j-1.

.. list-table::
   :header-rows: 1
   :widths: 10 22 22 22 24

   * - d
     - start offset
     - nearest mode
     - distance, mode steps
     - next nearest
   * - 1
     - 144.0 degrees
     - 3 (154.3)
     - 0.20
     - 2 (102.9), 0.80
   * - 2
     - 288.0 degrees
     - 6 (308.6)
     - 0.40
     - 5 (257.1), 0.60
   * - 3
     - 72.0 degrees
     - 1 (51.4)
     - 0.40
     - 2 (102.9), 0.60
   * - 4
     - 216.0 degrees
     - 4 (205.7)
     - 0.20
     - 5 (257.1), 0.80

With d = 1 and d = 4 the start lies 0.2 of a mode step from a stable mode (3 and
4), so the array pulls in within a few periods. With d = 2 and d = 3 it starts
0.4 of a step from mode 6 or mode 1, both unstable at every CI corner (modes
bench), and has to leave that mode first. It drifts to the next stable mode on
its side (5 from d = 2), which takes several times as long.

Results
-------

Each run is the start-up bench's ``disabled`` start on the sign-off netlist of
the array built with that d (``make stagger``, ``doc/runs/stagger_study.txt``),
judged with the stable modes of the signed-off d = 1 array at each corner
(modes 3, 4 and 5, and mode 2 as well at sf, -40 C, 1.62 V). The table gives the
lock period from the crossing of EN, in periods of the final frequency, and the
mode reached.

.. list-table::
   :header-rows: 1
   :widths: 8 18 18 18 18 18

   * - d
     - tt, 27 C, 1.80 V
     - ss, 125 C, 1.62 V
     - ff, -40 C, 1.98 V
     - sf, -40 C, 1.62 V
     - sf, 125 C, 1.98 V
   * - 1
     - 8.45, mode 3
     - 8.45, mode 3
     - 7.45, mode 3
     - 5.44, mode 3
     - 9.45, mode 3
   * - 2
     - 29.97, mode 5
     - 28.98, mode 5
     - 30.96, mode 5
     - 30.93, mode 5
     - 30.96, mode 5
   * - 3
     - 12.32, mode 3
     - 12.33, mode 3
     - 9.32, mode 3
     - 7.29, mode 3
     - 11.34, mode 3
   * - 4
     - 10.67, mode 4
     - 11.67, mode 4
     - 10.67, mode 4
     - 12.66, mode 4
     - 10.67, mode 4

Every start locked with 70 unique phases. d = 1 and d = 4 land next to their
predicted modes. d = 2 leaves mode 6 for mode 5 and takes about 30 periods, as
the scratch runs of the plan found on the schematic (23 to 25). d = 3 starts
next to mode 1, but mode 2 beyond it is unstable too, and the array passes on to
mode 3. The lock periods are counted in the final mode's own periods, which
differ between modes (mode 5 runs at about 970 MHz at tt and mode 3 at about
500 MHz), so d = 2's 30 periods are 18 counted periods of simulated time.

Choice
------

The design table keeps d = 1. It gives the fastest lock at every CI corner, 5.4
to 9.5 periods, and its mode 3 is stable at every corner of the modes bench.
d = 4 is next (10.7 to 12.7 periods, mode 4). The start-up bench runs the
disabled start at every CI corner with the chosen d, so a change of the layout
that moves this result shows in ``startup.disabled_lock_periods``.
