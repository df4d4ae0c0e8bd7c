* quantizer ladder, comparators and DAC drivers

.subckt quantizer_power pd pdn rst rstn ibq vddg vdd vss

* power-down inverter
xm1 pdn pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm2 pdn pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* supply header, decoupling and clamp
* The clamp empties the gated supply in PD. Left to leakage, vddg and everything on it
* has no defined level, and the power-down operating point at the fast corner did not
* converge.
xm3 vddg pd vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8  ; wide for the gate-line charging peaks
xc1 vddg vss cap_cmim w=36.5u l=36.5u  ; 2 pF
xm9 vddg pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* delayed start
* After PD falls the comparator clock, the flip-flops and the DAC drivers stay held as in
* PD until a mirror of the preamplifier bias has discharged xc2, about 200 ns. The first
* decisions then come from biased preamplifiers, after the op-amps' start-up dip, and no
* DAC current kicks the integrators while the op-amps start.
xm4 rdel pdn stack1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm5 stack1 ibq vss vss sg13_lv_nmos w=0.5u l=6u ng=1  ; about 0.2 uA, with xc2 sets the hold
xm6 rdel pdn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; precharges xc2 in PD
xc2 rdel vss cap_cmim w=8u l=8u  ; 96 fF
xm7 rstn rdel vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm8 rstn rdel vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm10 rst rstn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; sharpens the slow ramp on rdel
xm11 rst rstn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends quantizer_power

.subckt quantizer_clock clk ckp ckn ckc rst vddg vss

* input inverter
xm1 clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm2 clkb clk vddg vddg sg13_lv_pmos w=2u l=0.13u ng=1

* flip-flop clock pair
xm3 ckp clkb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; 7 flip-flops, about 40 fF
xm4 ckp clkb vddg vddg sg13_lv_pmos w=3u l=0.13u ng=1
xm5 ckn ckp vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xm6 ckn ckp vddg vddg sg13_lv_pmos w=3u l=0.13u ng=1

* comparator clock, held low in PD and until the delayed start
xm7 ckc clkb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; 7 comparator clock gates, about 40 fF
xm8 ckc clkb hold1 vddg sg13_lv_pmos w=6u l=0.13u ng=2  ; twice xm4, it is stacked
xm10 hold1 rst vddg vddg sg13_lv_pmos w=6u l=0.13u ng=2
xm9 ckc rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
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

* p and n sides, each break before make
xside_p q gpp gnp pd pdn vddg vdd vss quantizer_side
xside_n qn gpn gnn pd pdn vddg vdd vss quantizer_side

* thermometer output
xm1 na q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm2 na q vddg vddg sg13_lv_pmos w=1u l=0.13u ng=1
xm3 dout na vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm4 dout na vddg vddg sg13_lv_pmos w=1u l=0.13u ng=1
xm5 dout pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends quantizer_driver

.subckt quantizer_side x gp gn pd pdn vddg vdd vss

* input buffer
xm1 xa x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm2 xa x vddg vddg sg13_lv_pmos w=1u l=0.13u ng=1
xm3 xb xa vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xm4 xb xa vddg vddg sg13_lv_pmos w=3u l=0.13u ng=1

* PMOS switch gate, NAND3 on the main supply
* gp falls only once gn is below the sense threshold, and pdn holds it at vdd in PD. A
* gated-supply PMOS would back-feed vddg from the clamped line, so this stage sits on vdd.
xm5 gp xb stack1 vss sg13_lv_nmos w=6u l=0.13u ng=2
xm6 stack1 gnlow stack2 vss sg13_lv_nmos w=6u l=0.13u ng=2
xm7 stack2 pdn vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xm8 gp xb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ; breaks the PMOS switch, one stage after x
xm9 gp gnlow vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm10 gp pdn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* NMOS switch gate, NOR2 on the gated supply
* gn rises only once gp is above the sense threshold, and pd clamps it low in PD.
xm11 gn xb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ; breaks the NMOS switch, one stage after x
xm12 gn gplow vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm13 gn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm14 gn xb stack3 vddg sg13_lv_pmos w=8u l=0.13u ng=2
xm15 stack3 gplow vddg vddg sg13_lv_pmos w=8u l=0.13u ng=2

* stack clears
* While xb holds the output-side device of either stack off, its inner node is tied to
* that stack's rail, so no node is left to leakage alone (the slow-corner transient
* stalled on these nodes).
xm20 stack1 xa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm21 stack3 xa vddg vddg sg13_lv_pmos w=0.3u l=0.13u ng=1

* line sense, thresholds skewed toward the off side of each switch
* gplow falls only above about 0.7 V on gp, where the PMOS switch on vrefp is off, and
* gnlow rises only below about 0.45 V on gn, where the NMOS switch on vrefn is off.
xm16 gplow gp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm17 gplow gp vddg vddg sg13_lv_pmos w=2u l=0.13u ng=1
xm18 gnlow gn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm19 gnlow gn vddg vddg sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends quantizer_side

.subckt quantizer_front inp inn vrefp vrefn vcm ckc ibq pd q0 q1 q2 q3 q4 q5 q6 vdd vss

* reference ladder, tap 8 is vcm
xladder vrefp vrefn tap5 tap6 tap7 vcm tap9 tap10 tap11 pd vdd vss ladder

* preamplifier bias reference
xmbias ibq ibq vss vss sg13_lv_nmos w=4u l=1u ng=2 ; 10 uA, 2.5 uA/um as the preamplifier tails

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
xpower pd pdn rst rstn ibq vddg vdd vss quantizer_power
xclock clk ckp ckn ckc rst vddg vss quantizer_clock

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
xdriver0 ff0 ffn0 gpp0 gnp0 gpn0 gnn0 d0 rst rstn vddg vdd vss quantizer_driver
xdriver1 ff1 ffn1 gpp1 gnp1 gpn1 gnn1 d1 rst rstn vddg vdd vss quantizer_driver
xdriver2 ff2 ffn2 gpp2 gnp2 gpn2 gnn2 d2 rst rstn vddg vdd vss quantizer_driver
xdriver3 ff3 ffn3 gpp3 gnp3 gpn3 gnn3 d3 rst rstn vddg vdd vss quantizer_driver
xdriver4 ff4 ffn4 gpp4 gnp4 gpn4 gnn4 d4 rst rstn vddg vdd vss quantizer_driver
xdriver5 ff5 ffn5 gpp5 gnp5 gpn5 gnn5 d5 rst rstn vddg vdd vss quantizer_driver
xdriver6 ff6 ffn6 gpp6 gnp6 gpn6 gnn6 d6 rst rstn vddg vdd vss quantizer_driver

* estimated wiring of the gate lines, each running to one DAC1 and one DAC2 unit
xcwgpp0 gpp0 vss cparasitic c=60f
xcwgpp1 gpp1 vss cparasitic c=60f
xcwgpp2 gpp2 vss cparasitic c=60f
xcwgpp3 gpp3 vss cparasitic c=60f
xcwgpp4 gpp4 vss cparasitic c=60f
xcwgpp5 gpp5 vss cparasitic c=60f
xcwgpp6 gpp6 vss cparasitic c=60f
xcwgnp0 gnp0 vss cparasitic c=60f
xcwgnp1 gnp1 vss cparasitic c=60f
xcwgnp2 gnp2 vss cparasitic c=60f
xcwgnp3 gnp3 vss cparasitic c=60f
xcwgnp4 gnp4 vss cparasitic c=60f
xcwgnp5 gnp5 vss cparasitic c=60f
xcwgnp6 gnp6 vss cparasitic c=60f
xcwgpn0 gpn0 vss cparasitic c=60f
xcwgpn1 gpn1 vss cparasitic c=60f
xcwgpn2 gpn2 vss cparasitic c=60f
xcwgpn3 gpn3 vss cparasitic c=60f
xcwgpn4 gpn4 vss cparasitic c=60f
xcwgpn5 gpn5 vss cparasitic c=60f
xcwgpn6 gpn6 vss cparasitic c=60f
xcwgnn0 gnn0 vss cparasitic c=60f
xcwgnn1 gnn1 vss cparasitic c=60f
xcwgnn2 gnn2 vss cparasitic c=60f
xcwgnn3 gnn3 vss cparasitic c=60f
xcwgnn4 gnn4 vss cparasitic c=60f
xcwgnn5 gnn5 vss cparasitic c=60f
xcwgnn6 gnn6 vss cparasitic c=60f
.ends quantizer
