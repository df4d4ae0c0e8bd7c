* ota1 open-loop gain, loop gain, offset, noise and current

* first-integrator cells, listed only inside the drawn integrator1
.include $ROOT/circuits/ota1.sp
.include $ROOT/circuits/capbank1.sp

* first integrator around the op-amp
* R1 and the DAC1 units are lumped here: 40 kohm, 30 kohm (seven 210 kohm units)
* and 250 fF, about what their distributed rppd capacitance shows at the
* virtual ground near 100 MHz. The loops bench keeps every segment. The
* op-amp's inp pin goes to vgn and its inn pin to vgp, as in integrator1.
.subckt int1load outp outn vgp vgn vinp vinn vnext t0 t1 t2 t3 vdd vss
r1p vinp vgp 40k
r1n vinn vgn 40k
rdacp vgp vnext 30k
rdacn vgn vnext 30k
xcrp vgp vss cparasitic c=250f
xcrn vgn vss cparasitic c=250f
xbankp vgp outp t0 t1 t2 t3 vdd vss capbank1
xbankn vgn outn t0 t1 t2 t3 vdd vss capbank1
xcwvgp vgp vss cparasitic c=40f
xcwvgn vgn vss cparasitic c=40f
xcwop outp vss cparasitic c=60f
xcwon outn vss cparasitic c=60f

* integrator 2 input resistors into its virtual ground
r2p outp vnext 20k
r2n outn vnext 20k
xcr2p outp vss cparasitic c=10f
xcr2n outn vss cparasitic c=10f
.ends int1load

* supplies and references
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vvrefp vrefp_src 0 {vrefp}
rvrefp vrefp_src vrefp 2
vvrefn vrefn_src 0 {vrefn}
rvrefn vrefn_src vrefn 2
vnext vnext 0 {vcm}
vvcm vcm_src 0 {vcm} ac 0
rvcm vcm_src vcm 1k
vpd pd_src 0 0
rpd pd_src pd 1k

* input sources, 50 ohm per side
vvin vin_src 0 {vcm}
rvinp vin_src vinp 50
rvinn vin_src vinn 50

* trim codes 0 and 15
vtlow tlow_src 0 0
rtlow tlow_src tlow 1k
vthigh thigh_src 0 {vdd}
rthigh thigh_src thigh 1k

* bias blocks
iib1 0 ibias1 {ibias}
rib1 ibias1 0 10meg
cib1 ibias1 0 1p
xbias1 ibias1 ib_ol ib_load ib_code0 pd vdd 0 bias
iib2 0 ibias2 {ibias}
rib2 ibias2 0 10meg
cib2 ibias2 0 1p
xbias2 ibias2 ib_code15 ib_swing ib_spare pd vdd 0 bias
xspare ib_spare ib_spare 0 0 sg13_lv_nmos w=4u l=1u ng=1

* open loop with the integrator as load
* Each op-amp's differential dc loop is closed from a source at vcm minus half
* its output, through 1 MH, so the output holds the offset and the loop is open
* above a few hertz. The open-loop op-amp's inputs add the drive to that held
* level; coupling the drive through capacitors instead made the slow corner's
* operating point fail. A second op-amp, held the same way, gives the virtual
* grounds the input pair's own capacitance.
vsupol sol 0 {vdd}
rsupol sol vddol 0.5
vdiff dd 0 dc 0 ac 1
eolp holp vnext oloutn oloutp 0.5
eoln holn vnext oloutp oloutn 0.5
lolp holp hfp 1meg
loln holn hfn 1meg
rolp hfp vnext 1meg noisy=0
roln hfn vnext 1meg noisy=0
bolp olinp 0 v = v(hfp) + 0.5 * v(dd)
boln olinn 0 v = v(hfn) - 0.5 * v(dd)
xol olinp olinn oloutp oloutn vcm ib_ol pd vddol 0 ota1
xnetol oloutp oloutn olvgp olvgn vinp vinn vnext thigh thigh thigh tlow vdd 0 int1load
xload olvgn olvgp ldoutp ldoutn vcm ib_load pd vdd 0 ota1
eldp hldp vnext ldoutn ldoutp 0.5
eldn hldn vnext ldoutp ldoutn 0.5
lldp hldp olvgn 1meg
lldn hldn olvgp 1meg

* loop gain at code 0, double injection at the inputs
xa0 a0inp a0inn a0outp a0outn vcm ib_code0 pd vdd 0 ota1
xnet0 a0outp a0outn a0vgp a0vgn vinp vinn vnext tlow tlow tlow tlow vdd 0 int1load
vinj0p a0vgn a0inp dc 0 ac 0
vinj0n a0vgp a0inn dc 0 ac 0 180
iinj0p 0 a0vgn dc 0 ac 0
iinj0n 0 a0vgp dc 0 ac 0 180
icm0p 0 a0outp dc 0 ac 0
icm0n 0 a0outn dc 0 ac 0
eh0p hh0p vnext a0outn a0outp 0.5
eh0n hh0n vnext a0outp a0outn 0.5
lh0p hh0p a0vgn 1meg
lh0n hh0n a0vgp 1meg

* loop gain at code 15
xa15 a15inp a15inn a15outp a15outn vcm ib_code15 pd vdd 0 ota1
xnet15 a15outp a15outn a15vgp a15vgn vinp vinn vnext thigh thigh thigh thigh vdd 0 int1load
vinj15p a15vgn a15inp dc 0 ac 0
vinj15n a15vgp a15inn dc 0 ac 0 180
iinj15p 0 a15vgn dc 0 ac 0
iinj15n 0 a15vgp dc 0 ac 0 180
icm15p 0 a15outp dc 0 ac 0
icm15n 0 a15outn dc 0 ac 0
eh15p hh15p vnext a15outn a15outp 0.5
eh15n hh15n vnext a15outp a15outn 0.5
lh15p hh15p a15vgn 1meg
lh15n hh15n a15vgp 1meg

* gain across the output swing, dc drive into the next stage
vsw vsw 0 0
eswp swinp vcm_src vsw 0 0.5
eswn swinn vcm_src vsw 0 -0.5
xsw swinp swinn swoutp swoutn vcm ib_swing pd vdd 0 ota1
rswp swoutp vnext 20k
rswn swoutn vnext 20k



* start Newton at the slow corner's operating point
* From these voltages Newton converges directly at all three corners. Guesses of 0.3
* to 0.6 V on fewer nodes left the slow corner to ngspice's transient fallback.
.nodeset v(olinp)=0.6 v(olinn)=0.6 v(oloutp)=0.585 v(oloutn)=0.585 v(olvgp)=0.6 v(olvgn)=0.6 v(ldoutp)=0.585 v(ldoutn)=0.585
+ v(a0inp)=0.6 v(a0inn)=0.6 v(a0outp)=0.585 v(a0outn)=0.585 v(a0vgp)=0.6 v(a0vgn)=0.6 v(a15inp)=0.6 v(a15inn)=0.6
+ v(a15outp)=0.585 v(a15outn)=0.585 v(a15vgp)=0.6 v(a15vgn)=0.6 v(swoutp)=0.585 v(swoutn)=0.585
+ v(ib_ol)=0.414 v(ib_load)=0.414 v(ib_code0)=0.414 v(ib_code15)=0.414 v(ib_swing)=0.414 v(ib_spare)=0.414
+ v(ibias1)=0.421 v(ibias2)=0.421
+ v(xol.pb)=0.485 v(xol.vcas)=0.842 v(xol.vrep)=0.4 v(xol.d1a)=0.386 v(xol.d1b)=0.386 v(xol.o1a)=0.559 v(xol.o1b)=0.559 v(xol.zca)=0.585
+ v(xol.zcb)=0.585 v(xol.cms)=0.585 v(xol.cmc)=0.576 v(xol.cmd)=0.566 v(xol.tcma)=0.168 v(xol.tcmb)=0.175 v(xol.cmn)=0.458 v(xol.tail)=0.261
+ v(xload.pb)=0.485 v(xload.vcas)=0.842 v(xload.vrep)=0.4 v(xload.d1a)=0.386 v(xload.d1b)=0.386 v(xload.o1a)=0.559 v(xload.o1b)=0.559 v(xload.zca)=0.585
+ v(xload.zcb)=0.585 v(xload.cms)=0.585 v(xload.cmc)=0.576 v(xload.cmd)=0.566 v(xload.tcma)=0.168 v(xload.tcmb)=0.175 v(xload.cmn)=0.458 v(xload.tail)=0.261
+ v(xa0.pb)=0.485 v(xa0.vcas)=0.842 v(xa0.vrep)=0.4 v(xa0.d1a)=0.386 v(xa0.d1b)=0.386 v(xa0.o1a)=0.559 v(xa0.o1b)=0.559 v(xa0.zca)=0.585
+ v(xa0.zcb)=0.585 v(xa0.cms)=0.585 v(xa0.cmc)=0.576 v(xa0.cmd)=0.566 v(xa0.tcma)=0.168 v(xa0.tcmb)=0.175 v(xa0.cmn)=0.458 v(xa0.tail)=0.261
+ v(xa15.pb)=0.485 v(xa15.vcas)=0.842 v(xa15.vrep)=0.4 v(xa15.d1a)=0.386 v(xa15.d1b)=0.386 v(xa15.o1a)=0.559 v(xa15.o1b)=0.559 v(xa15.zca)=0.585
+ v(xa15.zcb)=0.585 v(xa15.cms)=0.585 v(xa15.cmc)=0.576 v(xa15.cmd)=0.566 v(xa15.tcma)=0.168 v(xa15.tcmb)=0.175 v(xa15.cmn)=0.458 v(xa15.tail)=0.261
+ v(xsw.pb)=0.485 v(xsw.vcas)=0.842 v(xsw.vrep)=0.4 v(xsw.d1a)=0.386 v(xsw.d1b)=0.386 v(xsw.o1a)=0.559 v(xsw.o1b)=0.559 v(xsw.zca)=0.585
+ v(xsw.zcb)=0.585 v(xsw.cms)=0.585 v(xsw.cmc)=0.576 v(xsw.cmd)=0.566 v(xsw.tcma)=0.168 v(xsw.tcmb)=0.175 v(xsw.cmn)=0.458 v(xsw.tail)=0.261
.control
set wr_singlescale

* supply current and offset
op
let idd = -i(vsupol) * 1e6
let offset = (v(oloutp) - v(oloutn)) * 1e3
let vocm = 0.5 * (v(oloutp) + v(oloutn))
let tail = v(xol.tail)
echo "idd_ua = $&idd"
echo "offset_mv = $&offset"
echo "vocm_v = $&vocm"
echo "tail_v = $&tail"

* voltage injection and open loop, vcm excited for the CM path
alter @vvcm[acmag] = 1
alter @vinj0p[acmag] = 1
alter @vinj0n[acmag] = 1
alter @vinj15p[acmag] = 1
alter @vinj15n[acmag] = 1
ac dec 20 1k 3g
let tv0 = -v(a0vgn, a0vgp) / v(a0inp, a0inn)
let tv15 = -v(a15vgn, a15vgp) / v(a15inp, a15inn)
let gcm0 = v(xa0.cms) / v(xa0.cmc)
let gcm15 = v(xa15.cms) / v(xa15.cmc)
let aol = v(oloutp, oloutn) / v(olinp, olinn)

* current injection, output common mode excited
* The CM loop has no pin to break at, so its gain is the product of cms per cmc
* from the vcm run and cmc per cms from the output current run.
alter @vvcm[acmag] = 0
alter @vdiff[acmag] = 0
alter @vinj0p[acmag] = 0
alter @vinj0n[acmag] = 0
alter @vinj15p[acmag] = 0
alter @vinj15n[acmag] = 0
alter @iinj0p[acmag] = 1
alter @iinj0n[acmag] = 1
alter @iinj15p[acmag] = 1
alter @iinj15n[acmag] = 1
alter @icm0p[acmag] = 1
alter @icm0n[acmag] = 1
alter @icm15p[acmag] = 1
alter @icm15n[acmag] = 1
ac dec 20 1k 3g
let f = real(frequency)
let n = length(f)
let id0 = 0.5 * (i(vinj0p) - i(vinj0n))
let id15 = 0.5 * (i(vinj15p) - i(vinj15n))
let ti0 = (1 - id0) / id0
let ti15 = (1 - id15) / id15

* loop gains: differential at both codes, common mode at both codes, open loop
let t0 = (ac1.tv0 * ti0 - 1) / (ac1.tv0 + ti0 + 2)
let t15 = (ac1.tv15 * ti15 - 1) / (ac1.tv15 + ti15 + 2)
let tc0 = -v(xa0.cmc) / v(xa0.cms) * ac1.gcm0
let tc15 = -v(xa15.cmc) / v(xa15.cms) * ac1.gcm15
let ao = ac1.aol

* highest unity crossing and phase margin of each
let crossing = vector(5)
let margin = vector(5)
let j = 0
while j < 5
  if j = 0
    let y = db(t0)
    let p = 180 / pi * cph(t0)
  end
  if j = 1
    let y = db(t15)
    let p = 180 / pi * cph(t15)
  end
  if j = 2
    let y = db(tc0)
    let p = 180 / pi * cph(tc0)
  end
  if j = 3
    let y = db(tc15)
    let p = 180 / pi * cph(tc15)
  end
  if j = 4
    let y = db(ao)
    let p = 180 / pi * cph(ao)
  end
  let crossing[j] = 0
  let margin[j] = -1000
  let k = n - 1
  while k > 0
    if y[k-1] >= 0
      if y[k] < 0
        let crossing[j] = f[k-1] * (f[k] / f[k-1]) ^ (y[k-1] / (y[k-1] - y[k]))
        let phase = 180 + p[k-1] + (p[k] - p[k-1]) * y[k-1] / (y[k-1] - y[k])
        let margin[j] = phase - 360 * floor((phase + 180) / 360)
        break
      end
    end
    let k = k - 1
  end
  let j = j + 1
end

* report loop figures
let gbw = crossing[4] / 1e6
let k = 0
while f[k] < 1e7
  let k = k + 1
end
let gbw10 = mag(ao[k]) * f[k] / 1e6
let a0 = db(ao[0])
let pm = min(margin[0], margin[1])
let pm_cm = min(margin[2], margin[3])
let pm_code0 = margin[0]
let pm_code15 = margin[1]
let fc0 = crossing[0] / 1e6
let fc15 = crossing[1] / 1e6
let fcm = crossing[2] / 1e6
echo "gbw_mhz = $&gbw"
echo "gain_times_10mhz_mhz = $&gbw10"
echo "a0_db = $&a0"
echo "pm_deg = $&pm"
echo "pm_code0_deg = $&pm_code0"
echo "pm_code15_deg = $&pm_code15"
echo "loop_ugf_code0_mhz = $&fc0"
echo "loop_ugf_code15_mhz = $&fc15"
echo "pm_cm_deg = $&pm_cm"
echo "cm loop crossing $&fcm MHz"

* input noise at 500 kHz
noise v(oloutp, oloutn) vdiff dec 1 500k 5meg
setplot noise2
let vn = inoise_spectrum[0] * 1e9
echo "noise_nv = $&vn"

* gain at the swing limits
dc vsw -4m 4m 0.1m
let vo = v(swoutp, swoutn)
let g = deriv(vo)
let n = length(vo)
let gmid = 0
let glo = 0
let ghi = 0
let k = 1
while k < n
  if vo[k-1] < 0
    if vo[k] >= 0
      let gmid = g[k]
    end
  end
  if vo[k-1] < -0.36
    if vo[k] >= -0.36
      let glo = g[k]
    end
  end
  if vo[k-1] < 0.36
    if vo[k] >= 0.36
      let ghi = g[k]
    end
  end
  let k = k + 1
end
let gsw = db(min(abs(glo), abs(ghi)))
echo "gain_swing_db = $&gsw"

.endc
.end
