* capbank1 trimmed capacitor for integrator 1

.subckt capbank1 vg out t0 t1 t2 t3 vdd vss

* fixed part
* A set bit opens its units, so code 0, the reset value of a trim register, gives the
* largest capacitor, on which the loop only loses gain.
xcfix out vg cap_cmim w=22.925u l=22.925u ; C(15) = 0.64 of 1.25 pF with the off units added

* bit 0, 1 unit cell
xc0_1 out s0 cap_cmim w=6.1u l=6.1u ; 0.045 of 1.25 pF per step, off-state part subtracted
xsn0 s0 tb0 vg vss sg13_lv_nmos w=2u l=0.13u ng=1 ; binary scaled, so every bit has the same RC
xsp0 s0 t0 vg vg sg13_lv_pmos w=2.5u l=0.13u ng=1
xin0 tb0 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; static gate drive only
xip0 tb0 t0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* bit 1, 2 unit cells
xc1_1 out s1 cap_cmim w=6.1u l=6.1u
xc1_2 out s1 cap_cmim w=6.1u l=6.1u
xsn1 s1 tb1 vg vss sg13_lv_nmos w=4u l=0.13u ng=2
xsp1 s1 t1 vg vg sg13_lv_pmos w=5u l=0.13u ng=2
xin1 tb1 t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xip1 tb1 t1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* bit 2, 4 unit cells
xc2_1 out s2 cap_cmim w=6.1u l=6.1u
xc2_2 out s2 cap_cmim w=6.1u l=6.1u
xc2_3 out s2 cap_cmim w=6.1u l=6.1u
xc2_4 out s2 cap_cmim w=6.1u l=6.1u
xsn2 s2 tb2 vg vss sg13_lv_nmos w=8u l=0.13u ng=4
xsp2 s2 t2 vg vg sg13_lv_pmos w=10u l=0.13u ng=4
xin2 tb2 t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xip2 tb2 t2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* bit 3, 8 unit cells
xc3_1 out s3 cap_cmim w=6.1u l=6.1u
xc3_2 out s3 cap_cmim w=6.1u l=6.1u
xc3_3 out s3 cap_cmim w=6.1u l=6.1u
xc3_4 out s3 cap_cmim w=6.1u l=6.1u
xc3_5 out s3 cap_cmim w=6.1u l=6.1u
xc3_6 out s3 cap_cmim w=6.1u l=6.1u
xc3_7 out s3 cap_cmim w=6.1u l=6.1u
xc3_8 out s3 cap_cmim w=6.1u l=6.1u
xsn3 s3 tb3 vg vss sg13_lv_nmos w=16u l=0.13u ng=8 ; Ron x C 0.65 ns at slow, worst near 0.55 V
xsp3 s3 t3 vg vg sg13_lv_pmos w=20u l=0.13u ng=8 ; well on vg removes the body effect at 0.6 V
xin3 tb3 t3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xip3 tb3 t3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

.ends capbank1
