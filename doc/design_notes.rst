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

Open: the slow-corner tone run stops at node vdd
------------------------------------------------

In the whole sign-off run with the 0.5 ns maximum step, the wake runs finished
at every corner, but the tone run at the slow corner stopped at 91 ns, 1.3 ns
after a rising clock edge, with a timestep too small at node vdd. Every stop
met so far names node vdd and falls at or just after a rising clock edge,
when seven comparators start to evaluate and the clock buffer switches on the
gated supply. The cause is not found. The settings tried so far change where
the run stops rather than removing the stop, so the next step is to find the
device whose evaluation fails at that instant (a run that saves every branch
current around 91 ns at the slow corner) instead of tuning the simulator.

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

Open: the quantizer's effective gain is about 0.4
------------------------------------------------

Reading the typical tone run's V2 at each rising clock edge against the
decision that followed gives each comparator's threshold inside the running
loop: about -188 and +184 mV for the +-75 mV comparators, -385 and +391 mV
for +-150 mV, and beyond +-437 mV for +-225 mV. The zero threshold is right
within 6 mV. The block bench ``quantizer_tran`` saw the same outward shift.
With the quantizer's gain near 0.4 the loop drives V2 to 0.70 V between
samples instead of 0.44 V.

Suspected cause, not yet shown: when the comparators evaluate, their tails
fall and kick charge into the gates. The reference taps sit on 2 pF each and
barely move, but V2 is an op-amp output, so its common mode dips during the
decision and the signal pair loses transconductance against the reference
pair. The next step is a run that saves V2's common mode and the taps
through one evaluation, then either a preamplifier or switched isolation in
front of the signal pair, or a matched impedance on the reference side.
