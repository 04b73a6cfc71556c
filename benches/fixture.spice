* reference under test, pins as a user wires them
xdut vdd 0 vsi vref trim0 trim1 trim2 trim3 trim4 isink1 isink2 brovt
vsi vsi 0 0
cload vref 0 1p

* mid-scale code 10000 through 1 kohm
rtrim4 trim4 vdd 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* next-stage loads, each from its own supply
vload1 load1 0 {vdd}
xload1 isink1 isink1 load1 load1 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vload2 load2 0 {vdd}
xload2 isink2 isink2 load2 load2 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
