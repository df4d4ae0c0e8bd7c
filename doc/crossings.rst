Block benches at crossed corners
================================

The specification's corners move process, supply, temperature and passives
together: slow is ss transistors at 1.14 V and -40 C with wcs resistors and
capacitors, fast is ff at 1.26 V and 85 C with bcs passives. A block that
depends on one of these against another can pass both and still fail when
they are crossed. Three crossings separate them, and each block's shortest
bench is run once at each.

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - supply
     - temperature
     - res, cap, hbt
   * - ``ss_cold_bcs``
     - ss
     - 1.14 V
     - -40 C
     - bcs
   * - ``ff_hot_low``
     - ff
     - 1.14 V
     - 85 C
     - bcs
   * - ``ff_wcs``
     - ff
     - 1.2 V
     - 27 C
     - wcs

Every crossing uses VCM 0.6 V, VREFP 0.9 V, VREFN 0.3 V and 10 uA into
IBIAS.

Running the crossings
---------------------

The crossings live in ``crossings/lullwake.toml``, a configuration of kind
models with the same kit, ``[spice]``, ``[library]`` and ``[[cell]]``
entries as ``signoff/lullwake.toml``. It has no rows and does not include
the locked limits file, and it is kept out of ``signoff/`` so that
``.ci/run`` never signs it off. Run every bench at every crossing with:

.. code-block:: sh

    make crossings

The target draws the first integrator (``make layout``), then runs
``signoff sim crossings/lullwake.toml BENCH --corner CROSSING`` for each
pair, two at a time (set ``CROSSING_JOBS`` to change that). Each run writes
its printed line and exit status to ``build/crossings/BENCH.CROSSING.log``
and its decks and ngspice logs under ``build/crossings/BENCH.CROSSING/``,
where ``run.log`` (or ``command.log`` for ``quantizer_tran``) holds every
figure. A failed run does not stop the others, and the target lists the
failed runs at the end. With ``CROSSING_JOBS=8`` the whole target took
23 minutes, where each ``quantizer_tran`` run took 7 to 9 minutes, the
``dac_step`` runs 5, 6 and 21 minutes (their 620 ns wait out the
quantizer's delayed start, and the one at ``ff_hot_low`` crawled) and every
other run about 2 minutes or less.

The benches are ``ota1_ol``, ``ota1_offset``, ``ota2_ol``, ``bias_op``,
``comparator_tran``, ``dac_step`` (both DACs), ``bank_ron`` (both banks),
``quantizer_tran`` (ladder and quantizer) and ``integrator1_alone``. Only
``integrator1_alone`` simulates the Magic extraction of
``build/gds/integrator1.gds``. The other decks include the first
integrator's cells from ``circuits/``, so their figures are from the
schematic.

Results
-------

Figures from one ``make crossings`` run on the circuits of commit
``1ce4127``, eight runs at a time. Each is compared with the row of
``signoff/lullwake.toml`` or of the locked limits that uses it, or with the
budget of the design review or the architecture where no row does. A row
that the specification states at one corner only is still shown for
information.

.. list-table::
   :header-rows: 1
   :widths: 10 12 38 28 12

   * - crossing
     - bench
     - figures
     - row or budget
     - state
   * - ``ss_cold_bcs``
     - ``ota1_ol``
     - unity-gain frequency 527 MHz, \|A\| f at 10 MHz 187 MHz, gain
       69.1 dB, loop phase margin 68.1 deg (code 15), CMFB margin 61.5
       deg, noise 6.03 nV/rtHz, current 368 uA
     - ``ota1_gbw`` 150 MHz, review R1 150 MHz, ``ota1_a0`` 60 dB,
       ``ota1_pm_design`` 60 deg, ``cmfb_phase_margin`` 45 deg,
       ``ota1_noise`` 15 nV/rtHz, ``ota1_current`` 430 uA (typical)
     - met
   * - ``ss_cold_bcs``
     - ``ota1_offset``
     - offset 0.000 mV without mismatch, output common mode 0.585 V
     - ``ota1_offset_sigma`` needs 100 mismatch samples, not run here
     - recorded
   * - ``ss_cold_bcs``
     - ``ota2_ol``
     - loop phase margin 60.3 deg (1.61 pF), CMFB margin read as 408 deg
       (not a valid margin), \|A\| f at 10 MHz 288 MHz, gain 67.8 dB,
       error 10 ns after an Rz step 0.41%, current 454 uA
     - ``opamp2_phase_margin`` 45 deg, ``cmfb_phase_margin`` 45 deg,
       budget 400 uA (typical)
     - loop margin met, CMFB margin misread, current over the 400 uA
       budget
   * - ``ss_cold_bcs``
     - ``bias_op``
     - each output 9.04 uA, supply 36.2 uA, power-down 3.4 pA
     - no row
     - recorded
   * - ``ss_cold_bcs``
     - ``comparator_tran``
     - decision 0.911 ns, no wrong decision, preamplifier delay 1.030
       ns, kickback 12.9 mV common mode and 14.5 mV differential
     - ``comparator_decision`` 3 ns
     - met
   * - ``ss_cold_bcs``
     - ``dac_step``
     - gate gap 403 ps, DAC1 delay 1.557 ns, DAC2 delay 1.339 ns, clock
       to gate 1.22 ns, full scale 22.3 and 25.1 uA
     - ``dac_gate_gap`` 0 ps, review R4 unit delay 1.5 ns
     - gap met, DAC1 delay missed
   * - ``ss_cold_bcs``
     - ``bank_ron``
     - MSB Ron x C 0.528 ns (1327 ohm), bank 1 0.721 to 1.481 pF, bank 2
       0.704 to 1.445 pF
     - ``bank_switch_tau`` 1 ns
     - met
   * - ``ss_cold_bcs``
     - ``quantizer_tran``
     - worst threshold error 3.44 mV, kickback 10.9 mV common mode,
       clock to gate 1.19 ns, current 228 uA, power-down 0.14 uA with no
       node at mid-rail
     - ``quantizer_threshold`` 15 mV
     - met
   * - ``ss_cold_bcs``
     - ``integrator1_alone``
     - unity-gain frequency at code 8 3.577 MHz (extracted)
     - ``integrator1_trim_reach`` 2.32 to 3.90 MHz
     - met
   * - ``ff_hot_low``
     - ``ota1_ol``
     - unity-gain frequency 344 MHz, \|A\| f at 10 MHz 146 MHz, gain
       60.8 dB, loop phase margin 69.7 deg (code 15), CMFB margin 55.4
       deg, noise 8.69 nV/rtHz, current 450 uA
     - as at ``ss_cold_bcs``
     - rows met, 146 MHz under R1's 150 MHz (stated at slow)
   * - ``ff_hot_low``
     - ``ota1_offset``
     - offset 0.000 mV without mismatch, output common mode 0.658 V
     - ``ota1_offset_sigma`` needs 100 mismatch samples, not run here
     - recorded
   * - ``ff_hot_low``
     - ``ota2_ol``
     - loop phase margin 61.3 deg (1.61 pF), CMFB margin 66.5 deg, \|A\|
       f at 10 MHz 245 MHz, gain 63.0 dB, error 10 ns after an Rz step
       0.60%, current 529 uA
     - ``opamp2_phase_margin`` 45 deg, ``cmfb_phase_margin`` 45 deg,
       budget 400 uA (typical)
     - margins met, current over the 400 uA budget
   * - ``ff_hot_low``
     - ``bias_op``
     - each output 10.45 uA, supply 41.6 uA, power-down 8.2 nA
     - no row
     - recorded
   * - ``ff_hot_low``
     - ``comparator_tran``
     - decision 0.825 ns, no wrong decision, preamplifier delay 1.038
       ns, kickback 17.4 mV common mode and 7.4 mV differential
     - ``comparator_decision`` 3 ns
     - met
   * - ``ff_hot_low``
     - ``dac_step``
     - gate gap 254 ps, DAC1 delay 1.356 ns, DAC2 delay 1.143 ns, clock
       to gate 0.79 ns, full scale 21.9 and 24.7 uA
     - ``dac_gate_gap`` 0 ps, review R4 unit delay 1.5 ns
     - met
   * - ``ff_hot_low``
     - ``bank_ron``
     - MSB Ron x C 0.077 ns (192 ohm), bank 1 0.721 to 1.482 pF, bank 2
       0.703 to 1.446 pF
     - ``bank_switch_tau`` 1 ns
     - met
   * - ``ff_hot_low``
     - ``quantizer_tran``
     - worst threshold error 2.84 mV, kickback 14.3 mV common mode,
       clock to gate 0.78 ns, current 256 uA, power-down 0.61 uA with no
       node at mid-rail
     - ``quantizer_threshold`` 15 mV
     - met
   * - ``ff_hot_low``
     - ``integrator1_alone``
     - unity-gain frequency at code 8 3.443 MHz (extracted)
     - ``integrator1_trim_reach`` 2.32 to 3.90 MHz
     - met
   * - ``ff_wcs``
     - ``ota1_ol``
     - unity-gain frequency 514 MHz, \|A\| f at 10 MHz 153 MHz, gain
       67.4 dB, loop phase margin 75.4 deg (code 15), CMFB margin 70.7
       deg, noise 6.93 nV/rtHz, current 447 uA
     - as at ``ss_cold_bcs``
     - met
   * - ``ff_wcs``
     - ``ota1_offset``
     - offset 0.000 mV without mismatch, output common mode 0.620 V
     - ``ota1_offset_sigma`` needs 100 mismatch samples, not run here
     - recorded
   * - ``ff_wcs``
     - ``ota2_ol``
     - loop phase margin 66.8 deg (1.61 pF), CMFB margin 73.7 deg, \|A\|
       f at 10 MHz 244 MHz, gain 66.6 dB, error 10 ns after an Rz step
       0.05%, current 531 uA
     - ``opamp2_phase_margin`` 45 deg, ``cmfb_phase_margin`` 45 deg,
       budget 400 uA (typical)
     - margins met, current over the 400 uA budget
   * - ``ff_wcs``
     - ``bias_op``
     - each output 10.38 uA, supply 41.3 uA, power-down 0.8 nA
     - no row
     - recorded
   * - ``ff_wcs``
     - ``comparator_tran``
     - decision 0.695 ns, no wrong decision, preamplifier delay 1.136
       ns, kickback 16.2 mV common mode and 7.7 mV differential
     - ``comparator_decision`` 3 ns
     - met
   * - ``ff_wcs``
     - ``dac_step``
     - gate gap 242 ps, DAC1 delay 1.601 ns, DAC2 delay 1.343 ns, clock
       to gate 0.73 ns, full scale 18.2 and 20.5 uA
     - ``dac_gate_gap`` 0 ps, review R4 unit delay 1.5 ns
     - gap met, DAC1 delay missed
   * - ``ff_wcs``
     - ``bank_ron``
     - MSB Ron x C 0.088 ns (181 ohm), bank 1 0.878 to 1.806 pF, bank 2
       0.857 to 1.763 pF
     - ``bank_switch_tau`` 1 ns
     - met
   * - ``ff_wcs``
     - ``quantizer_tran``
     - worst threshold error 3.33 mV, kickback 12.6 mV common mode,
       clock to gate 0.71 ns, current 238 uA, power-down 0.25 uA with no
       node at mid-rail
     - ``quantizer_threshold`` 15 mV
     - met
   * - ``ff_wcs``
     - ``integrator1_alone``
     - unity-gain frequency at code 8 2.416 MHz (extracted)
     - ``integrator1_trim_reach`` 2.32 to 3.90 MHz
     - met


Every run finished and every block worked at every crossing, apart from
OTA2's CMFB margin, which the ``ota2_ol`` deck misreads at ``ss_cold_bcs``
(below). The loop phase
margins of both op-amps are the lower of their two bank values, and the
``ota1_ol`` and ``ota2_ol`` margins are those of the block benches, not of
the ``loops`` bench that the locked rows use.

Misses and thin margins
-----------------------

**DAC1 unit delay.** ``dac_step`` reads a DAC1 current delay of 1.557 ns at
``ss_cold_bcs`` and 1.601 ns at ``ff_wcs`` against the 1.5 ns unit delay of
design review R4. The miss is not special to the crossings. The same bench
in the sign-off run of commit 8a16209 reads 1.548 ns at typical and
1.826 ns at slow (schematic), and ``signoff/pending`` lists it. The likely cause is the distributed RC of the rppd unit
strings, because the delay is at the budget already at typical. Going from
bcs to wcs passives adds about 0.25 ns (1.356 ns at ``ff_hot_low`` against
1.601 ns at ``ff_wcs``), and going from ff to ss switches and gate drivers
at -40 C adds about 0.2 ns (1.556 ns at ``ss_cold_bcs``). DAC2 stays at or
below 1.34 ns at every crossing.

**OTA1 gain at 10 MHz, hot at low supply.** At ``ff_hot_low``, \|A\| f at
10 MHz is 146 MHz. Design review R1 asks for 150 MHz with the in-circuit
load, stated at the slow corner, and the row ``ota1_gbw`` (the unity
crossing, 343 MHz) is met. The same bench on ``signoff/lullwake.toml``
(``--corner fast,slow``, schematic, commit 628e37c) reads 160.5 MHz at fast
(ff, 1.26 V, 85 C) and 154.3 MHz at slow. The lower supply alone therefore
takes about 9% off at 85 C. In the same run the gain falls to 60.8 dB
against the 60 dB of ``ota1_a0`` and the output common mode rises to
0.660 V, which together point to a device of OTA1 near the edge of
saturation at 1.14 V and 85 C. This has not been analysed further. After the
op-amps' pb diode was changed, a rerun of the same bench at ``ff_hot_low``
(``signoff sim crossings/lullwake.toml ota1_ol --corner ff_hot_low``,
schematic, commit 36a8e63) read 146.4 MHz again, with 60.8 dB of gain and
0.658 V of output common mode. The run of commit ``1ce4127`` reads the same
146.4 MHz, 60.8 dB and 0.658 V.

**OTA2 current and its CMFB margin.** OTA2 draws 454 to 531 uA at the
crossings and 506 uA at typical (``signoff sim signoff/lullwake.toml
ota2_ol --corner typical``, schematic), above the 400 uA of its budget,
since its second stage was raised to 150 uA a side for the loop
coefficients. ``signoff/pending`` lists it. At ``ss_cold_bcs`` the bench's
CMFB margin read 408 deg, which is not a margin: the deck added 180 deg to
the continuous phase at the crossing without wrapping it, and 408 deg is
48 deg plus a full turn. The deck now wraps each margin to +-180 deg, as
ota1_ol already did, and reads 48.42 deg there (``signoff sim
crossings/lullwake.toml ota2_ol --corner ss_cold_bcs``, schematic, commit
5d0f191). The arithmetic sits in the deck's control script, so no Python
test covers it. No row uses
``ota2_ol``; the ``cmfb_phase_margin`` row comes from the ``loops`` bench,
which read 55.7 deg at slow in the sign-off run of commit 8a16209.

**First integrator at code 8 with slow passives.** At ``ff_wcs`` the
extracted first integrator reads 2.416 MHz at code 8, 4% above the 2.32 MHz
floor of ``integrator1_trim_reach``. The slow corner reads 2.448 MHz
(``signoff sim signoff/integrator1.toml integrator1_alone --corner
slow,fast,typical``, extracted, commit 628e37c, with 2.887 MHz at typical and
3.459 MHz at fast). The wcs rppd and cap_cmim raise the RC product at both,
so the passives rather than the transistors set the lower end of the trim
range.
