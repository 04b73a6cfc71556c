.subckt core vdd vss pg nb vref trim0 trim1 trim2 trim3 trim4
xptat vdd vss pg nb vref ptat_core
xout vdd vss pg trim0 trim1 trim2 trim3 trim4 vref out_pair
.ends core
