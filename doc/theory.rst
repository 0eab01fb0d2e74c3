.. Written by python -m urban_lattice.theory_guide (urban_lattice/theory_guide.py).
   Edit the writer and run make theory, never this page.

Mode theory
===========

A CCRO of N stages by M rings can oscillate in any mode i from 1 to M-1. In mode i,
node (k, j) rises at the phase k (pi + pi/N) + j 2 pi i / M and falls half a period
later (CCRO phase-resolution paper, section II-A, equations 1 and 2). All 2NM
crossing phases are whole multiples of tq = period / 2NM, so the module
``urban_lattice.theory`` counts them exactly, with no tolerance.

Two terms explain a loss of phases. An in-phase pair is two nodes whose rising
crossings share a phase, and an antiphase pair is two nodes whose rising crossings
lie 180 degrees apart. Both are read from rising crossings alone, as the phase
counter reads them, so a duty-cycle error cannot hide an antiphase pair. A mode is
undesired when either term is non-zero. The theory says nothing about which modes
are stable, which only simulation decides.

Running the theory
------------------

Give the shape on the command line::

    python -m urban_lattice.theory 5 7

It prints ``mode_<i>_unique``, ``mode_<i>_inphase`` and ``mode_<i>_antiphase`` for
every mode, then ``undesired_modes`` (a count) and ``undesired_list``. An even N,
an M below 2 or an argument that is not a whole number stops it with a message on
standard error and exit code 2.

The design table's 5 by 7 array gives these terms.

====  =============  ==============  ===============  =========
mode  unique phases  in-phase pairs  antiphase pairs  undesired
====  =============  ==============  ===============  =========
   1             70               0                0         no
   2             70               0                0         no
   3             70               0                0         no
   4             70               0                0         no
   5             70               0                0         no
   6             70               0                0         no
====  =============  ==============  ===============  =========

Undesired modes
---------------

The table counts the undesired modes of every odd N from 3 to 9 (rows) and M from
2 to 13 (columns), out of the M-1 modes of each shape. A prime M with an N that is coprime with it is
the only shape with none, which is the rule of the CCRO phase-resolution paper
(section III). Every mode of an even M is undesired, because ring M/2 sits either
in phase or 180 degrees from ring 0. An odd M that is coprime with N loses exactly
the modes i that share a factor with M (modes 3 and 6 of M = 9), and an N that
shares a factor with M loses every mode.

=  =  =  =  =  =  =  =  =  ==  ==  ==  ==
N  2  3  4  5  6  7  8  9  10  11  12  13
=  =  =  =  =  =  =  =  =  ==  ==  ==  ==
3  1  2  3  0  5  0  7  8   9   0  11   0
5  1  0  3  4  5  0  7  2   9   0  11   0
7  1  0  3  0  5  6  7  2   9   0  11   0
9  1  2  3  0  5  0  7  8   9   0  11   0
=  =  =  =  =  =  =  =  =  ==  ==  ==  ==

Checks against the paper
------------------------

The tests in ``tests/test_theory.py`` hold the module to the paper's phase matrix
for N = M = 5 in mode 1 (section III-B, equation 3) and to the phase counts of
Table I for N = 5 with M = 5, 6, 7, 9 and 11 in every mode that the table lists as
stable. The same tests check the counts of 5 by 6 and 5 by 9 modes against a hand
count of their in-phase and antiphase pairs. The phase counter is held to the
theory on ideal crossing lists of every mode of the 5 by 5, 5 by 6, 5 by 7 and
5 by 9 arrays (``tests/test_phases.py``).
