* ota1_offset input-referred offset of OTA1

* first-integrator cells, listed only inside the drawn integrator1
.include $ROOT/circuits/ota1.sp

* supplies and bias
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vnext vnext 0 {vcm}
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 1k
vpd pd_src 0 0
rpd pd_src pd 1k
iibias 0 ibias {ibias}
ribias ibias 0 10meg
cibias ibias 0 1p
xbias ibias ib1 ib2 ib3 pd vdd 0 bias
xib2 ib2 ib2 0 0 sg13_lv_nmos w=4u l=1u ng=1
xib3 ib3 ib3 0 0 sg13_lv_nmos w=4u l=1u ng=1

* op-amp in unity feedback at dc, loaded by integrator 2's input resistors
* Each input sits at vcm minus half the output, so the differential output is
* the offset and the input common mode stays at vcm, as in the integrator.
einp inp vnext outn outp 0.5
einn inn vnext outp outn 0.5
xota inp inn outp outn vcm ib1 pd vdd 0 ota1
r2p outp vnext 20k
r2n outn vnext 20k

.nodeset v(outp)=0.6 v(outn)=0.6 v(xota.tail)=0.3 v(xota.o1a)=0.6 v(xota.o1b)=0.6 v(xota.cmn)=0.4

.control
op
let offset = (v(outp) - v(outn)) * 1e3
let vocm = 0.5 * (v(outp) + v(outn))
echo "offset_mv = $&offset"
echo "vocm_v = $&vocm"
.endc
.end
