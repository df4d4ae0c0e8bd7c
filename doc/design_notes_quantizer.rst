Quantizer design notes
======================

Kickback moved the outer thresholds
-----------------------------------

The first quantizer drove seven StrongARM comparators straight from V2. In
the running loop every threshold except zero sat about 2.5 times too far out,
so the quantizer's gain was near 0.4 and V2 swung to 0.70 V.

Cause: when the comparators start to decide, their tails fall within 0.25 ns
and the input devices draw a few fC each from V2. OTA2 cannot supply that
charge so fast, so V2's common mode dipped by about 0.1 V while the ladder
taps, on 2 pF each, held. The signal pair lost transconductance against the
reference pair, which moved every threshold outward.

Fix: a static preamplifier in front of each latch. One NMOS pair compares
V2+ with the upper tap and the other compares the lower tap with V2-, and
both sum into 50 kohm rppd loads (pop, pon). Each pair sits near balance at
its threshold, so a common-mode step on V2 cancels between the pairs and
moves a threshold only through the difference of their transconductances.
Each pair has a 5 uA tail mirrored from ibn with a minimum-length switch
between the pair and the tail, so the long tail cannot leak in PD. The input
devices are 8 um by 1 um: in this kit the threshold voltage falls with
length, so at the slow corner the pair on the 0.49 V tap keeps its tail
about 0.17 V above ground.

The latch's kickback now lands on pop and pon, and reaches V2 only through the
preamplifier's gate-drain capacitance. With the tap kickback this small, the
tap decoupling is reduced from 2 pF to 0.5 pF.

The preamplifier tails ran 20% low
----------------------------------

The first tails (2 um by 1 um, one finger) mirrored a 4 um by 1 um diode of
one finger and carried 3.4 to 4.1 uA instead of 5 uA.

Cause: the narrow tail and the wide diode differ in their width effect, and
the tails sit at a lower drain voltage than the diode, where the 1 um device
loses current to drain-induced barrier lowering.

Fix: the bias diode xmbias is drawn as two 2 um fingers, each the size of
one tail. At the slow corner the tail on the low tap now carries 4.2 uA and
the one on the high tap about 4.8 uA.

The ladder switch compressed every threshold
--------------------------------------------

With the preamplifier in place, the dc threshold of the -225 mV comparator
read -222.3 mV at the slow corner and -223.1 mV at typical, exactly the
ladder's own tap difference.

Cause: the power-down switch at the bottom of the string has about 126 ohm
at typical and 185 ohm at the slow corner. It keeps the ratio between the
thresholds but takes 0.8% to 1.2% of the reference span from all of them.

Fix: the second segment is shortened by the switch's typical Ron (l = 6.025
um instead of 7 um). The span tap5 to tap11 then reads 224.2, 225.0 and
225.2 mV at the slow, typical and fast corners.

The DAC drivers made before they broke
--------------------------------------

The first drivers relied on sizing alone: gnp crossed 0.6 V about 90 ps
before gpp, so VREFP and VREFN were briefly shorted through a unit's PMOS
and NMOS switches.

Fix: each side of a driver gates one line by the state of the other. The
PMOS gate line (NAND3 on VDD) falls only once an inverter that senses the
NMOS gate line reads it below about 0.45 V, and the NMOS gate line (NOR2 on
the gated supply) rises only once a second inverter reads the PMOS gate line
above about 0.7 V. Both sense thresholds are skewed toward the side where the
switch on its reference is already off. Each line's breaking edge follows
the flip-flop one stage after its buffer, and the making edge follows three
stages later.

The slow-corner transient stalled at a rising clock edge
--------------------------------------------------------

The quantizer bench at the slow corner stopped at 1.505 us, 0.3 ns after a
rising clock edge, with a timestep too small at node vdd. The stop was
deterministic, and it matched the stop of the first whole-modulator run.

At the stop, the inner nodes of six drivers' NAND3 stacks were at -0.17 to
-0.22 V, and the inner nodes of the SR latch stacks had gone to -0.27 V
earlier in the run. Each was an inner stack node with both neighbours off,
left to junction leakage, which at -40 C is well below a femtoampere. The
same deck with 1 Gohm from each such node to ground ran to the end.

Fix: every inner stack node that could float in normal operation gets a
clear. While the input of a stack's output-side device holds that device
off, a 0.3 um device gated by the complement of that input ties the inner
node to the stack's rail. This cannot open a logic path, because the
output-side device is off whenever the clear is on. The quantizer bench then
ran at all three corners with no shunt on any node.

A tighter reltol (1e-4 instead of 1e-3) also ran the unchanged deck through,
in 1.6 times the CPU time. It changes the numerics rather than the circuit, so
the clears stay and the bench keeps reltol at 1e-3.

The power-down operating point did not converge
-----------------------------------------------

With the clears in place, the pd bench at the fast corner sat in gmin
stepping for more than ten minutes, where it had taken 13 s before.

Cause: in PD the header opens and the gated supply vddg floats. Its level,
and with it every node of the flip-flops, drivers and clock buffer, is set
only by the balance of leakage currents, and the solver found no point. The
order of the devices in one stack was enough to decide whether it converged.

Fix: a minimum-length NMOS gated by PD empties vddg. Every gated node then has
a defined level in PD, the pd bench runs in 18 s again, and the
quantizer's power-down current at the fast corner reads 0.487 uA (0.502 uA
before the preamplifiers, clears and clamp).

The comparator benches took many minutes
----------------------------------------

The first comparator offset deck, 21 comparators over 62 clocks, ran for more
than ten minutes.

Cause: ngspice limits its internal step to the print step of the .tran line
when no maximum step is given. A 20 ps print step forced about 50 points a
nanosecond through the quiet part of every clock, and the device loads of
about 1000 PSP instances cost about 10 ms an iteration.

Fix: the offset and quantizer benches give a print step of 1 and 2 ns and leave the edges
to the truncation-error control. The 41-clock offset deck now takes about
2 CPU minutes and the 89-clock quantizer bench 5 to 11, by corner and machine load.

The bench's last clocks came before V2 had settled
--------------------------------------------------

In a mismatch run at the slow corner, the third sample stopped with only 26
gate-line make edges where 28 are expected. Its thresholds were all within
5 mV of design.

Cause: V2 follows the last sweep down to -270 mV more slowly at the slow
corner, and the two clocks that should take the code back to 0 came while V2
was at -208 and -223 mV. That sample's lowest threshold read -222.7 mV, so
unit 0 stayed on and its lines never made the edge that turns it off.

Fix: four clocks follow the last sweep instead of two, so V2 is below
-240 mV at the last of them.

The slow tone run stopped while the zero comparator decided
-----------------------------------------------------------

The slow tone run (extracted first integrator, ``signoff sim``) stopped at
4.93081 us, 0.8 ns after a rising clock edge, with a timestep too small at
node vdd. The zero comparator was deciding from -13 mV at its preamplifier
output, and both StrongARM outputs rested near 0.5 V for about 0.2 ns
before they parted.

The stop was looked for on the quantizer alone at the slow corner, with its
own clock buffer, ladder and bias block and the gate-line loads of the
quantizer bench. V2 was played from the saved stop through 700 ohm a side
(OTA2's output resistance as ``comparator_tran`` takes it), and a V2 offset
was swept over 0 to 13 mV in 17 runs of 56 ns, through the zero
comparator's tie at 6.75 mV. None stopped, so the stop does not reproduce
on the small circuit (schematic, about 40 CPU seconds a run). One run, at
10.5 mV, failed its initial operating point before the transient began.
The deck of ``comparator_offset``, which steps 21 comparators through their
ties in 1.5 mV steps, did not stop at the slow corner either, with the ss
models or with two mismatch draws (seeds 1 and 3), for the old latch or
the new one (2 to 2.7 CPU minutes a run).

Cause: with the long cross-coupled pair the latch regenerates slowly at
-40 C and 1.14 V, which keeps it longer in the region where the stop was
seen. The stop itself is not set by the regeneration, as the next note
shows.

Fix: the cross-coupled PMOS are 2u/0.2u instead of 3u/0.3u, with less gate
load on outa and outb, and the NMOS keep 3u/0.4u. Decision times and offset
(schematic):

.. list-table::
   :header-rows: 1

   * - figure
     - run
     - 3u/0.3u PMOS
     - 2u/0.2u PMOS
   * - ``decide_zero_ns``
     - ``comparator_tran``, slow
     - 0.957 ns
     - 0.868 ns
   * - outputs apart by vdd/2 after the comparator clock, V2 offset 0
     - quantizer on the stop's V2, slow
     - 0.73 ns
     - 0.62 ns
   * - the same at the tie
     - quantizer on the stop's V2, slow
     - 0.78 ns
     - 0.71 ns
   * - ``offset_sigma_mv``, samples 1 and 2
     - ``comparator_offset``, typical
     - 5.33 mV (worst)
     - 5.06 and 3.94 mV
   * - ``threshold_error_mv``
     - ``quantizer_tran``, slow
     - 4.00 mV
     - 3.99 mV
   * - the same, samples 1 to 3
     - ``quantizer_tran``, slow
     -
     - 4.78 to 9.02 mV
   * - power-down current
     - ``pd``, fast
     - 0.676 uA
     - 0.676 uA

The bench figures for the 3u/0.3u PMOS come from the sign-off run that the
README quotes, and the quantizer runs on the stop's V2 are the ones above. The new ``comparator_tran`` reads 0.757 ns at typical and
0.686 ns at fast, where its deck rerun with the 3u/0.3u PMOS reads 0.876
and 0.811 ns, and each ``comparator_tran`` run takes about 35 CPU
seconds, the ``quantizer_tran`` run at slow 7 CPU minutes, the same with
samples 24 and ``pd`` 3.

With this latch the slow tone run (extracted first integrator,
``signoff sim``, 41 CPU minutes) reached its end at -5.99 dBFS. Its
running-loop thresholds lie within 3 mV of design, except the -225 mV one,
which the levels bracket only within 50.5 mV and which reads 21.6 mV off.
Because the cause of the stop was not found (next note), another change to
the circuit or the bench can bring it back.

Shorter latch NMOS stopped the transient at a clock edge
--------------------------------------------------------

The first faster latches also shortened the cross-coupled NMOS. Each one
stopped a transient with a timestep too small at node vdd (schematic
comparators in every run):

.. list-table::
   :header-rows: 1

   * - NMOS, PMOS
     - run
     - stop
   * - 2u/0.15u, 2u/0.15u
     - ``comparator_offset``, typical, sample 1 (4.2 CPU minutes with sample 2)
     - 385.34 ns, 0.34 ns after a rising edge
   * - 2u/0.2u, 2u/0.2u
     - ``tone``, slow, extracted (52 CPU seconds)
     - 50.65 ns, the first rising edge after PD
   * - 2u/0.2u, 3u/0.3u
     - the same tone deck to 56 ns (15 CPU seconds)
     - 50.78 ns
   * - 2u/0.3u, 2u/0.3u
     - the same tone deck to 56 ns (14 CPU seconds)
     - 50.88 ns
   * - 3u/0.3u, 2u/0.2u
     - ``comparator_offset``, typical, sample 2 (2.6 CPU minutes with sample 1)
     - 245.00 ns, on the rising edge itself

At the first edge of the tone run the preamplifiers are still near
balance, 10 ns after PD falls, so all seven latches start from a near tie
and their outputs sat at 0.52 to 0.54 V. In the offset bench at 385.34 ns
all 21 latches were mid-decision. At 245.00 ns, however, every latch was
still in reset and no node moved faster than 2 mV/ns.

Cause: not found. Newton fails at node vdd at every step down to 1e-21 s,
and still fails with 100 iterations a timepoint (``itl4``), with KLU in
place of Sparse, with gmin at 1e-11 and with a 2 pF decoupling capacitor on
vdd. Reruns with the same deck stop at the same time, and any change to the
circuit moves the stop or removes it. Ideal resistors as preamplifier loads
ran two of the decks past their stop and stopped a third at 145.00 ns, again on a
rising edge with the latches in reset. A reltol of 1e-4 instead of 1e-3 ran
the tone deck through its first edge.

Fix: the NMOS stay at 3u/0.4u. With the 2u/0.2u PMOS alone, the tone deck
ran through its first edge and both offset samples ran to the end.

The fast quantizer run did not finish, and one fast mismatch sample missed
--------------------------------------------------------------------------

After the latch and OTA2 changes the quantizer bench's rows ran at the fast
corner for the first time with mismatch samples (``signoff sim
signoff/lullwake.toml quantizer_tran --corner fast``, commit a3e4ff4, with
other runs beside it). The nominal run had not finished after the bench's
25 minutes, where the same bench took 8.1 minutes at fast before those
changes. Its operating point needed source stepping, and a copy of the deck
cut at 0.6 us had not finished after 6 minutes. The three mismatch samples at
fast finished in about 9 minutes each. Their worst errors were 10.26 to
15.15 mV, and sample 2 read 15.15 mV on the -225 mV threshold against
15 mV, with a sigma of 7.8 mV on that threshold over the three samples.

The sign-off run of commit 9a09fb5 repeated both: the nominal fast run was
stopped by its time-out, and the samples read 10.26, 15.15 and 10.94 mV.

Cause of the time-out: not found. With the former comparator the operating
point at fast fell through to source stepping and the transient crawled
after it. With KLU in place of the default solver the same deck ended in
about 6 minutes, but KLU failed the operating point at slow with every
stepping method, with and without nodesets, so the bench keeps the default
solver. With the comparator below, the fast deck's operating point
converges in gmin stepping and the whole nominal run took 5.6 CPU minutes
on the default solver (ngspice on the deck of ``signoff sim``, schematic).

Cause of the miss: the latch's offset, not the preamplifier's. The kit
gives NMOS threshold mismatch as 3.9 mV um over the root of the gate area,
so the four 8 um2 preamplifier devices give about 2.8 mV rms. The
comparator_offset bench read 5.06 mV rms at typical and 7.86 mV at fast,
which leaves 4.2 and 7.3 mV for the latch divided by the preamplifier gain.
That gain falls at fast (85 C, low rppd), so the latch's share grows.

Fix: each preamplifier pair runs at 7.5 uA instead of 5 uA (tails 3u/1u)
into 60 kohm loads instead of 50 kohm, which raises the preamplifier's gain
at typical from 2.51 to 3.61 with its time constant moved from 1.09 to
1.15 ns (the AC run of ``coefficients`` in the sign-off runs of commits
9a09fb5 and 8a16209, extracted first integrator, the rest schematic). The
drop across the loads grows from 0.25 to 0.45 V, which the latch input pair
still takes at slow. Variants were
compared on ``comparator_offset`` at fast with its two samples (schematic,
``signoff sim``), and the preamplifier delay on ``quantizer_tran`` at
typical without samples:

=======================================  =====================  ============
variant                                  offset rms, fast       preamp delay
=======================================  =====================  ============
5 uA a pair, 50 kohm (before)            7.82, 7.86 mV          1.25 ns
latch input pair 4u/0.5u                 7.14, 7.33 mV
cross-coupled latch pair twice as wide   5.96, 6.88 mV
preamplifier pairs 16u/0.5u, same area   6.51, 8.52 mV
the same with the latch pair at 4u/0.5u  stopped at 145 ns
75 kohm loads                            4.71, 5.61 mV          1.86 ns
7.5 uA a pair, 50 kohm                   4.36, 5.39 mV          1.17 ns
7.5 uA a pair, 60 kohm (kept)            3.36, 4.87 mV          1.31 ns
10 uA a pair, 37.5 kohm                  one stopped at 145 ns
10 uA a pair, 45 kohm                    3.89, 5.15 mV
=======================================  =====================  ============

The stops are timestep-too-small stops at node vdd in the offset bench. The
kept variant draws 37 uA more (237 uA for the quantizer at typical), its
decision time at slow is 1.03 ns (``comparator_tran``, schematic, sign-off
run of commit 8a16209), and its
preamplifier delay is 0.06 ns longer than before. With it, the delayed
start of the design notes and the step limit below, the quantizer bench
read 2.00, 3.82 and 5.54 mV without mismatch at typical, slow and fast, and
6.22 to 10.65, 4.92 to 9.01 and 7.51 to 12.52 mV over its three samples
(``signoff sim``, schematic, figures that the sign-off run of commit 8a16209
repeated). Fast sample 3 took about 16 CPU minutes,
the other runs about 7 to 9. The delayed start added devices to the
quantizer ahead of the comparators, so these samples are new draws and not
those that read 15.15 mV.

A slow mismatch sample stopped at a clock edge
----------------------------------------------

With the comparator above, mismatch sample 1 of the quantizer bench at slow
stopped at 785.38 ns, 0.38 ns after a rising clock edge, with a timestep too
small at node vdd (``signoff sim``, schematic). No comparator was near a
tie there: every preamplifier output pair differed by at least 0.1 V, and
all seven latches were leaving reset together with their outputs kicked
about 50 mV above VDD by the clock. A 2 pF or 6 pF decoupling capacitor on
the quantizer's VDD did not move the stop, and a rerun of the same deck
ending at 786 ns passed it.

Cause: the bench left the maximum step to ngspice, which took steps of up
to 46 ns between clock edges, so where an edge lands in a step depends on
the whole run. The tone and loop_threshold benches limit the step to
0.5 ns.

Fix: the quantizer bench limits the step to 1 ns. The same sample then ran
to its end in 7.7 CPU minutes (8.4 minutes for the nominal slow run without
the limit in the sign-off run of commit 9a09fb5).
