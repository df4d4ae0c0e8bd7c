# lullwake

lullwake is a second-order continuous-time delta-sigma modulator IP in IHP SG13G2 for the low-IF receiver of a battery-powered sub-GHz radio. It samples at 50 MHz, converts a 500 kHz IF channel in a 750 kHz band and a 1.2 MHz channel in a 1.3 MHz band with one loop, and wakes from power-down within 3 us. The loop filter is a cascade of two active-RC integrators with distributed feedback from two NRZ resistor DACs. Switched cap_cmim banks with a static 4-bit trim code per integrator correct the RC product for process spread, and a resistor Rz in series with the second integrator's capacitor gives the direct path that absorbs the quantizer's half-period delay, so the noise transfer function is (1 - z^-1)^2. The quantizer is a 3-bit flash of seven StrongARM comparators on an rppd ladder.

## Block diagram

```
          R1 (40k)       C1 bank (TRIM1)           R2 (20k)   C2 bank (TRIM2) + Rz
 VINP/N --/\/\--+--[ ota1 ]--+-- V1 --/\/\--+--[ ota2 ]--+-- V2 --> 7 StrongARM comparators
                |  integrator1              |  integrator2           on an rppd ladder (VREFP..VREFN)
            dac1 (7 x 210k)              dac2 (7 x 193k)                  |  CLK rise: decide
                ^                             ^                           v
                +------------- NRZ, thermometer D[6:0] <-- 7 flip-flops, CLK fall
 IBIAS -> bias mirrors (PD)        CLK -> clock buffer (gated supply in PD)
```

## Results

Figures from the whole sign-off run that `.ci/run` made on a clean clone (`signoff run signoff/lullwake.toml`), on the schematic with estimated wire loads; no block is drawn and the model is not built yet. Open rows are listed, with their reasons, in `signoff/pending`.

| row | limit | typical | slow | fast | state |
|---|---|---|---|---|---|
| tone amplitude, -6 dBFS 500 kHz (tone_typical, tone_corners) | -6.5 to -5.5 dBFS | -5.75 dBFS | stopped at 91 ns | -5.76 dBFS | met at typical, open at slow |
| active current from VDD, VREFP, VREFN | at most 1.7 mA, typical | 0.940 mA | | | met |
| power-down current, clock stopped | at most 2 uA, fast | | | 0.724 uA | met |
| first integrator unity-gain error, trim held (worst of six points) | at most 8% | 2.31% | 3.88% | 2.34% | met |
| wake, 64-clock mean 3 to 4.5 us after PD | at most 1% FS | 1.34% FS | 1.79% FS | 1.34% FS | not met |
| first op-amp phase margin, all TRIM1 codes | at least 55 deg | not measured | 73.6 deg | 66.4 deg | open |
| second op-amp phase margin, all TRIM2 codes | at least 45 deg | not measured | 73.9 deg | 68.6 deg | open |
| CMFB phase margin, both op-amps | at least 45 deg | not measured | 53.8 deg | 49.0 deg | open |
| SNDR in 750 kHz and 1.3 MHz, model agreement | 60 dB, 52 dB, 0.3 dB | | | | model not built |
| logic bench, reset, slack, routing | | | | | logic not built |

At the typical corner the loops bench stopped at code 11 in this run, because the log check then counted a singular-matrix warning during gmin stepping as a failed simulation; rerun with the corrected check (`signoff sim signoff/lullwake.toml loops --corner typical`), it reaches code 15, whose operating point stalls past the bench's 300 s session limit. The typical tone run was failed by the same check after it had finished; its table reads the -5.75 dBFS and 0.940 mA given here. The planted fault ties the ladder's string switch on (`tests/faults/ladder_switch_tied_on.patch`); in a patched copy the power-down bench at fast reads 87.6 uA against 2 uA. In the sign-off run above the patched run was counted as a crash by the same over-strict log check, which is now corrected.

## Pins

| pin | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| VINP, VINN | analog in | 0.6 V common mode, 0.8 V differential peak full scale, 40 kohm to a virtual ground |
| VREFP, VREFN | reference in | 0.9 V and 0.3 V, feed both DACs and the ladder |
| IBIAS | bias in | 10 uA into the pin, always on |
| CLK | digital in | 50 MHz |
| PD | digital in | power-down, active high, asynchronous |
| TRIM1[3:0], TRIM2[3:0] | digital in | static capacitor-bank codes, C = (0.64 + 0.045 code) of design |
| D[6:0] | digital out | thermometer code, valid after the falling clock edge, cleared in PD |

The output code is the count of ones in D[6:0]; k ones stand for (2k - 7)/7 of full scale. The binary output DOUT[2:0] and the READY flag of the logic block are not built yet.

## Using the IP

The circuits are hand-written SPICE for ngspice 45 on the kit at `$PDK_ROOT/ihp-sg13g2`. Each block is one file in `circuits/`; `circuits/lullwake.sp` is the top. The project needs these tools on the path:

- `ngspice` 45 with the kit's OSDI models,
- `signoff`, the sign-off command, which judges every bench against the specification's limits; only `SIGNOFF PASS` on its last line is signed off, and `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`,
- Python 3.11 with numpy, scipy, matplotlib and pytest (`make setup` installs them).

Run the main job, the -6 dBFS 500 kHz tone through the whole modulator on transistors at the typical corner:

    make setup
    make tone

Run the tests of the measurement code:

    make test

`.ci/run` installs what it needs, runs `make test`, then `signoff run` on every configuration in `signoff/` and prints the pending list. A whole sign-off run took 65 minutes on 8 cores; start it in the background and read `build/signoff/lullwake/report.json`.

## Benches

Every bench drives the modulator through the same sources: VDD through 0.5 ohm, VREFP and VREFN through 2 ohm, the input through 50 ohm per side, the clock with 100 ps edges through 50 ohm, PD and the trim pins through 1 kohm, 10 fF on each D pin, and IBIAS from a current source with 10 Mohm and 1 pF across it.

| bench | kind | what it prints |
|---|---|---|
| tone | trim search, then 400 clocks of the whole modulator with a -6 dBFS 500 kHz tone | sine-fit amplitude over clocks 100 to 399, supply current, peak V1 and V2 |
| wake | trim search, PD high for 0.5 us, then 4.5 us with a dc input at half full scale | worst 64-clock mean error from 3.0 to 4.5 us after release, static error |
| ugf | trim search at 27 C and 1.2 V, then the first integrator's unity-gain frequency at the row's temperature and supply | error against 3.183 MHz, chosen TRIM1 code |
| loops | both op-amps' loop gain in their integrators at all 16 codes, and the CMFB loops | lowest phase margins |
| pd | PD high, clock stopped | current of VDD, VREFP and VREFN, each block's current, logic nodes left between 10% and 90% of VDD |
| coefficients | one-clock DAC pulse into the transistor integrators | sampled pulse response l[1] to l[5] |
| block benches | ota1_ol, ota2_ol, bias_op, comparator_tran, quantizer_tran, dac_step, bank_ron, leakage | block figures |

The trim search picks, for each bank, the code whose unity-gain frequency is closest to design at 27 C and 1.2 V for the corner's process, and fails if it picks code 0 or 15. With the clock stopped the loop is open, so a bench-only servo (a 1 mS transconductance behind a 1 s low-pass) holds each integrator's differential dc point; it leaves the common mode alone and is negligible above a few hertz.

## Documents

- `doc/datasheet.rst`: operating conditions, modulator and block figures, and the main curves (`doc/tone_typical.png`, `doc/trim_search.png`, generated by `tools/plots.py` from the sign-off run's tone folders).
- `doc/design_review.rst`: the review of the plan, with the run that covers each case.
- `doc/design_notes.rst`: failures met during design, with cause and fix.
- `doc/run_time.rst`: CPU time of each bench at each corner.

Test methods follow "Performance characteristics & evaluation of an Analog-to-Digital Converter for RF applications" (master thesis, Graz University of Technology, 2012), section 4.1, which uses the IEEE 1241 three-parameter sine fit.
