* single-device off leakage per um

* supply
vvdd vdd 0 {vdd}

* NMOS off, gate and source at 0, drain at vdd
xn013 vdd 0 0 0 sg13_lv_nmos w=10u l=0.13u ng=1
xn1 dn1 0 0 0 sg13_lv_nmos w=10u l=1u ng=1
xn10 dn10 0 0 0 sg13_lv_nmos w=10u l=10u ng=1
vmn1 vdd dn1 0
vmn10 vdd dn10 0

* PMOS off, gate and source at vdd, drain at 0
xp013 dp013 vdd vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1
xp1 dp1 vdd vdd vdd sg13_lv_pmos w=10u l=1u ng=1
xp10 dp10 vdd vdd vdd sg13_lv_pmos w=10u l=10u ng=1
vmp013 dp013 0 0
vmp1 dp1 0 0
vmp10 dp10 0 0

.control
op
let n013 = abs(i(vvdd) + i(vmn1) + i(vmn10) + i(vmp013) + i(vmp1) + i(vmp10)) / 10 * 1e9
let n1 = abs(i(vmn1)) / 10 * 1e9
let n10 = abs(i(vmn10)) / 10 * 1e9
let p013 = abs(i(vmp013)) / 10 * 1e9
let p1 = abs(i(vmp1)) / 10 * 1e9
let p10 = abs(i(vmp10)) / 10 * 1e9
echo "nmos_013_na_um = $&n013"
echo "nmos_1u_na_um = $&n1"
echo "nmos_10u_na_um = $&n10"
echo "pmos_013_na_um = $&p013"
echo "pmos_1u_na_um = $&p1"
echo "pmos_10u_na_um = $&p10"
.endc
.end
