.subckt brovt vdd vss vsi vref trim0 trim1 trim2 trim3 trim4 isink1 isink2 pd
xcore vdd vss pg nb vref trim0 trim1 trim2 trim3 trim4 core
xstart vdd vss vsi nb pg vref pd startup
xoutlets vdd vss pg isink1 isink2 pd outlets
.ends brovt
