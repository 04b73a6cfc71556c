* the core in miniature, one or two devices a role, as the schematic holds it
.subckt ptat_core vdd vss pg nb vref
xpf1 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10
xnf pg nb bq vss sky130_fd_pr__nfet_01v8_lvt w=400 l=1
xp1_1 ea pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10
xp2_1 ed pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10
xq2 vss bc ea sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3_1 vss bq ed sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3_2 vss bq ed sky130_fd_pr__pnp_05v5_W3p40L3p40
xn4_1 bq vref n4__1 vss sky130_fd_pr__nfet_01v8 w=5 l=3
xn4_2 n4__1 vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=3
xn4c_1 bc vref n4c__1 vss sky130_fd_pr__nfet_01v8 w=5 l=3
xn4c_2 n4c__1 vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=3
xsa na sg ea ea sky130_fd_pr__pfet_01v8_lvt w=24 l=2
xsau nb sg na ea sky130_fd_pr__pfet_01v8_lvt w=64 l=2
xsd nd sg ed ed sky130_fd_pr__pfet_01v8_lvt w=24 l=2
xsdu sg sg nd ed sky130_fd_pr__pfet_01v8_lvt w=64 l=2
xnsa ysa nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4
xnsau nb nbias ysa vss sky130_fd_pr__nfet_01v8 w=16 l=2
xnsd ysd nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4
xnsdu sg nbias ysd vss sky130_fd_pr__nfet_01v8 w=16 l=2
xpb1 nbias pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10
xnb0 yb nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4
xnb0u nbias nbias yb vss sky130_fd_pr__nfet_01v8 w=16 l=2
xcb nb vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends ptat_core

.subckt out_pair vdd vss pg trim0 vref
xpcbo ub pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10
xncbdo ub ub vss vss sky130_fd_pr__nfet_01v8 w=1 l=8
xncbso vcas ub vss vss sky130_fd_pr__nfet_01v8 w=1 l=8
xpcbxo xb xb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10
xpcbdo vcas vcas xb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.05
xpm1 obx pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10
xpmc vref vcas obx vdd sky130_fd_pr__pfet_01v8_lvt w=34 l=1
xpt0_1 tx0 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10
xptc0 ts0 vcas tx0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.05
xson0 vref tb0 ts0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
xsoff0 vss tt0 ts0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
xib0p tb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
xib0n tb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
xit0p tt0 tb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
xit0n tt0 tb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
xn6_1 vref vref n6__1 vss sky130_fd_pr__nfet_01v8 w=5 l=3
xn6_2 n6__1 vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=3
.ends out_pair

.subckt core vdd vss pg nb vref trim0
xptat vdd vss pg nb vref ptat_core
xout vdd vss pg trim0 vref out_pair
.ends core
