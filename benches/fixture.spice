* reference under test, pins as a user wires them
xdut vdd 0 vsi vref trim0 trim1 trim2 trim3 trim4 isink1 isink2 pd brovt
vsi vsi 0 0
cload vref 0 1p

* trim code through 1 kohm, each pin to vdd or vss; 16 is mid-scale
.param code=16
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={floor(code/1)-2*floor(code/2)}
rtrimh4 trim4 vdd {1k+(1-bit4)*1t}
rtriml4 trim4 0 {1k+bit4*1t}
rtrimh3 trim3 vdd {1k+(1-bit3)*1t}
rtriml3 trim3 0 {1k+bit3*1t}
rtrimh2 trim2 vdd {1k+(1-bit2)*1t}
rtriml2 trim2 0 {1k+bit2*1t}
rtrimh1 trim1 vdd {1k+(1-bit1)*1t}
rtriml1 trim1 0 {1k+bit1*1t}
rtrimh0 trim0 vdd {1k+(1-bit0)*1t}
rtriml0 trim0 0 {1k+bit0*1t}

* next-stage loads, each from its own supply
vload1 load1 0 {vdd}
xload1 isink1 isink1 load1 load1 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vload2 load2 0 {vdd}
xload2 isink2 isink2 load2 load2 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down through 1 kohm with 1 ns edges: pd_start until pd_edge, pd_middle for pd_width, then pd_end,
* each a fraction of vdd, on top of vdd times pd_track; every level is vss unless a bench sets it
.param pd_start=0 pd_middle=0 pd_end=0 pd_edge=1 pd_width=1 pd_track=0
epdref pdref 0 vdd 0 {pd_track}
vpd pdsrc pdref pwl(0 {pd_start*vdd} {pd_edge} {pd_start*vdd} {pd_edge+1n} {pd_middle*vdd} {pd_edge+pd_width} {pd_middle*vdd}
+ {pd_edge+pd_width+1n} {pd_end*vdd})
rpd pd pdsrc 1k
