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

Three changes of that commit added to the time: the slow tone and
loop_threshold runs now reach their end (about 62 minutes more than in the
run of commit 9a09fb5), dac_step waited out the quantizer's delayed start
(620 ns instead of 120 ns, 5 to 8 minutes a corner instead of under one),
and the quantizer bench limits its step to 1 ns. dac_step now starts from
an operating point with PD low, and the quantizer bench clocks only around
the thresholds (see Shorter block benches).

The 400-clock tone transient is the longest run, and at 43 to 44 minutes in
a full sign-off run it is well over the 20 minutes wanted for it. The
profile below shows where its time goes.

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

The benches changed since were timed on this machine with
``signoff sim signoff/lullwake.toml BENCH --corner ...``, at most two
simulations at once, while other work shared the machine. Each figure is
the CPU time of the whole ``signoff sim`` command.

.. list-table::
   :header-rows: 1

   * - bench
     - typical
     - slow
     - fast
     - notes
   * - tone, before
     - 32.9 min
     -
     -
     - commit 0b54e99, extracted integrator1, search and 400 clocks
   * - dac_step, before
     - 243 s
     - 617 s for slow and fast
     -
     - commit 0b54e99, 620 ns
   * - dac_step, after
     - 88 s
     - 148 s for slow and fast
     -
     - commit a980f66, 140 ns from an operating point with PD low
   * - quantizer_tran, before
     - 310 s
     - 1104 s for nominal and 2 samples
     -
     - commit 0b54e99, 89 clocks in the ramp
   * - quantizer_tran, before
     -
     -
     - 957 s for nominal and 2 samples
     - commit 0b54e99
   * - quantizer_tran, after
     - 220 s
     - 927 s for nominal and 2 samples
     - 733 s for nominal and 2 samples
     - commit 49da769, 63 clocks in the ramp
   * - ota1_ol, after
     - 15 s for all three corners
     -
     -
     - commit 5d0f191

The block decks were timed the same way at typical, each with the samples
that its rows ask for (commit 26e0ffa):

.. list-table::
   :header-rows: 1

   * - bench
     - CPU time
     - runs
   * - ota1_offset
     - 46 s
     - 100 samples
   * - ota2_ol
     - 26 s
     - one
   * - bias_op
     - 2 s
     - one
   * - comparator_tran
     - 26 s
     - one
   * - comparator_offset
     - 194 s
     - nominal and 2 samples
   * - bank_ron
     - 1 s
     - one
   * - static_error
     - 68 s
     - nominal and 10 samples
   * - dac_units
     - 12 s
     - 10 samples
   * - leakage
     - 1 s
     - one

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

Profile of the tone transient
-----------------------------

The tone transient was profiled on a 120-clock copy of the deck that
``signoff sim signoff/lullwake.toml tone --corner typical`` wrote at commit
0b54e99: the same extracted first integrator, sources, trim codes (6 and 7)
and options, with only the stop time and the measure window shortened. You
can repeat it by editing ``tone/tone.sp`` in the run folder and running it
with ``ngspice -b`` and ``SPICE_USERINIT_DIR`` set to the run's ``spice``
folder. The run took ``perf record`` samples at 99 Hz, and a second
``wrdata`` before ``linearize`` kept every accepted timepoint.

The deck runs with reltol 1e-3. The header that signoff writes sets
``method=gear reltol=1e-4``, and the deck's own ``.options reltol=1e-3 klu``
comes later. ngspice takes the last value it reads, which the ``option``
command printed in the run (reltol 0.001, Gear, order 2, trtol 7, KLU). A
small RC deck with the two lines in both orders confirmed this.

.. list-table::
   :header-rows: 1

   * - quantity
     - 120 clocks
     - 400 clocks, the full tone
   * - timepoints
     - 14,763
     - 50,756
   * - accepted, rejected
     - 12,365, 2,398 (16%)
     - 42,234, 8,522 (17%)
   * - Newton iterations
     - 58,239 (3.9 a timepoint)
     - 202,427 (4.0 a timepoint)
   * - transient CPU time
     - 569 s
     - 1954 s
   * - device load
     - 482 s (85%)
     - 1661 s (85%)
   * - factor, solve, truncation
     - 45 s, 11 s, 15 s
     - 151 s, 36 s, 48 s

The full tone run is the reference for every change below: -5.9966 dBFS,
1.2744 mA, 32.9 CPU minutes for the whole bench with a few other runs on
the machine (44.4 minutes in the sign-off run of commit 8a16209, with every
core busy). Its
iteration count is exactly that of the sign-off run, because the run is
deterministic.

``perf`` shares of the whole 120-clock run (56,849 samples):

.. list-table::
   :header-rows: 1

   * - code
     - share
   * - PSP103 model (``psp103.osdi``), 1293 MOS
     - 52.6% (45.0% in its evaluation)
   * - ngspice (matrix load, KLU, truncation, sources)
     - 27.2%
   * - libm (``pow``, ``log``, ``exp``, called by both models)
     - 11.4%
   * - rppd model (``r3_cmc.osdi``), 812 instances
     - 6.9%
   * - libc, kernel
     - 1.9%

The MOS evaluation therefore takes 53% to 64% of the run and the rppd
instances 7% to 18%, depending on how the libm share splits between the
two models. Every device is evaluated at every Newton iteration, so the time
is close to (iterations) x (MOS count). By block the MOS are:

.. list-table::
   :header-rows: 1

   * - block
     - MOS
   * - comparators with their preamplifiers (quantizer front)
     - 347
   * - DAC drivers
     - 329
   * - extracted first integrator (OTA1, bank switches, DAC1 switches)
     - 337
   * - DAC flip-flops
     - 140
   * - second integrator (OTA2, banks, DAC2 switches)
     - 103
   * - bias, quantizer clock and power-down
     - 37

The extracted first integrator holds one instance per gate finger. The
same devices are 106 MOS in its schematic.

Each clock of the run (clocks 20 to 119, 106 accepted timepoints a clock on
average) splits as follows, with the phase counted from the rising clock
edge:

.. list-table::
   :header-rows: 1

   * - phase
     - timepoints a clock
     - median step
     - what sets the step
   * - 0 to 1.5 ns
     - 28
     - 30 to 60 ps
     - truncation error of the comparators' decision and latch
   * - 1.5 to 9.5 ns
     - 17
     - 0.5 ns
     - the maximum step
   * - 9.5 to 12 ns
     - 44
     - 26 to 48 ps
     - truncation error of the flip-flops, drivers, DAC switches and the
       DAC units' settling
   * - 12 to 20 ns
     - 17
     - 0.5 ns
     - the maximum step

The clock source puts four breakpoints in each clock. After each one
ngspice restarts at order 1 with a tenth of the last step (3 to 10 ps) and
doubles from there, which adds about three short steps per breakpoint. The
rejected timepoints are all truncation-error rejections: with ``itl4=20``
in place of 10 the run was identical to the last bit, so no timepoint ever
failed to converge in 10 iterations. The quiet timepoints take the least
ngspice allows, 2 iterations each: a 1 ns maximum step, which halves them,
saved 7% of the iterations (below), as 2 iterations each predict. The
3.5 ns around the two clock edges therefore take about 85% of the
iterations, at 4 to 5 a timepoint.

Attempts to shorten the tone transient
--------------------------------------

Each option below was tried on the 120-clock copy at typical. The
iterations count the work, because the CPU times also moved with the other
work on the machine. A run that differs from the reference decides
differently from some clock on, because the loop is chaotic, so the first
differing clock and the V1 difference before it show how much the option
moved the integrators.

.. list-table::
   :header-rows: 1

   * - change
     - result
     - iterations
     - accepted, rejected
     - CPU time
   * - none (reference)
     - ends
     - 58,239
     - 12,365, 2,398
     - 569 s
   * - ``itl4=20``
     - identical to the reference
     - 58,239
     - 12,365, 2,398
     - 607 s
   * - ``trtol=14``
     - ends, first code difference at clock 43, V1 up to 0.52 mV off before
     - 51,691 (-11%)
     - 10,628, 1,542
     - 554 s
   * - maximum step 1 ns
     - ends, first code difference at clock 50, V1 up to 0.86 mV off before
     - 54,271 (-7%)
     - 10,668, 2,502
     - 567 s
   * - maximum step 2 ns
     - stopped at 0.990 us, timestep too small at node vdd
     -
     -
     -
   * - ``chgtol=1e-13``
     - stopped at 0.230 us, timestep too small at node vdd (also with
       ``itl4=40``)
     -
     -
     -
   * - maximum step 0.49 ns, on the full 400-clock tone
     - stopped at 1.69 us, timestep too small at node vdd, 0.29 ns after a
       rising clock edge
     -
     -
     -

The three attempts to shorten the run were therefore:

1. A maximum step of 2 ns, which would cut most of the 34 quiet timepoints
   of each clock. It stopped at 0.990 us, at a rising clock edge.
2. ``chgtol=1e-13``, which loosens the truncation-error test on the small
   charges of the logic. It stopped at 0.230 us, 0.44 ns after a rising
   clock edge.
3. A maximum step of 1 ns with ``trtol=14``, the two changes that ran
   through on the short copy, on the full 400-clock tone. It stopped at
   2.21 us with a timestep too small at node vdd, 0.28 ns after a rising
   clock edge.

Every stop was a collapse of the step right after a rising clock edge, with
ngspice naming node vdd. More Newton iterations did not help, so the step
falls through the truncation-error test, not through failed convergence.

The ``chgtol=1e-13`` stop was rerun with every node saved. After the
breakpoints of the clock edge the step doubled (16, 32, 64, 82 ps) and
reached 140 ps just as the comparators decided: in that one step their tail
nodes fell from 0.75 V to 0.04 V, and their latch nodes, which had risen
25 mV above the supply the step before, fell to 0.28 V. ngspice accepted
the step, and from that point every shorter step was rejected down to the
minimum. The likeliest reading is that the next step's truncation-error
estimate holds that jump in its history and stays too large however short
the step becomes. With the deck's options the
steps through the decision stay at 25 to 40 ps, and the jump is resolved.
Any option that lets the step grow faster after the clock edge can
therefore meet this stop, at any corner. The comparator notes record a
stop of the same kind from shorter latch NMOS, which decide faster, but
that run was not analysed in this way. The 2 ns stop came at the
clock-edge breakpoint itself and was not analysed further.

The 0.49 ns run was meant as a change that moves nothing, to measure how
far the tone amplitude scatters when only the chaotic code sequence
changes. It stopped in the same way, so the deck's own options run through
by chance as much as by margin. Any change of the circuits or of the
stepping, at any corner, can meet this stop until the decision is resolved
by construction.

One way to resolve it was tried. The clock source was written as a PWL
with the same corners plus points on its flat top 0.2, 0.3 and 0.4 ns after
each rising edge, which leave the waveform as it is but add breakpoints,
after each of which ngspice restarts at a tenth of the step. With
``chgtol=1e-13`` the 30-clock copy then passed 0.230 us but stopped at
0.451 us, where the step had again doubled to 84 ps after the last point
and the comparators decided 0.5 ns after the edge. The points would have to
cover the slowest decision (about 0.9 ns at slow with 1 mV of input), which
by the same count adds about a fifth to the timepoints, and this was not
tried.

None of these options is in the deck. The two that ran through would save
about 7% and 11% of the iterations, both together stopped, and either is
far from the factor of two that the tone transient needs.

The output grid (0.5 ns, ``linearize`` after the run) does not take part in
the stepping, and the deck already saves only the 14 nodes and 3 currents
that the benches read. KLU is already set.

Shorter block benches
---------------------

**dac_step** starts from an operating point with PD low. The quantizer's
delayed start therefore never runs, and the bench no longer depends on its
length. The first clock (rising at 5 ns, falling at 15 ns) clears the
flip-flops to code 0, the code steps to 7 at the 75 ns fall and back at the
115 ns fall, and the transient ends at 140 ns instead of 620 ns. For the
capacitance of the virtual grounds, which needs every switch open, the deck
then sets PD high and runs its AC analysis from a new operating point. The
operating points take gmin stepping, as before, and no transient fallback.
The figures did not move beyond a few tenths of a picosecond
(``signoff sim signoff/lullwake.toml dac_step``, schematic, commit 0b54e99
before, a980f66 after):

.. list-table::
   :header-rows: 1

   * - figure
     - typical, before and after
     - slow, before and after
     - fast, before and after
   * - ``gate_gap_ps``
     - 296.10, 296.03
     - 428.90, 428.57
     - 213.80, 213.80
   * - ``clock_to_gate_ns``
     - 0.89733, 0.89752
     - 1.2509, 1.2508
     - 0.66953, 0.66954
   * - ``dac1_delay_ns``, ``dac2_delay_ns``
     - 1.5476, 1.3099 and 1.5476, 1.3098
     - 1.8260, 1.5611 and 1.8264, 1.5603
     - 1.3369, 1.1244 and 1.3369, 1.1244
   * - ``dac1_ifs_ua``, ``dac2_ifs_ua``, ``ron_pct``
     - unchanged
     - unchanged
     - unchanged
   * - ``dac1_cvg_ff``, ``dac2_cvg_ff``
     - unchanged
     - unchanged
     - unchanged

**quantizer_tran** keeps its 6 mV ramp, but the clock rises only where V2 is
expected within 26 mV of a design threshold, taking V2 to lag the target by
10.5 mV. That keeps 63 of the 89 clocks, 8 or 9 levels 6 mV apart around
each threshold. V2 lagged by 10 mV at typical, 9 to 14 mV at slow and 6.5 to
10.7 mV at fast, mismatch samples included, and for any lag from 3 to 18 mV
the levels reach at least 15 mV beyond each threshold on both sides. Between the windows the clock stays
low and the target keeps ramping, so V2 enters each window with the same
lag as before. A threshold far enough off to fall between two windows fails
the 15 mV row in any case. The bench then prints the distance of the
bracket's far end from design, a bound, instead of the middle of the gap.
The active current is taken over the clocked periods only.

Every threshold reads the same as before within 1 uV, at typical and at
slow with two mismatch samples. The kickback figures move by about 0.2 mV
because fewer edges are judged (``signoff sim signoff/lullwake.toml
quantizer_tran --corner typical --samples 0`` and ``--corner slow
--samples 2``, schematic, commit 0b54e99 before, bb9bed8 after):

.. list-table::
   :header-rows: 1

   * - run
     - ``threshold_error_mv``, before and after
     - timepoints, before and after
     - CPU time, before and after
   * - typical
     - 1.999, 1.9991
     - 7,598, 6,066
     - 310 s, 272 s
   * - slow
     - 3.8178, 3.818
     - 7,496, 5,987
     - 1104 s, 911 s for the three slow runs
   * - slow, sample 1
     - 4.9169, 4.9171
     - 7,594, 6,061
     -
   * - slow, sample 2
     - 9.0139, 9.0142
     - 7,634, 6,084
     -

Each run has about 20% fewer timepoints. The gain is smaller than the 30%
of the clocks because each skipped clock still costs its 20 quiet
timepoints at the 1 ns maximum step, and the sweeps and power-down after the
ramp (about 830 timepoints) are unchanged. A first version with 24 mV
windows (56 clocks) would have missed a threshold 15 mV off for a lag above
15 mV, and the first slow mismatch sample lagged by 14 mV. A second one
centred on a 12 mV lag (60 clocks) reached only 15 mV below the zero
threshold in the second fast mismatch sample, whose V2 lagged by 6.5 mV.
The runs in the table are those of the second version. The final windows
keep all its clocks and add three, one below each of three windows. Their
runs (commit 49da769) against the bench before (commit 0b54e99):

.. list-table::
   :header-rows: 1

   * - run
     - ``threshold_error_mv``, before and after
     - timepoints, before and after
     - CPU time, before and after
   * - typical
     - 1.999, 1.999
     - 7,598, 6,226
     - 310 s, 220 s
   * - fast
     - 5.5374, 5.5374
     - 7,612, 6,238
     - 957 s, 733 s for the three fast runs
   * - fast, sample 1
     - 7.5078, 7.5078
     - 7,711, 6,295
     -
   * - fast, sample 2
     - 12.5157, 12.5159
     - 7,735, 6,313
     -
   * - slow
     - 3.8178, 3.818
     - 7,496, 6,143
     - 1104 s, 927 s for the three slow runs
   * - slow, sample 1
     - 4.9169, 4.9171
     - 7,594, 6,220
     -
   * - slow, sample 2
     - 9.0139, 9.014
     - 7,634, 6,243
     -

The CPU times moved with the other work on the machine, so the timepoints
(18% to 19% fewer) are the better measure of the gain.

Proposals for the circuits
--------------------------

The time of the whole-modulator transients follows the MOS count, so the
remaining gain lies in the circuits and their extraction. These were not
made here.

- The extraction of the first integrator writes one MOS per gate finger,
  337 instances where the schematic has 106. On a copy of the extracted
  netlist with the parallel fingers merged (widths, junction areas and
  perimeters summed, ``ng`` set to the finger count), the 120-clock copy of
  the tone deck took 58,544 iterations against 58,239 and 502 s of
  transient time against 569 s (load 418 s against 482 s), 12% less, with
  other work on the machine during both runs. The
  merged run is not identical: V1 differed by 7 mV at the first sample,
  during start-up, and the codes from clock 22 on. Why the merged devices
  start differently was not examined. The full 400-clock tone on the merged
  copy read -5.9953 dBFS against -5.9966 dBFS and 1.2719 mA against
  1.2744 mA, with 202,177 iterations against 202,427 and 1664 s of
  transient time against 1954 s (15% less). The extraction script is the
  sign-off tool's, so the project cannot merge the fingers itself.
- The quantizer holds 816 of the 1293 MOS (comparators 347, DAC drivers 329,
  flip-flops 140), and all of them switch in every clock. Each break-before-
  make side of a driver has 21 MOS. At the measured rate (18% fewer MOS
  gave 13% less load time), a driver of half the MOS would save about 8%
  of the transient, and the same holds for every whole-modulator bench.
- The comparators' decision sets the shortest steps, 25 to 40 ps for about
  1.5 ns after each rising edge. A faster decision shortens that window but
  needs smaller steps, and faster latches stopped the transient before.

Stops of the typical tone run at commit a8c5581
-----------------------------------------------

The clean-clone sign-off run of commit a8c5581 stopped the typical tone
transient at 3.71029 us with a timestep too small at node vdd, and
``signoff sim signoff/lullwake.toml tone --corner typical`` on the same
commit stopped at the same time (12 minutes of wall time).

In the clean-clone sign-off runs of commits 5d7296b and 393cae7 the typical
tone transient reached its 400 clocks, and the tone rows and the active
current passed. Since commit 5d7296b the input quad holds a ptap strip,
which renumbers the extracted first integrator's nets and devices, moves
some of its wiring capacitance and changes no dc path; the deck and its
options are the same. No option tried here removes the stop by
construction, so it can come back whenever the extracted netlist changes.

Trials on a 120-clock copy of that deck with ``chgtol=1e-13``, which the
attempts above showed to stop early (each run alone on one core, schematic
of every block but the extracted first integrator):

.. list-table::
   :header-rows: 1

   * - change beside ``chgtol=1e-13``
     - stop
     - CPU time
   * - none
     - 0.2303 us
     - 25 s
   * - 2 fF on each comparator's latch and tail nodes, 1 fF on its buffer
       outputs (ideal capacitors, a trial only)
     - 0.2305 us
     - 27 s
   * - ``method=trap``
     - 0.5703 us, with rppd warnings that V(i1,c) exceeds vmax
     - 69 s
   * - ``maxord=1`` (backward Euler)
     - 0.8904 us
     - 172 s

None of them runs the copy through, so none is in the deck. Runs with
``reltol=1e-4`` and with ``chgtol=1e-15`` on the same copy, and the full
typical deck to 3.85 us with the capacitors or with ``method=trap``, were
started but had not ended when this record was written.
