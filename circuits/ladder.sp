* ladder reference string
.subckt ladder vrefp vrefn r5 r6 r7 r8 r9 r10 r11 pd vdd vss

* power-down inverter
xm1 pdn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xm2 pdn pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* string switch at the bottom
* The switch sits below tap 0 so that its Ron only scales the current, and every threshold
* tap(8+k) - tap(8-k) keeps its ratio. In PD the whole string floats up to vrefp.
xm3 r0 pdn vrefn vss sg13_lv_nmos w=10u l=0.13u ng=4  ; wide, Ron only trims the string current

* segments, 2 um wide, about 935 ohm each
xr1 r0 r1 vss rppd w=2u l=7u
xr2 r1 r2 vss rppd w=2u l=6.025u ; short by the switch's typical Ron, 126 ohm, so the taps sit on design
xr3 r2 r3 vss rppd w=2u l=7u
xr4 r3 r4 vss rppd w=2u l=7u
xr5 r4 r5 vss rppd w=2u l=7u
xr6 r5 r6 vss rppd w=2u l=7u
xr7 r6 r7 vss rppd w=2u l=7u
xr8 r7 r8 vss rppd w=2u l=7u
xr9 r8 r9 vss rppd w=2u l=7u
xr10 r9 r10 vss rppd w=2u l=7u
xr11 r10 r11 vss rppd w=2u l=7u
xr12 r11 r12 vss rppd w=2u l=7u
xr13 r12 r13 vss rppd w=2u l=7u
xr14 r13 r14 vss rppd w=2u l=7u
xr15 r14 r15 vss rppd w=2u l=7u
xr16 r15 vrefp vss rppd w=2u l=7u

* tap decoupling
* Kickback reaches the taps only through the preamplifier pairs, so 0.5 pF a tap is enough.
xc5 r5 vss cap_cmim w=18.3u l=18.3u
xc6 r6 vss cap_cmim w=18.3u l=18.3u
xc7 r7 vss cap_cmim w=18.3u l=18.3u
xc8 r8 vss cap_cmim w=18.3u l=18.3u
xc9 r9 vss cap_cmim w=18.3u l=18.3u
xc10 r10 vss cap_cmim w=18.3u l=18.3u
xc11 r11 vss cap_cmim w=18.3u l=18.3u
.ends ladder
