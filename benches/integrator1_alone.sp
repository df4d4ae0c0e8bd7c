* integrator1 alone, unity-gain frequency at TRIM1 code 7

* supplies, references and bias
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vvrefp vrefp_src 0 {vrefp}
rvrefp vrefp_src vrefp 2
vvrefn vrefn_src 0 {vrefn}
rvrefn vrefn_src vrefn 2
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 1k
iibn vdd ibn {ibias}
vpd pd_src 0 0
rpd pd_src pd 1k

* differential input, 50 ohm per side
vvinp vinp_src 0 dc {vcm} ac 0.5
rvinp vinp_src vinp 50
vvinn vinn_src 0 dc {vcm} ac 0.5 180
rvinn vinn_src vinn 50

* trim code 7 through 1 kohm
vtlow tlow_src 0 0
rtlow tlow_src tlow 1k
vthigh thigh_src 0 {vdd}
rthigh thigh_src thigh 1k

* DAC gate lines at count 4, where the drivers hold them between edges
* Units 0 to 3 put their p side on VREFP and their n side on VREFN.
vglow glow_src 0 0
rglow glow_src glow 1k
vghigh ghigh_src 0 {vdd}
rghigh ghigh_src ghigh 1k

xint1 vinp vinn v1p v1n vrefp vrefn vcm
+ glow glow glow glow ghigh ghigh ghigh glow glow glow glow ghigh ghigh ghigh
+ ghigh ghigh ghigh ghigh glow glow glow ghigh ghigh ghigh ghigh glow glow glow
+ thigh thigh thigh tlow ibn pd vdd 0 integrator1

* integrator 2's input resistors into its virtual ground
* Its op-amp holds that node at vcm within its offset, so a source stands in.
xr2p1 v1p r2p1 0 rppd w=0.5u l=12.855u
xr2p2 r2p1 r2p2 0 rppd w=0.5u l=12.855u
xr2p3 r2p2 vground2 0 rppd w=0.5u l=12.855u
xr2n1 v1n r2n1 0 rppd w=0.5u l=12.855u
xr2n2 r2n1 r2n2 0 rppd w=0.5u l=12.855u
xr2n3 r2n2 vground2 0 rppd w=0.5u l=12.855u
vground2 vground2 0 {vcm}

* differential dc servo (bench only)
* It feeds the virtual grounds through a 1 s low-pass, so the integrator has a
* dc point with its loop open and the servo is negligible above a few hertz.
eservo servo_in 0 v1p v1n 1
rservo servo_in servo 1meg
cservo servo 0 1u
bservop 0 xint1.xp i = 20u * tanh(v(servo) / 20m)
bservon xint1.xn 0 i = 20u * tanh(v(servo) / 20m)

* start Newton at the intended state, the op-amp's inner nodes included
* With the outer nodes alone the typical corner's operating point stalled in
* gmin stepping.
.nodeset v(v1p)={vcm} v(v1n)={vcm} v(xint1.xp)={vcm} v(xint1.xn)={vcm} v(servo)=0 v(servo_in)=0
+ v(xint1.xota.tail)=0.3 v(xint1.xota.o1a)=0.6 v(xint1.xota.o1b)=0.6 v(xint1.xota.cmn)=0.4

.control
ac dec 100 1meg 20meg
let h1db = db((v(v1p) - v(v1n)) / (v(vinp) - v(vinn)))
meas ac ugf when h1db = 0
let ugf_mhz = ugf / 1e6
echo "ugf_code7_mhz = $&ugf_mhz"
.endc
.end
