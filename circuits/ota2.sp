* ota2 two-stage Miller OTA
.subckt ota2 inp inn outp outn vcm ibn pd vdd vss

* power-down control
xpdi_p pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpdi_n pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* bias input
xm0 ibn ibn vss vss sg13_lv_nmos w=4u l=1u ng=1 ; 10 uA, 2.5 uA/um sets every mirror
xsw_ibn ibn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* fixed PMOS bias
xm15 pb ibn ft_pb vss sg13_lv_nmos w=16u l=1u ng=4 ; 40 uA, so the load gates settle about 80 ns after PD falls
xft_pb ft_pb pdb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; scaled with xm15, so its drop stays small
xm16 pb pb vdd vdd sg13_lv_pmos w=48u l=2u ng=8 ; 40 uA reference for the loads, same length
xsw_pb pb pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* cascode bias
xm14 vcas pb vdd vdd sg13_lv_pmos w=12u l=2u ng=2
xm17 vcas vcas vrep vss sg13_lv_nmos w=5u l=0.5u ng=1 ; replica of xm3 at a quarter of its current
xr_cas vrep tail vss rppd w=0.5u l=29u ; 15 kohm, holds the input drains 0.15 V above the tail
xsw_cas vcas pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* input pair and tail
xm1a d1a inp tail vss sg13_lv_nmos w=16u l=0.25u ng=4 ; small gate keeps the Rz pole of the loop high
xm1b d1b inn tail vss sg13_lv_nmos w=16u l=0.25u ng=4
xmt tail ibn ft_t vss sg13_lv_nmos w=36u l=1u ng=4 ; 90 uA, 10 uA of it from the cascode bias
xft_t ft_t pdb vss vss sg13_lv_nmos w=10u l=0.13u ng=2

* input cascodes
xm3a o1a vcas d1a vss sg13_lv_nmos w=20u l=0.5u ng=4
xm3b o1b vcas d1b vss sg13_lv_nmos w=20u l=0.5u ng=4

* first-stage loads, fixed part
xm5fa o1a pb vdd vdd sg13_lv_pmos w=40u l=2u ng=8 ; 33 uA, long for output resistance and flicker
xm5fb o1b pb vdd vdd sg13_lv_pmos w=40u l=2u ng=8

* first-stage loads, CMFB part
xm5ca o1a cmc vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ; 7 uA, a sixth of the load keeps the CM crossing below 20 MHz
xm5cb o1b cmc vdd vdd sg13_lv_pmos w=4u l=1u ng=1

* second stage
xm6a outp o1a vdd vdd sg13_lv_pmos w=50u l=0.25u ng=10 ; scaled with xm7, so o1 keeps its level
xm6b outn o1b vdd vdd sg13_lv_pmos w=50u l=0.25u ng=10
xm7a outp ibn ft_7a vss sg13_lv_nmos w=60u l=1u ng=10 ; 150 uA, second pole above the faster crossing
xm7b outn ibn ft_7b vss sg13_lv_nmos w=60u l=1u ng=10
xft_7a ft_7a pdb vss vss sg13_lv_nmos w=26u l=0.13u ng=4
xft_7b ft_7b pdb vss vss sg13_lv_nmos w=26u l=0.13u ng=4

* Miller compensation
xcca o1a zca cap_cmim w=16u l=16u ; 0.4 pF, loop crossing near 90 MHz for the Rz step
xrza zca outp vss rppd w=1u l=12.5u ; 3.3 kohm, keeps the lead zero from moving up with the smaller cap
xccb o1b zcb cap_cmim w=16u l=16u
xrzb zcb outn vss rppd w=1u l=12.5u

* output CM sense
xrsa outp cms vss rppd w=0.5u l=155u ; 80 kohm
xrsb outn cms vss rppd w=0.5u l=155u
xcsa outp cms cap_cmim w=10u l=10u ; large against the cms gates, so the sense adds little lag
xcsb outn cms cap_cmim w=10u l=10u

* CMFB error amplifier
xm11a cmc cms tcm vss sg13_lv_nmos w=5u l=1u ng=1
xm11b cmd vcm tcm vss sg13_lv_nmos w=5u l=1u ng=1
xm13 tcm ibn ft_cm vss sg13_lv_nmos w=8u l=1u ng=2 ; 20 uA
xft_cm ft_cm pdb vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xm12a cmc cmc vdd vdd sg13_lv_pmos w=6u l=1u ng=1
xm12b cmd cmd vdd vdd sg13_lv_pmos w=6u l=1u ng=1

* PMOS gates off in power-down
xsw_o1a o1a pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsw_o1b o1b pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsw_cmc cmc pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsw_cmd cmd pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends ota2
