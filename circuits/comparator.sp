* comparator StrongARM with reference pair
.subckt comparator inp inn refp refn clk ibn q pd vdd vss

* power-down inverter
xm1 pdn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm2 pdn pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* gate clock with pd
xm3 clkn clk gate1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xm4 gate1 pdn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xm5 clkn clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xm6 clkn pdn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xm7 clki clkn vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; drives tail and reset gates, about 25 fF
xm8 clki clkn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* tail switch
xm9 tail clki vss vss sg13_lv_nmos w=6u l=0.13u ng=2  ; minimum length, off in reset and PD

* signal and reference pairs
xm10 xa inp tail vss sg13_lv_nmos w=4u l=0.5u ng=1  ; 2 um2, 2.8 mV sigma each
xm11 xa refn tail vss sg13_lv_nmos w=4u l=0.5u ng=1
xm12 xb inn tail vss sg13_lv_nmos w=4u l=0.5u ng=1
xm13 xb refp tail vss sg13_lv_nmos w=4u l=0.5u ng=1

* cross-coupled latch
xm14 outa outb xa vss sg13_lv_nmos w=2u l=0.3u ng=1  ; long for matching, 5 mV sigma before gain
xm15 outb outa xb vss sg13_lv_nmos w=2u l=0.3u ng=1
xm16 outa outb vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1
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
.ends comparator
