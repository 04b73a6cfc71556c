v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -160 0 -120 {lab=vdd}
N -20 120 -20 160 {lab=vss}
N 20 120 20 160 {lab=vsi}
N 140 -40 180 -40 {lab=vref}
N -180 -60 -140 -60 {lab=trim0}
N -180 -40 -140 -40 {lab=trim1}
N -180 -20 -140 -20 {lab=trim2}
N -180 0 -140 0 {lab=trim3}
N -180 20 -140 20 {lab=trim4}
N 140 0 180 0 {lab=isink1}
N 140 20 180 20 {lab=isink2}
N -180 60 -140 60 {lab=pd}
C {brovt.sym} 0 0 0 0 {name=x1}
C {iopin.sym} 0 -160 1 0 {name=p1 lab=vdd}
C {iopin.sym} -20 160 3 0 {name=p2 lab=vss}
C {iopin.sym} 20 160 3 0 {name=p3 lab=vsi}
C {opin.sym} 180 -40 2 0 {name=p4 lab=vref}
C {ipin.sym} -180 -60 0 0 {name=p5 lab=trim0}
C {ipin.sym} -180 -40 0 0 {name=p6 lab=trim1}
C {ipin.sym} -180 -20 0 0 {name=p7 lab=trim2}
C {ipin.sym} -180 0 0 0 {name=p8 lab=trim3}
C {ipin.sym} -180 20 0 0 {name=p9 lab=trim4}
C {iopin.sym} 180 0 2 0 {name=p10 lab=isink1}
C {iopin.sym} 180 20 2 0 {name=p11 lab=isink2}
C {ipin.sym} -180 60 0 0 {name=p12 lab=pd}
