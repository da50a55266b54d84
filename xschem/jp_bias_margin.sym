v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
G {}
V {}
S {}
E {}
B 4 -100 -20 100 240 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VDDA dir=inout}
L 4 -140 0 -100 0 {}
T {VDDA} -95 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VSSA dir=inout}
L 4 -140 20 -100 20 {}
T {VSSA} -95 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=IREF dir=in}
L 4 -140 40 -100 40 {}
T {IREF} -95 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=PD dir=in}
L 4 -140 60 -100 60 {}
T {PD} -95 54 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=RESTORE dir=in}
L 4 -140 80 -100 80 {}
T {RESTORE} -95 74 0 0 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=IB_CSA dir=out}
L 4 100 100 140 100 {}
T {IB_CSA} 95 94 0 1 0.2 0.2 {}
B 5 137.5 117.5 142.5 122.5 {name=IB_OTA1 dir=out}
L 4 100 120 140 120 {}
T {IB_OTA1} 95 114 0 1 0.2 0.2 {}
B 5 137.5 137.5 142.5 142.5 {name=IB_OTA2 dir=out}
L 4 100 140 140 140 {}
T {IB_OTA2} 95 134 0 1 0.2 0.2 {}
B 5 137.5 157.5 142.5 162.5 {name=IB_OTA3 dir=out}
L 4 100 160 140 160 {}
T {IB_OTA3} 95 154 0 1 0.2 0.2 {}
B 5 137.5 177.5 142.5 182.5 {name=IB_PDH dir=out}
L 4 100 180 140 180 {}
T {IB_PDH} 95 174 0 1 0.2 0.2 {}
B 5 137.5 197.5 142.5 202.5 {name=IB_HOLD dir=out}
L 4 100 200 140 200 {}
T {IB_HOLD} 95 194 0 1 0.2 0.2 {}
B 5 137.5 217.5 142.5 222.5 {name=V_BL dir=out}
L 4 100 220 140 220 {}
T {V_BL} 95 214 0 1 0.2 0.2 {}
T {@symname} -60 250 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
