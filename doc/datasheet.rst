lullwake datasheet
==================

lullwake is a second-order continuous-time delta-sigma modulator for the
low-IF receiver of a sub-GHz radio, in IHP SG13G2 with 1.2 V devices. Every
figure below comes from the first circuit's sign-off run, in ngspice on the
schematic with estimated wire loads, before the comparators had
preamplifiers, the first op-amp was resized for offset and the first
integrator was drawn. The README gives the present circuit's figures from
its own sign-off run. Each figure names the bench that made it; the corners are
typical (tt, 1.2 V, 27 C), slow (ss, 1.14 V, -40 C, resistors and capacitors
wcs) and fast (ff, 1.26 V, 85 C, bcs).

The trim codes below are in the first circuit's code sense, C = (0.64 +
0.045 code) of design. The present banks count the other way, so that code
0, the reset value of a trim register, gives the largest capacitor. Code c in
these tables is code 15 - c of the present circuit.

The present schematic banks follow the law C = (1.32 - 0.045 code) of
design. In the drawn first integrator the TRIM1 steps are smaller than the
law and uneven, so its code 15 stays above 0.645 of design. TRIM1 is
therefore set by the trim search and never computed from the law.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - supply
     - 1.14 to 1.26 V
   * - temperature
     - -40 to 85 C
   * - clock
     - 50 MHz
   * - input
     - 0.6 V common mode, 0.8 V differential peak full scale
   * - references
     - VREFP 0.9 V, VREFN 0.3 V
   * - bias
     - 10 uA into IBIAS

Modulator
---------

Figures from the whole sign-off run of ``.ci/run`` on a clean clone
(``signoff run signoff/lullwake.toml``), schematic.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - typical / slow / fast
     - limit
   * - tone amplitude, -6 dBFS 500 kHz, clocks 100 to 399
     - tone
     - -5.75 / stopped at 91 ns / -5.76 dBFS
     - -6.5 to -5.5 dBFS
   * - active current (VDD + VREFP + VREFN)
     - tone
     - 0.940 / - / 1.034 mA
     - 1.7 mA at typical
   * - peak V1, V2 between samples
     - tone
     - 0.315, 0.699 / - / 0.302, 0.708 V
     - plan: 0.35, 0.44 V
   * - trim codes chosen (TRIM1, TRIM2)
     - tone
     - 7, 8 / 3, 4 / 12, 13
     - not 0 or 15
   * - first integrator unity-gain error, worst of six points
     - ugf
     - 2.31 / 3.88 / 2.34 %
     - 8%
   * - wake, worst 64-clock mean error 3 to 4.5 us after PD
     - wake
     - 1.34 / 1.79 / 1.34 % FS
     - 1% FS
   * - static error in the wake run
     - wake
     - 0.96 / 1.17 / 0.96 % FS
     - budget 0.35% FS
   * - power-down current, clock stopped
     - pd
     - - / - / 0.724 uA
     - 2 uA at fast
   * - phase margins (op-amp 1, op-amp 2, CMFB), lowest over codes
     - loops
     - not measured (code 15 stalls) / 73.6, 73.9, 53.8 / 66.4, 68.6, 49.0 deg
     - 55, 45, 45 deg

.. image:: tone_typical.png

The output code of the typical tone run with its sine fit over clocks 100 to
399, and V2, the quantizer input (tools/plots.py from the ``tone`` run at the
typical corner of the sign-off run named above).

.. image:: trim_search.png

Unity-gain frequency of the first integrator against TRIM1 in the trim
search at 27 C and 1.2 V, one curve for each corner's process (tools/plots.py
from the same run).

Blocks
------

Figures from ``signoff sim signoff/lullwake.toml BENCH --corner CORNER`` on
the committed netlists, listed as typical / slow / fast.

.. list-table::
   :header-rows: 1

   * - block
     - bench
     - figure
     - typical / slow / fast
   * - ota1
     - ota1_ol
     - current
     - 385.6 / 342.2 / 419.9 uA
   * -
     -
     - GBW with the integrator load (\|A\| f at 10 MHz)
     - 187.4 / 188.9 / 191.1 MHz
   * -
     -
     - open-loop gain
     - 63.7 / 66.2 / 61.5 dB
   * -
     -
     - loop phase margin, bank at 1.65 pF
     - 68.0 / 73.0 / 63.5 deg
   * -
     -
     - CMFB phase margin
     - 54.0 / 58.1 / 50.3 deg
   * -
     -
     - input noise at 500 kHz, differential
     - 10.1 / 8.7 / 11.2 nV/rtHz
   * - ota2
     - ota2_ol
     - current
     - 335.7 / 294.8 / 368.5 uA
   * -
     -
     - GBW (\|A\| f at 10 MHz)
     - 163.9 / 158.8 / 170.8 MHz
   * -
     -
     - loop phase margin, bank at 1.61 pF
     - 71.3 / 74.8 / 67.9 deg
   * -
     -
     - error 10 ns after an Rz step
     - 1.03 / 0.79 / 0.85 %
   * - bias
     - bias_op
     - each output
     - 10.00 / 8.85 / 10.98 uA
   * - comparator
     - comparator_tran
     - decision, 2 mV overdrive
     - 0.518 / 0.755 / 0.470 ns
   * -
     -
     - current at 50 MHz
     - 8.41 / 7.30 / 10.26 uA
   * - quantizer
     - quantizer_tran
     - current at 50 MHz, ladder included
     - 124.1 / 113.4 / 138.6 uA
   * -
     -
     - clock pin to DAC gate line
     - 0.534 / 0.729 / 0.406 ns
   * - dac1
     - dac_step
     - current delay to 50%
     - 1.268 / 1.400 / 1.143 ns
   * -
     -
     - full-scale differential current
     - 19.985 / 18.347 / 21.948 uA
   * - dac2
     - dac_step
     - current delay to 50%
     - 1.108 / 1.226 / 0.998 ns
   * -
     -
     - full-scale differential current
     - 21.702 / 19.927 / 23.828 uA
   * - capbank1
     - bank_ron
     - capacitance at codes 0 and 15
     - 0.800 and 1.644 / 0.879 and 1.806 / 0.721 and 1.482 pF
   * - capbank1, capbank2
     - bank_ron
     - worst MSB switch Ron x C over 0.4 to 0.8 V
     - 0.131 / 0.648 / 0.060 ns

Known limits
------------

These items of the present circuit are open. ``signoff/pending`` lists each
one with its best figure and the run that made it.

- The ``loop_threshold`` run does not bracket every threshold within 5 mV
  in its 180 judged clocks.
- The unit sigma of DAC1 and DAC2 is above 0.1%, and DAC1's unit current
  delay is over its 1.5 ns budget. rppd units of this resistance cannot
  meet both.
- OTA2 and each comparator's preamplifier draw more current than their
  budgets. OTA1's gain times frequency at 10 MHz stays under 150 MHz at
  the crossed corner ff, 1.14 V, 85 C.
- The real-number model and the logic block (DOUT[2:0], READY) are not
  built, so the SNDR rows, the model agreement, the model's mismatch
  samples, the logic's bench, reset test, flow and power-down leakage, and
  the planted faults of both are not run.
