v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -200 -160 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -200 -120 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -200 -80 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -200 -40 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -200 0 0 0 {name=p6 lab=PD}
C {devices/iopin.sym} -200 40 0 0 {name=p7 lab=IB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 lab=IB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {takes 10 uA from IB, L=1 for mirror accuracy} 110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M5 L=1 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 520 30 0 1 {name=l6 lab=tail}
C {devices/lab_pin.sym} 480 0 0 0 {name=l7 lab=IB}
C {devices/lab_pin.sym} 520 0 0 1 {name=l8 lab=VDDA}
T {tail 20 uA, wide for 0.2 V headroom at ss} 610 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M7 L=1 W=28 nf=1 mult=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 nrd=0.0103571 nrs=0.0103571 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l10 lab=OUT}
C {devices/lab_pin.sym} 980 0 0 0 {name=l11 lab=IB}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l12 lab=VDDA}
T {second stage 35 uA} 1110 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M1 L=0.5 W=60 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 20 230 0 1 {name=l14 lab=nm}
C {devices/lab_pin.sym} -20 200 0 0 {name=l15 lab=INN}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 lab=tail}
T {lvt, weak inversion for gm, body on tail} 110 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 200 0 0 {name=M2 L=0.5 W=60 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l17 lab=tail}
C {devices/lab_pin.sym} 520 230 0 1 {name=l18 lab=x}
C {devices/lab_pin.sym} 480 200 0 0 {name=l19 lab=INP}
C {devices/lab_pin.sym} 520 200 0 1 {name=l20 lab=tail}
T {lvt, matched to M1} 610 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M3 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l21 lab=nm}
C {devices/lab_pin.sym} 20 430 0 1 {name=l22 lab=VSSA}
C {devices/lab_pin.sym} -20 400 0 0 {name=l23 lab=nm}
C {devices/lab_pin.sym} 20 400 0 1 {name=l24 lab=VSSA}
T {lvt and wide, low VGS keeps the input pair saturated at ff} 110 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 400 0 0 {name=M4 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 1 {name=l25 lab=x}
C {devices/lab_pin.sym} 520 430 0 1 {name=l26 lab=VSSA}
C {devices/lab_pin.sym} 480 400 0 0 {name=l27 lab=nm}
C {devices/lab_pin.sym} 520 400 0 1 {name=l28 lab=VSSA}
T {mirror load, matched to M3} 610 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 400 0 0 {name=M6 L=0.5 W=26 nf=1 mult=1 ad=7.54 as=7.54 pd=52.58 ps=52.58 nrd=0.0111538 nrs=0.0111538 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l29 lab=OUT}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l30 lab=VSSA}
C {devices/lab_pin.sym} 980 400 0 0 {name=l31 lab=x}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l32 lab=VSSA}
T {W=26 sets zero systematic offset} 1110 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 200 0 0 {name=RZ W=0.69 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 170 0 1 {name=l33 lab=x}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l34 lab=cz}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l35 lab=VSSA}
T {7.6 kOhm, LHP zero near the second pole} 1610 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 400 0 0 {name=CC model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 370 0 1 {name=l36 lab=cz}
C {devices/lab_pin.sym} 1500 430 0 1 {name=l37 lab=OUT}
T {0.3 pF Miller, GBW 60 MHz} 1610 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MI1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l38 lab=VDDA}
C {devices/lab_pin.sym} 20 630 0 1 {name=l39 lab=PDB}
C {devices/lab_pin.sym} -20 600 0 0 {name=l40 lab=PD}
C {devices/lab_pin.sym} 20 600 0 1 {name=l41 lab=VDDA}
T {power-down inverter} 110 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MI2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 1 {name=l42 lab=PDB}
C {devices/lab_pin.sym} 520 630 0 1 {name=l43 lab=VSSA}
C {devices/lab_pin.sym} 480 600 0 0 {name=l44 lab=PD}
C {devices/lab_pin.sym} 520 600 0 1 {name=l45 lab=VSSA}
T {power-down inverter} 610 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 1 {name=l46 lab=VDDA}
C {devices/lab_pin.sym} 1020 630 0 1 {name=l47 lab=IB}
C {devices/lab_pin.sym} 980 600 0 0 {name=l48 lab=PDB}
C {devices/lab_pin.sym} 1020 600 0 1 {name=l49 lab=VDDA}
T {pulls the PMOS gates to VDDA in power-down} 1110 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l50 lab=x}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l51 lab=VSSA}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l52 lab=PD}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l53 lab=VSSA}
T {pulls the M6 gate to VSSA in power-down} 1610 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l54 lab=nm}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l55 lab=VSSA}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l56 lab=PD}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l57 lab=VSSA}
T {pulls mirror gate to VSSA in power-down} 1610 -10 0 0 0.2 0.2 {}
