v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 240 -80 240 -80 -20 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDDA dir=inout}
L 4 -100 0 -80 0 {}
T {VDDA} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSSA dir=inout}
L 4 -100 20 -80 20 {}
T {VSSA} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=INP dir=in}
L 4 -100 40 -80 40 {}
T {INP} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=OUT dir=out}
L 4 -100 60 -80 60 {}
T {OUT} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=GATE dir=in}
L 4 -100 80 -80 80 {}
T {GATE} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=HOLD dir=in}
L 4 -100 100 -80 100 {}
T {HOLD} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=RESET dir=in}
L 4 -100 120 -80 120 {}
T {RESET} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=ARM dir=in}
L 4 -100 140 -80 140 {}
T {ARM} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=PEAK dir=out}
L 4 -100 160 -80 160 {}
T {PEAK} -75 154 0 0 0.2 0.2 {}
B 5 -102.5 177.5 -97.5 182.5 {name=PD dir=in}
L 4 -100 180 -80 180 {}
T {PD} -75 174 0 0 0.2 0.2 {}
B 5 -102.5 197.5 -97.5 202.5 {name=IB dir=in}
L 4 -100 200 -80 200 {}
T {IB} -75 194 0 0 0.2 0.2 {}
T {@symname} -60 245 0 0 0.25 0.25 {}
T {@name} -60 -40 0 0 0.25 0.25 {}
