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
of the included limits. A bench that no row uses is not run at all, so the
block benches, ``coefficients`` and ``leakage`` never run in a whole sign-off.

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
the locked row order. What it can do is keep the runs ahead of tone short.
With the loop-filter search and loops bench below, the three loops runs and
18 ugf runs take about 14 CPU minutes together, so the tone runs start
about 2 to 3 minutes into a run on eight cores instead of 37.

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
   * - tone
     - 25.0 min
     - stopped at 151 ns
     - 21.2 min
     - 0.5 min search and the 400-clock transient (36 and 35 min before)
   * - wake
     - 12.3 min
     - stopped at 611 ns
     - 13.3 min
     - 0.4 min search and the 5 us transient (25 min before)
   * - pd
     - 14 s
     - 18 s
     - 14 s
     - transient with the clock stopped; its row is at fast only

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
also shortens every load of the first iterations. The trim search still uses
the sparse solver in its main session.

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
timepoints at typical and 156,792 over 44,501 at fast (3.5 a timepoint). The
slow tone and wake runs stop at a clock edge while both V2 outputs sit at
ground after power-down is released. The design notes give the cause, which
lies in the circuits. The shunts do not remove it: with them the present
slow tone run passes 151 ns, but the earlier circuits stopped at 91 ns.
