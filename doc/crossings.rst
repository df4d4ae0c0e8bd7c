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
failed runs at the end. The whole target took 20 minutes on a shared
machine, where each ``quantizer_tran`` run took 9 to 10 minutes and every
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
``628e37c``. Each is compared with the row of ``signoff/lullwake.toml`` or
of the locked limits that uses it, or with the budget of the design review
where no row does. A row that the specification states at one corner only
is still shown for information.

These are figures of the circuits of commit ``628e37c``. Since then the
op-amps' bias start, OTA2 and integrator 2, the comparator's latch and
preamplifier, and the quantizer's delayed start after PD have changed. Of
the crossings only ``ota1_ol`` at ``ff_hot_low`` was run again (commit
``36a8e63``, below); the other runs have not been repeated on the present
circuits.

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
     - unity-gain frequency 527 MHz, \|A\| f at 10 MHz 186 MHz, gain
       69.0 dB, loop phase margin 68.2 deg (code 15), CMFB margin 57.2 deg,
       noise 6.04 nV/rtHz, current 341 uA
     - ``ota1_gbw`` 150 MHz, review R1 150 MHz, ``ota1_a0`` 60 dB,
       ``ota1_pm_design`` 60 deg, ``cmfb_phase_margin`` 45 deg,
       ``ota1_noise`` 15 nV/rtHz, ``ota1_current`` 430 uA (typical)
     - met
   * - ``ss_cold_bcs``
     - ``ota1_offset``
     - offset 0.000 mV without mismatch, output common mode 0.588 V
     - ``ota1_offset_sigma`` needs 100 mismatch samples, not run here
     - recorded
   * - ``ss_cold_bcs``
     - ``ota2_ol``
     - loop phase margin 67.3 deg (1.61 pF), CMFB margin 52.1 deg,
       \|A\| f at 10 MHz 190 MHz, gain 66.9 dB, error 10 ns after an Rz
       step 0.36%, current 300 uA
     - ``opamp2_phase_margin`` 45 deg, ``cmfb_phase_margin`` 45 deg
     - met
   * - ``ss_cold_bcs``
     - ``bias_op``
     - each output 9.04 uA, supply 36.2 uA, power-down 3.4 pA
     - no row
     - recorded
   * - ``ss_cold_bcs``
     - ``comparator_tran``
     - decision 0.919 ns, no wrong decision, preamplifier delay 0.976 ns,
       kickback 16.2 mV common mode and 12.0 mV differential
     - ``comparator_decision`` 3 ns
     - met
   * - ``ss_cold_bcs``
     - ``dac_step``
     - gate gap 403 ps, DAC1 delay 1.556 ns, DAC2 delay 1.339 ns, clock to
       gate 1.21 ns, full scale 22.3 and 25.1 uA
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
     - worst threshold error 3.47 mV, kickback 20.2 mV common mode, clock
       to gate 1.17 ns, current 193 uA, power-down 0.098 uA with no node
       at mid-rail
     - ``quantizer_threshold`` 15 mV
     - met
   * - ``ss_cold_bcs``
     - ``integrator1_alone``
     - unity-gain frequency at code 8 3.577 MHz (extracted)
     - ``integrator1_trim_reach`` 2.32 to 3.90 MHz
     - met
   * - ``ff_hot_low``
     - ``ota1_ol``
     - unity-gain frequency 343 MHz, \|A\| f at 10 MHz 146 MHz, gain
       60.8 dB, loop phase margin 69.7 deg (code 15), CMFB margin 52.0 deg,
       noise 8.70 nV/rtHz, current 417 uA
     - as at ``ss_cold_bcs``
     - rows met, 146 MHz under R1's 150 MHz (stated at slow)
   * - ``ff_hot_low``
     - ``ota1_offset``
     - offset 0.000 mV without mismatch, output common mode 0.660 V
     - ``ota1_offset_sigma`` not run here
     - recorded
   * - ``ff_hot_low``
     - ``ota2_ol``
     - loop phase margin 68.3 deg (1.61 pF), CMFB margin 62.5 deg,
       \|A\| f at 10 MHz 161 MHz, gain 62.1 dB, error 10 ns after an Rz
       step 1.15%, current 352 uA
     - ``opamp2_phase_margin`` 45 deg, ``cmfb_phase_margin`` 45 deg
     - met
   * - ``ff_hot_low``
     - ``bias_op``
     - each output 10.45 uA, supply 41.6 uA, power-down 8.2 nA
     - no row
     - recorded
   * - ``ff_hot_low``
     - ``comparator_tran``
     - decision 0.878 ns, no wrong decision, preamplifier delay 1.014 ns,
       kickback 19.3 mV common mode and 10.6 mV differential
     - ``comparator_decision`` 3 ns
     - met
   * - ``ff_hot_low``
     - ``dac_step``
     - gate gap 254 ps, DAC1 delay 1.356 ns, DAC2 delay 1.142 ns, clock to
       gate 0.78 ns, full scale 21.9 and 24.7 uA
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
     - worst threshold error 3.40 mV, kickback 25.8 mV common mode, clock
       to gate 0.77 ns, current 221 uA, power-down 0.54 uA with no node at
       mid-rail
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
       67.4 dB, loop phase margin 75.5 deg (code 15), CMFB margin 67.0 deg,
       noise 6.93 nV/rtHz, current 414 uA
     - as at ``ss_cold_bcs``
     - met
   * - ``ff_wcs``
     - ``ota1_offset``
     - offset 0.000 mV without mismatch, output common mode 0.622 V
     - ``ota1_offset_sigma`` not run here
     - recorded
   * - ``ff_wcs``
     - ``ota2_ol``
     - loop phase margin 74.6 deg (1.61 pF), CMFB margin 70.6 deg,
       \|A\| f at 10 MHz 160 MHz, gain 65.8 dB, error 10 ns after an Rz
       step 0.76%, current 353 uA
     - ``opamp2_phase_margin`` 45 deg, ``cmfb_phase_margin`` 45 deg
     - met
   * - ``ff_wcs``
     - ``bias_op``
     - each output 10.38 uA, supply 41.3 uA, power-down 0.84 nA
     - no row
     - recorded
   * - ``ff_wcs``
     - ``comparator_tran``
     - decision 0.713 ns, no wrong decision, preamplifier delay 1.129 ns,
       kickback 20.3 mV common mode and 15.1 mV differential
     - ``comparator_decision`` 3 ns
     - met
   * - ``ff_wcs``
     - ``dac_step``
     - gate gap 242 ps, DAC1 delay 1.601 ns, DAC2 delay 1.343 ns, clock to
       gate 0.72 ns, full scale 18.2 and 20.5 uA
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
     - worst threshold error 3.12 mV, kickback 25.8 mV common mode, clock
       to gate 0.70 ns, current 203 uA, power-down 0.19 uA with no node at
       mid-rail
     - ``quantizer_threshold`` 15 mV
     - met
   * - ``ff_wcs``
     - ``integrator1_alone``
     - unity-gain frequency at code 8 2.416 MHz (extracted)
     - ``integrator1_trim_reach`` 2.32 to 3.90 MHz
     - met

Every run finished and every block worked at every crossing. The loop phase
margins of both op-amps are the lower of their two bank values, and the
``ota1_ol`` and ``ota2_ol`` margins are those of the block benches, not of
the ``loops`` bench that the locked rows use.

Misses and thin margins
-----------------------

**DAC1 unit delay.** ``dac_step`` reads a DAC1 current delay of 1.556 ns at
``ss_cold_bcs`` and 1.601 ns at ``ff_wcs`` against the 1.5 ns unit delay of
design review R4. The miss is not special to the crossings. The same bench
on ``signoff/lullwake.toml`` (``signoff sim signoff/lullwake.toml dac_step
--corner typical,slow``, schematic, same commit) reads 1.547 ns at typical
and 1.826 ns at slow, which is above the 1.40 ns that the pending list still
gives for slow. The likely cause is the distributed RC of the rppd unit
strings, because the delay is at the budget already at typical. Going from
bcs to wcs passives adds about 0.25 ns (1.356 ns at ``ff_hot_low`` against
1.601 ns at ``ff_wcs``), and going from ff to ss switches and gate drivers
at -40 C adds about 0.2 ns (1.556 ns at ``ss_cold_bcs``). DAC2 stays at or
below 1.34 ns at every crossing.

**OTA1 gain at 10 MHz, hot at low supply.** At ``ff_hot_low``, \|A\| f at
10 MHz is 146 MHz. Design review R1 asks for 150 MHz with the in-circuit
load, stated at the slow corner, and the row ``ota1_gbw`` (the unity
crossing, 343 MHz) is met. The same bench on ``signoff/lullwake.toml``
(``--corner fast,slow``, schematic, same commit) reads 160.5 MHz at fast
(ff, 1.26 V, 85 C) and 154.3 MHz at slow. The lower supply alone therefore
takes about 9% off at 85 C. In the same run the gain falls to 60.8 dB
against the 60 dB of ``ota1_a0`` and the output common mode rises to
0.660 V, which together point to a device of OTA1 near the edge of
saturation at 1.14 V and 85 C. This has not been analysed further. After the
op-amps' pb diode was changed, a rerun of the same bench at ``ff_hot_low``
(``signoff sim crossings/lullwake.toml ota1_ol --corner ff_hot_low``,
schematic, commit 36a8e63) read 146.4 MHz again, with 60.8 dB of gain and
0.658 V of output common mode.

**First integrator at code 8 with slow passives.** At ``ff_wcs`` the
extracted first integrator reads 2.416 MHz at code 8, 4% above the 2.32 MHz
floor of ``integrator1_trim_reach``. The slow corner reads 2.448 MHz
(``signoff sim signoff/integrator1.toml integrator1_alone --corner
slow,fast,typical``, extracted, same commit, with 2.887 MHz at typical and
3.459 MHz at fast). The wcs rppd and cap_cmim raise the RC product at both,
so the passives rather than the transistors set the lower end of the trim
range.
