Design review
=============

The plan was read before design by reviewers who had no part in it, and
again after the first circuit converted. They worked concrete cases through
it by hand, with ideal difference-equation loop models and with probes of
the first circuit, and reported only faults they could show. The table keeps
each failing case, its severity, the fix that the plan took, and the run that
covers it on the transistor circuits, with that run's result.

Unless a row says otherwise, a result comes from the whole sign-off run of
2026-12-21 (commit 50afa90) (``signoff run signoff/lullwake.toml`` from ``.ci/run`` on a clean
clone), with the first integrator simulated from its extracted layout and
every other block from its schematic. Rows that name ``signoff sim`` come
from a run of one bench at one corner during design.

.. list-table::
   :header-rows: 1
   :widths: 4 28 6 24 38

   * - id
     - failing case
     - severity
     - fix
     - run and result
   * - R1
     - OP-amp bandwidth lowers the first integrator's unity-gain frequency by
       NG f0/GBW with NG = 2.33; with the bank centred wrongly the search sits
       on code 0 at the slow corner and the 85 C error reaches -10%.
     - high
     - GBW of at least 150 MHz with the in-circuit load at the slow corner;
       bank re-centred to 0.64 to 1.32 of design; the search fails on code 0
       or 15.
     - ``ota1_ol``: GBW 447, 553 and 413 MHz at typical, slow and fast.
       Trim search of the sign-off run: TRIM1 6, 2 and 11 at typical, slow
       and fast, never an end of the bank. ``ugf`` over the row's 18
       points: worst error 4.18% (slow, -40 C, 1.26 V) against 8%.
   * - R2
     - The 64-clock mean moves in steps of 0.446% FS and a second-order loop
       adds two steps of ripple, so the static error must stay under
       0.446% FS.
     - high
     - Static error budgeted at 0.10% FS systematic and 0.33% FS random
       (R9); R1 and the DAC1 units share one rppd segment (0.5 um by
       19.415 um, 10 kohm).
     - ``wake``: 0.446, 0.893 and 0.446% FS at typical, slow and fast
       against 1%, with static errors of 0.009, 0.049 and -0.024% FS.
       ``static_error`` without mismatch: 0.039, 0.018 and 0.063% FS
       against the 0.10% FS systematic budget.
   * - R3
     - Long-channel devices leak far more than minimum-length ones, and at
       85 C about 20 times the room-temperature figure, so grounded-gate
       current sources and the logic's off-width break the 2 uA row.
     - high
     - Minimum-length switches in every supply path, PMOS header on the
       clock buffer, flip-flops and drivers, DAC gates clamped off.
     - ``leakage`` at fast (ff, 1.26 V, 85 C), per um of width: NMOS
       3.59 nA at 0.13 um, 22.4 nA at 1 um, 4.76 nA at 10 um; PMOS 3.10,
       0.145 and 0.030 nA (first circuit's run). ``pd`` at fast: 0.676 uA in all (bias 0.009, integrator1 0.087,
       integrator2 0.092, quantizer 0.488 uA), no logic node between 10% and
       90% of VDD.
   * - R4
     - The kit puts half of an rppd instance's capacitance at each end, so a
       long DAC unit drawn as one instance hides its distributed delay.
     - high
     - Every DAC unit is 21 (DAC1) or 28 (DAC2) series instances of its
       integrator's input-resistor segment; unit delay held to 1.5 ns.
     - ``dac_step`` (``signoff sim``, schematic), current delay to 50%:
       DAC1 1.547 ns at typical and 1.826 ns at slow, over the 1.5 ns
       budget; at the crossings (``make crossings``) 1.556 ns slow and cold
       with fast passives and 1.601 ns with fast transistors and slow
       passives. Listed in ``signoff/pending``.
   * - R5
     - Latches and flip-flops hold stray states in PD, and an operating
       point can leave them at mid-rail, drawing tens of uA.
     - medium
     - PD clears the SR latches and flip-flops to code 0000000; the
       flip-flop reset is released after the gated supply is up.
     - ``pd`` at fast: no D pin or DAC gate line between 10% and 90% of VDD;
       ``quantizer_tran`` leaves every D pin and gate line at its cleared
       level after PD at every corner. The logic's reset test is not built yet.
   * - R6
     - Bank switches at 0.6 V have only 0.54 V of gate drive at the slow
       corner, and a slow MSB switch shifts the unity-gain frequency by up
       to 9%.
     - medium
     - Switch Ron times the MSB capacitance held to 1 ns at the slow corner
       over 0.4 to 0.8 V; PMOS wells tied to the virtual ground.
     - ``bank_ron``: worst Ron x C_MSB 0.129, 0.637 and 0.059 ns at
       typical, slow and fast.
   * - R7
     - At -6 dBFS the integrator outputs exceed the first plan's swings.
     - medium
     - Rescaled to w1 = 0.4 and w2 = 2.5; V2's range stated between samples.
     - ``tone`` prints the peak V1 and V2 over clocks 100 to 399: V1 0.295,
       0.306 and 0.293 V, V2 0.379, 0.404 and 0.376 V differential at
       typical, slow and fast (sign-off run of commit 8a16209). With the
       preamplifiers the quantizer's gain is back near 1 and V2 is within
       the plan's 0.44 V.
   * - R8
     - DAC2 stated relative to a misread full scale gives it half its
       strength.
     - low
     - DAC2 stated in absolute terms (28 segments of R2/3, 9.33 R2, with Rz
       re-solved around it, R13).
     - ``coefficients`` (pulse through the real flip-flop and driver,
       read at the latch, codes from the search): l[1] to l[5] = 1.984,
       3.005, 4.016, 4.999 and 5.981 at typical, worst -0.79% against 2%,
       with 28 DAC2 segments and Rz at 17.55 kohm (sign-off run of commit
       8a16209, R13).
   * - R9
     - The static budget held no random offset. OTA1's offset reaches the
       input through a noise gain of 2.33, so 1 mV adds 0.29% FS, and the
       64-clock mean of an ordinary part can reach three steps while the
       wake row, run without mismatch, passes.
     - high
     - OTA1's pair is 144 um by 2.5 um (360 um2) with long loads, for an
       input-referred sigma of at most 0.37 mV with its loads counted; R1 is
       36 segments a side; a project row checks the static error with
       fixed-seed mismatch at every corner on a dc run of the first
       integrator with a bench servo.
     - ``ota1_offset``: sigma 0.283 mV over 100 samples at typical
       against 0.37 mV. ``static_error`` with 10 fixed-seed samples: worst
       0.164, 0.184 and 0.141% FS at typical, slow and fast against
       0.446% FS (sign-off run of commit 8a16209, 10 samples a corner).
   * - R10
     - The 2 uA power-down row counted the analog blocks only, while the
       always-powered logic that drives DOUT and READY leaks from VDD.
     - high
     - The pd bench is to hold the logic's transistor netlist with PD high
       and the clock stopped, within 0.6 uA, and the logic's switching
       current is to count in the active figure.
     - Not built yet: the logic does not exist. The rule stands in
       ``signoff/pending`` (logic_leakage) and in the README's list of
       parts not built.
   * - R11
     - A TRIM2 search aimed at 1/(2 pi R2 C2) on the magnitude of H2 ignores
       Rz and picks C2 6 to 18% large. Reading the imaginary part at the
       unity-gain frequency, as the first circuit did, still lets OTA2's
       lag turn part of Rz's response into the imaginary part.
     - medium
     - The search reads \|imag(H2)\| at 1 MHz, where OTA2's lag is negligible,
       and compares it times 1 MHz with 1/(2 pi R2 C2).
     - A search run on the schematic at code 8 read the slope as 6.10,
       6.11, 6.37 and 6.85 MHz at 0.2, 1, 4 and 6.5 MHz, and 6.95 MHz by
       the old unity-gain reading; at 1 MHz it moved by 0.03% when Rz went
       from 19.5 to 22.5 kohm. Sign-off run: TRIM2 7, 3 and 12 at typical, slow and fast, never an
       end of the bank. Before the change, the imaginary part read at the
       unity-gain frequency put TRIM2 on code 15 at fast in a ``signoff sim``
       tone run, which then failed.
   * - R12
     - Kickback from seven StrongARM comparators pulled V2's common mode
       down during each decision, so the non-zero thresholds moved out about
       2.5 times in the running loop.
     - high
     - A static preamplifier in front of each latch, each pair comparing
       one side of V2 with its own tap; the quantizer bench drives V2
       through OTA2's real output; the tone bench prints the running loop's
       worst threshold error.
     - Sign-off run of commit 8a16209: ``quantizer_tran`` worst threshold
       error 2.00, 3.82 and 5.54 mV at typical, slow and fast, and 10.65,
       9.01 and 12.52 mV over 3 mismatch samples a corner, against 15 mV.
       The running-loop figure comes from ``loop_threshold``, a -2 dBFS
       1.2 MHz tone, because at -6 dBFS the outer codes come about once in
       700 clocks: 13.36, 7.20 and 9.96 mV at typical, slow and fast, where
       the typical figure is the middle of a 23.7 mV bracket. The
       preamplifier now runs at 15 uA for more gain over the latch offset,
       and the quantizer holds its first decisions until the preamplifiers
       are biased (quantizer and modulator design notes).
   * - R13
     - OTA2's bandwidth and lag left l[1] to l[5] 24% low.
     - high
     - Rz and DAC2 re-solved around OTA2 and the preamplifier; then the
       capacitor bank moved to the output side of Rz and OTA2 made faster,
       so that the Rz step settles before the latch samples.
     - Sign-off run of commit 8a16209, ``coefficients`` at typical
       (extracted integrator 1, Rz 17.55 kohm, TRIM1 6, TRIM2 7): l[1] to
       l[5] = 1.984, 3.005, 4.016, 4.999 and 5.981, worst -0.79% against
       2%; +4.95% at slow and -2.41% at fast, printed. ``loops``: OTA2
       70.7, 73.6 and 67.8 degrees at typical, slow and fast.
   * - R14
     - A 100 Mohm shunt on every node of the transient decks weakened DAC1
       by 2.2% and made up the whole static error of the first wake run.
     - high
     - No shunt in the IP's transients; floating stack nodes of the
       flip-flops, drivers and SR latches get clears in the circuit.
     - The transient decks set no ``rshunt``. ``wake`` static error 0.009% FS at typical (0.96% FS with the
       shunts). Floating stack nodes of the quantizer, which stopped the
       slow quantizer bench, got clears (quantizer design notes).
   * - R15
     - The DAC drivers made before they broke, shorting VREFP to VREFN
       through a unit, and the 28 gate lines carried no wire load.
     - medium
     - Break-before-make drivers; 60 fF of cparasitic on each gate line.
     - ``dac_step``: least gap between one switch leaving half supply and
       the other reaching it 296, 429 and 214 ps at typical, slow and fast
       (every unit, both edges, both DACs), against 0 ps.
   * - R16
     - The trim search and the loops bench ran the whole modulator, and the
       whole run took 65 minutes on 8 cores.
     - medium
     - Trim and loop-gain runs on the two integrators alone, every code in
       one session, on KLU.
     - Whole ``.ci/run`` on 8 cores: 59.4 minutes in the run of commit
       8a16209, with every transient at every corner reaching its end,
       against 65 for the first circuit on the schematic. The loops runs
       took about a minute each; the tone runs on the extracted integrator
       (43 to 44 minutes each) and the twelve quantizer runs set the time.
       ``doc/run_time.rst`` gives the order and the times.
   * - R17
     - The coefficients bench dropped the sign of a negative l[n] and held
       TRIM2 where the search picks another code.
     - low
     - Signed error, codes from the search.
     - Known-answer tests of the coefficient arithmetic
       (``tests/test_coefficients.py``); the bench takes both codes from the
       search.
   * - R18
     - A preamplifier whose reference pair saw the whole 225 mV tap
       difference would be fully steered at the outer thresholds, where a 1%
       mismatch moves a threshold by about 135 mV.
     - high
     - Each pair compares one side of V2 with its own tap; the low-tap
       pair's tail stays saturated at the slow corner.
     - As R12; ``comparator_offset``: rms offset 3.75 and 2.48 mV over two
       samples of 21 comparators at typical, against 10 mV (sign-off run of
       commit 8a16209; 5.06 mV with the 5 uA preamplifier pairs).
   * - R19
     - The random budget did not close with a 0.4 mV OTA1, its loads and R1
       of 4 segments.
     - high
     - As R9; the phase margin is checked with the larger pair.
     - As R9; ``loops`` on the extracted integrator: OTA1's lowest phase
       margin over all 16 codes 68.5, 67.7 and 66.0 deg at typical, slow and
       fast.
   * - R20
     - The preamplifier's delay, about 1 ns, is excess loop delay that a
       coefficients bench reading V2 would not see.
     - medium
     - The coefficients bench reads the response at the latch, through the
       preamplifier's pole from an AC run of the same circuit.
     - ``coefficients`` reads the preamplifier's gain and pole from its AC
       run (3.61 and 1.15 ns at typical in the sign-off run of commit
       8a16209) and prints l[n] at the latch. The tone bench fits the same
       pole in the running loop (1.10, 1.20 and 1.05 ns at typical, slow and
       fast).
   * - R21
     - The preamplifier tails were missing from the power-down list.
     - medium
     - A minimum-length switch in each preamplifier tail.
     - ``pd`` at fast: quantizer 0.488 uA with the preamplifiers' tail
       switches, in a total of 0.676 uA.
   * - R22
     - Without the shunt, with the logic in the transient and with
       whole-modulator mismatch runs, the longest run could reach hours.
     - medium
     - Clears for floating nodes; the static-error row on a dc run; the
       logic through d_cosim once it exists.
     - No shunt in the transients; the static-error row is a dc run of
       about 11 s a sample. Every transient of the sign-off run of commit
       8a16209 reached its end, the slow tone run included, and the whole
       run took 59.4 minutes (R16).

Cases of a second review of the plan
------------------------------------

A second reading of the plan raised three cases, which are R9, R10 and R11
above. The first (the wake budget had no random offset) is fixed by the OTA1
sizing, R1 of 36 segments and the static-error row with mismatch samples at
every corner. The second (the power-down figure leaves out the
always-powered logic) is not built yet: the logic does not exist, and the
rule stands in ``signoff/pending``. The third (the TRIM2 search ignores Rz)
is fixed by reading integrator 2's slope at 1 MHz.
