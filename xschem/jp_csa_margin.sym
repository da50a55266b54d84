v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
G {}
V {}
S {}
E {}
B 4 -100 -20 100 200 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VDDA dir=inout}
L 4 -140 0 -100 0 {}
T {VDDA} -95 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VSSA dir=inout}
L 4 -140 20 -100 20 {}
T {VSSA} -95 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=IN dir=in}
L 4 -140 40 -100 40 {}
T {IN} -95 34 0 0 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=B dir=out}
L 4 100 60 140 60 {}
T {B} 95 54 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=PZ dir=inout}
L 4 100 80 140 80 {}
T {PZ} 95 74 0 1 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=RESTORE dir=in}
L 4 -140 100 -100 100 {}
T {RESTORE} -95 94 0 0 0.2 0.2 {}
B 5 -142.5 117.5 -137.5 122.5 {name=PD dir=in}
L 4 -140 120 -100 120 {}
T {PD} -95 114 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=POL dir=in}
L 4 -140 140 -100 140 {}
T {POL} -95 134 0 0 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=IB dir=in}
L 4 -140 160 -100 160 {}
T {IB} -95 154 0 0 0.2 0.2 {}
T {@symname} -60 210 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
