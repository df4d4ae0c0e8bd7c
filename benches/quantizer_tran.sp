* quantizer thresholds, gate-line delay and power-down

* supplies and references
vsup supply 0 {vdd}
rsup supply vdd 0.5
vrefpsrc refpsrc 0 {vrefp}
rrefp refpsrc vrefp 2
vrefnsrc refnsrc 0 {vrefn}
rrefn refnsrc vrefn 2
vcmsrc cm 0 {vcm}

* clock, 85 cycles from 5 ns, then held low
vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n 85)
rclk clksrc clk 50

* differential input, one value a clock
* The ramp runs from -300 to +300 mV and crosses each threshold in 2 mV steps from 9 mV
* below to 9 mV above, then the last 10 clocks alternate between -112.5 and +112.5 mV.
vinp sigp cm pwl(0n -150m 17n -150m 17.2n -150m 37n -150m 37.2n -150m 57n -150m 57.2n -117m 77n -117m
+ 77.2n -116m 97n -116m 97.2n -115m 117n -115m 117.2n -114m 137n -114m 137.2n -113m
+ 157n -113m 157.2n -112m 177n -112m 177.2n -111m 197n -111m 197.2n -110m 217n -110m
+ 217.2n -109m 237n -109m 237.2n -108m 257n -108m 257.2n -79.5m 277n -79.5m 277.2n -78.5m
+ 297n -78.5m 297.2n -77.5m 317n -77.5m 317.2n -76.5m 337n -76.5m 337.2n -75.5m 357n -75.5m
+ 357.2n -74.5m 377n -74.5m 377.2n -73.5m 397n -73.5m 397.2n -72.5m 417n -72.5m 417.2n -71.5m
+ 437n -71.5m 437.2n -70.5m 457n -70.5m 457.2n -42m 477n -42m 477.2n -41m 497n -41m
+ 497.2n -40m 517n -40m 517.2n -39m 537n -39m 537.2n -38m 557n -38m 557.2n -37m 577n -37m
+ 577.2n -36m 597n -36m 597.2n -35m 617n -35m 617.2n -34m 637n -34m 637.2n -33m 657n -33m
+ 657.2n -4.5m 677n -4.5m 677.2n -3.5m 697n -3.5m 697.2n -2.5m 717n -2.5m 717.2n -1.5m
+ 737n -1.5m 737.2n -0.5m 757n -0.5m 757.2n 0.5m 777n 0.5m 777.2n 1.5m 797n 1.5m 797.2n 2.5m
+ 817n 2.5m 817.2n 3.5m 837n 3.5m 837.2n 4.5m 857n 4.5m 857.2n 33m 877n 33m 877.2n 34m
+ 897n 34m 897.2n 35m 917n 35m 917.2n 36m 937n 36m 937.2n 37m 957n 37m 957.2n 38m 977n 38m
+ 977.2n 39m 997n 39m 997.2n 40m 1017n 40m 1017.2n 41m 1037n 41m 1037.2n 42m 1057n 42m
+ 1057.2n 70.5m 1077n 70.5m 1077.2n 71.5m 1097n 71.5m 1097.2n 72.5m 1117n 72.5m 1117.2n 73.5m
+ 1137n 73.5m 1137.2n 74.5m 1157n 74.5m 1157.2n 75.5m 1177n 75.5m 1177.2n 76.5m 1197n 76.5m
+ 1197.2n 77.5m 1217n 77.5m 1217.2n 78.5m 1237n 78.5m 1237.2n 79.5m 1257n 79.5m 1257.2n 108m
+ 1277n 108m 1277.2n 109m 1297n 109m 1297.2n 110m 1317n 110m 1317.2n 111m 1337n 111m
+ 1337.2n 112m 1357n 112m 1357.2n 113m 1377n 113m 1377.2n 114m 1397n 114m 1397.2n 115m
+ 1417n 115m 1417.2n 116m 1437n 116m 1437.2n 117m 1457n 117m 1457.2n 150m 1477n 150m
+ 1477.2n 150m 1497n 150m 1497.2n 56.25m 1517n 56.25m 1517.2n -56.25m 1537n -56.25m
+ 1537.2n 56.25m 1557n 56.25m 1557.2n -56.25m 1577n -56.25m 1577.2n 56.25m 1597n 56.25m
+ 1597.2n -56.25m 1617n -56.25m 1617.2n 56.25m 1637n 56.25m 1637.2n -56.25m 1657n -56.25m
+ 1657.2n 56.25m 1677n 56.25m 1677.2n -56.25m)
vinn sign cm pwl(0n 150m 17n 150m 17.2n 150m 37n 150m 37.2n 150m 57n 150m 57.2n 117m 77n 117m 77.2n 116m
+ 97n 116m 97.2n 115m 117n 115m 117.2n 114m 137n 114m 137.2n 113m 157n 113m 157.2n 112m
+ 177n 112m 177.2n 111m 197n 111m 197.2n 110m 217n 110m 217.2n 109m 237n 109m 237.2n 108m
+ 257n 108m 257.2n 79.5m 277n 79.5m 277.2n 78.5m 297n 78.5m 297.2n 77.5m 317n 77.5m
+ 317.2n 76.5m 337n 76.5m 337.2n 75.5m 357n 75.5m 357.2n 74.5m 377n 74.5m 377.2n 73.5m
+ 397n 73.5m 397.2n 72.5m 417n 72.5m 417.2n 71.5m 437n 71.5m 437.2n 70.5m 457n 70.5m
+ 457.2n 42m 477n 42m 477.2n 41m 497n 41m 497.2n 40m 517n 40m 517.2n 39m 537n 39m 537.2n 38m
+ 557n 38m 557.2n 37m 577n 37m 577.2n 36m 597n 36m 597.2n 35m 617n 35m 617.2n 34m 637n 34m
+ 637.2n 33m 657n 33m 657.2n 4.5m 677n 4.5m 677.2n 3.5m 697n 3.5m 697.2n 2.5m 717n 2.5m
+ 717.2n 1.5m 737n 1.5m 737.2n 0.5m 757n 0.5m 757.2n -0.5m 777n -0.5m 777.2n -1.5m 797n -1.5m
+ 797.2n -2.5m 817n -2.5m 817.2n -3.5m 837n -3.5m 837.2n -4.5m 857n -4.5m 857.2n -33m
+ 877n -33m 877.2n -34m 897n -34m 897.2n -35m 917n -35m 917.2n -36m 937n -36m 937.2n -37m
+ 957n -37m 957.2n -38m 977n -38m 977.2n -39m 997n -39m 997.2n -40m 1017n -40m 1017.2n -41m
+ 1037n -41m 1037.2n -42m 1057n -42m 1057.2n -70.5m 1077n -70.5m 1077.2n -71.5m 1097n -71.5m
+ 1097.2n -72.5m 1117n -72.5m 1117.2n -73.5m 1137n -73.5m 1137.2n -74.5m 1157n -74.5m
+ 1157.2n -75.5m 1177n -75.5m 1177.2n -76.5m 1197n -76.5m 1197.2n -77.5m 1217n -77.5m
+ 1217.2n -78.5m 1237n -78.5m 1237.2n -79.5m 1257n -79.5m 1257.2n -108m 1277n -108m
+ 1277.2n -109m 1297n -109m 1297.2n -110m 1317n -110m 1317.2n -111m 1337n -111m 1337.2n -112m
+ 1357n -112m 1357.2n -113m 1377n -113m 1377.2n -114m 1397n -114m 1397.2n -115m 1417n -115m
+ 1417.2n -116m 1437n -116m 1437.2n -117m 1457n -117m 1457.2n -150m 1477n -150m 1477.2n -150m
+ 1497n -150m 1497.2n -56.25m 1517n -56.25m 1517.2n 56.25m 1537n 56.25m 1537.2n -56.25m
+ 1557n -56.25m 1557.2n 56.25m 1577n 56.25m 1577.2n -56.25m 1597n -56.25m 1597.2n 56.25m
+ 1617n 56.25m 1617.2n -56.25m 1637n -56.25m 1637.2n 56.25m 1657n 56.25m 1657.2n -56.25m
+ 1677n -56.25m 1677.2n 56.25m)
rinp sigp inp 50
rinn sign inn 50

* power-down after the clock stops
vpd pdsrc 0 pwl(0 0 1710n 0 1710.1n {vdd})
rpd pdsrc pd 1k

* device under test
xdut inp inn vrefp vrefn vcm clk ibq pd d0 d1 d2 d3 d4 d5 d6
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6
+ gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6 vdd 0 quantizer
.include $ROOT/circuits/quantizer.sp

* preamplifier bias
ibq vdd ibq {ibias}

* DAC switch gates, one DAC1 and one DAC2 unit a line, and 30 fF of wiring
vswp swp 0 {vrefp}
vswn swn 0 {vrefn}
xlgpp0a swp gpp0 swp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xlgpp0b swp gpp0 swp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xwgpp0 gpp0 0 cparasitic c=30f
xlgpp1a swp gpp1 swp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xlgpp1b swp gpp1 swp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xwgpp1 gpp1 0 cparasitic c=30f
xlgpp2a swp gpp2 swp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xlgpp2b swp gpp2 swp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xwgpp2 gpp2 0 cparasitic c=30f
xlgpp3a swp gpp3 swp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xlgpp3b swp gpp3 swp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xwgpp3 gpp3 0 cparasitic c=30f
xlgpp4a swp gpp4 swp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xlgpp4b swp gpp4 swp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xwgpp4 gpp4 0 cparasitic c=30f
xlgpp5a swp gpp5 swp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xlgpp5b swp gpp5 swp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xwgpp5 gpp5 0 cparasitic c=30f
xlgpp6a swp gpp6 swp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xlgpp6b swp gpp6 swp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xwgpp6 gpp6 0 cparasitic c=30f
xlgpn0a swp gpn0 swp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xlgpn0b swp gpn0 swp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xwgpn0 gpn0 0 cparasitic c=30f
xlgpn1a swp gpn1 swp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xlgpn1b swp gpn1 swp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xwgpn1 gpn1 0 cparasitic c=30f
xlgpn2a swp gpn2 swp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xlgpn2b swp gpn2 swp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xwgpn2 gpn2 0 cparasitic c=30f
xlgpn3a swp gpn3 swp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xlgpn3b swp gpn3 swp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xwgpn3 gpn3 0 cparasitic c=30f
xlgpn4a swp gpn4 swp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xlgpn4b swp gpn4 swp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xwgpn4 gpn4 0 cparasitic c=30f
xlgpn5a swp gpn5 swp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xlgpn5b swp gpn5 swp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xwgpn5 gpn5 0 cparasitic c=30f
xlgpn6a swp gpn6 swp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xlgpn6b swp gpn6 swp vdd sg13_lv_pmos w=4u l=0.13u ng=1
xwgpn6 gpn6 0 cparasitic c=30f
xlgnp0a swn gnp0 swn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xlgnp0b swn gnp0 swn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xwgnp0 gnp0 0 cparasitic c=30f
xlgnp1a swn gnp1 swn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xlgnp1b swn gnp1 swn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xwgnp1 gnp1 0 cparasitic c=30f
xlgnp2a swn gnp2 swn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xlgnp2b swn gnp2 swn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xwgnp2 gnp2 0 cparasitic c=30f
xlgnp3a swn gnp3 swn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xlgnp3b swn gnp3 swn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xwgnp3 gnp3 0 cparasitic c=30f
xlgnp4a swn gnp4 swn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xlgnp4b swn gnp4 swn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xwgnp4 gnp4 0 cparasitic c=30f
xlgnp5a swn gnp5 swn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xlgnp5b swn gnp5 swn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xwgnp5 gnp5 0 cparasitic c=30f
xlgnp6a swn gnp6 swn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xlgnp6b swn gnp6 swn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xwgnp6 gnp6 0 cparasitic c=30f
xlgnn0a swn gnn0 swn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xlgnn0b swn gnn0 swn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xwgnn0 gnn0 0 cparasitic c=30f
xlgnn1a swn gnn1 swn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xlgnn1b swn gnn1 swn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xwgnn1 gnn1 0 cparasitic c=30f
xlgnn2a swn gnn2 swn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xlgnn2b swn gnn2 swn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xwgnn2 gnn2 0 cparasitic c=30f
xlgnn3a swn gnn3 swn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xlgnn3b swn gnn3 swn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xwgnn3 gnn3 0 cparasitic c=30f
xlgnn4a swn gnn4 swn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xlgnn4b swn gnn4 swn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xwgnn4 gnn4 0 cparasitic c=30f
xlgnn5a swn gnn5 swn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xlgnn5b swn gnn5 swn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xwgnn5 gnn5 0 cparasitic c=30f
xlgnn6a swn gnn6 swn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xlgnn6b swn gnn6 swn 0 sg13_lv_nmos w=4u l=0.13u ng=1
xwgnn6 gnn6 0 cparasitic c=30f

* logic input load on D[6:0]
xwd0 d0 0 cparasitic c=10f
xwd1 d1 0 cparasitic c=10f
xwd2 d2 0 cparasitic c=10f
xwd3 d3 0 cparasitic c=10f
xwd4 d4 0 cparasitic c=10f
xwd5 d5 0 cparasitic c=10f
xwd6 d6 0 cparasitic c=10f

.save v(clk) v(inp) v(inn) v(vdd) i(vsup) i(vrefpsrc) i(vrefnsrc) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(gpp0) v(gpp1) v(gpp2) v(gpp3) v(gpp4) v(gpp5) v(gpp6) v(gnp0) v(gnp1) v(gnp2) v(gnp3) v(gnp4) v(gnp5) v(gnp6) v(gpn0) v(gpn1) v(gpn2) v(gpn3) v(gpn4) v(gpn5) v(gpn6) v(gnn0) v(gnn1) v(gnn2) v(gnn3) v(gnn4) v(gnn5) v(gnn6)
.tran 0.2n 2710n

.control
run
meas tran vhigh find v(vdd) at=30n
let half = vhigh/2
let low10 = 0.1*vhigh
let high90 = 0.9*vhigh

* gate-line delay from the falling clock edge, bit 3 in the alternation
meas tran tfall1 when v(clk)=half fall=1 td=1580n
meas tran tfall2 when v(clk)=half fall=1 td=1600n
let worst = 0
meas tran tgpp3_1 when v(gpp3)=half cross=1 td=$&tfall1
let delay = tgpp3_1 - tfall1
if delay > 5n
  let delay = 99n
end
if delay > worst
  let worst = delay
end
meas tran tgpp3_2 when v(gpp3)=half cross=1 td=$&tfall2
let delay = tgpp3_2 - tfall2
if delay > 5n
  let delay = 99n
end
if delay > worst
  let worst = delay
end
meas tran tgnp3_1 when v(gnp3)=half cross=1 td=$&tfall1
let delay = tgnp3_1 - tfall1
if delay > 5n
  let delay = 99n
end
if delay > worst
  let worst = delay
end
meas tran tgnp3_2 when v(gnp3)=half cross=1 td=$&tfall2
let delay = tgnp3_2 - tfall2
if delay > 5n
  let delay = 99n
end
if delay > worst
  let worst = delay
end
meas tran tgpn3_1 when v(gpn3)=half cross=1 td=$&tfall1
let delay = tgpn3_1 - tfall1
if delay > 5n
  let delay = 99n
end
if delay > worst
  let worst = delay
end
meas tran tgpn3_2 when v(gpn3)=half cross=1 td=$&tfall2
let delay = tgpn3_2 - tfall2
if delay > 5n
  let delay = 99n
end
if delay > worst
  let worst = delay
end
meas tran tgnn3_1 when v(gnn3)=half cross=1 td=$&tfall1
let delay = tgnn3_1 - tfall1
if delay > 5n
  let delay = 99n
end
if delay > worst
  let worst = delay
end
meas tran tgnn3_2 when v(gnn3)=half cross=1 td=$&tfall2
let delay = tgnn3_2 - tfall2
if delay > 5n
  let delay = 99n
end
if delay > worst
  let worst = delay
end
let gate_ns = 1e9 * worst

* supply current in the alternation, ladder counted once
meas tran ivdd avg i(vsup) from=1525n to=1685n
meas tran iref avg i(vrefpsrc) from=1525n to=1685n
let idd = -1e6 * (ivdd + iref)

* power-down current, clock stopped
meas tran ivddpd avg i(vsup) from=2660n to=2710n
meas tran irefppd avg i(vrefpsrc) from=2660n to=2710n
meas tran irefnpd avg i(vrefnsrc) from=2660n to=2710n
let pdcurrent = 1e6 * (abs(ivddpd) + abs(irefppd) + abs(irefnpd))

* logic nodes left between 10% and 90% of vdd
let last = length(time) - 1
let mid = 0
if v(d0)[last] > low10 and v(d0)[last] < high90
  let mid = mid + 1
end
if v(d1)[last] > low10 and v(d1)[last] < high90
  let mid = mid + 1
end
if v(d2)[last] > low10 and v(d2)[last] < high90
  let mid = mid + 1
end
if v(d3)[last] > low10 and v(d3)[last] < high90
  let mid = mid + 1
end
if v(d4)[last] > low10 and v(d4)[last] < high90
  let mid = mid + 1
end
if v(d5)[last] > low10 and v(d5)[last] < high90
  let mid = mid + 1
end
if v(d6)[last] > low10 and v(d6)[last] < high90
  let mid = mid + 1
end
if v(gpp0)[last] > low10 and v(gpp0)[last] < high90
  let mid = mid + 1
end
if v(gpp1)[last] > low10 and v(gpp1)[last] < high90
  let mid = mid + 1
end
if v(gpp2)[last] > low10 and v(gpp2)[last] < high90
  let mid = mid + 1
end
if v(gpp3)[last] > low10 and v(gpp3)[last] < high90
  let mid = mid + 1
end
if v(gpp4)[last] > low10 and v(gpp4)[last] < high90
  let mid = mid + 1
end
if v(gpp5)[last] > low10 and v(gpp5)[last] < high90
  let mid = mid + 1
end
if v(gpp6)[last] > low10 and v(gpp6)[last] < high90
  let mid = mid + 1
end
if v(gnp0)[last] > low10 and v(gnp0)[last] < high90
  let mid = mid + 1
end
if v(gnp1)[last] > low10 and v(gnp1)[last] < high90
  let mid = mid + 1
end
if v(gnp2)[last] > low10 and v(gnp2)[last] < high90
  let mid = mid + 1
end
if v(gnp3)[last] > low10 and v(gnp3)[last] < high90
  let mid = mid + 1
end
if v(gnp4)[last] > low10 and v(gnp4)[last] < high90
  let mid = mid + 1
end
if v(gnp5)[last] > low10 and v(gnp5)[last] < high90
  let mid = mid + 1
end
if v(gnp6)[last] > low10 and v(gnp6)[last] < high90
  let mid = mid + 1
end
if v(gpn0)[last] > low10 and v(gpn0)[last] < high90
  let mid = mid + 1
end
if v(gpn1)[last] > low10 and v(gpn1)[last] < high90
  let mid = mid + 1
end
if v(gpn2)[last] > low10 and v(gpn2)[last] < high90
  let mid = mid + 1
end
if v(gpn3)[last] > low10 and v(gpn3)[last] < high90
  let mid = mid + 1
end
if v(gpn4)[last] > low10 and v(gpn4)[last] < high90
  let mid = mid + 1
end
if v(gpn5)[last] > low10 and v(gpn5)[last] < high90
  let mid = mid + 1
end
if v(gpn6)[last] > low10 and v(gpn6)[last] < high90
  let mid = mid + 1
end
if v(gnn0)[last] > low10 and v(gnn0)[last] < high90
  let mid = mid + 1
end
if v(gnn1)[last] > low10 and v(gnn1)[last] < high90
  let mid = mid + 1
end
if v(gnn2)[last] > low10 and v(gnn2)[last] < high90
  let mid = mid + 1
end
if v(gnn3)[last] > low10 and v(gnn3)[last] < high90
  let mid = mid + 1
end
if v(gnn4)[last] > low10 and v(gnn4)[last] < high90
  let mid = mid + 1
end
if v(gnn5)[last] > low10 and v(gnn5)[last] < high90
  let mid = mid + 1
end
if v(gnn6)[last] > low10 and v(gnn6)[last] < high90
  let mid = mid + 1
end

* keep the scalars, linearize opens a new plot
set idd_text = "$&idd"
set gate_text = "$&gate_ns"
set pd_text = "$&pdcurrent"
set mid_text = "$&mid"
set half_text = "$&half"

* thresholds from the first clock that sets each bit
linearize v(inp) v(inn) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
let step = time[1] - time[0]
let diff = v(inp) - v(inn)
let half = $half_text
let found = vector(7) * 0
let threshold = vector(7) * 0
let previous = -1
let n = 1
while n < 75
  let sample = floor((5.05n + n*20n)/step + 0.5)
  let read = floor((19.05n + n*20n)/step + 0.5)
  let input = diff[sample]
  if found[0] = 0 and v(d0)[read] > half
    let threshold[0] = 500*(input + previous)
    let found[0] = 1
  end
  if found[1] = 0 and v(d1)[read] > half
    let threshold[1] = 500*(input + previous)
    let found[1] = 1
  end
  if found[2] = 0 and v(d2)[read] > half
    let threshold[2] = 500*(input + previous)
    let found[2] = 1
  end
  if found[3] = 0 and v(d3)[read] > half
    let threshold[3] = 500*(input + previous)
    let found[3] = 1
  end
  if found[4] = 0 and v(d4)[read] > half
    let threshold[4] = 500*(input + previous)
    let found[4] = 1
  end
  if found[5] = 0 and v(d5)[read] > half
    let threshold[5] = 500*(input + previous)
    let found[5] = 1
  end
  if found[6] = 0 and v(d6)[read] > half
    let threshold[6] = 500*(input + previous)
    let found[6] = 1
  end
  let previous = input
  let n = n + 1
end

* report, a bit never set reads 999 mV
let error = 0
let k = 0
while k < 7
  if found[k] = 0
    let threshold[k] = 999
  end
  if abs(threshold[k] - 75*(k-3)) > error
    let error = abs(threshold[k] - 75*(k-3))
  end
  let k = k + 1
end
let th0 = threshold[0]
echo "th0_mv = $&th0"
let th1 = threshold[1]
echo "th1_mv = $&th1"
let th2 = threshold[2]
echo "th2_mv = $&th2"
let th3 = threshold[3]
echo "th3_mv = $&th3"
let th4 = threshold[4]
echo "th4_mv = $&th4"
let th5 = threshold[5]
echo "th5_mv = $&th5"
let th6 = threshold[6]
echo "th6_mv = $&th6"
echo "th_err_mv = $&error"
echo "idd_ua = $idd_text"
echo "t_gate_ns = $gate_text"
echo "pd_ua = $pd_text"
echo "mid_nodes = $mid_text"
.endc
.end
