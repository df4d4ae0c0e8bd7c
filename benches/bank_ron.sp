* bank_ron capacitor banks and MSB switch

* first-integrator cells, listed only inside the drawn integrator1
.include $ROOT/circuits/capbank1.sp

.param bit0=0 bit1=0 bit2=0 bit3=0 vground=0.6 drive_out=1

* drive supply and trim codes
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vtrim0 trim0 0 {vdd*bit0}
vtrim1 trim1 0 {vdd*bit1}
vtrim2 trim2 0 {vdd*bit2}
vtrim3 trim3 0 {vdd*bit3}
rtrim0 trim0 t0 1k
rtrim1 trim1 t1 1k
rtrim2 trim2 t2 1k
rtrim3 trim3 t3 1k

* drive virtual ground and op-amp output of each bank
vground1 vg1 0 dc {vground} ac {1-drive_out}
vout1 out1 0 dc {vcm} ac {drive_out}
vground2 vg2 0 dc {vground} ac {1-drive_out}
vout2 out2 0 dc {vcm} ac {drive_out}

xbank1 vg1 out1 t0 t1 t2 t3 vdd 0 capbank1
xbank2 vg2 out2 t0 t1 t2 t3 vdd 0 capbank2

.save i(vground1) i(vground2) xbank1.s3 xbank2.s3

.control
* Keep results in shell variables, because each ac run opens a new plot.

* measure capacitance at codes 0, 7 and 15
* A set bit opens its units, so code 0 is the largest capacitor and code 7 has
* the MSB's units alone switched in beside the fixed part.
ac lin 1 1meg 1meg
let c1 = 1e12 * imag(i(vground1)) / (2 * pi * 1e6)
let c2 = 1e12 * imag(i(vground2)) / (2 * pi * 1e6)
set c1_code0 = "$&c1"
set c2_code0 = "$&c2"
alterparam bit0=1
alterparam bit1=1
alterparam bit2=1
reset
ac lin 1 1meg 1meg
let c1 = 1e12 * imag(i(vground1)) / (2 * pi * 1e6)
let c2 = 1e12 * imag(i(vground2)) / (2 * pi * 1e6)
set c1_code7 = "$&c1"
set c2_code7 = "$&c2"
alterparam bit3=1
reset
ac lin 1 1meg 1meg
let c1 = 1e12 * imag(i(vground1)) / (2 * pi * 1e6)
let c2 = 1e12 * imag(i(vground2)) / (2 * pi * 1e6)
set c1_code15 = "$&c1"
set c2_code15 = "$&c2"

* sweep MSB node time constant with vg driven, code 7
* The node's own parasitics are counted in tau, and Ron is tau over the measured MSB step, so both read slightly high.
alterparam bit3=0
alterparam drive_out=0
set ron_worst = 0
set tau_worst = 0
foreach level 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8
  alterparam vground = $level
  reset
  ac lin 1 1meg 1meg
  let tau1 = 1e9 * imag(1 / v(xbank1.s3) - 1) / (2 * pi * 1e6)
  let tau2 = 1e9 * imag(1 / v(xbank2.s3) - 1) / (2 * pi * 1e6)
  let ron1 = tau1 / ($c1_code7 - $c1_code15) * 1e3
  let ron2 = tau2 / ($c2_code7 - $c2_code15) * 1e3
  echo "MSB switch at $level V: bank1 $&ron1 ohm, $&tau1 ns; bank2 $&ron2 ohm, $&tau2 ns"
  let ron_worst = max($ron_worst, max(ron1, ron2))
  let tau_worst = max($tau_worst, max(tau1, tau2))
  set ron_worst = "$&ron_worst"
  set tau_worst = "$&tau_worst"
end

echo "bank1_c_code0_pf = $c1_code0"
echo "bank1_c_code15_pf = $c1_code15"
echo "bank2_c_code0_pf = $c2_code0"
echo "bank2_c_code15_pf = $c2_code15"
echo "ron_msb_ohm = $ron_worst"
echo "tau_msb_ns = $tau_worst"
.endc
.end
