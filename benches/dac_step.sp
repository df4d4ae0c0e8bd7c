* dac_step full-scale step of dac1 and dac2

* drive supplies and references
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vrefp_source vrefp_source 0 {vrefp}
rrefp vrefp_source vrefp 2
vrefn_source vrefn_source 0 {vrefn}
rrefn vrefn_source vrefn 2

* step every unit at once
vcode code 0 pwl(0 0 5n 0 5.1n {vdd} 25n {vdd} 25.1n 0)
vcodeb codeb 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 25n 0 25.1n {vdd})

* hold both outputs at the virtual ground
vground1p out1p 0 dc {vcm} ac 1
vground1n out1n 0 dc {vcm}
vground2p out2p 0 dc {vcm} ac 1
vground2n out2n 0 dc {vcm}

xdac1 out1p out1n vrefp vrefn
+ codeb codeb codeb codeb codeb codeb codeb codeb codeb codeb codeb codeb codeb codeb
+ code code code code code code code code code code code code code code vdd 0 dac1
xdac2 out2p out2n vrefp vrefn
+ codeb codeb codeb codeb codeb codeb codeb codeb codeb codeb codeb codeb codeb codeb
+ code code code code code code code code code code code code code code vdd 0 dac2

.save code codeb vrefp vrefn out1p i(vground1p) i(vground1n) i(vground2p) i(vground2n)
.save xdac1.tp0 xdac1.tn0 xdac2.tp0 xdac2.tn0

.control
tran 10p 45n
let idiff1 = i(vground1p) - i(vground1n)
let idiff2 = i(vground2p) - i(vground2n)

* find gate edges and current crossings
* Send the helper measurements to /dev/null, so that only the figures below reach the log.
meas tran gate_rise when v(code)=v(codeb) cross=1 > /dev/null
meas tran gate_fall when v(code)=v(codeb) cross=2 > /dev/null
meas tran cross1_rise when idiff1=0 rise=1 > /dev/null
meas tran cross1_fall when idiff1=0 fall=1 > /dev/null
meas tran cross2_rise when idiff2=0 rise=1 > /dev/null
meas tran cross2_fall when idiff2=0 fall=1 > /dev/null
let delay1 = 1e9 * max(cross1_rise - gate_rise, cross1_fall - gate_fall)
let delay2 = 1e9 * max(cross2_rise - gate_rise, cross2_fall - gate_fall)

* read settled full scale before each edge
meas tran ilow1 find idiff1 at=4.9n > /dev/null
meas tran ihigh1 find idiff1 at=24.9n > /dev/null
meas tran ilow2 find idiff2 at=4.9n > /dev/null
meas tran ihigh2 find idiff2 at=24.9n > /dev/null
let ifs1 = 1e6 * (ihigh1 - ilow1) / 2
let ifs2 = 1e6 * (ihigh2 - ilow2) / 2

* compare switch drop with string drop, unit 0 of each side
meas tran refp_high find v(vrefp) at=24.9n > /dev/null
meas tran refn_high find v(vrefn) at=24.9n > /dev/null
meas tran refp_low find v(vrefp) at=4.9n > /dev/null
meas tran refn_low find v(vrefn) at=4.9n > /dev/null
meas tran top1p_high find v(xdac1.tp0) at=24.9n > /dev/null
meas tran top1n_high find v(xdac1.tn0) at=24.9n > /dev/null
meas tran top1p_low find v(xdac1.tp0) at=4.9n > /dev/null
meas tran top1n_low find v(xdac1.tn0) at=4.9n > /dev/null
meas tran top2p_high find v(xdac2.tp0) at=24.9n > /dev/null
meas tran top2n_high find v(xdac2.tn0) at=24.9n > /dev/null
meas tran top2p_low find v(xdac2.tp0) at=4.9n > /dev/null
meas tran top2n_low find v(xdac2.tn0) at=4.9n > /dev/null
meas tran vground find v(out1p) at=24.9n > /dev/null
let share = vector(8)
let share[0] = (refp_high - top1p_high) / (top1p_high - vground)
let share[1] = (top1n_high - refn_high) / (vground - top1n_high)
let share[2] = (top1p_low - refn_low) / (vground - top1p_low)
let share[3] = (refp_low - top1n_low) / (top1n_low - vground)
let share[4] = (refp_high - top2p_high) / (top2p_high - vground)
let share[5] = (top2n_high - refn_high) / (vground - top2n_high)
let share[6] = (top2p_low - refn_low) / (vground - top2p_low)
let share[7] = (refp_low - top2n_low) / (top2n_low - vground)
let ron = 100 * vecmax(share)

echo "dac1_delay_ns = $&delay1"
echo "dac2_delay_ns = $&delay2"
echo "dac1_ifs_ua = $&ifs1"
echo "dac2_ifs_ua = $&ifs2"
echo "ron_pct = $&ron"

* measure capacitance on one virtual ground
ac lin 1 1meg 1meg
let cvg1 = -1e15 * imag(i(vground1p)) / (2 * pi * 1e6)
let cvg2 = -1e15 * imag(i(vground2p)) / (2 * pi * 1e6)

echo "dac1_cvg_ff = $&cvg1"
echo "dac2_cvg_ff = $&cvg2"
.endc
.end
