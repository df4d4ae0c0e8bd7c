* quantizer ladder, comparators and DAC drivers

.subckt quantizer_power pd pdn rst rstn vddg vdd vss

* power-down inverter
xm1 pdn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm2 pdn pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* supply header and decoupling
xm3 vddg pd vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8  ; wide for the gate-line charging peaks
xc1 vddg vss cap_cmim w=36.5u l=36.5u  ; 2 pF

* delayed reset release
* The flip-flop reset is released through a slow edge, so the gated supply is up before
* the flip-flops leave reset and they start from code 0000000.
xm4 rst pdn stack1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; weak, with xc2 sets the release delay
xm5 stack1 pdn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm6 rst pdn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc2 rst vss cap_cmim w=8u l=8u  ; 96 fF
xm7 rstn rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm8 rstn rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends quantizer_power

.subckt quantizer_clock clk ckp ckn ckc pd vddg vss

* input inverter
xm1 clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm2 clkb clk vddg vddg sg13_lv_pmos w=2u l=0.13u ng=1

* flip-flop clock pair
xm3 ckp clkb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; 7 flip-flops, about 40 fF
xm4 ckp clkb vddg vddg sg13_lv_pmos w=3u l=0.13u ng=1
xm5 ckn ckp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xm6 ckn ckp vddg vddg sg13_lv_pmos w=3u l=0.13u ng=1

* comparator clock, held low in PD
xm7 ckc clkb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; 7 comparator clock gates, about 40 fF
xm8 ckc clkb vddg vddg sg13_lv_pmos w=3u l=0.13u ng=1
xm9 ckc pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends quantizer_clock

.subckt quantizer_dff d q qn ckp ckn rst rstn vddg vss

* master, open while ckp is high
xm1 ma ckp d vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm2 ma ckn d vddg sg13_lv_pmos w=0.5u l=0.13u ng=1
xm3 mb ma master1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm4 master1 rstn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm5 mb ma vddg vddg sg13_lv_pmos w=0.5u l=0.13u ng=1
xm6 mb rstn vddg vddg sg13_lv_pmos w=0.5u l=0.13u ng=1
xm7 mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm8 mf mb vddg vddg sg13_lv_pmos w=0.3u l=0.13u ng=1
xm9 ma ckn mf vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm10 ma ckp mf vddg sg13_lv_pmos w=0.3u l=0.13u ng=1

* slave, open while ckp is low
xm11 sa ckn mb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm12 sa ckp mb vddg sg13_lv_pmos w=0.5u l=0.13u ng=1
xm13 q sa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm14 q rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm15 q sa slave1 vddg sg13_lv_pmos w=1u l=0.13u ng=1
xm16 slave1 rst vddg vddg sg13_lv_pmos w=1u l=0.13u ng=1
xm17 qn q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm18 qn q vddg vddg sg13_lv_pmos w=0.6u l=0.13u ng=1
xm19 sa ckp qn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm20 sa ckn qn vddg sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends quantizer_dff

.subckt quantizer_driver q qn gpp gnp gpn gnn dout pd pdn vddg vdd vss

* p-side buffer
xm1 pa q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm2 pa q vddg vddg sg13_lv_pmos w=1u l=0.13u ng=1
xm3 pb pa vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm4 pb pa vddg vddg sg13_lv_pmos w=2u l=0.13u ng=1

* p-side PMOS gate, NAND on the main supply
* A gated-supply PMOS would back-feed vddg from the line clamped to vdd, so the last
* stage of gpp and gpn sits on vdd and its pdn PMOS is the clamp.
xm5 gpp pb pstack vss sg13_lv_nmos w=2u l=0.13u ng=1  ; 45 fF line, rises fast and falls slower
xm6 pstack pdn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm7 gpp pb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm8 gpp pdn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* p-side NMOS gate
xm9 gnp pb vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; 45 fF line, falls fast and rises slower
xm10 gnp pb vddg vddg sg13_lv_pmos w=2u l=0.13u ng=1
xm11 gnp pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* n-side buffer
xm12 na qn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm13 na qn vddg vddg sg13_lv_pmos w=1u l=0.13u ng=1
xm14 nb na vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm15 nb na vddg vddg sg13_lv_pmos w=2u l=0.13u ng=1

* n-side PMOS gate, NAND on the main supply
xm16 gpn nb nstack vss sg13_lv_nmos w=2u l=0.13u ng=1
xm17 nstack pdn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm18 gpn nb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xm19 gpn pdn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* n-side NMOS gate
xm20 gnn nb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm21 gnn nb vddg vddg sg13_lv_pmos w=2u l=0.13u ng=1
xm22 gnn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* thermometer output
xm23 dout nb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm24 dout nb vddg vddg sg13_lv_pmos w=1u l=0.13u ng=1
xm25 dout pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends quantizer_driver

.subckt quantizer_front inp inn vrefp vrefn vcm ckc ibq pd q0 q1 q2 q3 q4 q5 q6 vdd vss

* reference ladder, tap 8 is vcm
xladder vrefp vrefn tap5 tap6 tap7 vcm tap9 tap10 tap11 pd vdd vss ladder

* preamplifier bias reference
xmbias ibq ibq vss vss sg13_lv_nmos w=4u l=1u ng=2 ; two fingers, each the size of a preamplifier tail

* comparators, threshold (k-3) x 75 mV
xcomparator0 inp inn tap5 tap11 ckc ibq q0 pd vdd vss comparator
xcomparator1 inp inn tap6 tap10 ckc ibq q1 pd vdd vss comparator
xcomparator2 inp inn tap7 tap9 ckc ibq q2 pd vdd vss comparator
xcomparator3 inp inn vcm vcm ckc ibq q3 pd vdd vss comparator
xcomparator4 inp inn tap9 tap7 ckc ibq q4 pd vdd vss comparator
xcomparator5 inp inn tap10 tap6 ckc ibq q5 pd vdd vss comparator
xcomparator6 inp inn tap11 tap5 ckc ibq q6 pd vdd vss comparator
.ends quantizer_front

.subckt quantizer inp inn vrefp vrefn vcm clk ibq pd d0 d1 d2 d3 d4 d5 d6
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6 gpn0 gpn1 gpn2 gpn3 gpn4
+ gpn5 gpn6 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6 vdd vss

* power and clock
xpower pd pdn rst rstn vddg vdd vss quantizer_power
xclock clk ckp ckn ckc pd vddg vss quantizer_clock

* ladder and comparators
xfront inp inn vrefp vrefn vcm ckc ibq pd q0 q1 q2 q3 q4 q5 q6 vdd vss quantizer_front

* flip-flops
xdff0 q0 ff0 ffn0 ckp ckn rst rstn vddg vss quantizer_dff
xdff1 q1 ff1 ffn1 ckp ckn rst rstn vddg vss quantizer_dff
xdff2 q2 ff2 ffn2 ckp ckn rst rstn vddg vss quantizer_dff
xdff3 q3 ff3 ffn3 ckp ckn rst rstn vddg vss quantizer_dff
xdff4 q4 ff4 ffn4 ckp ckn rst rstn vddg vss quantizer_dff
xdff5 q5 ff5 ffn5 ckp ckn rst rstn vddg vss quantizer_dff
xdff6 q6 ff6 ffn6 ckp ckn rst rstn vddg vss quantizer_dff

* DAC drivers
xdriver0 ff0 ffn0 gpp0 gnp0 gpn0 gnn0 d0 pd pdn vddg vdd vss quantizer_driver
xdriver1 ff1 ffn1 gpp1 gnp1 gpn1 gnn1 d1 pd pdn vddg vdd vss quantizer_driver
xdriver2 ff2 ffn2 gpp2 gnp2 gpn2 gnn2 d2 pd pdn vddg vdd vss quantizer_driver
xdriver3 ff3 ffn3 gpp3 gnp3 gpn3 gnn3 d3 pd pdn vddg vdd vss quantizer_driver
xdriver4 ff4 ffn4 gpp4 gnp4 gpn4 gnn4 d4 pd pdn vddg vdd vss quantizer_driver
xdriver5 ff5 ffn5 gpp5 gnp5 gpn5 gnn5 d5 pd pdn vddg vdd vss quantizer_driver
xdriver6 ff6 ffn6 gpp6 gnp6 gpn6 gnn6 d6 pd pdn vddg vdd vss quantizer_driver
.ends quantizer
