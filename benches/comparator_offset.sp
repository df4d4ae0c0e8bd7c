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

* bias reference, as in the quantizer
ibn biassupply ibn {ibias}
xmbias ibn ibn 0 0 sg13_lv_nmos w=4u l=1u ng=2

* three ladders, each with one comparator on every threshold
* Each comparator is driven through 50 ohm a side about its own taps, which the
* sources sense through a 50 ns low-pass. Like V2 in the loop, the input then does
* not follow the taps' kickback.
xladdera vrefp vrefn tap5a tap6a tap7a vcma tap9a tap10a tap11a pd vdd 0 ladder
bsense_tap5a sense_tap5a_in 0 v = v(tap5a)
rsense_tap5a sense_tap5a_in sense_tap5a 50k
csense_tap5a sense_tap5a 0 1p
bsense_tap6a sense_tap6a_in 0 v = v(tap6a)
rsense_tap6a sense_tap6a_in sense_tap6a 50k
csense_tap6a sense_tap6a 0 1p
bsense_tap7a sense_tap7a_in 0 v = v(tap7a)
rsense_tap7a sense_tap7a_in sense_tap7a 50k
csense_tap7a sense_tap7a 0 1p
bsense_vcma sense_vcma_in 0 v = v(vcma)
rsense_vcma sense_vcma_in sense_vcma 50k
csense_vcma sense_vcma 0 1p
bsense_tap9a sense_tap9a_in 0 v = v(tap9a)
rsense_tap9a sense_tap9a_in sense_tap9a 50k
csense_tap9a sense_tap9a 0 1p
bsense_tap10a sense_tap10a_in 0 v = v(tap10a)
rsense_tap10a sense_tap10a_in sense_tap10a 50k
csense_tap10a sense_tap10a 0 1p
bsense_tap11a sense_tap11a_in 0 v = v(tap11a)
rsense_tap11a sense_tap11a_in sense_tap11a 50k
csense_tap11a sense_tap11a 0 1p
bsp_q0a sp_q0a 0 v = v(sense_vcma) + 0.5*(v(sense_tap5a) - v(sense_tap11a) + v(over))
bsn_q0a sn_q0a 0 v = v(sense_vcma) - 0.5*(v(sense_tap5a) - v(sense_tap11a) + v(over))
rip_q0a sp_q0a inp_q0a 50
rin_q0a sn_q0a inn_q0a 50
xq0a inp_q0a inn_q0a tap5a tap11a clk ibn q0a pd vdd 0 comparator
xcq0a q0a 0 cparasitic c=5f
bsp_q1a sp_q1a 0 v = v(sense_vcma) + 0.5*(v(sense_tap6a) - v(sense_tap10a) + v(over))
bsn_q1a sn_q1a 0 v = v(sense_vcma) - 0.5*(v(sense_tap6a) - v(sense_tap10a) + v(over))
rip_q1a sp_q1a inp_q1a 50
rin_q1a sn_q1a inn_q1a 50
xq1a inp_q1a inn_q1a tap6a tap10a clk ibn q1a pd vdd 0 comparator
xcq1a q1a 0 cparasitic c=5f
bsp_q2a sp_q2a 0 v = v(sense_vcma) + 0.5*(v(sense_tap7a) - v(sense_tap9a) + v(over))
bsn_q2a sn_q2a 0 v = v(sense_vcma) - 0.5*(v(sense_tap7a) - v(sense_tap9a) + v(over))
rip_q2a sp_q2a inp_q2a 50
rin_q2a sn_q2a inn_q2a 50
xq2a inp_q2a inn_q2a tap7a tap9a clk ibn q2a pd vdd 0 comparator
xcq2a q2a 0 cparasitic c=5f
bsp_q3a sp_q3a 0 v = v(sense_vcma) + 0.5*(v(sense_vcma) - v(sense_vcma) + v(over))
bsn_q3a sn_q3a 0 v = v(sense_vcma) - 0.5*(v(sense_vcma) - v(sense_vcma) + v(over))
rip_q3a sp_q3a inp_q3a 50
rin_q3a sn_q3a inn_q3a 50
xq3a inp_q3a inn_q3a vcma vcma clk ibn q3a pd vdd 0 comparator
xcq3a q3a 0 cparasitic c=5f
bsp_q4a sp_q4a 0 v = v(sense_vcma) + 0.5*(v(sense_tap9a) - v(sense_tap7a) + v(over))
bsn_q4a sn_q4a 0 v = v(sense_vcma) - 0.5*(v(sense_tap9a) - v(sense_tap7a) + v(over))
rip_q4a sp_q4a inp_q4a 50
rin_q4a sn_q4a inn_q4a 50
xq4a inp_q4a inn_q4a tap9a tap7a clk ibn q4a pd vdd 0 comparator
xcq4a q4a 0 cparasitic c=5f
bsp_q5a sp_q5a 0 v = v(sense_vcma) + 0.5*(v(sense_tap10a) - v(sense_tap6a) + v(over))
bsn_q5a sn_q5a 0 v = v(sense_vcma) - 0.5*(v(sense_tap10a) - v(sense_tap6a) + v(over))
rip_q5a sp_q5a inp_q5a 50
rin_q5a sn_q5a inn_q5a 50
xq5a inp_q5a inn_q5a tap10a tap6a clk ibn q5a pd vdd 0 comparator
xcq5a q5a 0 cparasitic c=5f
bsp_q6a sp_q6a 0 v = v(sense_vcma) + 0.5*(v(sense_tap11a) - v(sense_tap5a) + v(over))
bsn_q6a sn_q6a 0 v = v(sense_vcma) - 0.5*(v(sense_tap11a) - v(sense_tap5a) + v(over))
rip_q6a sp_q6a inp_q6a 50
rin_q6a sn_q6a inn_q6a 50
xq6a inp_q6a inn_q6a tap11a tap5a clk ibn q6a pd vdd 0 comparator
xcq6a q6a 0 cparasitic c=5f

xladderb vrefp vrefn tap5b tap6b tap7b vcmb tap9b tap10b tap11b pd vdd 0 ladder
bsense_tap5b sense_tap5b_in 0 v = v(tap5b)
rsense_tap5b sense_tap5b_in sense_tap5b 50k
csense_tap5b sense_tap5b 0 1p
bsense_tap6b sense_tap6b_in 0 v = v(tap6b)
rsense_tap6b sense_tap6b_in sense_tap6b 50k
csense_tap6b sense_tap6b 0 1p
bsense_tap7b sense_tap7b_in 0 v = v(tap7b)
rsense_tap7b sense_tap7b_in sense_tap7b 50k
csense_tap7b sense_tap7b 0 1p
bsense_vcmb sense_vcmb_in 0 v = v(vcmb)
rsense_vcmb sense_vcmb_in sense_vcmb 50k
csense_vcmb sense_vcmb 0 1p
bsense_tap9b sense_tap9b_in 0 v = v(tap9b)
rsense_tap9b sense_tap9b_in sense_tap9b 50k
csense_tap9b sense_tap9b 0 1p
bsense_tap10b sense_tap10b_in 0 v = v(tap10b)
rsense_tap10b sense_tap10b_in sense_tap10b 50k
csense_tap10b sense_tap10b 0 1p
bsense_tap11b sense_tap11b_in 0 v = v(tap11b)
rsense_tap11b sense_tap11b_in sense_tap11b 50k
csense_tap11b sense_tap11b 0 1p
bsp_q0b sp_q0b 0 v = v(sense_vcmb) + 0.5*(v(sense_tap5b) - v(sense_tap11b) + v(over))
bsn_q0b sn_q0b 0 v = v(sense_vcmb) - 0.5*(v(sense_tap5b) - v(sense_tap11b) + v(over))
rip_q0b sp_q0b inp_q0b 50
rin_q0b sn_q0b inn_q0b 50
xq0b inp_q0b inn_q0b tap5b tap11b clk ibn q0b pd vdd 0 comparator
xcq0b q0b 0 cparasitic c=5f
bsp_q1b sp_q1b 0 v = v(sense_vcmb) + 0.5*(v(sense_tap6b) - v(sense_tap10b) + v(over))
bsn_q1b sn_q1b 0 v = v(sense_vcmb) - 0.5*(v(sense_tap6b) - v(sense_tap10b) + v(over))
rip_q1b sp_q1b inp_q1b 50
rin_q1b sn_q1b inn_q1b 50
xq1b inp_q1b inn_q1b tap6b tap10b clk ibn q1b pd vdd 0 comparator
xcq1b q1b 0 cparasitic c=5f
bsp_q2b sp_q2b 0 v = v(sense_vcmb) + 0.5*(v(sense_tap7b) - v(sense_tap9b) + v(over))
bsn_q2b sn_q2b 0 v = v(sense_vcmb) - 0.5*(v(sense_tap7b) - v(sense_tap9b) + v(over))
rip_q2b sp_q2b inp_q2b 50
rin_q2b sn_q2b inn_q2b 50
xq2b inp_q2b inn_q2b tap7b tap9b clk ibn q2b pd vdd 0 comparator
xcq2b q2b 0 cparasitic c=5f
bsp_q3b sp_q3b 0 v = v(sense_vcmb) + 0.5*(v(sense_vcmb) - v(sense_vcmb) + v(over))
bsn_q3b sn_q3b 0 v = v(sense_vcmb) - 0.5*(v(sense_vcmb) - v(sense_vcmb) + v(over))
rip_q3b sp_q3b inp_q3b 50
rin_q3b sn_q3b inn_q3b 50
xq3b inp_q3b inn_q3b vcmb vcmb clk ibn q3b pd vdd 0 comparator
xcq3b q3b 0 cparasitic c=5f
bsp_q4b sp_q4b 0 v = v(sense_vcmb) + 0.5*(v(sense_tap9b) - v(sense_tap7b) + v(over))
bsn_q4b sn_q4b 0 v = v(sense_vcmb) - 0.5*(v(sense_tap9b) - v(sense_tap7b) + v(over))
rip_q4b sp_q4b inp_q4b 50
rin_q4b sn_q4b inn_q4b 50
xq4b inp_q4b inn_q4b tap9b tap7b clk ibn q4b pd vdd 0 comparator
xcq4b q4b 0 cparasitic c=5f
bsp_q5b sp_q5b 0 v = v(sense_vcmb) + 0.5*(v(sense_tap10b) - v(sense_tap6b) + v(over))
bsn_q5b sn_q5b 0 v = v(sense_vcmb) - 0.5*(v(sense_tap10b) - v(sense_tap6b) + v(over))
rip_q5b sp_q5b inp_q5b 50
rin_q5b sn_q5b inn_q5b 50
xq5b inp_q5b inn_q5b tap10b tap6b clk ibn q5b pd vdd 0 comparator
xcq5b q5b 0 cparasitic c=5f
bsp_q6b sp_q6b 0 v = v(sense_vcmb) + 0.5*(v(sense_tap11b) - v(sense_tap5b) + v(over))
bsn_q6b sn_q6b 0 v = v(sense_vcmb) - 0.5*(v(sense_tap11b) - v(sense_tap5b) + v(over))
rip_q6b sp_q6b inp_q6b 50
rin_q6b sn_q6b inn_q6b 50
xq6b inp_q6b inn_q6b tap11b tap5b clk ibn q6b pd vdd 0 comparator
xcq6b q6b 0 cparasitic c=5f

xladderc vrefp vrefn tap5c tap6c tap7c vcmc tap9c tap10c tap11c pd vdd 0 ladder
bsense_tap5c sense_tap5c_in 0 v = v(tap5c)
rsense_tap5c sense_tap5c_in sense_tap5c 50k
csense_tap5c sense_tap5c 0 1p
bsense_tap6c sense_tap6c_in 0 v = v(tap6c)
rsense_tap6c sense_tap6c_in sense_tap6c 50k
csense_tap6c sense_tap6c 0 1p
bsense_tap7c sense_tap7c_in 0 v = v(tap7c)
rsense_tap7c sense_tap7c_in sense_tap7c 50k
csense_tap7c sense_tap7c 0 1p
bsense_vcmc sense_vcmc_in 0 v = v(vcmc)
rsense_vcmc sense_vcmc_in sense_vcmc 50k
csense_vcmc sense_vcmc 0 1p
bsense_tap9c sense_tap9c_in 0 v = v(tap9c)
rsense_tap9c sense_tap9c_in sense_tap9c 50k
csense_tap9c sense_tap9c 0 1p
bsense_tap10c sense_tap10c_in 0 v = v(tap10c)
rsense_tap10c sense_tap10c_in sense_tap10c 50k
csense_tap10c sense_tap10c 0 1p
bsense_tap11c sense_tap11c_in 0 v = v(tap11c)
rsense_tap11c sense_tap11c_in sense_tap11c 50k
csense_tap11c sense_tap11c 0 1p
bsp_q0c sp_q0c 0 v = v(sense_vcmc) + 0.5*(v(sense_tap5c) - v(sense_tap11c) + v(over))
bsn_q0c sn_q0c 0 v = v(sense_vcmc) - 0.5*(v(sense_tap5c) - v(sense_tap11c) + v(over))
rip_q0c sp_q0c inp_q0c 50
rin_q0c sn_q0c inn_q0c 50
xq0c inp_q0c inn_q0c tap5c tap11c clk ibn q0c pd vdd 0 comparator
xcq0c q0c 0 cparasitic c=5f
bsp_q1c sp_q1c 0 v = v(sense_vcmc) + 0.5*(v(sense_tap6c) - v(sense_tap10c) + v(over))
bsn_q1c sn_q1c 0 v = v(sense_vcmc) - 0.5*(v(sense_tap6c) - v(sense_tap10c) + v(over))
rip_q1c sp_q1c inp_q1c 50
rin_q1c sn_q1c inn_q1c 50
xq1c inp_q1c inn_q1c tap6c tap10c clk ibn q1c pd vdd 0 comparator
xcq1c q1c 0 cparasitic c=5f
bsp_q2c sp_q2c 0 v = v(sense_vcmc) + 0.5*(v(sense_tap7c) - v(sense_tap9c) + v(over))
bsn_q2c sn_q2c 0 v = v(sense_vcmc) - 0.5*(v(sense_tap7c) - v(sense_tap9c) + v(over))
rip_q2c sp_q2c inp_q2c 50
rin_q2c sn_q2c inn_q2c 50
xq2c inp_q2c inn_q2c tap7c tap9c clk ibn q2c pd vdd 0 comparator
xcq2c q2c 0 cparasitic c=5f
bsp_q3c sp_q3c 0 v = v(sense_vcmc) + 0.5*(v(sense_vcmc) - v(sense_vcmc) + v(over))
bsn_q3c sn_q3c 0 v = v(sense_vcmc) - 0.5*(v(sense_vcmc) - v(sense_vcmc) + v(over))
rip_q3c sp_q3c inp_q3c 50
rin_q3c sn_q3c inn_q3c 50
xq3c inp_q3c inn_q3c vcmc vcmc clk ibn q3c pd vdd 0 comparator
xcq3c q3c 0 cparasitic c=5f
bsp_q4c sp_q4c 0 v = v(sense_vcmc) + 0.5*(v(sense_tap9c) - v(sense_tap7c) + v(over))
bsn_q4c sn_q4c 0 v = v(sense_vcmc) - 0.5*(v(sense_tap9c) - v(sense_tap7c) + v(over))
rip_q4c sp_q4c inp_q4c 50
rin_q4c sn_q4c inn_q4c 50
xq4c inp_q4c inn_q4c tap9c tap7c clk ibn q4c pd vdd 0 comparator
xcq4c q4c 0 cparasitic c=5f
bsp_q5c sp_q5c 0 v = v(sense_vcmc) + 0.5*(v(sense_tap10c) - v(sense_tap6c) + v(over))
bsn_q5c sn_q5c 0 v = v(sense_vcmc) - 0.5*(v(sense_tap10c) - v(sense_tap6c) + v(over))
rip_q5c sp_q5c inp_q5c 50
rin_q5c sn_q5c inn_q5c 50
xq5c inp_q5c inn_q5c tap10c tap6c clk ibn q5c pd vdd 0 comparator
xcq5c q5c 0 cparasitic c=5f
bsp_q6c sp_q6c 0 v = v(sense_vcmc) + 0.5*(v(sense_tap11c) - v(sense_tap5c) + v(over))
bsn_q6c sn_q6c 0 v = v(sense_vcmc) - 0.5*(v(sense_tap11c) - v(sense_tap5c) + v(over))
rip_q6c sp_q6c inp_q6c 50
rin_q6c sn_q6c inn_q6c 50
xq6c inp_q6c inn_q6c tap11c tap5c clk ibn q6c pd vdd 0 comparator
xcq6c q6c 0 cparasitic c=5f

.save v(clk) v(over) v(vdd) v(q0a) v(q1a) v(q2a) v(q3a) v(q4a) v(q5a) v(q6a) v(q0b) v(q1b) v(q2b) v(q3b) v(q4b) v(q5b) v(q6b) v(q0c) v(q1c) v(q2c) v(q3c) v(q4c) v(q5c) v(q6c)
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
foreach name q0a q1a q2a q3a q4a q5a q6a q0b q1b q2b q3b q4b q5b q6b q0c q1c q2c q3c q4c q5c q6c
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
echo "offset_sigma_mv = $&rms"
echo "offset_mean_mv = $&center"
echo "offset_worst_mv = $&worst"
.endc
.end
