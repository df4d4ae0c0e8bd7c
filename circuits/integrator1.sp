* integrator1 first active-RC integrator

.subckt integrator1 inp inn outp outn vrefp vrefn vcm
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6 gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6
+ t0 t1 t2 t3 ibn pd vdd vss

* input resistors, 4 DAC1 segments each
xr1p1 inp r1p1 vss rppd w=0.5u l=19.415u ; R1 = 40 kohm, same segment as the DAC1 units
xr1p2 r1p1 r1p2 vss rppd w=0.5u l=19.415u
xr1p3 r1p2 r1p3 vss rppd w=0.5u l=19.415u
xr1p4 r1p3 xp vss rppd w=0.5u l=19.415u
xr1n1 inn r1n1 vss rppd w=0.5u l=19.415u
xr1n2 r1n1 r1n2 vss rppd w=0.5u l=19.415u
xr1n3 r1n2 r1n3 vss rppd w=0.5u l=19.415u
xr1n4 r1n3 xn vss rppd w=0.5u l=19.415u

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

* estimated wiring
xcwxp xp vss cparasitic c=40f ; virtual ground spans the DAC array
xcwxn xn vss cparasitic c=40f
xcwop outp vss cparasitic c=30f
xcwon outn vss cparasitic c=30f
.ends integrator1
