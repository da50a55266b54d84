v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 60 0 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} 60 800 0 1 {name=p2 lab=VSSA}
C {devices/ipin.sym} 900 350 0 1 {name=p3 lab=INP}
C {devices/ipin.sym} 80 350 0 0 {name=p4 lab=INN}
C {devices/opin.sym} 1560 350 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} 80 150 0 0 {name=p6 lab=PD}
C {devices/iopin.sym} 900 170 0 1 {name=p7 lab=IB}
N 60 0 1420 0 {}
N 60 800 1420 800 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MB L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 100 0 1 {name=M5 L=1 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=M7 L=1 W=28 nf=1 mult=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0.0103571 nrs=0.0103571 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 350 0 0 {name=M1 L=0.5 W=60 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 350 0 1 {name=M2 L=0.5 W=60 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 650 0 1 {name=M3 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 650 0 0 {name=M4 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 650 0 0 {name=M6 L=0.5 W=26 nf=1 mult=1 ad=7.54 as=7.54 pd=52.58 ps=52.58 nrd=0.0111538 nrs=0.0111538 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1000 480 0 0 {name=RZ W=0.69 L=15 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 480 2 0 {name=CC model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 650 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 220 650 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 100 1020 70 {}
N 600 100 600 70 {}
N 1420 100 1420 70 {}
N 420 350 420 320 {}
N 780 350 780 320 {}
N 420 650 420 680 {}
N 780 650 780 680 {}
N 1420 650 1420 680 {}
N 220 100 220 70 {}
N 220 200 220 230 {}
N 1220 100 1220 70 {}
N 1020 650 1020 680 {}
N 240 650 240 680 {}
N 1020 70 1020 0 {}
N 600 70 600 0 {}
N 1420 70 1420 0 {}
N 1220 70 1220 0 {}
N 220 70 220 0 {}
N 420 680 420 800 {}
N 780 680 780 800 {}
N 1420 680 1420 800 {}
N 1020 680 1020 800 {}
N 240 680 240 800 {}
N 640 100 980 100 {}
N 1020 130 1020 170 {}
N 900 170 1380 170 {}
N 1380 170 1380 100 {}
N 980 170 980 100 {}
N 1220 130 1220 170 {}
N 420 320 420 280 {}
N 420 280 780 280 {}
N 780 280 780 320 {}
N 600 130 600 280 {}
C {devices/lab_wire.sym} 700 280 0 0 {name=l1 lab=tail}
N 80 350 380 350 {}
N 900 350 820 350 {}
N 420 380 420 620 {}
N 780 380 780 620 {}
N 460 650 740 650 {}
N 500 650 500 560 {}
N 500 560 420 560 {}
N 240 620 240 520 {}
N 240 520 420 520 {}
C {devices/lab_wire.sym} 330 520 0 0 {name=l2 lab=nm}
N 1420 130 1420 620 {}
N 780 560 1380 560 {}
N 1380 560 1380 650 {}
N 1020 620 1020 560 {}
C {devices/lab_wire.sym} 900 560 0 0 {name=l3 lab=x}
N 1420 350 1560 350 {}
N 780 450 1000 450 {}
N 1000 510 1250 510 {}
C {devices/lab_wire.sym} 1160 510 0 0 {name=l4 lab=cz}
N 1250 450 1420 450 {}
N 980 480 960 480 {}
C {devices/lab_pin.sym} 960 480 0 0 {name=l5 lab=VSSA}
N 180 100 180 200 {}
N 80 150 180 150 {}
N 220 130 220 170 {}
N 220 150 320 150 {}
C {devices/lab_pin.sym} 320 150 0 1 {name=l6 lab=PDB}
N 220 230 220 260 {}
C {devices/lab_pin.sym} 220 260 0 0 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l8 lab=PDB}
N 980 650 950 650 {}
C {devices/lab_pin.sym} 950 650 0 0 {name=l9 lab=PD}
N 200 650 170 650 {}
C {devices/lab_pin.sym} 170 650 0 0 {name=l10 lab=PD}
T {takes 10 uA from IB,
L=1 for mirror accuracy} 1030 128 0 0 0.2 0.2 {}
T {tail 20 uA, wide for
0.2 V headroom at ss} 590 128 0 1 0.2 0.2 {}
T {second stage 35 uA} 1430 128 0 0 0.2 0.2 {}
T {lvt, weak inversion for gm,
body on tail} 430 378 0 0 0.2 0.2 {}
T {lvt, matched to M1} 770 378 0 1 0.2 0.2 {}
T {lvt and wide, low VGS keeps
the input pair saturated at ff} 470 665 0 0 0.2 0.2 {}
T {mirror load, matched to M3} 790 678 0 0 0.2 0.2 {}
T {W=26 sets zero
systematic offset} 1430 678 0 0 0.2 0.2 {}
T {7.6 kOhm, LHP zero
near the second pole} 960 380 0 0 0.2 0.2 {}
T {0.3 pF Miller,
GBW 60 MHz} 1210 380 0 0 0.2 0.2 {}
T {power-down inverter} 310 230 0 0 0.2 0.2 {}
T {pulls the PMOS gates
to VDDA in power-down} 1230 128 0 0 0.2 0.2 {}
T {pulls the M6 gate to
VSSA in power-down} 1030 678 0 0 0.2 0.2 {}
T {pulls mirror gate to
VSSA in power-down} 250 678 0 0 0.2 0.2 {}
