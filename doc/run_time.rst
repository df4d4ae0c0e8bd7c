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
sign-off run of 2026-12-21 those were ``ota2_ol``, ``bias_op`` and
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
runs. In the sign-off run of 2026-12-21 (``.ci/run`` on a clean clone,
commit 9a09fb5, eight cores) the three loops runs took about a minute each
and the 18 ugf points about 40 s each, so the tone runs started 2.3 minutes
(typical) and 2.8 minutes (slow, fast) into the lullwake run, and the
loop_threshold runs 2.8 to 4.1 minutes in. The quantizer runs followed from
5.7 minutes on, and the short block benches once the wake runs had ended.

Whole run
---------

That ``.ci/run`` took 53.2 minutes of wall time: under a minute for the
tests and the layout, about 1.5 minutes for ``signoff/integrator1.toml``
(DRC, LVS, extraction, the alone bench and the layout fault), and
49.0 minutes for the spec group of ``signoff/lullwake.toml`` plus 2.6
minutes for its planted fault. The 400-clock tone transients at typical and
fast, 46 minutes each on the extracted first integrator, set the time. The
slow tone and loop_threshold runs stopped after under a minute (the first
clock edge), and the nominal quantizer run at fast was stopped by its
25-minute time-out. Had the slow tone run reached its end, it would have
taken about 41 minutes, as in a ``signoff sim`` run before the OTA2 change,
and the whole run would still have ended near 53 minutes.

The 400-clock tone transient is the longest run, and at 46 minutes it is
well over the 20 minutes wanted for it. Its time goes into loading the
devices (about 85% of the transient time in the ngspice logs) at about 3.8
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

The sign-off run of 2026-12-21 (commit 9a09fb5) ran eight simulations at
once on eight cores, with the first integrator extracted. Each figure is the
wall time of one run from its start to its last log, which with one ngspice
thread per run is close to its CPU time.

.. list-table::
   :header-rows: 1

   * - bench
     - typical
     - slow
     - fast
     - notes
   * - tone
     - 46.1 min
     - stopped after 0.6 min
     - 46.1 min
     - search on KLU and the 400-clock transient
   * - loop_threshold
     - 22.3 min
     - stopped after 0.7 min
     - 21.7 min
     - search and the 180-clock transient
   * - wake
     - 27.5 min
     - 28.5 min
     - 27.3 min
     - search and the 5 us transient
   * - loops
     - 1.1 min
     - 1.1 min
     - 1.0 min
     - all 16 codes of both op-amps and both CMFB loops
   * - ugf
     - 0.5 to 0.7 min
     - 0.7 min
     - 0.6 to 0.7 min
     - each of six points a corner, search included
   * - pd
     -
     -
     - 3.0 min
     - the operating point of the extracted netlist, PD high
   * - quantizer_tran
     - 8.5 min
     - 8.4 min
     - stopped at 25 min
     - 6.4 to 10.3 min for each of 3 mismatch samples a corner
   * - coefficients
     - 4.8 min
     - 5.2 min
     - 4.7 min
     - search, AC and pulse transient on KLU

Trim search and loop gain
-------------------------

Both benches run the two integrators alone, each loaded by its real next
stage, with every code in one ngspice session. An operating point of this
loop filter takes about 800 Newton iterations from the guessed state, so a
short first session solves it once at code 15 and writes its node voltages,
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
2026-12-21 they took 186,258 iterations over 49,043 timepoints at typical
and 186,226 over 50,029 at fast (3.8 a timepoint). The slow tone run still
stops at a rising clock edge; the design notes give what is known.
