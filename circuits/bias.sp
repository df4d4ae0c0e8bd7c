* bias current mirrors
.subckt bias ibias ib1 ib2 ib3 pd vdd vss

* power-down control
xpdi_p pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpdi_n pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* input diode, always connected
xmn0 ibias ibias vss vss sg13_lv_nmos w=4u l=1u ng=1 ; 10 uA at 2.5 uA/um, as the OTA mirrors

* mirror gate, isolated and grounded in power-down
xsw_ng ibias pdb ngate vss sg13_lv_nmos w=1u l=0.13u ng=1
xsw_ngp ibias pd ngate vdd sg13_lv_pmos w=1u l=0.13u ng=1
xcl_ng ngate pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* NMOS to PMOS turn
xmn1 nd1 ngate ft1 vss sg13_lv_nmos w=4u l=1u ng=1
xrd1 pgate nd1 vss rppd w=0.5u l=48u ; 25 kohm drop matches the drain to the input diode
xft1 ft1 pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmp0 pgate pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xcl_pg pgate pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* outputs
xmp1 hd1 pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xsw1 ib1 pd hd1 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xmp2 hd2 pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xsw2 ib2 pd hd2 vdd sg13_lv_pmos w=4u l=0.13u ng=1
xmp3 hd3 pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; quantizer preamplifier reference
xsw3 ib3 pd hd3 vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends bias
