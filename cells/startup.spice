.subckt startup vdd vss vsi nb pg

* replica of nf on nb
xmr sx nb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; a fifth of nf, so it takes the pull-up once nb nears its running level

* weak pull-up
xpu1 sx vss pu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; four long devices hold the pull-up to tens of nA
xpu2 pu1 vss pu2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu3 pu2 vss pu3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu4 pu3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* release flag
xip sy sx vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xin sy sx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hysteresis
xmh1 sx nb sh vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; doubles the replica once released, so nb must fall further to re-arm
xmh2 sh sy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* injector
xmi pg sx vsi vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, so the injection stays a few microamps

* wire loads
cw_sx sx vss 3f ; replica drain to injector gate
cw_sy sy vss 2f ; flag
cw_pu pu1 vss 1f ; pull-up stack
cw_sh sh vss 1f ; hysteresis midpoint
.ends startup
