Design notes
============

Each section records a failure met while building lullwake, its cause and its fix.

Trim search latched the op-amps at ground
-----------------------------------------

The first trim search held each integrator's dc point with a 10 H bench
inductor from every op-amp output to its own virtual ground. The operating
point came out with both outputs and both inputs of each op-amp near 0 V and
the supply current at 108 uA, so no code gave a unity-gain crossing.

Cause: the inductors tie the input common mode to the output common mode.
With the inputs at 0 V the NMOS input pair is off, the first-stage outputs
rise, the second stage turns off and its current sources pull the outputs to
0 V, which is a consistent second solution of the loop. Nodesets did not move
the solver out of it.

Fix: the hold acts on the differential mode alone. A bench servo senses each
integrator's differential output through a 1 s low-pass and feeds a
transconductance of 1 mS into the two virtual grounds in opposite directions.
It leaves the common mode to R1, the DAC units and the CMFB, and it is below
0.0001% of the integrator's admittance at 1 MHz.

Trim search met a spurious operating point
------------------------------------------

With the servo in place, two of the sixteen codes (9 and 13 at the typical
corner) still gave no crossing. Their operating point had the first virtual
grounds at 2.1 V and -0.8 V, beyond the rails, with junctions forward biased
and the op-amps out of their linear range.

Cause: gmin stepping wandered into a point where the servo pushes current
into a saturated op-amp, which no longer closes the loop.

Fix: nodesets on the integrator nodes (0.6 V), the servo nodes (0 V) and the
output code bits (0 V) start Newton at the intended state. All sixteen codes
converge at every corner run since.

Stopped latches made the AC matrix singular
-------------------------------------------

With the clock stopped, ngspice reported a singular matrix at flip-flop nodes
of the quantizer for some codes, and the search lost those codes.

Cause: transmission gates that are off leave latch nodes connected only to
gates.

Fix: the trim deck sets ``rshunt``. One teraohm to ground was not enough:
code 12 at the typical corner then failed gmin stepping, source stepping and
the transient operating point. One gigaohm converged codes 11 to 14 in 22 s
each, and it is 0.004% of R1, so it changes no unity-gain frequency.

The 400-clock transient took about an hour
------------------------------------------

The first whole-modulator transient at the typical corner had run 19 minutes
without finishing. A 150 ns copy showed 20 ms per Newton iteration and about
350 iterations a clock, so 400 clocks would have taken about 90 minutes.

Cause: device evaluation. Some 900 PSP transistors and 750 rppd instances
(each an OSDI r3_cmc with internal nodes) load for 8 to 10 ms per iteration,
and the sparse solver's factorization added as much again. The 1e-4 relative
tolerance doubled the iterations.

Fix: the transient decks use KLU, ngspice's default relative tolerance of
1e-3 and a 2 ns maximum step (later set back to 0.5 ns, see below). The same 150 ns copy then needed 2257
iterations instead of 5235, with 1.9 s of factorization instead of 12.6 s.
The DAC units keep their 21 and 29 segments, because the segment count is
what makes their distributed delay visible.

The transient stopped at a clock edge
-------------------------------------

With the faster settings the tone transient stopped at 1.01 us with a
timestep too small at node vdd. Tightening reltol back to 1e-4, or leaving
out KLU, stopped it at the same instant. Moving the clock by 0.24 ns moved
the stop to a rising clock edge at 70 ns, and trapezoidal integration or a
gmin of 1e-10 did not help.

Cause: nodes of the flip-flops' transmission gates and the comparators'
latches are briefly left with only gate connections while the clock edge
passes, and Newton cannot converge on them. The same nodes made the trim
search's matrix singular.

Fix: the transient decks set ``rshunt``. With 1 Gohm the 1.1 us tone run
finished in 19209 iterations, 4 a timepoint instead of 8, but the wake runs
then stopped the same way at 0.69 us (typical) and 0.57 us (slow). 15 pF of
decoupling on VDD did not move that stop; 100 Mohm passed it with half the
iterations. The transient decks therefore use 100 Mohm. The shunts draw
about 20 uA from the supplies, so the active current is read about 2% high,
and they load each virtual ground with 0.04% of R1's conductance.

Even with 100 Mohm the whole sign-off run's wake transients stopped at
rising clock edges (0.57, 0.69 and 1.03 us at slow, fast and typical). On the
slow case, trapezoidal integration, chgtol, abstol with vntol, itl4 and
gmin stepping all stopped at or before 0.57 us; a maximum step of 0.5 ns and
trtol = 1 both ran past it to the end of the 0.7 us test. A likely cause is
that the 2 ns maximum step lets a long step end just short of a clock-edge
breakpoint, where the step that follows cannot converge.
The transient decks now step at most 0.5 ns, ngspice's default for their
0.5 ns output step, which cost 16% more iterations than 2 ns in the 150 ns
comparison above.

The trim search met spurious points again
-----------------------------------------

The first whole sign-off run lost code 3 at the fast corner in the trim
search, a ugf point at the slow corner (-40 C, 1.14 V) and code 4 of the
loops bench, each with an operating point far from the intended one.

Cause: the servo could push up to several hundred microamperes into a
virtual ground, so Newton could still settle where a saturated op-amp no
longer closes the loop.

Fix: the servo's current is limited to 20 uA by a tanh, twice the largest
DAC imbalance. Code 3 at the fast corner then converged, and codes 2 and 4
gave the same frequencies to five digits.

The op-amps' outputs collapsed after power-down
-----------------------------------------------

The whole sign-off run on the circuits with the preamplifiers stopped the
typical tone run at 91 ns and the typical wake run at 502 ns, each with a
timestep too small at node vdd. Short runs of the tone deck (PD falling at
40 ns, 400 ns long, schematic of every block) show what precedes such stops.
At the slow corner both integrators' output common mode falls from 0.6 V to
about 0.05 V between 70 and 180 ns, then overshoots to 1.1 V and settles
near 380 ns. At typical the same happens about 100 ns earlier.

Cause: in power-down the PMOS bias node pb of each op-amp is pulled to VDD.
After release, 10 uA must discharge about 4 pF of load, mirror and diode gate,
so pb and the cascode bias vcas, which is mirrored from pb, arrive after
100 to 150 ns. The tail and the second-stage sinks are mirrored from ibn,
which is up within about 15 ns. Until pb arrives the first stage cannot pull
o1a and o1b down, the second stage has no pull-up, and the sinks pull both
outputs to ground. The integrating capacitors drag the virtual grounds with
them, the input pair loses its gate drive, and V2 sits at ground. Every
preamplifier pair is then cut off, pop equals pon exactly, and the latches
start from an exact tie, which Newton cannot always follow.

Fix: each op-amp's pb diode runs at 40 uA instead of 10 uA (xm15 and xm16
four times wider, the loads' current unchanged), so pb settles about 80 ns
after release. At slow the outputs now recover by 240 ns instead of 380 ns,
and at typical by 200 ns. Each comparator draws about 30 nA from pon through
a long NMOS mirrored from its tail bias, so pop and pon differ by 1 to 2 mV
even when both pairs are cut off, and the latch always has a side to fall
to. Its input-referred offset is below 1 mV, the same on all seven
comparators. A variant that also slaved the tail and sinks to pb through a
PMOS-to-NMOS turn kept V1 near 0.5 V at slow but not V2, raised the fast
corner's overshoot and moved the settled common mode by up to 90 mV, so it
was not kept. The collapse is shorter but not gone; the wake row's 3 us
leaves it room.

The first version kept the minimum-length footer under xm15 at 2 um. At
40 uA its drop starved the pb diode, the loads lost current that the CMFB
could not give back, and ``ota1_offset`` read an output common mode of
0.735 V at typical (0.611 V before). The footer is now 8 um, four times as
wide, and the same bench reads 0.608, 0.585 and 0.626 V at typical, slow and
fast.

Benches failed runs that had finished
-------------------------------------

In the whole sign-off run the typical tone run, the typical loops run at
code 11 and the planted fault's power-down run all ended as failed
simulations, although ngspice had exited normally and written every result.
The typical tone table, read afterwards, gives -5.75 dBFS.

Cause: the measurement code counted any line with "singular matrix" as a
failure. ngspice prints that warning while gmin stepping recovers from a
singular step.

Fix: the warning is no longer counted. A run that does not recover still
ends in an error, a timestep too small or a missing result, and each of
those still fails the bench.

The quantizer's effective gain was about 0.4
--------------------------------------------

Reading the first circuit's typical tone run's V2 at each rising clock edge
against the decision that followed gave the thresholds inside the running
loop: about -188 and +184 mV for the +-75 mV comparators, -385 and +391 mV
for +-150 mV, and beyond +-437 mV for +-225 mV, with the zero threshold right
within 6 mV. With the quantizer's gain near 0.4 the loop drove V2 to 0.70 V
between samples instead of 0.44 V.

Cause and fix: the latches' kickback pulled V2's common mode down during each
decision. Each comparator now has a static preamplifier; the quantizer design
notes give the details. The loop_threshold bench prints the worst threshold
error of the running loop (row tone_threshold), with V2 taken through the
zero comparator's preamplifier pole that it fits in the same run.

The slow tone run stopped at a rising clock edge
------------------------------------------------

With the start-up repaired, the slow tone run on the extracted first
integrator reached its end with TRIM2 at 6 (-5.99 dBFS, ``signoff sim``).
Once the TRIM2 search moved to integrator 2's slope, it picks code 3 at the
slow corner, and in the whole sign-off run the slow tone run stopped at
4.93 us, 0.8 ns after a rising clock edge, with a timestep too small at node
vdd. Its table shows the loop converting the tone normally up to the stop.
An earlier extracted slow run, with the op-amps' pb footer still too narrow,
stopped at 2.35 us in the same way, with singular-matrix warnings at an
internal node of one rppd segment at the first virtual ground and at OTA2's
cascode replica node.

Every stop met so far falls within about 1 ns after a rising clock edge at
the slow corner, when the seven latches decide and the flip-flops' master
latches switch. The stop of the sign-off run repeats exactly (4.93081 us) in
a rerun of its deck that saves every node from 4.89 us. At the stop the zero
comparator is deciding with V2 at about 3 mV, rising through zero at about
5 to 9 mV/ns, and its preamplifier output at -13 mV. Both StrongARM outputs have
fallen together to about 0.5 V and are only starting to part (outa 0.64 V,
outb 0.39 V, 0.8 ns after the edge), so both output buffers sit near mid
supply. The other six comparators had decided. The stop is therefore a
slow regeneration at -40 C and 1.14 V, with the latch and its buffers in
their steepest region, rather than a floating node. Two ways remain: a
latch that regenerates faster at the slow corner (stronger cross-coupled
pair or less load on outa and outb), and a tighter transient tolerance,
which ran the quantizer bench through a similar stop at 1.6 times the CPU
time.

With the latch PMOS at 2u/0.2u instead of 3u/0.3u the slow tone run reached
its end (-5.99 dBFS, extracted first integrator, ``signoff sim``, 41 CPU
minutes). The regeneration is not the cause, however. While the latch was
being resized, the same stop was met with every latch still in reset, on a
rising edge of the offset bench, and shorter latch NMOS stopped the slow
tone run at its first edge. The cause is still open. The quantizer design
notes list those runs. A reltol of 1e-4 ran the tone deck through its
first-edge stop.

With the faster OTA2 and integrator 2's bank moved to the output side of Rz
as well, the slow tone run and the slow loop_threshold run both stop at
50.83 ns, 0.8 ns after the first rising clock edge and 10.8 ns after PD
falls (``signoff sim``, extracted first integrator, each run once). The
stop repeats in 12 s on a copy of the tone deck cut at 60 ns. At that edge
all seven latches decide together, while V2's common mode is still near
0.15 V and the preamplifiers are not yet biased, and the last accepted step
before the stop is 110 ps long, across the latches' regeneration. These
were run on the cut deck:

=============================================  ===========================
change                                         result
=============================================  ===========================
none                                           stop at 50.83 ns
reltol 2e-3                                    runs past 60 ns
reltol 1e-4                                    runs past 60 ns, with about
                                               twice the CPU time of
                                               reltol 2e-3
trapezoidal integration                        runs past 60 ns
trtol 3                                        runs past 60 ns; a 1 us
                                               typical run took 28% more
                                               CPU time
trtol 1                                        runs past 60 ns
maximum step 0.25 ns                           stop at 50.83 ns
vntol 10 uV, abstol 0.1 nA                     stop at 50.83 ns
sparse solver in place of KLU                  stop at 50.83 ns, 23 times
                                               the CPU time
comparator clock held low until 30 to 55 ns    stop at 75.76 ns, at the
after PD falls (a weak RC in the quantizer's   first decision after the
power block)                                   hold
=============================================  ===========================

The hold moved the stop to the first decision that followed it, with V2's
common mode still near 0.15 V, so it was not kept. The changes that pass
are tolerance changes that alter the whole trajectory, so a pass on the cut
deck says nothing about the rest of the run.

Cause: the first rising clock edge comes 10.8 ns after PD falls, before the
preamplifiers' bias is up, so pop and pon sit together near VDD and all
seven latches regenerate from a near tie at once. The flip-flops also left
reset within a few nanoseconds, so the DAC switches fed code 0000000, and
then the near-tie decisions, into both integrators at full scale while the
op-amps were still starting. The hold above kept the clock back but not the
DAC current.

Fix: the quantizer's power block holds the comparator clock low, the
flip-flops in reset and every DAC switch open, as in PD, until a 0.2 uA
mirror of the preamplifier bias has discharged a 96 fF capacitor that PD
precharges, and two inverters sharpen the capacitor's slow ramp. The
release follows the preamplifier bias and comes after the op-amps'
common-mode dip described above has ended, about 225, 195 and 175 ns after
PD falls at slow, typical and fast (the tone deck cut at 700 ns, schematic).
Every cut deck run with it reached its end: the tone deck to 700 ns at the
three corners (schematic) and the loop_threshold deck to 400 ns at slow and
typical (extracted first integrator). The dac_step bench waits out the
hold, so its steps come 500 ns later than before.

A first version released about 90 ns after the preamplifier bias came up.
With the present comparator it stopped the loop_threshold run at the first
edge after the release, at 171.3 ns at slow and 135.8 ns at typical, while
V2 still sat near ground. There each preamplifier has one device of each
pair cut off, pop and pon carry the same current, and the seven latches
again start from a near tie. An unequal pair of tails (7.5 and 6.9 uA) as a
tie breaker for that state still stopped at typical.

During the hold the integrators see no feedback and integrate the input,
so the loop starts from an overload and is back within range about 200 ns
after the release (the same cut decks). The wake row leaves room for it.

The running-loop threshold fit read the preamplifier's gain as 1.1
------------------------------------------------------------------

The first version of the tone bench's threshold fit took the zero
comparator's preamplifier output wherever it lay within 0.15 V of its
median. On the slow tone run (schematic, ``signoff sim``) it found a gain of
1.11 and a pole of 1.25 ns, and the +225 mV threshold read 12.3 mV off.

Cause: the preamplifier leaves its linear range near 100 mV of output, so
points with V2 far from zero but a clipped output passed that window and
pulled the fitted gain down.

Fix: the fit takes only points with V2 within 40 mV of zero, with the
comparator clock low. The same table then gives a gain of 2.93, a pole of
1.05 ns and errors within 3 mV on the six thresholds that the levels bracket
closely. The bench also logs how closely the levels bracket each threshold.

The tone does not cross the outer thresholds
--------------------------------------------

In the sign-off run of 2026-12-21 the tone bench printed no running-loop
threshold error at typical or fast, because in clocks 100 to 399 of the
-6 dBFS tone the loop never crossed the -225 mV threshold at typical or the
+225 mV one at fast, and an unmeasured threshold gives no figure.

Cause: with the preamplifiers the quantizer's gain is near 1, so at -6 dBFS
the outer codes are as rare as in an ideal loop. An ideal second-order
error-feedback loop with eight levels spends 0.14% of its clocks in each
outer code at -6 dBFS, about one clock in 700, and the tone tables agree
(code 0 once and code 7 once in clocks 100 to 399 at fast, code 7 once at
typical). Even where one was crossed, the levels bracketed it within
32.6 mV only. No record that fits in the sign-off run would fix this at
-6 dBFS.

Fix: the row has a run of its own, ``loop_threshold``, which drives the
whole modulator with a -2 dBFS 1.2 MHz tone of the 1.3 MHz band and judges
every decision from clock 30 on. There the ideal loop spends 6.6% of its
clocks in each outer code. The tone bench still logs the thresholds that its
tone crossed. ``signoff sim`` runs on the extracted first integrator read
the following worst errors, against 15 mV:

=========  ==========  =========  ===============  ===================
corner     clocks      worst      widest bracket   transient CPU time
=========  ==========  =========  ===============  ===================
typical    230         1.37 mV    9.6 mV           26.1 min
fast       230         1.88 mV    6.5 mV           25.8 min
typical    180         1.85 mV    7.5 mV           18.4 min
slow       180         3.51 mV    15.2 mV          18.4 min
=========  ==========  =========  ===============  ===================

The bench runs 180 clocks to keep the sign-off run short. The slow run
reached its end.

The DAC units cannot meet both their matching and their delay budget
--------------------------------------------------------------------

The architecture asks each DAC unit for a sigma of at most 0.1% and a
current delay of at most 1.5 ns. With the units at the rppd minimum width
of 0.5 um, ``dac_units`` reads a mean unit sigma of 0.150% (DAC1) and
0.146% (DAC2) over 10 samples, and ``dac_step`` a DAC1 delay of 1.547 ns,
both at typical on the schematic.

Cause: for a unit of fixed resistance R drawn from segments of width W, the
length grows with W, so the area grows with W squared. The mismatch falls as
1/W and the distributed capacitance rises as W squared, so sigma squared
times delay depends only on the material and on R, not on the drawing.

Three widths were run, each segment lengthened to keep 10.000 kohm (DAC1)
and 6.667 kohm (DAC2), with ``signoff sim signoff/lullwake.toml dac_units
dac_step --corner typical --schematic`` on a scratch copy:

=======  ==================  ==================  ===============
width    DAC1 unit sigma     DAC2 unit sigma     DAC1 delay
=======  ==================  ==================  ===============
0.5 um   0.150%              0.146%              1.547 ns
0.75 um  0.094%              0.090%              2.546 ns
1.0 um   0.068%              0.064%              3.804 ns
=======  ==================  ==================  ===============

No width meets both budgets: 0.1% needs about 0.72 um, where the delay is
about 2.4 ns. The units stay at 0.5 um, where the delay budget is nearly
met and the excess loop delay that the coefficients were solved with holds.
Meeting both needs a lower unit resistance (a larger C1 and C2 for the same
RC products), which changes the drawn first integrator, or a resistor with a
better matching constant for its capacitance. Both rows stay open with
their figures.
