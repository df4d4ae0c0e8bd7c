Run time
========

A whole sign-off run is set by its longest simulation, the 400-clock tone
transient, and by when that simulation starts. This document gives the order
in which ``signoff run`` starts the benches, the CPU time of each bench at
each corner, and how the trim search and the loop-gain runs were made short.

Order of the runs
-----------------

``signoff run`` starts the simulations in the order of the ``[[spec]]`` rows
that use them. It walks the rows in file order, included files first, and
queues each (bench, corner, point) that a row needs and that is not queued
yet. It keeps as many simulations running as it has cores (eight here). The
order of the ``[[bench]]`` entries and their ``minutes`` keys play no part,
and a row written in the project's own configuration comes after every row
of the included limits. A bench that no row uses is not run at all; in the
sign-off run of commit 8a16209 those were ``ota2_ol``, ``bias_op`` and
``leakage``.

This was found with a throwaway configuration outside the project: command
benches that only log their start time, sleep and print a figure, run with
``signoff run`` in three arrangements (rows in bench order, rows in reverse
order, rows split between an included file and the configuration with a
bench that no row uses). Every start followed the row order.

The rows of the locked limits therefore fix the order for lullwake:

.. list-table::
   :header-rows: 1

   * - rows, in file order
     - simulations queued
   * - ``sndr_750k``, ``sndr_1300k``
     - none until the model bench exists
   * - ``wake``
     - wake at typical, slow and fast
   * - ``opamp1_phase_margin``
     - loops at typical, slow and fast
   * - ``integrator1_ugf``
     - ugf at 18 points
   * - ``active_current``
     - tone at typical
   * - ``powerdown_current``
     - pd at fast
   * - ``tone_corners``
     - tone at slow and fast

The project cannot move tone ahead of wake, loops and ugf without changing
the locked row order. What it can do is keep the runs ahead of tone short,
and put its own longest row first. The project's first row is
tone_threshold, so the three loop_threshold runs start beside the tone
runs. In the sign-off run of commit 8a16209 (``.ci/run`` on a clean clone,
eight cores) the three loops runs took about a minute each and the 18 ugf
points about 25 s each, so the tone runs started 1.8 minutes (typical) and
2.2 minutes (slow, fast) into the lullwake run. The loop_threshold runs at
typical and slow started 2.2 and 3.8 minutes in, and the one at fast only
at 21.4 minutes, when the typical one had ended, because the three wake
runs, the three tone runs and the first two loop_threshold runs held all
eight cores. The quantizer runs followed from 23.5 minutes on, and the
short block benches from 40 minutes on.

Whole run
---------

That ``.ci/run`` took 59.4 minutes of wall time: under a minute for the
tests and the layout, about 1.3 minutes for ``signoff/integrator1.toml``
(DRC, LVS, extraction, the alone bench and the layout fault), and
54.1 minutes for the spec group of ``signoff/lullwake.toml`` plus 4.0
minutes for its planted fault. Every run reached its end, the slow tone
and loop_threshold runs included. The eight cores were busy for most of the
run, so the sum of the runs' times sets the whole: about 130 minutes for
the three tone runs, 72 for the three wake runs, 58 for the three
loop_threshold runs, 98 for the twelve quantizer runs and 19 for the three
dac_step runs. The last to end was the fast quantizer run of mismatch
sample 3 (14.7 minutes, started at 39.3 minutes), followed by the
coefficients runs.

Three changes of this commit added to the time: the slow tone and
loop_threshold runs now reach their end (about 62 minutes more than in the
run of commit 9a09fb5), dac_step waits out the quantizer's delayed start
(620 ns instead of 120 ns, 5 to 8 minutes a corner instead of under one),
and the quantizer bench limits its step to 1 ns. The whole run is therefore
close to the hour; dac_step could start from an operating point with PD
low, as the quantizer bench does, and the tone transient is the next to
shorten.

The 400-clock tone transient is the longest run, and at 43 to 44 minutes it
is well over the 20 minutes wanted for it. Its time goes into loading the
devices (about 85% of the transient time in the ngspice logs) at about 4.0
Newton iterations a timepoint.

CPU time of each bench
----------------------

Each figure is the CPU time of one run, measured with ``rusage`` on this
machine with at most two simulations at once. The times of the earlier
whole-modulator benches are given for comparison.

.. list-table::
   :header-rows: 1

   * - bench
     - typical
     - slow
     - fast
     - notes
   * - trim search, loop filter
     - 23 s
     - 21 s
     - 19 s
     - all 16 codes of both banks, 27 C and 1.2 V
   * - trim search, whole modulator (earlier)
     - 256 s
     - 243 s
     - 244 s
     - same codes chosen at every corner
   * - ugf
     - 33 s
     - 36 s
     - 32 s
     - each of 6 points a corner, search included
   * - loops, schematic
     - 69 s
     - 92 s
     - 88 s
     - one session, 64 AC analyses (22 to 32 min before)
   * - loops, extracted integrator1
     - 62 s
     - 70 s
     - 64 s
     - KLU, three runs at once (731, 791 and 724 s with the sparse solver)
   * - tone, schematic (earlier)
     - 25.0 min
     - stopped at 151 ns
     - 21.2 min
     - 0.5 min search and the 400-clock transient (36 and 35 min before)
   * - wake, schematic (earlier)
     - 12.3 min
     - stopped at 611 ns
     - 13.3 min
     - 0.4 min search and the 5 us transient (25 min before)
   * - pd, schematic (earlier)
     - 14 s
     - 18 s
     - 14 s
     - transient with the clock stopped; its row is at fast only

The sign-off run of commit 8a16209 ran eight simulations at once on eight
cores, with the first integrator extracted. Each figure is the wall time of
one run from its start to its last log, which with one ngspice thread per
run is close to its CPU time.

.. list-table::
   :header-rows: 1

   * - bench
     - typical
     - slow
     - fast
     - notes
   * - tone
     - 44.4 min
     - 42.8 min
     - 43.0 min
     - search on KLU and the 400-clock transient
   * - loop_threshold
     - 19.1 min
     - 19.7 min
     - 19.1 min
     - search and the 180-clock transient
   * - wake
     - 23.7 min
     - 24.1 min
     - 24.4 min
     - search and the 5 us transient
   * - loops
     - 1.0 min
     - 1.0 min
     - 0.8 min
     - all 16 codes of both op-amps and both CMFB loops
   * - ugf
     - 0.4 to 0.5 min
     - 0.4 to 0.5 min
     - 0.4 to 0.5 min
     - each of six points a corner, search included
   * - pd
     -
     -
     - 1.8 min
     - the operating point of the extracted netlist, PD high
   * - quantizer_tran
     - 7.0 min
     - 8.0 min
     - 6.4 min
     - 7.0 to 8.0 min for each of 3 mismatch samples a corner, 14.7 min for fast sample 3
   * - dac_step
     - 5.8 min
     - 5.4 min
     - 7.5 min
     - 620 ns, the quantizer's delayed start included
   * - coefficients
     - 5.2 min
     - 5.4 min
     - 4.9 min
     - search, AC and pulse transient on KLU

Trim search and loop gain
-------------------------

Both benches run the two integrators alone, each loaded by its real next
stage, with every code in one ngspice session. An operating point of this
loop filter takes about 800 Newton iterations from the guessed state, so a
short first session solves it once at code 0 and writes its node voltages,
and the main session starts every code from them as nodesets. Each code then
converges in about 14 iterations. The design notes give the details.

The loops bench runs both sessions with KLU. On the extracted integrator1 an
AC analysis with the default sparse solver takes about 8 s, against 0.3 s
with KLU. KLU refuses a nodeset on a net that joins only rppd ends, so the
main session sets nodesets only on the nets that reach a transistor, which
also shortens every load of the first iterations. The trim search does the
same, so each of the 18 ugf points takes well under a minute on the
extracted integrator.

Transient without node shunts
-----------------------------

The whole-modulator transient no longer sets ``rshunt``. A 150 ns run of the
tone deck shows that the shunts cost nothing in run time on the present
circuits:

.. list-table::
   :header-rows: 1

   * - corner
     - with 100 Mohm shunts
     - without
   * - typical
     - 2856 iterations, 30.1 s
     - 2774 iterations, 29.7 s
   * - slow
     - 3353 iterations, 33.5 s
     - 3120 iterations, 30.8 s

The full tone transients without shunts took 158,489 iterations over 44,328
timepoints at typical and 156,792 over 44,501 at fast (3.5 a timepoint) on
the schematic. On the extracted first integrator in the sign-off run of
commit 8a16209 they took 202,427 iterations over 50,756 timepoints at
typical, 199,176 over 49,151 at slow and 194,963 over 50,286 at fast (about
4.0 a timepoint).
