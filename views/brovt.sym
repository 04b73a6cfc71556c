v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -100 {}
L 7 0 -120 0 -100 {}
L 7 -20 100 -20 120 {}
L 7 20 100 20 120 {}
L 4 120 -40 140 -40 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 120 0 140 0 {}
L 4 120 20 140 20 {}
L 4 -140 60 -120 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -22.5 117.5 -17.5 122.5 {name=vss dir=inout}
B 5 17.5 117.5 22.5 122.5 {name=vsi dir=inout}
B 5 137.5 -42.5 142.5 -37.5 {name=vref dir=out}
B 5 -142.5 -62.5 -137.5 -57.5 {name=trim0 dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=trim1 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=trim2 dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=trim3 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=trim4 dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=isink1 dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=isink2 dir=inout}
B 5 -142.5 57.5 -137.5 62.5 {name=pd dir=in}
T {@symname} -30 -30 0 0 0.3 0.3 {}
T {@name} 125 -125 0 0 0.2 0.2 {}
T {vdd} 0 -95 0 0 0.2 0.2 {hcenter=true}
T {vss} -20 85 0 0 0.2 0.2 {hcenter=true}
T {vsi} 20 85 0 0 0.2 0.2 {hcenter=true}
T {vref} 115 -46 0 1 0.2 0.2 {}
T {trim0} -115 -66 0 0 0.2 0.2 {}
T {trim1} -115 -46 0 0 0.2 0.2 {}
T {trim2} -115 -26 0 0 0.2 0.2 {}
T {trim3} -115 -6 0 0 0.2 0.2 {}
T {trim4} -115 14 0 0 0.2 0.2 {}
T {isink1} 115 -6 0 1 0.2 0.2 {}
T {isink2} 115 14 0 1 0.2 0.2 {}
T {pd} -115 54 0 0 0.2 0.2 {}
