* loop filter sampled pulse response

* supplies, references and common mode
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vvrefp vrefp_src 0 {vrefp}
rvrefp vrefp_src vrefp 2
vvrefn vrefn_src 0 {vrefn}
rvrefn vrefn_src vrefn 2
iibias 0 ibias {ibias}
ribias ibias 0 10meg
cibias ibias 0 1p
vpd pd_src 0 0
rpd pd_src pd 1k

* zero input
vvinp vinp_src 0 {vcm}
rvinp vinp_src vinp 50
vvinn vinn_src 0 {vcm}
rvinn vinn_src vinn 50

* trim at code 7 through 1 kohm
vtrim1_0 trim1_0_src 0 {vdd}
rtrim1_0 trim1_0_src trim1_0 1k
vtrim1_1 trim1_1_src 0 {vdd}
rtrim1_1 trim1_1_src trim1_1 1k
vtrim1_2 trim1_2_src 0 {vdd}
rtrim1_2 trim1_2_src trim1_2 1k
vtrim1_3 trim1_3_src 0 0
rtrim1_3 trim1_3_src trim1_3 1k
vtrim2_0 trim2_0_src 0 {vdd}
rtrim2_0 trim2_0_src trim2_0 1k
vtrim2_1 trim2_1_src 0 {vdd}
rtrim2_1 trim2_1_src trim2_1 1k
vtrim2_2 trim2_2_src 0 {vdd}
rtrim2_2 trim2_2_src trim2_2 1k
vtrim2_3 trim2_3_src 0 0
rtrim2_3 trim2_3_src trim2_3 1k

* DAC gate lines at code 3, unit 3 pulsed to code 4 from 0.5T to 1.5T
vgpp0 gpp0 0 0
vgnp0 gnp0 0 0
vgpn0 gpn0 0 {vdd}
vgnn0 gnn0 0 {vdd}
vgpp1 gpp1 0 0
vgnp1 gnp1 0 0
vgpn1 gpn1 0 {vdd}
vgnn1 gnn1 0 {vdd}
vgpp2 gpp2 0 0
vgnp2 gnp2 0 0
vgpn2 gpn2 0 {vdd}
vgnn2 gnn2 0 {vdd}
vgpp3 gpp3 0 pwl(0 {vdd} 2.1e-07 {vdd} 2.101e-07 0 2.3e-07 0 2.301e-07 {vdd})
vgnp3 gnp3 0 pwl(0 {vdd} 2.1e-07 {vdd} 2.101e-07 0 2.3e-07 0 2.301e-07 {vdd})
vgpn3 gpn3 0 pwl(0 0 2.1e-07 0 2.101e-07 {vdd} 2.3e-07 {vdd} 2.301e-07 0)
vgnn3 gnn3 0 pwl(0 0 2.1e-07 0 2.101e-07 {vdd} 2.3e-07 {vdd} 2.301e-07 0)
vgpp4 gpp4 0 {vdd}
vgnp4 gnp4 0 {vdd}
vgpn4 gpn4 0 0
vgnn4 gnn4 0 0
vgpp5 gpp5 0 {vdd}
vgnp5 gnp5 0 {vdd}
vgpn5 gpn5 0 0
vgnn5 gnn5 0 0
vgpp6 gpp6 0 {vdd}
vgnp6 gnp6 0 {vdd}
vgpn6 gpn6 0 0
vgnn6 gnn6 0 0

* loop filter with its bias and the quantizer's front end as load
xbias ibias ib1 ib2 ib3 pd vdd 0 bias
xint1 vinp vinn v1p v1n vrefp vrefn vcm gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6 gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6 trim1_0 trim1_1 trim1_2 trim1_3 ib1 pd vdd 0 integrator1
xint2 v1p v1n v2p v2n vrefp vrefn vcm gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6 gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6 trim2_0 trim2_1 trim2_2 trim2_3 ib2 pd vdd 0 integrator2
xladder vrefp vrefn tap5 tap6 tap7 vcm tap9 tap10 tap11 pd vdd 0 ladder
xmbias ib3 ib3 0 0 sg13_lv_nmos w=4u l=1u ng=1
xcmp0 v2p v2n tap5 tap11 0 ib3 q0 pd vdd 0 comparator
xcmp1 v2p v2n tap6 tap10 0 ib3 q1 pd vdd 0 comparator
xcmp2 v2p v2n tap7 tap9 0 ib3 q2 pd vdd 0 comparator
xcmp3 v2p v2n vcm vcm 0 ib3 q3 pd vdd 0 comparator
xcmp4 v2p v2n tap9 tap7 0 ib3 q4 pd vdd 0 comparator
xcmp5 v2p v2n tap10 tap6 0 ib3 q5 pd vdd 0 comparator
xcmp6 v2p v2n tap11 tap5 0 ib3 q6 pd vdd 0 comparator
.include $ROOT/circuits/integrator1.sp
.include $ROOT/circuits/integrator2.sp

* differential dc servo, a 1 s low-pass: holds the open loop's operating point and is frozen during the pulse
eservo1 servo1_in 0 v1p v1n 1
rservo1 servo1_in servo1 1meg
cservo1 servo1 0 1u
gservo1p 0 xint1.xp servo1 0 1m
gservo1n xint1.xn 0 servo1 0 1m
eservo2 servo2_in 0 v2p v2n 1
rservo2 servo2_in servo2 1meg
cservo2 servo2 0 1u
gservo2p 0 xint2.yp servo2 0 1m
gservo2n xint2.yn 0 servo2 0 1m
.nodeset v(v1p)=0.6 v(v1n)=0.6 v(v2p)=0.6 v(v2n)=0.6 v(xint1.xp)=0.6 v(xint1.xn)=0.6 v(xint2.yp)=0.6 v(xint2.yn)=0.6 v(servo1)=0 v(servo2)=0 v(servo1_in)=0 v(servo2_in)=0

.save v(v2p) v(v2n) v(v1p) v(v1n)
.tran 0.1n 3.2e-07

.control
run
let v2d = v(v2p) - v(v2n)
meas tran base find v2d at=2e-07
meas tran before find v2d at=1.6e-07
let v1d = v(v1p) - v(v1n)
meas tran v1base find v1d at=2e-07
meas tran v1late find v1d at=2.8e-07
let w1 = (v1late - v1base) / 0.8 / (2/7)
let drift = (base - before) / 0.2625 / (2/7)
echo "drift_per_2t = $&drift"
echo "w1_measured = $&w1"
meas tran s1 find v2d at=2.2e-07
meas tran s2 find v2d at=2.4e-07
meas tran s3 find v2d at=2.6e-07
meas tran s4 find v2d at=2.8e-07
meas tran s5 find v2d at=3e-07
* normalize by the pulse (2/7 of full scale) and the quantizer's 262.5 mV full scale
let l1 = (s1 - base) / 0.2625 / (2/7)
let l2 = (s2 - base) / 0.2625 / (2/7)
let l3 = (s3 - base) / 0.2625 / (2/7)
let l4 = (s4 - base) / 0.2625 / (2/7)
let l5 = (s5 - base) / 0.2625 / (2/7)
let e1 = abs(l1 / 2 - 1)
let e2 = abs(l2 / 3 - 1)
let e3 = abs(l3 / 4 - 1)
let e4 = abs(l4 / 5 - 1)
let e5 = abs(l5 / 6 - 1)
compose errors values $&e1 $&e2 $&e3 $&e4 $&e5
let worst = 100 * vecmax(errors)
echo "l1 = $&l1"
echo "l2 = $&l2"
echo "l3 = $&l3"
echo "l4 = $&l4"
echo "l5 = $&l5"
echo "coefficient_error_pct = $&worst"
.endc
.end
