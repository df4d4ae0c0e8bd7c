Design notes: the in-band floor of the long tone
================================================

The long tone converts a coherent -6 dBFS tone at 537.1 kHz (11 periods in
1024 clocks at 50 MHz) through the whole transistor modulator for 1124
clocks, and measures the last 1024 codes. You run it with ``make long_tone``,
which calls ``signoff sim signoff/lullwake.toml long_tone --corner typical``.
It takes about 100 minutes of CPU on one core, so no sign-off row uses it
and CI does not run it. The bench writes the codes of every clock to
``long_tone_codes.txt`` in its run folder, and
``python3 -m benches.long_tone --codes FILE`` measures a saved record again
without simulating. ``--table`` with the run's ``table.txt`` also repeats the
charge fit of the first integrator. Copy both files elsewhere if you want to
keep them, because the next run of the bench empties its folder.

The bench prints these figures:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``sndr_750k_db``, ``sndr_1300k_db``
     - SNDR of the transistor codes in each band, Hann window
   * - ``sndr_750k_rect_db``, ``sndr_1300k_rect_db``
     - the same with the rectangular window, for comparison only
   * - ``sndr_750k_low_db``, ``sndr_750k_high_db``
     - lowest and highest 750 kHz figure over eleven records that start 0 to
       40 clocks earlier (with ``_rect`` for the rectangular window)
   * - ``floor_750k_dbc``
     - mean power per bin from bin 2 to 15, tone lobe excluded, relative to
       the tone
   * - ``v1_residual_pct``, ``v1_rest_pct``
     - rms charge error of the first integrator per clock, in level steps,
       before and after the inter-symbol terms (DAC1 inter-symbol error)
   * - ``v1_residual_limit_750k_db``, ``v1_rest_limit_750k_db``
     - SNDR in 750 kHz that each error alone would leave, were it added at
       the input
   * - ``ideal_...``
     - the same figures of the ideal loop, noise transfer function
       (1 - z^-1)^2 with an eight-level quantizer, driven by the same tone
       sampled at the rising clock edges

The SNDR is measured in ``lullwake/spectrum.py``. The Hann window spreads the
tone over its bin and one bin on each side, which count as signal. Dc and
bin 1 are left out, and the noise of the remaining bins of the band is scaled
to every bin of the band except the tone's. The 750 kHz band holds bins 1 to
15 of the 48.8 kHz grid and the 1.3 MHz band bins 1 to 26.

The rectangular window read a floor that the loop does not have
----------------------------------------------------------------

The first long tone of the transistor modulator at typical read 56.5 dB SNDR
in 750 kHz and 53.5 dB in 1.3 MHz, against 76.0 and 63.2 dB for an ideal
loop of the same length. Its in-band spectrum was a flat floor at about
-68 dBc a bin, while above 3 MHz it followed the ideal loop. A 256-clock
record showed -56.3 dBc a 195 kHz bin.

Cause: the measurement, not the circuit. With a rectangular window the DFT
sees the record as periodic, and a delta-sigma record whose two ends do not
join carries a step at the seam. The step spreads the shaped noise, which is
some 60 dB above the in-band noise near fs/2, evenly over every bin. The
leaked level depends only on the seam, so it is flat, it rises as the square
of 1/N (12 dB from 1024 to 256 points, where a true white floor would rise
6 dB), and it changes from record to record. The ideal loop escaped it only
because its codes repeat almost exactly every 1024 clocks once it has
settled, so its seam is small. Started at another phase of the same tone
(1.0 rad), the ideal loop itself reads 47.5 dB with the rectangular window
and 78.0 dB with the Hann window (``tests/test_spectrum.py``).

Fix: ``lullwake/spectrum.py`` measures with a Hann window. Its side lobes fall
faster than the shaped noise rises, so nothing leaks from above the band. The
same transistor record then reads 70.2 dB in 750 kHz:

.. list-table:: Long tone at typical, same transistor record, two windows
   :header-rows: 1

   * - figure
     - Hann
     - rectangular
   * - SNDR in 750 kHz, transistors
     - 70.20 dB
     - 56.52 dB
   * - SNDR in 1.3 MHz, transistors
     - 61.14 dB
     - 53.46 dB
   * - SNDR in 750 kHz, record started 0 to 40 clocks earlier
     - 69.93 to 70.20 dB
     - 45.01 to 56.73 dB
   * - mean floor, bins 2 to 15
     - -81.66 dBc
     - -68.07 dBc
   * - SNDR in 750 kHz and 1.3 MHz, ideal loop
     - 73.31 dB, 65.30 dB
     - 76.72 dB, 64.03 dB

The rectangular figures reproduce the first run's 56.5 dB, 53.5 dB and
-68 dBc. With the Hann window the transistor loop is 3.1 dB below the ideal
loop in 750 kHz and 4.2 dB below it in 1.3 MHz, and the next section
accounts for most of that gap.

DAC1 inter-symbol error
-----------------------

A unit whose turn-on and turn-off edges are not equally late puts a charge
error into the first integrator on every transition, whichever its
direction. The error follows the number of units that switch, so the noise
transfer function does not shape it. In this differential DAC the p side of a
unit follows the flip-flop's q output and the n side follows qn. Each
transition moves one side of a unit to VREFP and the other to VREFN, so the
drivers' own rise and fall delays cancel. What is left is the skew of the
flip-flop outputs: the error per transition is proportional to
(t(q fall) + t(qn rise)) - (t(q rise) + t(qn fall)). A delay that grows with
the number of units switching at once, such as droop of the gated supply
(vddg), adds a term in step times \|step\|.

The ``dac_isi`` bench measures this directly. It drives the real flip-flops,
clock buffer, gated supply and drivers with the ideal loop's codes of the long
tone (bench sources in place of the comparators), loads the gate lines with
both DACs and their wire loads, and holds both DACs' outputs at vcm with
bench sources that only probe the current. Each clock's charge is fitted to
the last three codes, and the residual to the terms below. The long tone's
own record gives the same fit on the running loop: the charge of each clock
comes from C1 times the step of V1 between samples, with the input's charge,
its quadrature and V1 itself (OTA1's finite gain) taken out first.

.. list-table:: DAC1 charge error at typical, in level steps
   :header-rows: 1

   * - term
     - dac_isi, DAC1 alone
     - long tone, running loop
   * - rms residual of the linear fit
     - 0.107%
     - 0.170%
   * - rms after the terms below
     - 0.003%
     - 0.115%
   * - \|step\|
     - -0.128%
     - -0.124%
   * - step \|step\|
     - -0.086%
     - -0.082%
   * - (count - 3.5) \|step\|
     - -0.002%
     - -0.009%
   * - SNDR in 750 kHz that the residual alone would leave
     -
     - 73.9 dB, and 94.4 dB after the terms

Both fits agree, and the in-band part of the running loop's error is almost
all in the two ISI terms. Added to the ideal loop's 73.3 dB, a 73.9 dB limit
gives 70.6 dB, close to the 70.2 dB measured. Through the codes of the long
tone the \|step\| term alone limits the 750 kHz SNDR at 74.6 dB and the
step \|step\| term alone at 77.5 dB. DAC2 shows the same terms (0.107%),
which the second integrator's gain shapes away.

The edges come from the dac_step deck with the times printed (a copy of the
bench's deck, run by hand). After the falling clock edge of the full-scale
step, q rises in 288 ps and falls in 260 ps, and qn falls in 357 ps and rises
in 315 ps, because qn is an inverter on q and q's pull-up is a stack of two
1 um PMOS. That gives (260 + 315) - (288 + 357) = -70 ps. The make edges of the
four transitions are 936 ps (p side to VREFP), 904 ps (n side to VREFN),
803 ps (p side to VREFN) and 946 ps (n side to VREFP), -91 ps in the same sum
with the droop of that step (vddg falls to 1.053 V).

An open-loop integrator run failed
----------------------------------

A first version of ``dac_isi`` also fed the same codes into integrator 1 with
OTA1 and the tone at its input. V1 settled at -0.55 V and, with the hold
codes balanced, at -1.0 V. The integrator saturates while the op-amps start,
before the quantizer's delayed start ends, and fixed codes cannot pull it
back as the loop does. The mode was dropped, and the fit on the long tone's
record took its place.

A driver fix that stopped the slow tone
---------------------------------------

Two runs of ``dac_isi`` on modified copies of the quantizer split the terms
(130 clocks each, typical). With vddg tied to VDD through 1 mohm, a probe
that the product circuit does not have, the step \|step\| term fell from
-0.086% to -0.006% while the \|step\| term stayed at -0.133%, so the first
comes from vddg's droop and the second from the flip-flop. With q's pull-up
stack at 2 um instead of 1 um, the \|step\| term went to +0.063%, past zero.

The fix that was tried, in ``quantizer_dff`` and ``quantizer_driver``
(commit c8736e8):

- The two PMOS of q's pull-up stack (xm15, xm16) are 1.5 um wide, so that
  the skew sum of q and qn is near zero.
- Each DAC driver carries a 1 pF cap_cmim from vddg to ground, 9 pF in all
  with the 2 pF of ``quantizer_power``. With 1 pF alone the term went from
  -0.086% to -0.047%, and vddg's lowest point in the run from 1.132 V to
  1.156 V.

.. list-table:: Tried circuit at typical, schematic
   :header-rows: 1

   * - figure
     - before
     - after
   * - DAC1 rms charge residual, dac_isi
     - 0.107%
     - 0.034%
   * - \|step\| term
     - -0.128%
     - -0.019%
   * - step \|step\| term
     - -0.086%
     - -0.047%
   * - dac_step gate gap (row: at least 0 ps)
     - 296.1 ps
     - 285.8 ps
   * - dac_step clock to gate, mean (min to max)
     - 0.897 ns (0.803 to 0.946)
     - 0.863 ns (0.807 to 0.914)
   * - dac_step DAC1 current delay
     - 1.548 ns
     - 1.510 ns
   * - quantizer_tran threshold error, and with 3 mismatch samples
     -
     - 2.00 mV, 6.22 to 10.65 mV
   * - quantizer_tran supply current
     -
     - 236.8 uA

The fix is not in the circuit. The long tone on it stopped at 10.55 us
(clock 525 of 1124) with "Timestep too small" on node vdd, after
singular-matrix warnings on an internal node of a DAC2 segment
(``xint2.xdac.xrp1_28``), and the tone bench at the slow corner stopped the
same way at 0.99 us, while the earlier drivers had run both. Commit 4369533
takes the change back, so the drivers and flip-flops are those of 0b54e99
and the DAC inter-symbol error stays at the size given above. Cause not
found: each half of the change alone (the pull-up, the decoupling) ran all
400 clocks of the slow tone, as did the circuit of 0b54e99, with the tone
amplitude at -5.99 dBFS and the active current at 1.113 to 1.115 mA in every
run. Only the two together stop, so the next attempt should start from
one half and rerun the long tone and the tone bench at every corner. Until a version of the fix runs every sign-off transient, the model
must carry the two ISI terms (\|step\| -0.13% and step \|step\| -0.09% of
a level step at typical) if it is to be held against the transistors within
2 dB.

Runs
----

Every run below is at the typical corner except the pd bench, with the first
integrator extracted in the whole-modulator runs and every other block a
schematic. The dac_isi variants and the dac_step copy were run by hand on
modified copies of the circuits, with the header and cell netlist of a
``signoff sim`` run of the same bench.

.. list-table::
   :header-rows: 1

   * - run
     - commit
     - CPU
     - result
   * - ``signoff sim signoff/lullwake.toml long_tone``
     - 22665bb (circuits of 0b54e99)
     - 96 min
     - 70.20 dB and 61.14 dB (Hann), 56.52 dB and 53.46 dB (rectangular),
       TRIM1 6, TRIM2 7
   * - ``python3 -m benches.long_tone --codes`` and ``--table`` on that run
     - 327cd63
     - seconds
     - record-start spread, charge fit (its table was later overwritten)
   * - ``signoff sim signoff/lullwake.toml dac_isi``, 180 clocks
     - 54a691d
     - 17 min
     - residual 0.107%, \|step\| -0.128%, step \|step\| -0.086%
   * - ``dac_isi`` open-loop integrator mode, two runs
     - 54a691d and a working copy
     - 24 and 26 min
     - failed, V1 saturated
   * - ``signoff sim signoff/lullwake.toml dac_step``
     - 0b54e99
     - 3.8 min
     - gate gap 296.1 ps, DAC1 delay 1.548 ns
   * - dac_step deck with the edge times printed, by hand
     - 0b54e99
     - 4.6 min
     - q and qn edges, make edges, vddg 1.053 V
   * - dac_isi variants, 130 clocks, by hand
     - 30d5272 with the change
     - 17 min each
     - vddg tied, 2 um pull-up, 2 um pull-up with 1 pF
   * - ``signoff sim signoff/lullwake.toml dac_isi``, 130 clocks
     - c8736e8
     - 14.5 min
     - residual 0.034%, \|step\| -0.019%, step \|step\| -0.047%
   * - ``signoff sim signoff/lullwake.toml dac_step``
     - c8736e8
     - 4.0 min
     - gate gap 285.8 ps, DAC1 delay 1.510 ns
   * - ``signoff sim signoff/lullwake.toml quantizer_tran``
     - c8736e8
     - 23 min
     - threshold error 2.00 mV, 6.22 to 10.65 mV with mismatch, 236.8 uA
   * - ``signoff sim signoff/lullwake.toml pd --corner fast``
     - c8736e8
     - 3.6 min
     - 0.699 uA (quantizer 0.492 uA), no mid-level nodes
   * - ``signoff sim signoff/lullwake.toml long_tone``
     - c8736e8
     - 46 min
     - stopped at 10.55 us, timestep too small
   * - ``signoff sim signoff/lullwake.toml tone --corner slow``
     - e856837 (with c8736e8)
     - 4 min
     - stopped at 0.99 us, timestep too small
   * - ``signoff sim signoff/lullwake.toml tone --corner slow`` on copies
     - 4496c0d with 0b54e99's quantizer, the pull-up alone, the decoupling
       alone
     - 47 min each
     - all 400 clocks: -5.990, -5.995 and -5.990 dBFS, 1.113, 1.115 and
       1.115 mA, in that order
   * - ``signoff sim signoff/lullwake.toml wake``
     - c8736e8
     - 19 min
     - 0.446% FS, static error -0.032% FS
