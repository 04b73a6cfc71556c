* the core in miniature as extraction gives it: numbered devices, nets named after their schematic path,
* channels either way, shorted dummies and coupling capacitance
.subckt core vdd vss pg nb vref trim0
X0 vdd pg pg vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10
X1 xptat_bq nb pg vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1
X2 pg nb xptat_bq vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1
X3 vdd pg xptat_ea vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10
X4 xptat_ed pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10
X5 vss xptat_bc xptat_ea sky130_fd_pr__pnp_05v5_W3p40L3p40
X6 vss xptat_bq xptat_ed sky130_fd_pr__pnp_05v5_W3p40L3p40
X7 vss xptat_bq xptat_ed sky130_fd_pr__pnp_05v5_W3p40L3p40
X8 xptat_n4__1 vref xptat_bq vss sky130_fd_pr__nfet_01v8 w=5 l=3
X9 vss vref xptat_n4__1 vss sky130_fd_pr__nfet_01v8 w=5 l=3
X10 xptat_bc vref xptat_n4c__1 vss sky130_fd_pr__nfet_01v8 w=5 l=3
X11 vss vref xptat_n4c__1 vss sky130_fd_pr__nfet_01v8 w=5 l=3
X12 xptat_ea xptat_sg xptat_na xptat_ea sky130_fd_pr__pfet_01v8_lvt w=8 l=2
X13 nb xptat_sg xptat_na xptat_ea sky130_fd_pr__pfet_01v8_lvt w=16 l=2
X14 xptat_nd xptat_sg xptat_ed xptat_ed sky130_fd_pr__pfet_01v8_lvt w=8 l=2
X15 xptat_nd xptat_sg xptat_sg xptat_ed sky130_fd_pr__pfet_01v8_lvt w=16 l=2
X16 xptat_ysa xptat_nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4
X17 xptat_ysa xptat_nbias nb vss sky130_fd_pr__nfet_01v8 w=16 l=2
X18 vss xptat_nbias xptat_ysd vss sky130_fd_pr__nfet_01v8 w=8 l=4
X19 xptat_sg xptat_nbias xptat_ysd vss sky130_fd_pr__nfet_01v8 w=16 l=2
X20 vdd pg xptat_nbias vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10
X21 xptat_yb xptat_nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4
X22 xptat_yb xptat_nbias xptat_nbias vss sky130_fd_pr__nfet_01v8 w=16 l=2
X23 vdd pg xout_ub vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10
X24 vss xout_ub xout_ub vss sky130_fd_pr__nfet_01v8 w=1 l=8
X25 xout_vcas xout_ub vss vss sky130_fd_pr__nfet_01v8 w=1 l=8
X26 vdd xout_xb xout_xb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=10
X27 xout_xb xout_vcas xout_vcas vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.05
X28 xout_obx pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10
X29 xout_obx xout_vcas vref vdd sky130_fd_pr__pfet_01v8_lvt w=34 l=1
X30 vdd pg xout_tx0 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10
X31 xout_ts0 xout_vcas xout_tx0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.05
X32 vref xout_tb0 xout_ts0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
X33 xout_ts0 xout_tt0 vss vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5
X34 vdd trim0 xout_tb0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
X35 vss trim0 xout_tb0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
X36 xout_tt0 xout_tb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
X37 xout_tt0 xout_tb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
X38 xout_n6__1 vref vref vss sky130_fd_pr__nfet_01v8 w=5 l=3
X39 vss vref xout_n6__1 vss sky130_fd_pr__nfet_01v8 w=5 l=3
X40 pg pg pg vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
X41 xptat_ea xptat_ea xptat_ea xptat_ea sky130_fd_pr__pfet_01v8_lvt w=8 l=2
X42 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=3
X43 nb vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
C0 xptat_n4__1 vss 1.2e-15
C1 nb pg 2.9e-14
C2 xout_n6__1 xptat_n4c__1 3.1e-16
.ends core
