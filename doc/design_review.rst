Design review
=============

The plan was reviewed before design by reviewers who had no part in it. They
worked concrete cases through it by hand and with ideal difference-equation
loop models, and reported only faults they could show. The table keeps each
failing case, its severity, the fix that the plan took, and the run that
covers it on the transistor circuits, with that run's result. Figures come
from the schematic (no block is drawn yet) and name the bench and corner that
made them; ``signoff sim`` ran each bench.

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
     - ``ota1_ol``: GBW 187.4, 188.9 and 191.1 MHz at typical, slow and fast.
       Trim search of the whole sign-off run: TRIM1 code 7, 3 and 12 at
       typical, slow and fast (TRIM2 8, 4 and 13), never an end of the bank.
       ``ugf`` over the row's 18 points: worst error 3.88% (slow, -40 C,
       1.26 V) against 8%.
   * - R2
     - The 64-clock mean moves in steps of 0.446% FS and a second-order loop
       adds two steps of ripple, so the static error must stay under
       0.446% FS.
     - high
     - Static error budgeted at 0.35% FS; R1 and the DAC1 units share one
       rppd segment (0.5 um by 19.415 um, 10 kohm).
     - ``wake`` prints the static error beside the row's figure: 0.96, 1.17
       and 0.96% FS at typical, slow and fast, about three times the budget,
       and the row's figure is 1.34, 1.79 and 1.34% FS against 1%. The row
       is listed in ``signoff/pending``; the cause is not yet analysed.
   * - R3
     - Long-channel devices leak far more than minimum-length ones, and at
       85 C about 20 times the room-temperature figure, so grounded-gate
       current sources and the logic's off-width break the 2 uA row.
     - high
     - Minimum-length switches in every supply path, PMOS header on the
       clock buffer, flip-flops and drivers, DAC gates clamped off.
     - ``leakage`` at fast (ff, 1.26 V, 85 C), per um of width: NMOS
       3.59 nA at 0.13 um, 22.4 nA at 1 um, 4.76 nA at 10 um; PMOS 3.10,
       0.145 and 0.030 nA. At typical the 0.13 um NMOS leaks 0.063 nA/um,
       57 times less. ``pd`` at fast: 0.724 uA in all (bias 0.008, integrator1
       0.126, integrator2 0.088, quantizer 0.502 uA), no logic node between
       10% and 90% of VDD.
   * - R4
     - The kit puts half of an rppd instance's capacitance at each end, so a
       long DAC unit drawn as one instance hides its distributed delay.
     - high
     - Every DAC unit is 21 (DAC1) or 29 (DAC2) series instances of its
       integrator's input-resistor segment; unit delay held to 1.5 ns.
     - ``dac_step``, current delay to 50%: DAC1 1.268, 1.400 and 1.143 ns,
       DAC2 1.108, 1.226 and 0.998 ns at typical, slow and fast. The
       distributed RC/6 derived from the same runs is 1.57 ns for DAC1 at
       slow, over the 1.5 ns budget; it is listed in ``signoff/pending``.
   * - R5
     - Latches and flip-flops hold stray states in PD, and an operating
       point can leave them at mid-rail, drawing tens of uA.
     - medium
     - PD clears the SR latches and flip-flops to code 0000000; the
       flip-flop reset is released after the gated supply is up.
     - ``pd`` at fast: no D pin or DAC gate line between 10% and 90% of VDD.
       The logic's reset test is not built yet.
   * - R6
     - Bank switches at 0.6 V have only 0.54 V of gate drive at the slow
       corner, and a slow MSB switch shifts the unity-gain frequency by up
       to 9%.
     - medium
     - Switch Ron times the MSB capacitance held to 1 ns at the slow corner
       over 0.4 to 0.8 V; PMOS wells tied to the virtual ground.
     - ``bank_ron``: worst Ron x C_MSB 0.131, 0.648 and 0.060 ns at typical,
       slow and fast (worst near 0.55 V). Capacitance at codes 0 and 15
       within 0.01% of (0.64 + 0.045 code) of design at typical.
   * - R7
     - At -6 dBFS the integrator outputs exceed the first plan's swings.
     - medium
     - Rescaled to w1 = 0.4 and w2 = 2.5; V2's range stated between samples.
     - ``tone`` prints the peak V1 and V2 over clocks 100 to 399: V1 0.315
       and 0.302 V, V2 0.699 and 0.708 V differential at typical and fast
       (the slow run stopped early). V1 is within its range but V2 is 60%
       over the plan's 0.44 V; in the same run the comparators' effective
       thresholds are about 2.5 times design, so the loop drives V2 harder.
       Listed in ``signoff/pending``.
   * - R8
     - DAC2 stated relative to a misread full scale gives it half its
       strength.
     - low
     - DAC2 stated in absolute terms, Ru2 = 9.70 R2 (built as 29 segments of
       R2/3, 9.67 R2).
     - ``coefficients`` at typical with ``--schematic`` (trim codes from the
       search, TRIM1 7 and TRIM2 7, one-clock pulse through the real
       flip-flop and driver, read at the latch), Rz 19.35 kohm and DAC2
       units of 28 segments (9.33 R2): l[1] to l[5] = 1.954, 3.065, 4.011,
       4.974 and 5.935 against 2, 3, 4, 5 and 6, worst error -2.3% against
       2%. The step through Rz has not settled at the latch by the second
       sample, and OTA2's lag is the excess loop delay that the plan assumed
       to be under 1 ns. The design notes give every run. Listed in
       ``signoff/pending``.
