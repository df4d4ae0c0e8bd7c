* ota1 loop gain, open-loop gain, noise and current

* integrator network per bank value
.subckt int1net outp outn fbp fbn vmid vss c=1.25p
c1p outp fbn {c}
c1n outn fbp {c}
rdcp outp fbn 1g
rdcn outn fbp 1g
r1p fbp vinp 40k
r1n fbn vinn 40k
rsp vinp vmid 50
rsn vinn vmid 50
rdacp fbp vmid 30k
rdacn fbn vmid 30k
xcfp fbp vss cparasitic c=300f
xcfn fbn vss cparasitic c=300f
r2p outp vmid 20k
r2n outn vmid 20k
xcop outp vss cparasitic c=100f
xcon outn vss cparasitic c=100f
.ends int1net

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
xnet1 outp1 outn1 fbp1 fbn1 vmid vss int1net c=0.8p
vip1 fbp1 inp1 dc 0 ac 1
vin1 fbn1 inn1 dc 0 ac 1 180
iip1 0 fbp1 dc 0 ac 0
iin1 0 fbn1 dc 0 ac 0 180
icp1 0 outp1 dc 0 ac 0
icn1 0 outn1 dc 0 ac 0
xa1 inp1 inn1 outp1 outn1 vcmx ibn_lo pdx vdd1 vss ota1

* loop at the largest bank value
vs2 s2 0 {vdd}
rs2 s2 vdd2 0.5
xnet2 outp2 outn2 fbp2 fbn2 vmid vss int1net c=1.65p
vip2 fbp2 inp2 dc 0 ac 1
vin2 fbn2 inn2 dc 0 ac 1 180
iip2 0 fbp2 dc 0 ac 0
iin2 0 fbn2 dc 0 ac 0 180
icp2 0 outp2 dc 0 ac 0
icn2 0 outn2 dc 0 ac 0
xa2 inp2 inn2 outp2 outn2 vcmx ibn_hi pdx vdd2 vss ota1

* open loop at the design bank value
vs3 s3 0 {vdd}
rs3 s3 vdd3 0.5
xnet3 outp3 outn3 fbp3 fbn3 vmid vss int1net c=1.25p
lbp fbp3 inp3 1meg
lbn fbn3 inn3 1meg
vdiff dd 0 dc 0 ac 1
edp ddp 0 dd 0 0.5
edn ddn 0 dd 0 -0.5
cdp ddp inp3 1
cdn ddn inn3 1
xa3 inp3 inn3 outp3 outn3 vcmx ibn_ol pdx vdd3 vss ota1

* power-down
vs4 s4 0 {vdd}
rs4 s4 vdd4 0.5
xnet4 outp4 outn4 fbp4 fbn4 vmid vss int1net c=1.25p
xa4 fbp4 fbn4 outp4 outn4 vcmx ibn_pd pdh vdd4 vss ota1

* gain across the output swing, dc drive
vs5 s5 0 {vdd}
rs5 s5 vdd5 0.5
vsw vsw 0 0
esp inp5 vmid vsw 0 0.5
esn inn5 vmid vsw 0 -0.5
r2p5 outp5 vmid 20k
r2n5 outn5 vmid 20k
xcop5 outp5 vss cparasitic c=100f
xcon5 outn5 vss cparasitic c=100f
xa5 inp5 inn5 outp5 outn5 vcmx ibn_spare pdx vdd5 vss ota1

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

* unity crossings, highest one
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
echo "pm_c080_deg = $&pm1"
echo "pm_c165_deg = $&pm2"
echo "loop_ugf_c080_mhz = $&fc_lo"
echo "loop_ugf_c165_mhz = $&fc_hi"
echo "pm_cm_deg = $&pm_cm"
echo "cm loop: $&tcm0 dB at 10 kHz, crossing at $&fcm MHz"

* input noise at 500 kHz
noise v(outp3,outn3) vdiff dec 1 500k 5meg
setplot noise2
let vn = inoise_spectrum[0]*1e9
echo "noise_nv = $&vn"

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
let gdrop = db(abs(gmid)) - gsw
echo "gain_swing_db = $&gsw"
echo "gain drop at +-0.18 V per side: $&gdrop dB"

* power-down current
tran 1n 1u
let ipd = -i(vs4)
let ipd_end = ipd[length(ipd)-1]*1e6
echo "pd_ua = $&ipd_end"
.endc
.end
