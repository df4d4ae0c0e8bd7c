* lullwake second-order CT delta-sigma modulator

.subckt lullwake vdd vss vinp vinn vrefp vrefn ibias clk pd
+ trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3
+ d0 d1 d2 d3 d4 d5 d6

* bias
xbias ibias ib1 ib2 ib3 pd vdd vss bias

* loop filter
xint1 vinp vinn v1p v1n vrefp vrefn vcm
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6 gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6
+ trim1_0 trim1_1 trim1_2 trim1_3 ib1 pd vdd vss integrator1
xint2 v1p v1n v2p v2n vrefp vrefn vcm
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6 gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6
+ trim2_0 trim2_1 trim2_2 trim2_3 ib2 pd vdd vss integrator2

* quantizer, flip-flops and DAC drivers
xquant v2p v2n vrefp vrefn vcm clk ib3 pd d0 d1 d2 d3 d4 d5 d6
+ gpp0 gpp1 gpp2 gpp3 gpp4 gpp5 gpp6 gnp0 gnp1 gnp2 gnp3 gnp4 gnp5 gnp6 gpn0 gpn1 gpn2 gpn3 gpn4 gpn5 gpn6 gnn0 gnn1 gnn2 gnn3 gnn4 gnn5 gnn6
+ vdd vss quantizer

* estimated wiring
xcwv1p v1p vss cparasitic c=30f
xcwv1n v1n vss cparasitic c=30f
xcwvcm vcm vss cparasitic c=50f ; common-mode reference to both op-amps
.ends lullwake
