* integrator1 first active-RC integrator

.subckt integrator1 inp inn outp outn vrefp vrefn vcm
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6 gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6
+ t0 t1 t2 t3 ibn pd vdd vss

* input resistors
xr1p inp xp vss integrator1_r1
xr1n inn xn vss integrator1_r1

* op-amp, xp on the inverting input
xota xn xp outp outn vcm ibn pd vdd vss ota1

* trimmed feedback capacitors
xbankp xp outp t0 t1 t2 t3 vdd vss capbank1
xbankn xn outn t0 t1 t2 t3 vdd vss capbank1

* feedback DAC, outp sources into the negative side
xdac xn xp vrefp vrefn
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6 gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6
+ vdd vss dac1

* bank reset in power-down
xpdinvn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xpdinvp pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrstnp xp pd outp vss sg13_lv_nmos w=1u l=0.13u ; empties C1 in 0.1 us with the op-amp off
xrstpp xp pdb outp vdd sg13_lv_pmos w=1u l=0.13u
xrstnn xn pd outn vss sg13_lv_nmos w=1u l=0.13u
xrstpn xn pdb outn vdd sg13_lv_pmos w=1u l=0.13u
.ends integrator1

* R1 of integrator 1, three strings of 12 DAC1 segments
* 36 segments average the rppd mismatch to about 0.1%, and sharing the DAC1
* segment keeps the contact resistance of R1 and the DAC units in step.
.subckt integrator1_r1 a b vss
xr1_1 a s1_1 vss rppd w=0.5u l=19.415u ; 10 kohm, 12 in series and 3 in parallel make 40 kohm
xr1_2 s1_1 s1_2 vss rppd w=0.5u l=19.415u
xr1_3 s1_2 s1_3 vss rppd w=0.5u l=19.415u
xr1_4 s1_3 s1_4 vss rppd w=0.5u l=19.415u
xr1_5 s1_4 s1_5 vss rppd w=0.5u l=19.415u
xr1_6 s1_5 s1_6 vss rppd w=0.5u l=19.415u
xr1_7 s1_6 s1_7 vss rppd w=0.5u l=19.415u
xr1_8 s1_7 s1_8 vss rppd w=0.5u l=19.415u
xr1_9 s1_8 s1_9 vss rppd w=0.5u l=19.415u
xr1_10 s1_9 s1_10 vss rppd w=0.5u l=19.415u
xr1_11 s1_10 s1_11 vss rppd w=0.5u l=19.415u
xr1_12 s1_11 b vss rppd w=0.5u l=19.415u
xr2_1 a s2_1 vss rppd w=0.5u l=19.415u
xr2_2 s2_1 s2_2 vss rppd w=0.5u l=19.415u
xr2_3 s2_2 s2_3 vss rppd w=0.5u l=19.415u
xr2_4 s2_3 s2_4 vss rppd w=0.5u l=19.415u
xr2_5 s2_4 s2_5 vss rppd w=0.5u l=19.415u
xr2_6 s2_5 s2_6 vss rppd w=0.5u l=19.415u
xr2_7 s2_6 s2_7 vss rppd w=0.5u l=19.415u
xr2_8 s2_7 s2_8 vss rppd w=0.5u l=19.415u
xr2_9 s2_8 s2_9 vss rppd w=0.5u l=19.415u
xr2_10 s2_9 s2_10 vss rppd w=0.5u l=19.415u
xr2_11 s2_10 s2_11 vss rppd w=0.5u l=19.415u
xr2_12 s2_11 b vss rppd w=0.5u l=19.415u
xr3_1 a s3_1 vss rppd w=0.5u l=19.415u
xr3_2 s3_1 s3_2 vss rppd w=0.5u l=19.415u
xr3_3 s3_2 s3_3 vss rppd w=0.5u l=19.415u
xr3_4 s3_3 s3_4 vss rppd w=0.5u l=19.415u
xr3_5 s3_4 s3_5 vss rppd w=0.5u l=19.415u
xr3_6 s3_5 s3_6 vss rppd w=0.5u l=19.415u
xr3_7 s3_6 s3_7 vss rppd w=0.5u l=19.415u
xr3_8 s3_7 s3_8 vss rppd w=0.5u l=19.415u
xr3_9 s3_8 s3_9 vss rppd w=0.5u l=19.415u
xr3_10 s3_9 s3_10 vss rppd w=0.5u l=19.415u
xr3_11 s3_10 s3_11 vss rppd w=0.5u l=19.415u
xr3_12 s3_11 b vss rppd w=0.5u l=19.415u
.ends integrator1_r1
