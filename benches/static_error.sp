* static error at half full scale, first integrator at dc

.include $ROOT/circuits/integrator1.sp

* supplies and references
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

* input at half full scale, 0.4 V differential, 50 ohm per side
vvinp vinp_src 0 {vcm + 0.2}
rvinp vinp_src vinp 50
vvinn vinn_src 0 {vcm - 0.2}
rvinn vinn_src vinn 50

* trim codes 8 through 1 kohm
vtrim_low trim_low_src 0 0
rtrim_low trim_low_src trim_low 1k
vtrim_high trim_high_src 0 {vdd}
rtrim_high trim_high_src trim_high 1k

* bias and the ladder that sets vcm
xbias ibias ib1 ib2 ib3 pd vdd 0 bias
xmbias ib2 ib2 0 0 sg13_lv_nmos w=4u l=1u ng=1
xmbias3 ib3 ib3 0 0 sg13_lv_nmos w=4u l=1u ng=1
xladder vrefp vrefn tap5 tap6 tap7 vcm tap9 tap10 tap11 pd vdd 0 ladder

* DAC gate lines at code 5, unit 5 switched to make code 6
* Units 0 to 4 are on (p side to vrefp), unit 6 is off. The lines sit at the
* rails, where the DAC drivers hold them between clock edges. The control
* block's dc sweep walks vcode from 0 (code 5) to 1 (code 6).
vcode code 0 0
bgpp5 gpp5 0 v = {vdd} * (1 - v(code))
bgnp5 gnp5 0 v = {vdd} * (1 - v(code))
bgpn5 gpn5 0 v = {vdd} * v(code)
bgnn5 gnn5 0 v = {vdd} * v(code)

* first integrator, loaded by integrator 2's input resistors
* At dc integrator 2's virtual ground sits at vcm within its op-amp's offset,
* so a bench source stands in for it.
xint1 vinp vinn v1p v1n vrefp vrefn vcm
+ 0 0 0 0 0 gpp5 vdd 0 0 0 0 0 gnp5 vdd vdd vdd vdd vdd vdd gpn5 0 vdd vdd vdd vdd vdd gnn5 0
+ trim_low trim_low trim_low trim_high ib1 pd vdd 0 integrator1
xr2p1 v1p r2p1 0 rppd w=0.5u l=12.855u
xr2p2 r2p1 r2p2 0 rppd w=0.5u l=12.855u
xr2p3 r2p2 vground2 0 rppd w=0.5u l=12.855u
xr2n1 v1n r2n1 0 rppd w=0.5u l=12.855u
xr2n2 r2n1 r2n2 0 rppd w=0.5u l=12.855u
xr2n3 r2n2 vground2 0 rppd w=0.5u l=12.855u
vground2 vground2 0 {vcm}
xcwv1p v1p 0 cparasitic c=30f
xcwv1n v1n 0 cparasitic c=30f

* bench servo in place of the quantizer
* It holds V1 at the loop's mean, DAC2's mean current at half full scale times
* R2 (DAC2 units of 28 segments, 186.7 kohm), and feeds the first virtual
* grounds as DAC1 would. Its current is what DAC1 would have to add to balance
* the input; it is limited to 20 uA.
.param v1_mean = -0.5 * 4.2 * 20k / 186.7k
bservop xint1.xp 0 i = -20u * tanh((v(v1p) - v(v1n) - v1_mean) / 20m)
bservon 0 xint1.xn i = -20u * tanh((v(v1p) - v(v1n) - v1_mean) / 20m)

* start Newton at the intended state
* The op-amp's inner nodes are named xota.tail in the schematic and xota_tail in
* the extracted netlist. Both are listed, and ngspice ignores the pair that is
* absent with a warning. KLU solves the extracted netlist in seconds where the
* default solver took minutes.
.nodeset v(v1p)=0.49 v(v1n)=0.71 v(xint1.xp)=0.6 v(xint1.xn)=0.6
+ v(xint1.xota.tail)=0.3 v(xint1.xota.o1a)=0.6 v(xint1.xota.o1b)=0.6 v(xint1.xota.cmn)=0.4
+ v(xint1.xota_tail)=0.3 v(xint1.xota_o1a)=0.6 v(xint1.xota_o1b)=0.6 v(xint1.xota_cmn)=0.4
.options klu

.save v(v1p) v(v1n) v(xint1.xp) v(xint1.xn) @bservon[i]
.control
* servo current at codes 5 and 6
* One dc sweep walks the switched unit from code 5 to code 6 in tenths, each
* point started from the one before. Two separate operating points let a
* mismatch sample at typical fall to a second solution with the servo at its
* limit (6.1 % FS read).
dc vcode 0 1 0.1
let last = length(v(v1p)) - 1
let is5 = @bservon[i][0]
let is6 = @bservon[i][last]
let v1d5 = v(v1p)[0] - v(v1n)[0]
let v1d6 = v(v1p)[last] - v(v1n)[last]
let vg5 = v(xint1.xp)[0] - v(xint1.xn)[0]
let vg6 = v(xint1.xp)[last] - v(xint1.xn)[last]

* mean code where no servo current is needed
* Code k stands for (2k - 7)/7 of full scale, and the loop's mean output is
* the level at which the first integrator needs no extra current.
let share = is5 / (is5 - is6)
let mean = 3/7 + 2/7 * share
let error = 100 * (mean - 0.5)
let magnitude = abs(error)
let v1d = 1e3 * (v1d5 + share * (v1d6 - v1d5))
let vg = 1e6 * (vg5 + share * (vg6 - vg5))
let step = 1e6 * (is5 - is6)
echo "static_error_pct_fs = $&magnitude"
echo "static_error_signed_pct_fs = $&error"
echo "v1_mean_mv = $&v1d"
echo "virtual_ground_uv = $&vg"
echo "servo_step_ua = $&step"
.endc
.end
