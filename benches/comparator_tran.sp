* comparator decision time and power-down

* supplies
vsup supply 0 {vdd}
rsup supply vdd 0.5
vcmsrc cm 0 {vcm}

* clock, first rising edge at 5 ns
vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clksrc clk 50

* signal, half of the differential input on each side
vsigp sigp cm pwl(0 -1m 17n -1m 17.2n 1m 37n 1m 37.2n -1m 57n -1m 57.2n 100m 97n 100m 97.2n 115m
+ 117n 115m 117.2n 110m 137n 110m 137.2n -125m 177n -125m 177.2n -110m 197n -110m
+ 197.2n -115m 217n -115m 217.2n -110m)
vsign sign cm pwl(0 1m 17n 1m 17.2n -1m 37n -1m 37.2n 1m 57n 1m 57.2n -100m 97n -100m 97.2n -115m
+ 117n -115m 117.2n -110m 137n -110m 137.2n 125m 177n 125m 177.2n 110m 197n 110m
+ 197.2n 115m 217n 115m 217.2n 110m)
rinp sigp inp 50
rinn sign inn 50

* reference taps, 0 then +225 mV then -225 mV
vrefp refsrcp cm pwl(0 0 50n 0 51n 112.5m 130n 112.5m 131n -112.5m)
vrefn refsrcn cm pwl(0 0 50n 0 51n -112.5m 130n -112.5m 131n 112.5m)
rrefp refsrcp refp 3.3k
rrefn refsrcn refn 3.3k
xcrefp refp 0 cap_cmim w=36.5u l=36.5u
xcrefn refn 0 cap_cmim w=36.5u l=36.5u

* power-down after the last decision
vpd pdsrc 0 pwl(0 0 236n 0 236.1n {vdd})
rpd pdsrc pd 1k

* device and flip-flop load
xdut inp inn refp refn clk ibn q pd vdd 0 comparator

* preamplifier bias reference
ibn vdd ibn {ibias}
xmbias ibn ibn 0 0 sg13_lv_nmos w=4u l=1u ng=1
xcq q 0 cparasitic c=5f

.save v(clk) v(q) v(vdd) i(vsup)
.tran 10p 290n

.control
run
meas tran vhigh find v(vdd) at=2n
let half = vhigh/2

* decision delays, zero reference
meas tran tc1 when v(clk)=half rise=1 td=24n
meas tran tq1 when v(q)=half rise=1 td=24n
meas tran tc2 when v(clk)=half rise=1 td=44n
meas tran tq2 when v(q)=half fall=1 td=44n

* decision delays, reference at +-225 mV and 5 mV overdrive
* Kickback onto the 2 pF taps moves these thresholds by about 2 mV, so 2 mV would not
* decide reliably here.
meas tran tc3 when v(clk)=half rise=1 td=104n
meas tran tq3 when v(q)=half rise=1 td=104n
meas tran tc4 when v(clk)=half rise=1 td=124n
meas tran tq4 when v(q)=half fall=1 td=124n
meas tran tc5 when v(clk)=half rise=1 td=184n
meas tran tq5 when v(q)=half rise=1 td=184n
meas tran tc6 when v(clk)=half rise=1 td=204n
meas tran tq6 when v(q)=half fall=1 td=204n

* reject a decision outside its own clock phase
let delay = vector(6)
let delay[0] = tq1 - tc1
let delay[1] = tq2 - tc2
let delay[2] = tq3 - tc3
let delay[3] = tq4 - tc4
let delay[4] = tq5 - tc5
let delay[5] = tq6 - tc6
let k = 0
while k < 6
  if delay[k] < 0 or delay[k] > 10n
    let delay[k] = 99n
  end
  let k = k + 1
end
let zero_ns = 1e9 * max(delay[0], delay[1])
let wide_ns = 1e9 * max(max(delay[2], delay[3]), max(delay[4], delay[5]))

* supply current and q in power-down
meas tran isup avg i(vsup) from=20n to=140n
let idd = -1e6 * isup
meas tran qpd find v(q) at=285n

echo "t_decide_ns = $&zero_ns"
echo "t_decide_225_ns = $&wide_ns"
echo "idd_ua = $&idd"
echo "q_pd = $&qpd"
.endc
.end
