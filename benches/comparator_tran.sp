* comparator decision, preamplifier delay, kickback and power-down

* supplies and references
vsup supply 0 {vdd}
rsup supply vdd 0.5
vbias biassupply 0 {vdd}
vrefpsrc refpsrc 0 {vrefp}
rrefp refpsrc vrefp 2
vrefnsrc refnsrc 0 {vrefn}
rrefn refnsrc vrefn 2

* clock, seven rising edges from 25 ns, then held low
vclk clksrc 0 pulse(0 {vdd} 25n 100p 100p 9.9n 20n 7)
rclk clksrc clk 50

* differential input about the ladder's middle tap, one value a clock
* Each comparator gets V2 through one seventh of OTA2's output, 4.9 kohm and 20 fF a side.
* After the last decision the input ramps at 20 mV/ns through both thresholds with the
* clock low, for the preamplifier delay.
bsigp sigp 0 v = v(vcm) + 0.5*v(drive)
bsign sign 0 v = v(vcm) - 0.5*v(drive)
* The first clock sets a known state, and every later decision toggles the comparator
* under test.
vdrive drive 0 pwl(0 -20m 37n -20m 37.2n 1m 57n 1m 57.2n -1m 77n -1m 77.2n 1m 97n 1m 97.2n -228m
+ 117n -228m 117.2n -222m 160n -222m 160.1n -260m 175n 40m)
rzp sigp inzp 4.9k
rzn sign inzn 4.9k
czp inzp 0 20f
czn inzn 0 20f
rlp sigp inlp 4.9k
rln sign inln 4.9k
clp inlp 0 20f
cln inln 0 20f

* power-down after the delay ramp
vpd pdsrc 0 pwl(0 0 190n 0 190.1n {vdd})
rpd pdsrc pd 1k

* ladder, the zero comparator and the low comparator on taps 5 and 11
xladder vrefp vrefn tap5 tap6 tap7 vcm tap9 tap10 tap11 pd vdd 0 ladder
xzero inzp inzn vcm vcm clk ibn qz pd vdd 0 comparator
xlow inlp inln tap5 tap11 clk ibn ql pd vdd 0 comparator

* preamplifier bias reference, as in the quantizer
ibn biassupply ibn {ibias}
xmbias ibn ibn 0 0 sg13_lv_nmos w=4u l=1u ng=2

* flip-flop input load
xcqz qz 0 cparasitic c=5f
xcql ql 0 cparasitic c=5f

.save v(clk) v(qz) v(ql) v(vdd) i(vsup) v(inzp) v(inzn) v(inlp) v(inln) v(vcm) v(tap5) v(tap11)
.save v(xzero.pop) v(xzero.pon) v(xlow.pop) v(xlow.pon) v(pd)
.tran 10p 240n

.control
run
meas tran vhigh find v(vdd) at=20n
let half = vhigh/2

* decision times and values
let expected = vector(7)
let expected[0] = 0
let expected[1] = 1
let expected[2] = 0
let expected[3] = 1
let expected[4] = 0
let expected[5] = 1
let wrong = 0
let delay = vector(7) * 0
let k = 0
let edge = 25n
while k < 7
  meas tran tc when v(clk)=half rise=1 td=$&edge
  let before = edge - 1n
  let read = edge + 10n
  if k < 4
    meas tran qbefore find v(qz) at=$&before
    meas tran qafter find v(qz) at=$&read
    meas tran tq when v(qz)=half cross=1 td=$&edge
  else
    meas tran qbefore find v(ql) at=$&before
    meas tran qafter find v(ql) at=$&read
    meas tran tq when v(ql)=half cross=1 td=$&edge
  end
  if k < 6
    if (qafter > half) ne (expected[k] > 0.5)
      let wrong = wrong + 1
    end
  end
  if k > 0 and k < 6
    let delay[k] = tq - tc
    if delay[k] < 0 or delay[k] > 10n
      let delay[k] = 99n
    end
  end
  let k = k + 1
  let edge = edge + 20n
end
let decide_zero = 1e9 * max(max(delay[1], delay[2]), delay[3])
let decide_low = 1e9 * max(delay[4], delay[5])

* preamplifier delay on the 20 mV/ns ramp, input pins against preamplifier outputs
let dzero = v(inzp) - v(inzn)
let dlow = v(inlp) - v(inln) - (v(tap5) - v(tap11))
let ozero = v(xzero.pop) - v(xzero.pon)
let olow = v(xlow.pop) - v(xlow.pon)
meas tran tinz when dzero=0 rise=1 td=161n
meas tran toutz when ozero=0 rise=1 td=161n
meas tran tinl when dlow=0 rise=1 td=161n
meas tran toutl when olow=0 rise=1 td=161n
let preamp_zero = 1e9 * (toutz - tinz)
let preamp_low = 1e9 * (toutl - tinl)

* preamplifier gain from the slope of the same crossing
meas tran oz1 find ozero at=$&toutz
let tz2 = toutz + 0.25n
meas tran oz2 find ozero at=$&tz2
let gain_zero = (oz2 - oz1) / (20e6 * 0.25n)
let tl2 = toutl + 0.25n
meas tran ol1 find olow at=$&toutl
meas tran ol2 find olow at=$&tl2
let gain_low = (ol2 - ol1) / (20e6 * 0.25n)

* kickback on the comparator inputs within 4 ns of each rising edge
let cmz = (v(inzp) + v(inzn)) / 2
let cml = (v(inlp) + v(inln)) / 2
let kick_cm = 0
let kick_diff = 0
let k = 0
let edge = 25n
while k < 7
  let before = edge - 0.2n
  let after = edge + 4n
  meas tran cz0 find cmz at=$&before
  meas tran czmax max cmz from=$&edge to=$&after
  meas tran czmin min cmz from=$&edge to=$&after
  meas tran cl0 find cml at=$&before
  meas tran clmax max cml from=$&edge to=$&after
  meas tran clmin min cml from=$&edge to=$&after
  meas tran dz0 find dzero at=$&before
  meas tran dzmax max dzero from=$&edge to=$&after
  meas tran dzmin min dzero from=$&edge to=$&after
  let kick_cm = max(kick_cm, max(max(czmax - cz0, cz0 - czmin), max(clmax - cl0, cl0 - clmin)))
  let kick_diff = max(kick_diff, max(dzmax - dz0, dz0 - dzmin))
  let k = k + 1
  let edge = edge + 20n
end
let kick_cm_mv = 1e3 * kick_cm
let kick_diff_mv = 1e3 * kick_diff

* supply current while clocked, two comparators, bias diode excluded, and q in PD
meas tran isup avg i(vsup) from=25n to=165n
let idd = -0.5e6 * isup
meas tran qzpd find v(qz) at=240n
meas tran qlpd find v(ql) at=240n
let qpd = max(qzpd, qlpd)

echo "wrong_decisions = $&wrong"
echo "decide_zero_ns = $&decide_zero"
echo "decide_225_ns = $&decide_low"
echo "preamp_delay_ns = $&preamp_zero"
echo "preamp_delay_225_ns = $&preamp_low"
echo "preamp_gain = $&gain_zero"
echo "preamp_gain_225 = $&gain_low"
echo "kickback_cm_mv = $&kick_cm_mv"
echo "kickback_diff_mv = $&kick_diff_mv"
echo "idd_ua = $&idd"
echo "q_pd = $&qpd"
.endc
.end
