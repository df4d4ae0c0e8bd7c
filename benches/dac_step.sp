* dac_step full-scale step of dac1 and dac2 through the quantizer's drivers

* first-integrator cells, listed only inside the drawn integrator1
.include $ROOT/circuits/dac1.sp

* drive supplies and references
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vrefp_source vrefp_source 0 {vrefp}
rrefp vrefp_source vrefp 2
vrefn_source vrefn_source 0 {vrefn}
rrefn vrefn_source vrefn 2
vbias bias_supply 0 {vdd}
ibq bias_supply ibq {ibias}

* clock from 5 ns, falling edges at 15 ns and every 20 ns after
vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclock clock_source clk 50

* power-down low from the operating point on
* Starting with PD low skips the quantizer's delayed start, so the steps do not
* depend on its length. The first clock clears the flip-flops to code 0.
vpd pd_source 0 dc 0
rpd pd_source pd 1k

* full-scale input, code 0 to 7 at the 75 ns fall and back at the 115 ns fall
vinput input 0 pwl(0 -300m 50n -300m 50.2n 300m 90n 300m 90.2n -300m)
binp inp_source 0 v = {vcm} + 0.5*v(input)
binn inn_source 0 v = {vcm} - 0.5*v(input)
rinp inp_source inp 50
rinn inn_source inn 50
vcm_source vcm_source 0 {vcm}
rvcm vcm_source vcm 50

* quantizer with both DACs on its gate lines
xquant inp inn vrefp vrefn vcm clk ibq pd d0 d1 d2 d3 d4 d5 d6
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6
+ gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6 vdd 0 quantizer
.include $ROOT/circuits/quantizer.sp
cd0 d0 0 10f
cd1 d1 0 10f
cd2 d2 0 10f
cd3 d3 0 10f
cd4 d4 0 10f
cd5 d5 0 10f
cd6 d6 0 10f

* hold both outputs at the virtual ground
vground1p out1p 0 dc {vcm} ac 1
vground1n out1n 0 dc {vcm}
vground2p out2p 0 dc {vcm} ac 1
vground2n out2n 0 dc {vcm}

xdac1 out1p out1n vrefp vrefn
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6
+ gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6 vdd 0 dac1
xdac2 out2p out2n vrefp vrefn
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6
+ gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6 vdd 0 dac2

.save v(clk) v(vdd) v(vdd_source) v(vrefp) v(vrefn) v(out1p) i(vground1p) i(vground1n) i(vground2p) i(vground2n)
.save v(gpp0) v(gpp1) v(gpp2) v(gpp3) v(gpp4) v(gpp5) v(gpp6) v(gnp0) v(gnp1) v(gnp2) v(gnp3) v(gnp4)
.save v(gnp5) v(gnp6) v(gpn0) v(gpn1) v(gpn2) v(gpn3) v(gpn4) v(gpn5) v(gpn6) v(gnn0) v(gnn1) v(gnn2)
.save v(gnn3) v(gnn4) v(gnn5) v(gnn6) v(d3) v(xdac1.tp0) v(xdac1.tn0) v(xdac2.tp0) v(xdac2.tn0)

.control
tran 0.1n 140n
meas tran vhigh find v(vdd) at=70n > /dev/null
let half = vhigh/2
let idiff1 = i(vground1p) - i(vground1n)
let idiff2 = i(vground2p) - i(vground2n)

* falling clock edges that move the code
meas tran fall_up when v(clk)=half fall=1 td=70n > /dev/null
meas tran fall_down when v(clk)=half fall=1 td=110n > /dev/null

* overlap of each unit's switches, break crossing minus make crossing at half supply
* Up is code 0 to 7: p-side units move to VREFP (gnp falls, then gpp falls) and n-side
* units to VREFN (gpn rises, then gnn rises); down is the reverse. Positive means both
* switches of a unit conduct at once, negative is the gap between them.
let overlap = vector(28)
let make = vector(28)
let n = 0
foreach k 0 1 2 3 4 5 6
  meas tran break when v(gnp$k)=half fall=1 td=$&fall_up > /dev/null
  meas tran on when v(gpp$k)=half fall=1 td=$&fall_up > /dev/null
  let overlap[n] = break - on
  let make[n] = on - fall_up
  let n = n + 1
  meas tran break when v(gpn$k)=half rise=1 td=$&fall_up > /dev/null
  meas tran on when v(gnn$k)=half rise=1 td=$&fall_up > /dev/null
  let overlap[n] = break - on
  let make[n] = on - fall_up
  let n = n + 1
  meas tran break when v(gpp$k)=half rise=1 td=$&fall_down > /dev/null
  meas tran on when v(gnp$k)=half rise=1 td=$&fall_down > /dev/null
  let overlap[n] = break - on
  let make[n] = on - fall_down
  let n = n + 1
  meas tran break when v(gnn$k)=half fall=1 td=$&fall_down > /dev/null
  meas tran on when v(gpn$k)=half fall=1 td=$&fall_down > /dev/null
  let overlap[n] = break - on
  let make[n] = on - fall_down
  let n = n + 1
end
let overlap_ps = 1e12 * vecmax(overlap)
let gap_ps = -overlap_ps
let clock_gate = 1e9 * mean(make)
let clock_gate_max = 1e9 * vecmax(make)
let clock_gate_min = 1e9 * vecmin(make)

* current delay from the mean make edge of each step
meas tran cross1_rise when idiff1=0 rise=1 td=70n > /dev/null
meas tran cross1_fall when idiff1=0 fall=1 td=110n > /dev/null
meas tran cross2_rise when idiff2=0 rise=1 td=70n > /dev/null
meas tran cross2_fall when idiff2=0 fall=1 td=110n > /dev/null
meas tran make_rise when v(gpp3)=half fall=1 td=70n > /dev/null
meas tran make_fall when v(gnp3)=half rise=1 td=110n > /dev/null
let delay1 = 1e9 * max(cross1_rise - make_rise, cross1_fall - make_fall)
let delay2 = 1e9 * max(cross2_rise - make_rise, cross2_fall - make_fall)

* read settled full scale before each edge
meas tran ilow1 find idiff1 at=74.9n > /dev/null
meas tran ihigh1 find idiff1 at=114.9n > /dev/null
meas tran ilow2 find idiff2 at=74.9n > /dev/null
meas tran ihigh2 find idiff2 at=114.9n > /dev/null
let ifs1 = 1e6 * (ihigh1 - ilow1) / 2
let ifs2 = 1e6 * (ihigh2 - ilow2) / 2

* compare switch drop with string drop, unit 0 of each side
meas tran refp_high find v(vrefp) at=114.9n > /dev/null
meas tran refn_high find v(vrefn) at=114.9n > /dev/null
meas tran refp_low find v(vrefp) at=74.9n > /dev/null
meas tran refn_low find v(vrefn) at=74.9n > /dev/null
meas tran top1p_high find v(xdac1.tp0) at=114.9n > /dev/null
meas tran top1n_high find v(xdac1.tn0) at=114.9n > /dev/null
meas tran top1p_low find v(xdac1.tp0) at=74.9n > /dev/null
meas tran top1n_low find v(xdac1.tn0) at=74.9n > /dev/null
meas tran top2p_high find v(xdac2.tp0) at=114.9n > /dev/null
meas tran top2n_high find v(xdac2.tn0) at=114.9n > /dev/null
meas tran top2p_low find v(xdac2.tp0) at=74.9n > /dev/null
meas tran top2n_low find v(xdac2.tn0) at=74.9n > /dev/null
meas tran vground find v(out1p) at=114.9n > /dev/null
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

echo "gate_overlap_ps = $&overlap_ps"
echo "gate_gap_ps = $&gap_ps"
echo "clock_to_gate_ns = $&clock_gate"
echo "clock_to_gate_max_ns = $&clock_gate_max"
echo "clock_to_gate_min_ns = $&clock_gate_min"
echo "dac1_delay_ns = $&delay1"
echo "dac2_delay_ns = $&delay2"
echo "dac1_ifs_ua = $&ifs1"
echo "dac2_ifs_ua = $&ifs2"
echo "ron_pct = $&ron"

* measure capacitance on one virtual ground, every switch open in power-down
let pd_level = v(vdd_source)[0]
alter vpd dc = $&pd_level
ac lin 1 1meg 1meg
let cvg1 = -1e15 * imag(i(vground1p)) / (2 * pi * 1e6)
let cvg2 = -1e15 * imag(i(vground2p)) / (2 * pi * 1e6)

echo "dac1_cvg_ff = $&cvg1"
echo "dac2_cvg_ff = $&cvg2"
.endc
.end
