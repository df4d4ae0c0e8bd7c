Design notes: benches and run time
==================================

Trim search operating points took 800 Newton iterations
-------------------------------------------------------

The trim search and the loops bench now run on the two integrators alone
(the bias block, integrator 1 loaded by integrator 2, integrator 2 loaded by
``quantizer_front`` with its comparator clock held low, and the DAC gate
lines held at a thermometer count of 4 through 1 kohm). Each code still
needs its own operating point, and the first version of the deck took 8 s a
code at typical (135 s for the search) and about 1 minute at slow.

Cause: Newton never converges from the guessed state. Every operating point
went through ngspice's dynamic gmin stepping, about 800 iterations at 5 to
20 ms each. Fixed gmin steps (``gminsteps=5``) cut that to about 300 at typical, but
at slow they failed into source stepping for every code, and at fast one
code ended on a spurious point with no unity-gain crossing.

Fix: a first short session solves the operating point once and writes its
node voltages (``wrnodev``). The main session sets them all as nodesets, and
every code then converges in about 14 iterations. The search takes 19 to
23 s at every corner, the loops bench 70 to 92 s.

Two details matter:

- The first point is solved at code 0, where every bank switch is on.
  Started from code 7 (in the first code sense), the codes that had to turn
  the MSB switches on took about 700 iterations each, while the others took
  14. A switch that must turn on from the nodesets of its off state (its
  bank node floats at about 0.74 V, set by junction leakage) defeats Newton,
  while a switch that turns off does not.
- KLU stops with "doAnalyses: out of memory" as soon as a nodeset names a
  node between two rppd segments (found by bisection: a single nodeset on
  ``xint1.r1p1`` is enough). The first session uses KLU, the main session
  the default sparse solver.

The loop-filter search picks the same codes as the earlier whole-modulator
search at every corner, and its frequencies agree with that search's to
0.23% at every code:

.. list-table::
   :header-rows: 1

   * - corner
     - TRIM1, TRIM2, loop filter
     - TRIM1, TRIM2, whole modulator
     - largest difference, integrator 1 and 2
   * - typical
     - 7, 8
     - 7, 8
     - 0.15%, 0.15%
   * - slow
     - 3, 4
     - 3, 4
     - 0.15%, 0.23%
   * - fast
     - 12, 13
     - 12, 13
     - 0.14%, 0.15%

The slow transients stop while V2 sits at ground
-------------------------------------------------

The tone run at the slow corner stopped at 91.28 ns, 1.3 ns after a rising
clock edge, with a timestep too small at node vdd. A 150 ns copy of that run
on the circuits of that time reproduces the stop exactly. Without the 100
Mohm node shunts, on the present circuits, the slow tone run stops at
151.14 ns and the slow wake run at 611.34 ns (111 ns after PD falls), each
1.1 to 1.3 ns after a rising clock edge and at node vdd. With the shunts the
same tone run passes 151 ns.

Runs that save the node voltages up to each stop show the same state every
time. Both V2 outputs sit within 10 mV of ground. Comparator 3 (the zero
threshold) compares V2+ with V2- while both its reference inputs sit at
vcm, so with its signal pair cut off it has no differential drive at all.
Its StrongARM stays metastable for about 1 ns with both outputs near
0.51 V, both buffered outputs (seta, setb) fall together to about 0.1 V, and
the NAND SR latch is driven into the state where q and qb are both high
(1.15 V and 0.96 V at 611.34 ns). Newton fails while the StrongARM and the
SR latch resolve. A copy of the 91 ns case with a 0 V ammeter in every
supply branch of the quantizer and the comparators ran past the stop, so
the stop itself is numerical, but the state that leads to it is a circuit
fault. At 91.28 ns that copy shows comparator 3 drawing 89 uA from VDD,
against under 1 uA for comparator 2: 64 uA through the SR latch's set PMOS
(xm24) as q3 rises with both latch inputs low, 11 to 13 uA through each
StrongARM latch PMOS (xm16, xm17) held at mid-rail, and about 5 uA through
each output buffer.

Cause: both integrators' output common mode collapses after power-down is
released, and at the slow corner V2 stays near ground for more than 100 ns:

.. list-table:: Common mode after PD falls at 40 ns, present circuits, no shunts
   :header-rows: 1

   * - time
     - V1 cm, slow
     - V2 cm, slow
     - V1 cm, typical
     - V2 cm, typical
   * - 60 ns
     - 0.578 V
     - 0.646 V
     - 0.454 V
     - 0.513 V
   * - 70 ns
     - 0.296 V
     - 0.096 V
     - 0.139 V
     - 0.108 V
   * - 90 ns
     - 0.046 V
     - -0.017 V
     - 0.075 V
     - 0.014 V
   * - 130 ns
     - 0.031 V
     - 0.005 V
     - 0.759 V
     - 0.001 V
   * - 149 ns
     - 0.540 V
     - 0.005 V
     - 0.771 V
     - 0.098 V

A 1.2 us run at slow with the shunts shows V1's common mode back at 0.62 V
by 200 ns and V2's by about 300 ns, after which V2's common mode settles at
0.75 V rather than 0.6 V.

The same runs show two slow starts ahead of the collapse. The ladder's
tap 8, which is the op-amps' common-mode reference vcm, sits at 0.90 V in
power-down (the string floats up to VREFP) and decays only to 0.81 V at
60 ns and 0.74 V at 79 ns, through the ladder's resistance and the 2 pF on
every tap. The bias output ib1 needs about 40 ns to rise (0.22 V at 58 ns,
0.39 V at 79 ns). When the first DAC edge arrives at 60 ns, OTA1's tail node
falls to 0 V by 67 ns, its input pair turns off, and both op-amps rest for a
while with their outputs at ground. The fix belongs to the ladder, bias and
op-amp circuits: a vcm that is at 0.6 V when PD falls, a faster bias start,
and op-amps that cannot rest with their outputs at ground. A comparator
preamplifier whose inputs tolerate V2 at ground would also keep comparator 3
driven, but would leave the collapse itself.

The wake error came from the node shunts
----------------------------------------

The first circuit's wake runs read 1.34% FS at typical and fast against the
1% FS limit, with a static error of 0.96% FS. Through the 62 internal nodes
of every DAC1 unit, the transient's 100 Mohm shunts weakened DAC1 by 2.2%,
which accounts for the whole static error. With the shunts removed the wake
bench reads 0.446% FS at typical and at fast, one step of the 64-clock mean.

The wake bench now prints the static error with its sign. The plain mean of
the 141 codes after 1.7 us moves in steps of 0.2% FS, so it cannot show the
0.10% FS budget. The bench therefore also fits each step of the first
integrator between samples to the two codes that the DAC holds during it and
takes the code at which the integrator would hold still. On the typical and
fast runs the fit leaves 0.05 mV rms per step, and the static error reads
-0.037% FS and -0.061% FS (the plain mean reads -0.051% FS at both). The
fitted split of the clock puts the effective DAC edge about 3 ns after the
falling clock edge (0.70 of the clock from one sample to the next holds the
earlier code, against 0.55 for an edge exactly at the falling clock edge).

Benches that no row uses are never run
--------------------------------------

A throwaway configuration showed that ``signoff run`` leaves out every bench
that no ``[[spec]]`` row uses ("not run, as no row uses them"). The block
benches and ``coefficients`` have no row, so a whole sign-off run does not
run them. The run-time document gives the order in which it runs the others.

The loops bench was slow on the extracted integrator1
-----------------------------------------------------

On the extracted integrator1 (about 8,000 equations, and 2,940 of its 3,761
capacitors couple two signal nets) the loops bench took 12 to 13 CPU minutes
a corner with the default sparse solver, against about 1.5 minutes on the
schematic. The layout notes give 29 minutes at typical from an earlier run.

Cause: every AC analysis reordered the complex matrix and factored it at each
of its 61 frequencies, about 0.1 s a factorization. In the typical run the
main session spent 400 s of its 723 s factoring AC points and 83 s
reordering. Another 126 s went into loading the matrix, most of it for the
2,407 nodesets, because ngspice visits every nodeset at each load of the
first Newton iterations.

KLU factors the same AC matrix in about 1 ms, but it had been set aside
because the main session stopped with "doAnalyses: out of memory". With KLU,
ngspice cannot create the diagonal entry that a nodeset needs ("The needed
element doesn't exist in the matrix, but KLU mode cannot create a new
element"), and the rppd model leaves no diagonal entry on its end nodes. A
deck of two rppd segments in series with a nodeset on the net between them
reproduces the stop, and a 1e15 ohm resistor from that net to ground cures
it. The nets of the extracted integrator1 each carry such a resistor from the
extraction, so only the 390 nets inside R2, the DAC2 units and the ladder
were refused. Without any nodeset KLU runs, but each operating point then
takes about 1,600 iterations.

Fix: both sessions of the loops bench use KLU, and the main session keeps
only the nodesets of the nets that reach a transistor terminal (342 of
2,407). Newton still converges in about 15 iterations a code. The sweep is
unchanged (20 points a decade from 2 MHz to 2 GHz, 64 AC analyses), so the
bench prints the same figures.

The table compares the bench of commit 628e37c (sparse solver) with the
present one (KLU) on the same extracted netlists, each run measured with
``/usr/bin/time`` (Python and ngspice), three runs at once. The present
figures match those of ``signoff sim signoff/lullwake.toml loops --corner
typical,slow,fast``. The lowest margin is at the largest capacitor (code 15
in the code sense of that run, code 0 now) for every loop and corner, and
every code of all four loops agrees between the two solvers within 0.0003
degree.

.. list-table:: Lowest margins and CPU time, extracted integrator1
   :header-rows: 1

   * - corner
     - pm1_min_deg, sparse and KLU
     - pm2_min_deg, sparse and KLU
     - pm_cm_min_deg, sparse and KLU
     - CPU time, sparse
     - CPU time, KLU
   * - typical
     - 67.999, 67.999
     - 66.441, 66.441
     - 56.891, 56.891
     - 731 s
     - 62 s
   * - slow
     - 67.426, 67.426
     - 68.987, 68.987
     - 60.819, 60.818
     - 791 s
     - 70 s
   * - fast
     - 65.469, 65.469
     - 64.790, 64.790
     - 48.068, 48.068
     - 724 s
     - 64 s

On the schematic, ``signoff sim signoff/lullwake.toml loops --corner typical
--schematic`` now takes 42 s of CPU time, against 69 s for the bench before. The trim search in ``lullwake/trim.py`` still runs
its main session on the sparse solver, so the ugf bench's 18 searches on the
extracted integrator1 do not gain from this yet.

Deck benches lost their nodesets on the extracted integrator
------------------------------------------------------------

With the first integrator drawn, each static-error sample took about seven
minutes at typical instead of 25 s, and the coefficients bench did not
finish within its 40 minutes.

Cause: both benches name the op-amp's inner nodes as the schematic does
(xint1.xota.tail), while the extracted netlist names them xint1.xota_tail.
ngspice ignored those nodesets, and the default solver then spent minutes on
each operating point of the larger extracted matrix.

Fix: the static-error deck lists both names, and ngspice ignores the absent
pair with a warning. Both benches use KLU, which the modulator transients
already use. Every nodeset they keep names a transistor net, which KLU
needs. A static-error sample now takes about 11 s, and the coefficients run
at typical about 5 minutes.

The running-loop threshold was the middle of an unresolved bracket
------------------------------------------------------------------

The loop_threshold bench brackets each threshold between the highest V2
decided low and the lowest decided high. It printed the middle of that
bracket as the threshold. In the sign-off run of commit ``8a16209`` the
-75 mV threshold at typical was bracketed only within 23.7 mV, so its
13.36 mV passed the 15 mV row while the true error could reach 25 mV. At
slow the levels around +75 mV overlapped by 0.1 mV, and the middle hid
that the decisions disagreed there.

Cause: a bracket gives a range, not a value. Its middle is a figure that the
run did not resolve.

Fix: ``lullwake.quantizer.thresholds`` returns both ends of every bracket and
bounds each error by the distance of the far end from design, for a gap and
for an overlap alike. A threshold that was never crossed has no bound, so
the running-loop bench gives no figure and the quantizer bench fails. The
quantizer bench and the loop_threshold bench both judge the bound, and the
loop_threshold bench also prints the widest bracket (``bracket_max_mv``),
which the project's row ``tone_threshold_bracket`` holds to 5 mV. The tests
hold a 23.7 mV bracket whose middle lies 0.15 mV from design and read its
far end, and an overlap that reads the far end of the overlap.

``signoff sim signoff/lullwake.toml loop_threshold --corner typical`` at
commit ``a8e66d9`` (extracted first integrator, the rest schematic, 180
clocks, 19 CPU minutes) read a bound of 9.84 mV and a widest bracket of
16.66 mV, that of the -225 mV threshold (low up to -234.8 mV, high
from -218.2 mV). The other brackets were 0.9 to 8.5 mV wide.

A 5 mV bracket needs more decisions near each threshold than 150 clocks
give. In an ideal loop of the same noise transfer function and quantizer,
driven by the same -2 dBFS 1.2 MHz tone at 40 phases, the widest of the
seven brackets had a median of 13.2 mV over 150 judged clocks, 10.4 mV over
210 and 7.8 mV over 270, and fell within 5 mV in none, 5% and 10% of the
phases. About 600 judged clocks are needed for 80%. Stimuli meant to put
more decisions near the thresholds did no better in the same model: a
triangle wave at -1.4 and -0.9 dBFS, a full-scale ramp over 150 to 270
clocks, a slow sine, and a staircase of slow ramps around each threshold,
whose brackets came out between 1 and 37.5 mV as the loop fell into limit
cycles. At 6.5 s of transient a clock, 600 clocks would take about 65 CPU
minutes a corner, longer than the tone runs that set the sign-off run's
length, so the bench keeps 180 clocks and the bracket row stands in
``signoff/pending`` with its figure.

A static-error sample settled on a second solution
--------------------------------------------------

The clean-clone sign-off run of commit a8c5581 read 6.12 % FS for the
static error at typical, mismatch sample 10, against 0.446 % FS; the other
29 samples read 0.006 to 0.18 % FS. ``signoff sim signoff/lullwake.toml
static_error --corner typical --samples 10`` repeated it to the digit.

Cause: the deck solved code 5 and code 6 as two separate operating points.
At code 6 gmin and source stepping failed, ngspice's transient fallback
settled with the servo at its 20 uA limit (19.69 uA step, 1.16 mV at the
virtual grounds), and the deck read that point as the circuit's. The
circuit was not at fault.

Fix: one dc sweep walks the switched unit from code 5 to code 6 in tenths,
each point started from the one before, and the deck reads both ends of the
sweep. The same command then read 0.103 % FS for sample 10 and repeated the
other nine samples to four digits (0.0058 to 0.164 % FS).
``tests/test_static_error.py`` fails if the deck goes back to two
operating points.

The cold slow unity-gain point failed its operating point
---------------------------------------------------------

In the clean-clone sign-off run of commit 5d7296b, the ``ugf`` bench gave
no value at slow, -40 C, 1.14 V. The short session that solves the loop
filter's operating point before the held-code AC run failed in dynamic
gmin, true gmin and source stepping and in the transient fallback, with a
time step too small at node vdd. ``signoff sim signoff/lullwake.toml ugf
--corner slow --at temp=-40 --at vdd=1.14`` repeated the failure. The other
17 points of the row gave values.

Cause: that session started Newton from the guess (integrators at the
common mode, latches cleared), which the loop filter reaches only through
gmin stepping. Whether the stepping gets there depends on the order of the
matrix. The ptap strip added to the input quad in that commit renumbers
the extracted integrator's nets and devices but changes no dc path, and at
commit a2968bb the same point had converged by dynamic gmin stepping. The
circuit was not at fault.

Fix: the bench starts that session from the trim search's solved point at
27 C and 1.2 V on transistor nets, the same loop filter at another
temperature and supply. The same command at commit 393cae7 then solved the
point directly in 3.3 s, with every latch cleared, and read 3.6678 %
(3.2999 MHz at TRIM1 code 13; extracted first integrator, every other block
schematic), as it read at commit a2968bb. ``tests/test_trim.py`` fails if
the seeded session goes back to the guess.
