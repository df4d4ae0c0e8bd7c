Run time
========

The times below come from the whole sign-off run that ``.ci/run`` started on a
clean clone on an 8-core machine, with sign-off running eight simulations at
once. Each is the wall time of one run, from its command line to its last
written file; every ngspice run is single-threaded and the machine was full
for most of the run, so these are close to, and no lower than, CPU times.

.. list-table::
   :header-rows: 1

   * - bench
     - typical
     - slow
     - fast
     - notes
   * - tone
     - 36.1 min
     - 4.8 min (stopped at 91 ns)
     - 35.1 min
     - trim search (about 4 min) and the 400-clock transient
   * - wake
     - 24.8 min
     - 26.0 min
     - 24.9 min
     - trim search and a 5 us transient (0.5 us of it in power-down)
   * - loops
     - 16.5 min (stopped at code 11)
     - 31.9 min
     - 21.9 min
     - 32 AC sessions, one at a time
   * - ugf
     - 4.8 to 6.7 min
     - 5.5 to 6.4 min
     - 4.0 to 5.7 min
     - six points a corner, each its own trim search
   * - pd
     -
     -
     - 0.2 min
     - transient with the clock stopped

The whole ``.ci/run`` took 65 minutes on 8 cores (317 minutes of CPU).

The longest transistor transient is the tone run at the slow corner. The plan
held it to 20 minutes. At the slow corner it stopped at 91 ns, so its time is not known; at
typical and fast the 400-clock transient took 32 and 31 minutes after a
4-minute trim search, over the 20-minute aim. The first
version of the deck, with the kit's recommended reltol of 1e-4, the sparse
solver and a 0.5 ns maximum step, would have taken about 90 minutes at the
typical corner: it needed about 680 Newton iterations a clock at 14 ms each.
The deck now uses KLU, ngspice's default reltol of 1e-3 and 100 Mohm node
shunts, which brought it to about 4 iterations a timepoint; the design notes
give the steps. Device evaluation of some 900 PSP transistors and 750 rppd
instances is what remains, about 8 ms a Newton iteration.
