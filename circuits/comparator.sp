* comparator preamplifier and StrongARM
.subckt comparator inp inn refp refn clk ibn q pd vdd vss

* power-down inverter
xm1 pdn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm2 pdn pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* preamplifier loads
xr1 vdd pop vss rppd w=0.5u l=115u ; 60 kohm at 7.5 uA, more gain over the latch offset
xr2 vdd pon vss rppd w=0.5u l=115u

* upper pair, V2+ against refp
* Each pair compares one side of V2 with its own tap, so both sit near balance at the
* threshold. Wide long devices keep Vgs near 0.32 V at slow, so that the pair on the
* 0.49 V tap leaves its tail about 0.17 V.
xm40 pon inp sa vss sg13_lv_nmos w=8u l=1u ng=1 ; 8 um2 each for matching
xm41 pop refp sa vss sg13_lv_nmos w=8u l=1u ng=1
xm42 sa pdn ta vss sg13_lv_nmos w=1u l=0.13u ng=1 ; minimum length, cuts the tail leakage in PD
xm43 ta ibn vss vss sg13_lv_nmos w=3u l=1u ng=1 ; 7.5 uA, 1.5 fingers of the bias diode

* lower pair, refn against V2-
xm44 pon refn sb vss sg13_lv_nmos w=8u l=1u ng=1
xm45 pop inn sb vss sg13_lv_nmos w=8u l=1u ng=1
xm46 sb pdn tb vss sg13_lv_nmos w=1u l=0.13u ng=1
xm47 tb ibn vss vss sg13_lv_nmos w=3u l=1u ng=1

* tie breaker
* About 30 nA always drawn from pon, so the latch never starts from an exact tie
* when both pairs are cut off at start-up (0.8 mV of input offset).
xm50 pon ibn bleed vss sg13_lv_nmos w=0.15u l=20u ng=1
xm51 bleed pdn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* gate clock with pd
xm3 clkn clk gate1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xm4 gate1 pdn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm5 clkn clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xm6 clkn pdn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xm7 clki clkn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm8 clki clkn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; narrow, it leaks in PD

* tail switch
xm9 tail clki vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; minimum length, off in reset and PD

* latch input pair, pop wins on the xa side
xm10 xa pop tail vss sg13_lv_nmos w=2u l=0.5u ng=1
xm12 xb pon tail vss sg13_lv_nmos w=2u l=0.5u ng=1

* cross-coupled latch
* The PMOS are short and narrow for a faster decision at -40 C and 1.14 V. Each NMOS pair
* tried at 0.15 to 0.3 um stopped the offset bench or the slow tone run at a clock edge
* with timestep too small, so the NMOS stay at 3u/0.4u.
xm14 outa outb xa vss sg13_lv_nmos w=3u l=0.4u ng=1 ; offset divided by the latch pair and preamplifier gain
xm15 outb outa xb vss sg13_lv_nmos w=3u l=0.4u ng=1
xm16 outa outb vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 ; small gate load on outa and outb
xm17 outb outa vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1

* reset switches
xm18 outa clki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm19 outb clki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm20 xa clki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm21 xb clki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* equal buffers keep the latch load independent of q
xm32 bufa outa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm33 bufa outa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm34 bufb outb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm35 bufb outb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm36 seta bufa vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm37 seta bufa vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm38 setb bufb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm39 setb bufb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* set side of SR latch
xm22 q seta set1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xm23 set1 qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm24 q seta vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm25 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* reset side of SR latch, cleared by pd
xm26 qb setb reset1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xm27 reset1 q reset2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xm28 reset2 pdn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm29 qb setb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm30 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xm31 qb pdn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* stack clears
* While a set or reset input holds its stack open, the stack's inner node is tied low.
xm48 set1 bufa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm49 reset1 bufb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends comparator
