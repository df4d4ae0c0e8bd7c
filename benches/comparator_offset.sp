* comparator offset over 21 mismatched comparators

* supplies and references
vsup supply 0 {vdd}
rsup supply vdd 0.5
vbias biassupply 0 {vdd}
vrefpsrc refpsrc 0 {vrefp}
rrefp refpsrc vrefp 2
vrefnsrc refnsrc 0 {vrefn}
rrefn refnsrc vrefn 2
vpd pd 0 0

* clock, 41 rising edges from 25 ns
vclk clksrc 0 pulse(0 {vdd} 25n 100p 100p 9.9n 20n 41)
rclk clksrc clk 50

* overdrive against each comparator's own taps, -28.5 to +30 mV in 1.5 mV steps a clock
vover over 0 pwl(0 -28.5m 17n -28.5m
+ 17.2n -28.5m 37n -28.5m 37.2n -27m 57n -27m 57.2n -25.5m 77n -25.5m 77.2n -24m 97n -24m
+ 97.2n -22.5m 117n -22.5m 117.2n -21m 137n -21m 137.2n -19.5m 157n -19.5m 157.2n -18m 177n -18m
+ 177.2n -16.5m 197n -16.5m 197.2n -15m 217n -15m 217.2n -13.5m 237n -13.5m
+ 237.2n -12m 257n -12m 257.2n -10.5m 277n -10.5m 277.2n -9m 297n -9m 297.2n -7.5m 317n -7.5m
+ 317.2n -6m 337n -6m 337.2n -4.5m 357n -4.5m 357.2n -3m 377n -3m 377.2n -1.5m 397n -1.5m
+ 397.2n 0m 417n 0m 417.2n 1.5m 437n 1.5m 437.2n 3m 457n 3m 457.2n 4.5m 477n 4.5m
+ 477.2n 6m 497n 6m 497.2n 7.5m 517n 7.5m 517.2n 9m 537n 9m 537.2n 10.5m 557n 10.5m
+ 557.2n 12m 577n 12m 577.2n 13.5m 597n 13.5m 597.2n 15m 617n 15m 617.2n 16.5m 637n 16.5m
+ 637.2n 18m 657n 18m 657.2n 19.5m 677n 19.5m 677.2n 21m 697n 21m 697.2n 22.5m 717n 22.5m
+ 717.2n 24m 737n 24m 737.2n 25.5m 757n 25.5m 757.2n 27m 777n 27m 777.2n 28.5m 797n 28.5m
+ 797.2n 30m 817n 30m)

* ladder and bias reference, as in the quantizer
xladder vrefp vrefn tap5 tap6 tap7 vcm tap9 tap10 tap11 pd vdd 0 ladder
ibn biassupply ibn {ibias}
xmbias ibn ibn 0 0 sg13_lv_nmos w=4u l=1u ng=2

* three comparators on each threshold, each driven through 50 ohm a side
bsp0 sp0 0 v = v(vcm) + 0.5*(v(tap5) - v(tap11) + v(over))
bsn0 sn0 0 v = v(vcm) - 0.5*(v(tap5) - v(tap11) + v(over))
rip0 sp0 inp0 50
rin0 sn0 inn0 50
xq0a inp0 inn0 tap5 tap11 clk ibn q0a pd vdd 0 comparator
xcq0a q0a 0 cparasitic c=5f
xq0b inp0 inn0 tap5 tap11 clk ibn q0b pd vdd 0 comparator
xcq0b q0b 0 cparasitic c=5f
xq0c inp0 inn0 tap5 tap11 clk ibn q0c pd vdd 0 comparator
xcq0c q0c 0 cparasitic c=5f
bsp1 sp1 0 v = v(vcm) + 0.5*(v(tap6) - v(tap10) + v(over))
bsn1 sn1 0 v = v(vcm) - 0.5*(v(tap6) - v(tap10) + v(over))
rip1 sp1 inp1 50
rin1 sn1 inn1 50
xq1a inp1 inn1 tap6 tap10 clk ibn q1a pd vdd 0 comparator
xcq1a q1a 0 cparasitic c=5f
xq1b inp1 inn1 tap6 tap10 clk ibn q1b pd vdd 0 comparator
xcq1b q1b 0 cparasitic c=5f
xq1c inp1 inn1 tap6 tap10 clk ibn q1c pd vdd 0 comparator
xcq1c q1c 0 cparasitic c=5f
bsp2 sp2 0 v = v(vcm) + 0.5*(v(tap7) - v(tap9) + v(over))
bsn2 sn2 0 v = v(vcm) - 0.5*(v(tap7) - v(tap9) + v(over))
rip2 sp2 inp2 50
rin2 sn2 inn2 50
xq2a inp2 inn2 tap7 tap9 clk ibn q2a pd vdd 0 comparator
xcq2a q2a 0 cparasitic c=5f
xq2b inp2 inn2 tap7 tap9 clk ibn q2b pd vdd 0 comparator
xcq2b q2b 0 cparasitic c=5f
xq2c inp2 inn2 tap7 tap9 clk ibn q2c pd vdd 0 comparator
xcq2c q2c 0 cparasitic c=5f
bsp3 sp3 0 v = v(vcm) + 0.5*(v(vcm) - v(vcm) + v(over))
bsn3 sn3 0 v = v(vcm) - 0.5*(v(vcm) - v(vcm) + v(over))
rip3 sp3 inp3 50
rin3 sn3 inn3 50
xq3a inp3 inn3 vcm vcm clk ibn q3a pd vdd 0 comparator
xcq3a q3a 0 cparasitic c=5f
xq3b inp3 inn3 vcm vcm clk ibn q3b pd vdd 0 comparator
xcq3b q3b 0 cparasitic c=5f
xq3c inp3 inn3 vcm vcm clk ibn q3c pd vdd 0 comparator
xcq3c q3c 0 cparasitic c=5f
bsp4 sp4 0 v = v(vcm) + 0.5*(v(tap9) - v(tap7) + v(over))
bsn4 sn4 0 v = v(vcm) - 0.5*(v(tap9) - v(tap7) + v(over))
rip4 sp4 inp4 50
rin4 sn4 inn4 50
xq4a inp4 inn4 tap9 tap7 clk ibn q4a pd vdd 0 comparator
xcq4a q4a 0 cparasitic c=5f
xq4b inp4 inn4 tap9 tap7 clk ibn q4b pd vdd 0 comparator
xcq4b q4b 0 cparasitic c=5f
xq4c inp4 inn4 tap9 tap7 clk ibn q4c pd vdd 0 comparator
xcq4c q4c 0 cparasitic c=5f
bsp5 sp5 0 v = v(vcm) + 0.5*(v(tap10) - v(tap6) + v(over))
bsn5 sn5 0 v = v(vcm) - 0.5*(v(tap10) - v(tap6) + v(over))
rip5 sp5 inp5 50
rin5 sn5 inn5 50
xq5a inp5 inn5 tap10 tap6 clk ibn q5a pd vdd 0 comparator
xcq5a q5a 0 cparasitic c=5f
xq5b inp5 inn5 tap10 tap6 clk ibn q5b pd vdd 0 comparator
xcq5b q5b 0 cparasitic c=5f
xq5c inp5 inn5 tap10 tap6 clk ibn q5c pd vdd 0 comparator
xcq5c q5c 0 cparasitic c=5f
bsp6 sp6 0 v = v(vcm) + 0.5*(v(tap11) - v(tap5) + v(over))
bsn6 sn6 0 v = v(vcm) - 0.5*(v(tap11) - v(tap5) + v(over))
rip6 sp6 inp6 50
rin6 sn6 inn6 50
xq6a inp6 inn6 tap11 tap5 clk ibn q6a pd vdd 0 comparator
xcq6a q6a 0 cparasitic c=5f
xq6b inp6 inn6 tap11 tap5 clk ibn q6b pd vdd 0 comparator
xcq6b q6b 0 cparasitic c=5f
xq6c inp6 inn6 tap11 tap5 clk ibn q6c pd vdd 0 comparator
xcq6c q6c 0 cparasitic c=5f

.save v(clk) v(over) v(vdd) v(q0a) v(q0b) v(q0c) v(q1a) v(q1b) v(q1c) v(q2a) v(q2b) v(q2c) v(q3a) v(q3b) v(q3c) v(q4a) v(q4b) v(q4c) v(q5a) v(q5b) v(q5c) v(q6a) v(q6b) v(q6c)
.options reltol=1e-3
.tran 1n 840n

.control
run
meas tran vhigh find v(vdd) at=20n
let half = vhigh/2

* offset of each comparator from its first clock deciding high
* The overdrive rises 1.5 mV a clock, so the offset lies between the last low and the
* first high decision. A comparator that never decides high, or decides high at the
* first clock, is outside the -28.5 to +30 mV window and reads 99 mV.
let offsets = vector(21)
let n = 0
foreach name q0a q0b q0c q1a q1b q1c q2a q2b q2c q3a q3b q3c q4a q4b q4c q5a q5b q5c q6a q6b q6c
  meas tran first find v($name) at=34n
  meas tran last find v($name) at=834n
  meas tran tflip when v($name)=half rise=1 td=35n
  let clocks = floor((tflip - 25n) / 20n)
  let offset = -29.25 + 1.5 * clocks
  if first > half or last < half or tflip < 35n
    let offset = 99
  end
  let offsets[n] = offset
  let n = n + 1
end
let rms = sqrt(mean(offsets * offsets))
let worst = vecmax(abs(offsets))
let center = mean(offsets)
print offsets[0] offsets[3] offsets[6] offsets[9] offsets[12] offsets[15] offsets[18]
echo "offset_sigma_mv = $&rms"
echo "offset_mean_mv = $&center"
echo "offset_worst_mv = $&worst"
.endc
.end
