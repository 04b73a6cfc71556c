* start-up, outlets and top level in miniature, with the bench fixture around them
.subckt startup vdd vss vsi nb pg
xmr sx nb sv vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1
xpsc1 sc pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10
xnsc sc sc vss vss sky130_fd_pr__nfet_01v8 w=1 l=8
xmv1 sv sc vss vss sky130_fd_pr__nfet_01v8 w=4 l=8
xpu1 sx vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20
xck vdd sx sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xmi pg sx vsi vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
cw_sx sx vss 3f
.ends startup

.subckt outlets vdd vss pg isink1
xpcbs1 ub pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10
xncbds ub ub vss vss sky130_fd_pr__nfet_01v8 w=1 l=8
xncbss vcas ub vss vss sky130_fd_pr__nfet_01v8 w=1 l=8
xpcbxs xb xb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10
xpcbds vcas vcas xb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.05
xpo1 ox pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10
xpoc od vcas ox vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1
xnod1 od od vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
xnisink1_1 isink1 od vss vss sky130_fd_pr__nfet_01v8 w=2 l=4
.ends outlets

.subckt brovt vdd vss vsi vref trim0 isink1
xcore vdd vss pg nb vref trim0 core
xstart vdd vss vsi nb pg startup
xoutlets vdd vss pg isink1 outlets
cw_pg pg vss 20f
.ends brovt

xdut vdd 0 vsi vref trim0 isink1 brovt
vsi vsi 0 0
cload vref 0 1p
rtrimh0 trim0 vdd {1k+(1-bit0)*1t}
rtriml0 trim0 0 {1k+bit0*1t}
vload1 load1 0 {vdd}
xload1 isink1 isink1 load1 load1 sky130_fd_pr__pfet_01v8 w=4 l=1
vdd vdd 0 dc {vdd} ac 1
