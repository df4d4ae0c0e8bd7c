* dac_units value of every DAC unit from its code step

* first-integrator cells, listed only inside the drawn integrator1
.include $ROOT/circuits/dac1.sp

* supplies and references
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vvrefp vrefp_src 0 {vrefp}
rvrefp vrefp_src vrefp 2
vvrefn vrefn_src 0 {vrefn}
rvrefn vrefn_src vrefn 2

* virtual grounds of both integrators
vout1p out1p 0 {vcm}
vout1n out1n 0 {vcm}
vout2p out2p 0 {vcm}
vout2n out2n 0 {vcm}

* thermometer code on the gate lines
* Unit u is on (p side to vrefp, n side to vrefn) when the code is above u.
vcode code 0 0
bon0 on0 0 v = u(v(code) - 0.5)
bon1 on1 0 v = u(v(code) - 1.5)
bon2 on2 0 v = u(v(code) - 2.5)
bon3 on3 0 v = u(v(code) - 3.5)
bon4 on4 0 v = u(v(code) - 4.5)
bon5 on5 0 v = u(v(code) - 5.5)
bon6 on6 0 v = u(v(code) - 6.5)
bgpp0 gpp0 0 v = {vdd} * (1 - v(on0))
bgpp1 gpp1 0 v = {vdd} * (1 - v(on1))
bgpp2 gpp2 0 v = {vdd} * (1 - v(on2))
bgpp3 gpp3 0 v = {vdd} * (1 - v(on3))
bgpp4 gpp4 0 v = {vdd} * (1 - v(on4))
bgpp5 gpp5 0 v = {vdd} * (1 - v(on5))
bgpp6 gpp6 0 v = {vdd} * (1 - v(on6))
bgpn0 gpn0 0 v = {vdd} * v(on0)
bgpn1 gpn1 0 v = {vdd} * v(on1)
bgpn2 gpn2 0 v = {vdd} * v(on2)
bgpn3 gpn3 0 v = {vdd} * v(on3)
bgpn4 gpn4 0 v = {vdd} * v(on4)
bgpn5 gpn5 0 v = {vdd} * v(on5)
bgpn6 gpn6 0 v = {vdd} * v(on6)

* both DACs, gnp follows gpp and gnn follows gpn
xdac1 out1p out1n vrefp vrefn gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6
+ gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 vdd 0 dac1
xdac2 out2p out2n vrefp vrefn gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6
+ gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 vdd 0 dac2

.control
* output currents at codes 0 to 7
let i1p = vector(8)
let i1n = vector(8)
let i2p = vector(8)
let i2n = vector(8)
let k = 0
while k < 8
  alter vcode dc = $&k
  op
  let const.i1p[k] = i(vout1p)
  let const.i1n[k] = i(vout1n)
  let const.i2p[k] = i(vout2p)
  let const.i2n[k] = i(vout2n)
  let k = k + 1
end
setplot const

* unit values relative to the mean of each DAC's 14 units
* Each code step moves one p-side and one n-side unit from one reference to the
* other, so the step of each output current is that unit's conductance times 0.6 V.
let u1 = vector(14)
let u2 = vector(14)
let k = 0
while k < 7
  let u1[k] = abs(i1p[k+1] - i1p[k])
  let u1[k+7] = abs(i1n[k+1] - i1n[k])
  let u2[k] = abs(i2p[k+1] - i2p[k])
  let u2[k+7] = abs(i2n[k+1] - i2n[k])
  let k = k + 1
end
let d1 = 100 * (u1 / mean(u1) - 1)
let d2 = 100 * (u2 / mean(u2) - 1)
let s1 = sqrt(mean(d1 * d1) * 14 / 13)
let s2 = sqrt(mean(d2 * d2) * 14 / 13)
let r1 = 0.6 / mean(u1) / 1e3
let r2 = 0.6 / mean(u2) / 1e3
echo "dac1_unit_sigma_pct = $&s1"
echo "dac2_unit_sigma_pct = $&s2"
echo "dac1_unit_kohm = $&r1"
echo "dac2_unit_kohm = $&r2"
let x = d1[0]
echo "dac1_p0_pct = $&x"
let x = d1[1]
echo "dac1_p1_pct = $&x"
let x = d1[2]
echo "dac1_p2_pct = $&x"
let x = d1[3]
echo "dac1_p3_pct = $&x"
let x = d1[4]
echo "dac1_p4_pct = $&x"
let x = d1[5]
echo "dac1_p5_pct = $&x"
let x = d1[6]
echo "dac1_p6_pct = $&x"
let x = d1[7]
echo "dac1_n0_pct = $&x"
let x = d1[8]
echo "dac1_n1_pct = $&x"
let x = d1[9]
echo "dac1_n2_pct = $&x"
let x = d1[10]
echo "dac1_n3_pct = $&x"
let x = d1[11]
echo "dac1_n4_pct = $&x"
let x = d1[12]
echo "dac1_n5_pct = $&x"
let x = d1[13]
echo "dac1_n6_pct = $&x"
let x = d2[0]
echo "dac2_p0_pct = $&x"
let x = d2[1]
echo "dac2_p1_pct = $&x"
let x = d2[2]
echo "dac2_p2_pct = $&x"
let x = d2[3]
echo "dac2_p3_pct = $&x"
let x = d2[4]
echo "dac2_p4_pct = $&x"
let x = d2[5]
echo "dac2_p5_pct = $&x"
let x = d2[6]
echo "dac2_p6_pct = $&x"
let x = d2[7]
echo "dac2_n0_pct = $&x"
let x = d2[8]
echo "dac2_n1_pct = $&x"
let x = d2[9]
echo "dac2_n2_pct = $&x"
let x = d2[10]
echo "dac2_n3_pct = $&x"
let x = d2[11]
echo "dac2_n4_pct = $&x"
let x = d2[12]
echo "dac2_n5_pct = $&x"
let x = d2[13]
echo "dac2_n6_pct = $&x"
.endc
.end
