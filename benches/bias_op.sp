* bias mirror currents and power-down leakage

* supplies
vss vss 0 0
vs1 s1 0 {vdd}
rs1 s1 vdd1 0.5
vs2 s2 0 {vdd}
rs2 s2 vdd2 0.5
vpd pdsrc 0 0
rpd pdsrc pdl 1k
vpdh pdhsrc 0 {vdd}
rpdh pdhsrc pdh 1k

* active block, loaded by the OTA input diodes
ib1 0 ibias1 {ibias}
rib1 ibias1 0 10meg
cib1 ibias1 0 1p
xb1 ibias1 o1 o2 o3 pdl vdd1 vss bias
vm1 o1 l1 0
vm2 o2 l2 0
vm3 o3 l3 0
xl1 l1 l1 vss vss sg13_lv_nmos w=4u l=1u ng=1
xl2 l2 l2 vss vss sg13_lv_nmos w=4u l=1u ng=1
xl5 l3 l3 vss vss sg13_lv_nmos w=4u l=1u ng=1

* block in power-down
ib2 0 ibias2 {ibias}
rib2 ibias2 0 10meg
cib2 ibias2 0 1p
xb2 ibias2 p1 p2 p3 pdh vdd2 vss bias
xl3 p1 p1 vss vss sg13_lv_nmos w=4u l=1u ng=1
xl4 p2 p2 vss vss sg13_lv_nmos w=4u l=1u ng=1
xl6 p3 p3 vss vss sg13_lv_nmos w=4u l=1u ng=1

.control
* active currents
op
let i1 = i(vm1)*1e6
let i2 = i(vm2)*1e6
let i3 = i(vm3)*1e6
let idd = -i(vs1)*1e6
let vib = v(ibias1)
echo "ib1_ua = $&i1"
echo "ib2_ua = $&i2"
echo "ib3_ua = $&i3"
echo "idd_ua = $&idd"
echo "ibias pin at $&vib V"

* power-down current after settling
tran 1n 1u
let ipd = -i(vs2)
let ipd_end = ipd[length(ipd)-1]*1e6
echo "pd_ua = $&ipd_end"
.endc
.end
