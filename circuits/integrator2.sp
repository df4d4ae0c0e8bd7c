* integrator2 second active-RC integrator with Rz

.subckt integrator2 inp inn outp outn vrefp vrefn vcm
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6 gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6
+ t0 t1 t2 t3 ibn pd vdd vss

* input resistors, 3 DAC2 segments each
xr2p1 inp r2p1 vss rppd w=0.5u l=12.855u ; R2 = 20 kohm, same segment as the DAC2 units
xr2p2 r2p1 r2p2 vss rppd w=0.5u l=12.855u
xr2p3 r2p2 yp vss rppd w=0.5u l=12.855u
xr2n1 inn r2n1 vss rppd w=0.5u l=12.855u
xr2n2 r2n1 r2n2 vss rppd w=0.5u l=12.855u
xr2n3 r2n2 yn vss rppd w=0.5u l=12.855u

* op-amp, yp on the inverting input
xota yn yp outp outn vcm ibn pd vdd vss ota2

* zero resistor and trimmed feedback capacitors
* Rz sits on the virtual ground and the bank's switch side on the output.
* The switches' junctions then load the op-amp output instead of the
* virtual ground, where they slowed OTA2's loop.
xrzp yp zp vss rppd w=0.5u l=34.28u ; Rz = 17.55 kohm, direct DAC2 path to the quantizer
xrzn yn zn vss rppd w=0.5u l=34.28u
xbankp outp zp t0 t1 t2 t3 vdd vss capbank2
xbankn outn zn t0 t1 t2 t3 vdd vss capbank2

* feedback DAC, outp sources into the positive side
xdac yp yn vrefp vrefn
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6 gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6
+ vdd vss dac2

* bank reset in power-down
xpdinvn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xpdinvp pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrstnp yp pd outp vss sg13_lv_nmos w=1u l=0.13u ; empties C2 through Rz with the op-amp off
xrstpp yp pdb outp vdd sg13_lv_pmos w=1u l=0.13u
xrstnn yn pd outn vss sg13_lv_nmos w=1u l=0.13u
xrstpn yn pdb outn vdd sg13_lv_pmos w=1u l=0.13u

* estimated wiring
xcwyp yp vss cparasitic c=40f
xcwyn yn vss cparasitic c=40f
xcwop outp vss cparasitic c=40f ; runs to seven comparators
xcwon outn vss cparasitic c=40f
.ends integrator2
