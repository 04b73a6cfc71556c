.subckt startup vdd vss vsi nb pg

* replica of nf on nb
xmr sx nb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; a tenth of nf, so it takes the pull-up only near the running nb

* weak pull-up
xpu1 sx vss pu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; six long devices hold the pull-up near 50 to 150 nA over the corners
xpu2 pu1 vss pu2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu3 pu2 vss pu3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu4 pu3 vss pu4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu5 pu4 vss pu5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu6 pu5 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ramp kick
xck vdd sx sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; holds the injector on while vdd ramps, because at 120 C the pair's leakage lifts nb before the core conducts

* release flag
xip sy sx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin sy sx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hysteresis
xmh1 sx nb sh vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; doubles the replica once released, so nb must fall further to re-arm
xmh2 sh sy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* injector
xmi pg sx vsi vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, so the injection stays a few microamps

* wire loads
cw_sx sx vss 3f ; replica drain to injector gate
cw_sy sy vss 2f ; flag
cw_pu pu1 vss 1f ; pull-up stack
cw_sh sh vss 1f ; hysteresis midpoint
.ends startup
