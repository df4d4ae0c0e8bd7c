# lullwake

lullwake is a second-order continuous-time delta-sigma modulator IP in IHP SG13G2 for the low-IF receiver of a battery-powered sub-GHz radio. It samples at 50 MHz, converts a 500 kHz IF channel in a 750 kHz band and a 1.2 MHz channel in a 1.3 MHz band with one loop, and wakes from power-down within 3 us. The loop filter is a cascade of two active-RC integrators with distributed feedback from two NRZ resistor DACs. Switched cap_cmim banks with a static 4-bit trim code per integrator correct the RC product for process spread, and a resistor Rz in series with the second integrator's capacitor gives the direct path that absorbs the quantizer's half-period delay, so the noise transfer function is (1 - z^-1)^2. The quantizer is a 3-bit flash of seven comparators on an rppd ladder, each a static preamplifier in front of a StrongARM latch. The first integrator is drawn; every other block is a schematic.

## Block diagram

```
          R1 (40k)       C1 bank (TRIM1)           R2 (20k)   Rz (17.55k) + C2 bank (TRIM2)
 VINP/N --/\/\--+--[ ota1 ]--+-- V1 --/\/\--+--[ ota2 ]--+-- V2 --> 7 preamplifiers + StrongARM latches
                |  integrator1 (drawn)      |  integrator2           on an rppd ladder (VREFP..VREFN)
            dac1 (7 x 210k)              dac2 (7 x 187k)                  |  CLK rise: decide
                ^                             ^                           v
                +------------- NRZ, thermometer D[6:0] <-- 7 flip-flops, CLK fall
 IBIAS -> bias mirrors (PD)        CLK -> clock buffer (gated supply in PD)
```

## Results

Figures from the whole sign-off run that `.ci/run` made on a clean clone on 2026-12-21 (commit 8a16209; `signoff run signoff/lullwake.toml` and `signoff run signoff/integrator1.toml`). The first integrator (OTA1, both capacitor banks, R1 and DAC1) is simulated from its extracted layout, every other block from its schematic; the model is not built yet. The lullwake run ended SIGNOFF OPEN: every row that failed stands in `signoff/pending` with its reason. The integrator1 run ended SIGNOFF PASS. The whole `.ci/run` took 59.4 minutes on 8 cores.

| row | limit | typical | slow | fast | state |
|---|---|---|---|---|---|
| tone amplitude, -6 dBFS 500 kHz (tone_typical, tone_corners) | -6.5 to -5.5 dBFS | -6.00 dBFS | -5.99 dBFS | -6.00 dBFS | met |
| active current from VDD, VREFP, VREFN | at most 1.7 mA, typical | 1.274 mA | | | met |
| power-down current, clock stopped | at most 2 uA, fast | | | 0.699 uA | met |
| first integrator unity-gain error, trim held (worst of six points) | at most 8% | 3.09% | 4.18% | 2.88% | met |
| wake, 64-clock mean 3 to 4.5 us after PD | at most 1% FS | 0.446% FS | 0.446% FS | 0.446% FS | met |
| first op-amp phase margin, all TRIM1 codes, extracted | at least 55 deg | 68.9 deg | 67.9 deg | 66.6 deg | met |
| second op-amp phase margin, all TRIM2 codes | at least 45 deg | 70.7 deg | 73.6 deg | 67.8 deg | met |
| CMFB phase margin, both op-amps | at least 45 deg | 59.9 deg | 55.7 deg | 50.0 deg | met |
| SNDR in 750 kHz and 1.3 MHz, model agreement | 60 dB, 52 dB, 0.3 dB | | | | model not built |
| logic bench, reset, slack, routing | | | | | logic not built |

After PD falls the quantizer holds its clock, flip-flops and DAC switches for about 200 ns, until its preamplifiers are biased and the op-amps have started; without that hold the slow tone run stopped at its first clock edge (`doc/design_notes.rst`).

The project's own rows, from the same run:

| row | limit | typical | slow | fast | state |
|---|---|---|---|---|---|
| running-loop threshold error, -2 dBFS 1.2 MHz tone | at most 15 mV | 13.36 mV | 7.20 mV | 9.96 mV | met |
| quantizer threshold error, V2 from integrator 2 | at most 15 mV | 2.00 mV | 3.82 mV | 5.54 mV | met |
| the same, 3 mismatch samples a corner | at most 15 mV | 10.65 mV | 9.01 mV | 12.52 mV | met |
| comparator offset, rms of 21 comparators, 2 samples | at most 10 mV | 3.75 mV | | | met |
| comparator decision time, 1 mV | at most 3 ns, slow | | 1.031 ns | | met |
| DAC gate gap, break before make | at least 0 ps | 296 ps | 429 ps | 214 ps | met |
| OTA1 offset sigma, 100 samples | at most 0.37 mV | 0.283 mV | | | met |
| OTA1 GBW with its load | at least 150 MHz | 447 MHz | 553 MHz | 413 MHz | met |
| OTA1 phase margin at codes 0 and 15 | at least 60 deg | 73.6 deg | 74.4 deg | 69.6 deg | met |
| OTA1 gain at 1 kHz | at least 60 dB | 67.2 dB | 70.3 dB | 63.7 dB | met |
| OTA1 input noise at 500 kHz | at most 15 nV/rtHz | 7.19 | 6.01 | 8.27 | met |
| OTA1 supply current | at most 430 uA, typical | 422 uA | | | met |
| static error at half full scale, 10 mismatch samples a corner | at most 0.446% FS | 0.164% FS | 0.184% FS | 0.141% FS | met |
| static error without mismatch | at most 0.10% FS | 0.039% FS | 0.018% FS | 0.063% FS | met |
| loop coefficients l[1] to l[5], worst signed error | at most 2% | -0.79% | +4.95% (printed) | -2.41% (printed) | met at typical |
| DAC1 and DAC2 unit sigma, 10 samples | at most 0.1% | 0.150%, 0.146% | | | open |
| bank switch Ron x C, MSB | at most 1 ns | 0.129 ns | 0.637 ns | 0.059 ns | met |
| integrator1 alone: unity-gain frequency at the capacitor nearest design (TRIM1 code 8 in that run, code 7 in the present code sense), extracted | 2.32 to 3.90 MHz | 2.89 MHz | 2.45 MHz | 3.46 MHz | met |
| integrator1: DRC, LVS, extraction | | | | | pass, 3.72 pF of wiring |

In that run the typical running loop bracketed the -75 mV threshold only within 23.7 mV, so its 13.36 mV is the middle of that gap rather than a resolved offset; the other thresholds were bracketed within 1.2 to 12.8 mV.

The DAC unit sigma and the DAC1 delay budget cannot both be met with rppd units of this resistance; `doc/design_notes.rst` gives three widths. Each comparator's preamplifier draws 15 uA against the 10 uA of its budget, for more gain over the latch offset; `doc/design_notes_quantizer.rst` gives the variants that were run. OTA2 draws 506 uA at typical against its 400 uA budget (`signoff sim` of `ota2_ol`, schematic), for the loop coefficients; both stand in `signoff/pending`. The planted faults are caught: the ladder's string switch tied on (`tests/faults/ladder_switch_tied_on.patch`) fails the power-down row, and a missing via on a bank's virtual-ground line (`tests/faults/bank_vg_via_missing.patch`) fails LVS of the drawn integrator.

## Pins

| pin | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| VINP, VINN | analog in | 0.6 V common mode, 0.8 V differential peak full scale, 40 kohm to a virtual ground |
| VREFP, VREFN | reference in | 0.9 V and 0.3 V, feed both DACs and the ladder |
| IBIAS | bias in | 10 uA into the pin, always on |
| CLK | digital in | 50 MHz |
| PD | digital in | power-down, active high, asynchronous; after it falls the quantizer holds D[6:0] at 0000000 and every DAC switch open for about 200 ns |
| TRIM1[3:0], TRIM2[3:0] | digital in | static capacitor-bank codes; code 0, the reset value of a trim register, is the largest capacitor. The schematic banks follow C = (1.32 - 0.045 code) of design. The drawn first integrator's TRIM1 steps are smaller and uneven, so its code 15 stays above 0.645 of design, and TRIM1 is set by the trim search, never computed from this law. |
| D[6:0] | digital out | thermometer code, valid after the falling clock edge, cleared in PD |

The output code is the count of ones in D[6:0]; k ones stand for (2k - 7)/7 of full scale. The binary output DOUT[2:0] and the READY flag of the logic block are not built yet. When the logic is built, the power-down bench must hold its transistor netlist with PD high and the clock stopped, within 0.6 uA at ff, 1.26 V, 85 C, and its switching current must count in the active figure.

## Using the IP

The circuits are hand-written SPICE for ngspice 45 on the kit at `$PDK_ROOT/ihp-sg13g2`. Each block is one file in `circuits/`; `circuits/lullwake.sp` is the top. `layout/integrator1.py` draws the first integrator with KLayout's Python API and the kit's PCells into `build/gds/`. The project needs these tools on the path:

- `ngspice` 45 with the kit's OSDI models,
- `klayout` 0.30 with the kit's technology (`make layout` sets `KLAYOUT_PATH`),
- `signoff`, the sign-off command, which judges every bench against the specification's limits and runs DRC, LVS and extraction of the drawn cell; only `SIGNOFF PASS` on its last line is signed off, and `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`,
- Python 3.11 with numpy, scipy, matplotlib and pytest (`make setup` installs them).

Run the main job, the -6 dBFS 500 kHz tone through the whole modulator on transistors at the typical corner:

    make setup
    make layout
    make tone

Run the tests of the measurement code:

    make test

`.ci/run` installs what it needs, runs `make test`, draws the layout, then runs `signoff run` on every configuration in `signoff/` (`integrator1.toml` checks the drawn integrator alone, `lullwake.toml` the modulator) and prints the pending list. A whole run took 59.4 minutes on 8 cores, set by the 400-clock tone transients on the extracted first integrator and the quantizer runs behind them; `doc/run_time.rst` gives the times. `make crossings` runs each block's shortest bench at three crossed corners outside CI; `doc/crossings.rst` holds the results. `make trim-zero` runs the tone with both trim codes at 0 at slow and fast, and `make start-up` the op-amps' start-up with the banks shorted through the hold (`studies/lullwake.toml`), both outside CI; `doc/design_notes_wake.rst` holds their results.

## Benches

Every modulator bench drives the modulator through the same sources: VDD through 0.5 ohm, VREFP and VREFN through 2 ohm, the input through 50 ohm per side, the clock with 100 ps edges through 50 ohm, PD and the trim pins through 1 kohm, 10 fF on each D pin, and IBIAS from a current source with 10 Mohm and 1 pF across it. No node carries a simulator shunt.

| bench | kind | what it prints |
|---|---|---|
| tone | trim search, then 400 clocks of the whole modulator with a -6 dBFS 500 kHz tone | sine-fit amplitude over clocks 100 to 399, supply current, peak V1 and V2, the preamplifier pole of the running loop |
| loop_threshold | trim search, then 180 clocks of the whole modulator with a -2 dBFS 1.2 MHz tone | worst threshold error of the running loop over clocks 30 to 179 |
| wake | trim search, PD high for 0.5 us, then 4.5 us with a dc input at half full scale | worst 64-clock mean error from 3.0 to 4.5 us after release, signed static error, settle time (the end of the first 64-clock mean after which every mean stays within 1% FS), peak V1 and V2 in the first 30 clocks |
| ugf | trim search at 27 C and 1.2 V, then the first integrator's unity-gain frequency at the row's temperature and supply | error against 3.183 MHz, chosen TRIM1 code |
| loops | both op-amps' loop gain in their integrators at all 16 codes, and the CMFB loops | lowest phase margins |
| pd | PD high, clock stopped | current of VDD, VREFP and VREFN, each block's current, logic nodes left between 10% and 90% of VDD |
| coefficients | one-clock DAC pulse through the real flip-flop and driver into the integrators | pulse response l[1] to l[5] at the latch, signed worst error |
| quantizer_tran | V2 ramped through integrator 2's own output by a bench servo, clocked comparators | each threshold's error, kickback, preamplifier delay, clock-to-gate time |
| static_error | first integrator at dc with a bench servo, mismatch samples | input-referred static error at half full scale |
| block benches | ota1_ol, ota1_offset, ota2_ol, bias_op, comparator_tran, comparator_offset, dac_step, dac_units, bank_ron, leakage | block figures |

The trim search runs at 27 C and 1.2 V for the corner's process. TRIM1 takes the code whose unity-gain frequency is closest to 1/(2 pi R1 C1) = 3.183 MHz. TRIM2 takes the code whose slope, |imag(H2)| at 1 MHz times 1 MHz, is closest to 1/(2 pi R2 C2) = 6.523 MHz; at 1 MHz OTA2's lag cannot turn Rz's response into an imaginary part. The search fails if it picks code 0 or 15. With the clock stopped the loop is open, so a bench-only servo holds each integrator's differential dc point; it leaves the common mode alone and is negligible above a few hertz.

At -6 dBFS an ideal loop visits each outer code about once in 700 clocks, so the running loop's thresholds are measured with a -2 dBFS 1.2 MHz tone, which crosses every threshold many times in 150 clocks. The loop_threshold bench's threshold error takes V2 through the zero comparator's preamplifier pole, which it fits in the same run to the preamplifier's output while V2 is within 40 mV of zero, and brackets each threshold between the highest level decided low and the lowest decided high.

## Documents

- `doc/design_review.rst`: the reviews of the plan, with the run that covers each case.
- `doc/design_notes.rst` and `doc/design_notes_*.rst`: failures met during design, with cause and fix, by area (modulator, benches, quantizer, loop filter, layout, trim code sense and wake).
- `doc/run_time.rst`: the order of the sign-off runs and the CPU time of each bench.
- `doc/crossings.rst`: block benches at the crossed corners.
- `doc/datasheet.rst`: operating conditions and the first circuit's curves (`doc/tone_typical.png`, `doc/trim_search.png`, generated by `tools/plots.py`); `doc/integrator1.png`, the drawn first integrator, generated by `tools/layout_picture.py`.

Test methods follow "Performance characteristics & evaluation of an Analog-to-Digital Converter for RF applications" (master thesis, Graz University of Technology, 2012), section 4.1, which uses the IEEE 1241 three-parameter sine fit.
