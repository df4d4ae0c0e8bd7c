* ota2 loop gain, open-loop gain and current

* integrator network per bank value
.subckt int2net outp outn fbp fbn vmid vss c=1.22p
c2p fbn mzp {c}
c2n fbp mzn {c}
rzp mzp outp 10.6k
rzn mzn outn 10.6k
rdcp outp fbn 1g
rdcn outn fbp 1g
xcmp mzp vss cparasitic c=50f
xcmn mzn vss cparasitic c=50f
r2p fbp vmid 20k
r2n fbn vmid 20k
rdacp fbp vmid 27.7k
rdacn fbn vmid 27.7k
xcfp fbp vss cparasitic c=200f
xcfn fbn vss cparasitic c=200f
xcop outp vss cparasitic c=120f
xcon outn vss cparasitic c=120f
.ends int2net

* supplies and references
vss vss 0 0
vmid vmid 0 {vcm}
vref vrefsrc 0 {vcm} ac 0
rref vrefsrc vcmx 1k
vpd pdsrc 0 0
rpd pdsrc pdx 1k
vpdh pdhsrc 0 {vdd}
rpdh pdhsrc pdh 1k

* bias blocks
vsb1 sb1 0 {vdd}
rsb1 sb1 vddb1 0.5
ib1 0 ibias1 {ibias}
rib1 ibias1 0 10meg
cib1 ibias1 0 1p
xb1 ibias1 ibn_lo ibn_hi ibn_hi_q pdx vddb1 vss bias
xb1q ibn_hi_q ibn_hi_q vss vss sg13_lv_nmos w=4u l=1u ng=1
vsb2 sb2 0 {vdd}
rsb2 sb2 vddb2 0.5
ib2 0 ibias2 {ibias}
rib2 ibias2 0 10meg
cib2 ibias2 0 1p
xb2 ibias2 ibn_ol ibn_spare ibn_spare_q pdx vddb2 vss bias
xb2q ibn_spare_q ibn_spare_q vss vss sg13_lv_nmos w=4u l=1u ng=1
vsb3 sb3 0 {vdd}
rsb3 sb3 vddb3 0.5
ib3 0 ibias3 {ibias}
rib3 ibias3 0 10meg
cib3 ibias3 0 1p
xb3 ibias3 ibn_pd ibn_pd2 ibn_pd2_q pdh vddb3 vss bias
xb3q ibn_pd2_q ibn_pd2_q vss vss sg13_lv_nmos w=4u l=1u ng=1
xnspare2 ibn_pd2 ibn_pd2 vss vss sg13_lv_nmos w=4u l=1u ng=1

* loop at the smallest bank value
vs1 s1 0 {vdd}
rs1 s1 vdd1 0.5
xnet1 outp1 outn1 fbp1 fbn1 vmid vss int2net c=0.78p
vip1 fbp1 inp1 dc 0 ac 1
vin1 fbn1 inn1 dc 0 ac 1 180
iip1 0 fbp1 dc 0 ac 0
iin1 0 fbn1 dc 0 ac 0 180
icp1 0 outp1 dc 0 ac 0
icn1 0 outn1 dc 0 ac 0
xa1 inp1 inn1 outp1 outn1 vcmx ibn_lo pdx vdd1 vss ota2

* loop at the largest bank value
vs2 s2 0 {vdd}
rs2 s2 vdd2 0.5
xnet2 outp2 outn2 fbp2 fbn2 vmid vss int2net c=1.61p
vip2 fbp2 inp2 dc 0 ac 1
vin2 fbn2 inn2 dc 0 ac 1 180
iip2 0 fbp2 dc 0 ac 0
iin2 0 fbn2 dc 0 ac 0 180
icp2 0 outp2 dc 0 ac 0
icn2 0 outn2 dc 0 ac 0
xa2 inp2 inn2 outp2 outn2 vcmx ibn_hi pdx vdd2 vss ota2

* open loop at the design bank value
vs3 s3 0 {vdd}
rs3 s3 vdd3 0.5
xnet3 outp3 outn3 fbp3 fbn3 vmid vss int2net c=1.22p
lbp fbp3 inp3 1meg
lbn fbn3 inn3 1meg
vdiff dd 0 dc 0 ac 1
edp ddp 0 dd 0 0.5
edn ddn 0 dd 0 -0.5
cdp ddp inp3 1
cdn ddn inn3 1
xa3 inp3 inn3 outp3 outn3 vcmx ibn_ol pdx vdd3 vss ota2

* power-down
vs4 s4 0 {vdd}
rs4 s4 vdd4 0.5
xnet4 outp4 outn4 fbp4 fbn4 vmid vss int2net c=1.22p
xa4 fbp4 fbn4 outp4 outn4 vcmx ibn_pd pdh vdd4 vss ota2

* gain across the output swing, dc drive
vs5 s5 0 {vdd}
rs5 s5 vdd5 0.5
vsw vsw 0 0
esp inp5 vmid vsw 0 0.5
esn inn5 vmid vsw 0 -0.5
xcop5 outp5 vss cparasitic c=120f
xcon5 outn5 vss cparasitic c=120f
xa5 inp5 inn5 outp5 outn5 vcmx ibn_spare pdx vdd5 vss ota2

* Rz step settling, one DAC2 unit
vs6 s6 0 {vdd}
rs6 s6 vdd6 0.5
xnet6 outp6 outn6 fbp6 fbn6 vmid vss int2net c=1.22p
istp fbn6 fbp6 dc 0 pulse(0 3.1u 20n 100p 100p 1 2)
vsb4 sb4 0 {vdd}
rsb4 sb4 vddb4 0.5
ib4 0 ibias4 {ibias}
rib4 ibias4 0 10meg
cib4 ibias4 0 1p
xb4 ibias4 ibn_st ibn_st2 ibn_st2_q pdx vddb4 vss bias
xb4q ibn_st2_q ibn_st2_q vss vss sg13_lv_nmos w=4u l=1u ng=1
xnspare4 ibn_st2 ibn_st2 vss vss sg13_lv_nmos w=4u l=1u ng=1
xa6 fbp6 fbn6 outp6 outn6 vcmx ibn_st pdx vdd6 vss ota2

.control
set wr_singlescale

* supply current
op
let idd = -i(vs3)*1e6
echo "idd_ua = $&idd"
let vocm = 0.5*(v(outp3)+v(outn3))
echo "vocm_v = $&vocm"

* voltage injection, vcm excited
alter @vref[acmag]=1
ac dec 40 10k 5g
let tv1 = -v(fbp1,fbn1)/v(inp1,inn1)
let tv2 = -v(fbp2,fbn2)/v(inp2,inn2)
let gcm1 = v(xa1.cms)/v(xa1.cmc)
let gcm2 = v(xa2.cms)/v(xa2.cmc)
let aol = v(outp3,outn3)/v(inp3,inn3)

* current injection, output CM excited
* The CM loop has no pin to break at, so its gain is the product of cms per cmc
* from the vcm run and cmc per cms from the output current run.
alter @vref[acmag]=0
alter @vdiff[acmag]=0
alter @vip1[acmag]=0
alter @vin1[acmag]=0
alter @vip2[acmag]=0
alter @vin2[acmag]=0
alter @iip1[acmag]=1
alter @iin1[acmag]=1
alter @iip2[acmag]=1
alter @iin2[acmag]=1
alter @icp1[acmag]=1
alter @icn1[acmag]=1
alter @icp2[acmag]=1
alter @icn2[acmag]=1
ac dec 40 10k 5g
let f = real(frequency)
let id1 = 0.5*(i(vip1)-i(vin1))
let id2 = 0.5*(i(vip2)-i(vin2))
let ti1 = (1-id1)/id1
let ti2 = (1-id2)/id2
let t1 = (ac1.tv1*ti1-1)/(ac1.tv1+ti1+2)
let t2 = (ac1.tv2*ti2-1)/(ac1.tv2+ti2+2)
let tc1 = -v(xa1.cmc)/v(xa1.cms)*ac1.gcm1
let tc2 = -v(xa2.cmc)/v(xa2.cms)*ac1.gcm2
let n = length(f)

* unity crossings, highest one, margins wrapped to +-180 deg
let y = db(t1)
let p = 180/pi*cph(t1)
let k = n - 1
let fc1 = 0
let pm1 = 0
while k > 0
  if y[k-1] >= 0
    if y[k] < 0
      let fc1 = f[k-1]*(f[k]/f[k-1])^(y[k-1]/(y[k-1]-y[k]))
      let pm1 = 180 + p[k-1] + (p[k]-p[k-1])*y[k-1]/(y[k-1]-y[k])
      let pm1 = pm1 - 360*floor((pm1 + 180)/360)
      break
    end
  end
  let k = k - 1
end
let y = db(t2)
let p = 180/pi*cph(t2)
let k = n - 1
let fc2 = 0
let pm2 = 0
while k > 0
  if y[k-1] >= 0
    if y[k] < 0
      let fc2 = f[k-1]*(f[k]/f[k-1])^(y[k-1]/(y[k-1]-y[k]))
      let pm2 = 180 + p[k-1] + (p[k]-p[k-1])*y[k-1]/(y[k-1]-y[k])
      let pm2 = pm2 - 360*floor((pm2 + 180)/360)
      break
    end
  end
  let k = k - 1
end
let y = db(tc1)
let p = 180/pi*cph(tc1)
let k = n - 1
let fcc1 = 0
let pmc1 = 0
while k > 0
  if y[k-1] >= 0
    if y[k] < 0
      let fcc1 = f[k-1]*(f[k]/f[k-1])^(y[k-1]/(y[k-1]-y[k]))
      let pmc1 = 180 + p[k-1] + (p[k]-p[k-1])*y[k-1]/(y[k-1]-y[k])
      let pmc1 = pmc1 - 360*floor((pmc1 + 180)/360)
      break
    end
  end
  let k = k - 1
end
let y = db(tc2)
let p = 180/pi*cph(tc2)
let k = n - 1
let fcc2 = 0
let pmc2 = 0
while k > 0
  if y[k-1] >= 0
    if y[k] < 0
      let fcc2 = f[k-1]*(f[k]/f[k-1])^(y[k-1]/(y[k-1]-y[k]))
      let pmc2 = 180 + p[k-1] + (p[k]-p[k-1])*y[k-1]/(y[k-1]-y[k])
      let pmc2 = pmc2 - 360*floor((pmc2 + 180)/360)
      break
    end
  end
  let k = k - 1
end
let y = db(ac1.aol)
let k = n - 1
let fol = 0
while k > 0
  if y[k-1] >= 0
    if y[k] < 0
      let fol = f[k-1]*(f[k]/f[k-1])^(y[k-1]/(y[k-1]-y[k]))
      break
    end
  end
  let k = k - 1
end
let k = 0
while f[k] < 1e7
  let k = k + 1
end
let gbw = mag(ac1.aol[k])*f[k]
let a0 = y[0]
let tcm0 = db(tc1[0])

* report loop figures
let gbw_mhz = gbw/1e6
let fol_mhz = fol/1e6
let pm = pm1
if pm2 < pm1
  let pm = pm2
end
let pm_cm = pmc1
if pmc2 < pmc1
  let pm_cm = pmc2
end
let fc_lo = fc1/1e6
let fc_hi = fc2/1e6
let fcm = fcc1/1e6
echo "gbw_mhz = $&gbw_mhz"
echo "ol_unity_mhz = $&fol_mhz"
echo "a0_db = $&a0"
echo "pm_deg = $&pm"
echo "pm_c078_deg = $&pm1"
echo "pm_c161_deg = $&pm2"
echo "loop_ugf_c078_mhz = $&fc_lo"
echo "loop_ugf_c161_mhz = $&fc_hi"
echo "pm_cm_deg = $&pm_cm"
echo "cm loop: $&tcm0 dB at 10 kHz, crossing at $&fcm MHz"

* gain at the swing limits
dc vsw -4m 4m 20u
let vo = v(outp5,outn5)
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
  if vo[k-1] < -0.44
    if vo[k] >= -0.44
      let glo = g[k]
    end
  end
  if vo[k-1] < 0.44
    if vo[k] >= 0.44
      let ghi = g[k]
    end
  end
  let k = k + 1
end
let gsw = db(min(abs(glo), abs(ghi)))
let gdrop = db(abs(gmid)) - gsw
echo "gain_swing_db = $&gsw"
echo "gain drop at +-0.22 V per side: $&gdrop dB"

* settling 10 ns after the step
tran 20p 80n
linearize v(outp6) v(outn6)
let vo = v(outp6,outn6)
let v0 = vo[995]
let va = vo[2500]
let vb = vo[3500]
let slope = (vb-va)/1000
let vlin0 = va - slope*1500
let vlin10 = va - slope*1000
let err = 100*abs((vo[1500]-vlin10)/(vlin0-v0))
let step_mv = 1e3*(vlin0-v0)
echo "settle_pct = $&err"
echo "Rz step $&step_mv mV differential"

* power-down current
tran 1n 1u
let ipd = -i(vs4)
let ipd_end = ipd[length(ipd)-1]*1e6
echo "pd_ua = $&ipd_end"
.endc
.end
