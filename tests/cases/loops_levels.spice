* levels above the small core: a start-up with its replicas on nb under another port name and a power-down pin,
* an outlet block with no gate on nb, used twice, and a wire capacitor on nb
.subckt kick vdd vss pd sense inj
X0 a_1# sense a_2# vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X1 a_2# vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=8
X2 a_1# sense a_3# vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=1
X3 inj a_1# vss vss sky130_fd_pr__nfet_01v8 ad=0.122 pd=1.42 as=0.122 ps=1.42 w=0.42 l=1
X4 a_1# pd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.122 pd=1.42 as=0.122 ps=1.42 w=0.42 l=20
C0 sense vss 2f
.ends kick
.subckt tap vdd vss pg out
X0 out pg vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=10
.ends tap
.subckt brovt vdd vss vsi vref trim0 trim1 trim2 trim3 trim4 isink1 isink2 pd
xcore vdd vss pg nb vref trim0 trim1 trim2 trim3 trim4 core
xkick vdd vss pd nb pg kick
xtap1 vdd vss pg isink1 tap
xtap2 vdd vss pg isink2 tap
cw_nb nb vss 10f
.ends brovt
