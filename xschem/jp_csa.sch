v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mpi L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=PDB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {PD inverter} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mni L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 lab=PDB}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=PD}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 lab=VSSA}
T {PD inverter} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Mri L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=RESTORE}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=RESTOREB}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=VDDA}
T {RESTORE inverter} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mrn L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=RESTOREB}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=RESTORE}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSSA}
T {RESTORE inverter} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=Mib L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=IB}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=IB}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=VDDA}
T {IB diode, 10 uA} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=Mibpd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=PDB}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 lab=IB}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 lab=VDDA}
T {PD: IB gate to VDDA} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=Mpn L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=IB}
C {devices/lab_pin.sym} 20 290 0 1 {name=l27 lab=VNB}
C {devices/lab_pin.sym} 20 260 0 1 {name=l28 lab=VDDA}
T {10 uA into the sink diode} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=Mnd L=8 W=22.8 nf=1 mult=1 ad=6.612 as=6.612 pd=46.18 ps=46.18 nrd=0.0127193 nrs=0.0127193 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 1 {name=l29 lab=VNB}
C {devices/lab_pin.sym} 380 260 0 0 {name=l30 lab=VNB}
C {devices/lab_pin.sym} 420 290 0 1 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 420 260 0 1 {name=l32 lab=VSSA}
T {sink diode, 1/17.5 of M3} 460 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=Mnbpd L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 1 {name=l33 lab=VNB}
C {devices/lab_pin.sym} 780 260 0 0 {name=l34 lab=PD}
C {devices/lab_pin.sym} 820 290 0 1 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 820 260 0 1 {name=l36 lab=VSSA}
T {PD: sink gates to VSSA} 860 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 260 0 0 {name=Mpc L=2 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l38 lab=IB}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l39 lab=VCN}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l40 lab=VDDA}
T {5 uA for the cascode bias} 1260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=Mncd L=4.8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l41 lab=VCN}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l42 lab=VCN}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l43 lab=VSSA}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l44 lab=VSSA}
T {L=4.8 sets VCN: the sink keeps about 0.27 V at ss, and enough for its output resistance at ff} 1660 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 260 0 0 {name=Mncpd L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l45 lab=VCN}
C {devices/lab_pin.sym} 1980 260 0 0 {name=l46 lab=PD}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l47 lab=VSSA}
C {devices/lab_pin.sym} 2020 260 0 1 {name=l48 lab=VSSA}
T {PD: VCN to VSSA} 2060 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=Mnc L=8 W=4.56 nf=1 mult=1 ad=1.3224 as=1.3224 pd=9.7 ps=9.7 nrd=0.0635965 nrs=0.0635965 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l49 lab=VCP}
C {devices/lab_pin.sym} -20 520 0 0 {name=l50 lab=VNB}
C {devices/lab_pin.sym} 20 550 0 1 {name=l51 lab=VSSA}
C {devices/lab_pin.sym} 20 520 0 1 {name=l52 lab=VSSA}
T {2 uA load of the booster} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 520 0 0 {name=Mbp L=1 W=60 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 490 0 1 {name=l53 lab=VDDA}
C {devices/lab_pin.sym} 380 520 0 0 {name=l54 lab=X}
C {devices/lab_pin.sym} 420 550 0 1 {name=l55 lab=VCP}
C {devices/lab_pin.sym} 420 520 0 1 {name=l56 lab=VDDA}
T {booster of the input cascode, holds X about 0.35 V below VDDA} 460 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 520 0 0 {name=Mpcpd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 490 0 1 {name=l57 lab=VDDA}
C {devices/lab_pin.sym} 780 520 0 0 {name=l58 lab=PDB}
C {devices/lab_pin.sym} 820 550 0 1 {name=l59 lab=VCP}
C {devices/lab_pin.sym} 820 520 0 1 {name=l60 lab=VDDA}
T {PD: cascode gate to VDDA} 860 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=Mrf L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l61 lab=VNB}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l62 lab=VNB}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l63 lab=VNBF}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l64 lab=VNB}
T {off PMOS in the VNB well: the DC path of the filter, no junction leaks to VSSA} 1260 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 520 0 0 {name=Mbyp L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 490 0 1 {name=l65 lab=VNB}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l66 lab=RESTOREB}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l67 lab=VNBF}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l68 lab=VNB}
T {bypasses the filter during RESTORE so the sink settles within the wake-up} 1660 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 520 0 0 {name=Cnb model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 490 0 1 {name=l69 lab=VNBF}
C {devices/lab_pin.sym} 2000 550 0 1 {name=l70 lab=VSSA}
T {CNB 4 pF MIM: filters the bias noise that M3 multiplies by 17.5} 2060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=Mnbfpd L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l71 lab=VNB}
C {devices/lab_pin.sym} -20 780 0 0 {name=l72 lab=PDB}
C {devices/lab_pin.sym} 20 810 0 1 {name=l73 lab=VNBF}
C {devices/lab_pin.sym} 20 780 0 1 {name=l74 lab=VNB}
T {PD: filtered gate toward VNB, which is held at VSSA} 60 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 780 0 0 {name=M1 L=0.75 W=600 nf=1 mult=1 ad=174 as=174 pd=1200.58 ps=1200.58 nrd=0.000483333 nrs=0.000483333 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 750 0 1 {name=l75 lab=VDDA}
C {devices/lab_pin.sym} 380 780 0 0 {name=l76 lab=IN}
C {devices/lab_pin.sym} 420 810 0 1 {name=l77 lab=X}
C {devices/lab_pin.sym} 420 780 0 1 {name=l78 lab=VDDA}
T {input, 175 uA, W=600 L=0.75 for gm and 1/f noise at 5 pF, lvt for headroom} 460 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 780 0 0 {name=M2 L=1 W=400 nf=1 mult=1 ad=116 as=116 pd=800.58 ps=800.58 nrd=0.000725 nrs=0.000725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 750 0 1 {name=l79 lab=X}
C {devices/lab_pin.sym} 780 780 0 0 {name=l80 lab=VCP}
C {devices/lab_pin.sym} 820 810 0 1 {name=l81 lab=A}
C {devices/lab_pin.sym} 820 780 0 1 {name=l82 lab=VDDA}
T {cascode, wide so VDS 0.2 V saturates it} 860 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=M4 L=2 W=240 nf=1 mult=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 nrd=0.00120833 nrs=0.00120833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l83 lab=A}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l84 lab=VCN}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l85 lab=Y}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l86 lab=VSSA}
T {NMOS cascode, L=2 for output resistance} 1260 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 780 0 0 {name=M3 L=8 W=400 nf=1 mult=1 ad=116.0 as=116.0 pd=800.58 ps=800.58 nrd=0.000725 nrs=0.000725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l87 lab=Y}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l88 lab=VNBF}
C {devices/lab_pin.sym} 1620 810 0 1 {name=l89 lab=VSSA}
C {devices/lab_pin.sym} 1620 780 0 1 {name=l90 lab=VSSA}
T {sink 175 uA, W/L=50 at 3200 um2 against 1/f, gate filtered against bias noise} 1660 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 780 0 0 {name=Mapd L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 750 0 1 {name=l91 lab=VDDA}
C {devices/lab_pin.sym} 1980 780 0 0 {name=l92 lab=PDB}
C {devices/lab_pin.sym} 2020 810 0 1 {name=l93 lab=A}
C {devices/lab_pin.sym} 2020 780 0 1 {name=l94 lab=VDDA}
T {PD: node A to VDDA, so the input path carries no current} 2060 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=Mf L=0.35 W=100 nf=1 mult=1 ad=29 as=29 pd=200.58 ps=200.58 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l95 lab=B}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l96 lab=A}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l97 lab=VSSA}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l98 lab=B}
T {PMOS follower in its own well, body on B: gain near 1, so A swings no more than B; wide for a small VGS at ss} 60 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1040 0 0 {name=Mfs L=2 W=50 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1010 0 1 {name=l99 lab=VDDA}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l100 lab=IB}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l101 lab=B}
C {devices/lab_pin.sym} 420 1040 0 1 {name=l102 lab=VDDA}
T {follower source 25 uA, 2.5 times the IB diode, keeps 0.28 V at ss} 460 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1040 0 0 {name=Cfa model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1010 0 1 {name=l103 lab=IN}
C {devices/lab_pin.sym} 800 1070 0 1 {name=l104 lab=A}
T {small Cf part on A, phase margin} 860 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1040 0 0 {name=Cfb model=cap_mim_m3_1 W=4.28 L=4.28 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1010 0 1 {name=l105 lab=IN}
C {devices/lab_pin.sym} 1200 1070 0 1 {name=l106 lab=B}
T {main Cf on B, sets the charge gain} 1260 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1040 0 0 {name=Mrd L=8 W=80 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1010 0 1 {name=l107 lab=VDDA}
C {devices/lab_pin.sym} 1580 1040 0 0 {name=l108 lab=INR}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l109 lab=INR}
C {devices/lab_pin.sym} 1620 1040 0 1 {name=l110 lab=VDDA}
T {diode near the input level, its current follows IN less one NMOS VGS over RRD} 1660 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1040 0 0 {name=Rrd W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1010 0 1 {name=l111 lab=INR}
C {devices/lab_pin.sym} 2000 1070 0 1 {name=l112 lab=RB}
C {devices/lab_pin.sym} 1980 1040 0 0 {name=l113 lab=VSSA}
T {150 kOhm, matched to RLS: sets the shift at ff, where A is closest to the top of its window} 2060 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=Mrdsw L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l114 lab=RD}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l115 lab=PDB}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l116 lab=VSSA}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l117 lab=VSSA}
T {off in PD, no path through RRD} 60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1300 0 0 {name=Mls L=16 W=53 nf=1 mult=1 ad=15.37 as=15.37 pd=106.58 ps=106.58 nrd=0.0054717 nrs=0.0054717 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l118 lab=VDDA}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l119 lab=INR}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l120 lab=S}
C {devices/lab_pin.sym} 420 1300 0 1 {name=l121 lab=VDDA}
T {1.4 uA for the level shift, 1/3 of MRD, L=16 keeps A's load high} 460 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1300 0 0 {name=Rls W=0.35 L=95 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 1270 0 1 {name=l122 lab=S}
C {devices/lab_pin.sym} 800 1330 0 1 {name=l123 lab=A}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l124 lab=VSSA}
T {96 kOhm: S sits 0.05 V above A at ss, 0.10 V at ff and 1.62 V, 0.15 V at ff and 1.98 V} 860 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=Mfb L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l125 lab=S}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l126 lab=V_FB}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l127 lab=IN}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l128 lab=VDDA}
T {feedback MOS, I0 100 pA from V_FB, near zero VDS} 1260 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1300 0 0 {name=Mr L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1270 0 1 {name=l129 lab=S}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l130 lab=GR}
C {devices/lab_pin.sym} 1620 1330 0 1 {name=l131 lab=IN}
C {devices/lab_pin.sym} 1620 1300 0 1 {name=l132 lab=VDDA}
T {restore switch, minimum size to keep injection small} 1660 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1300 0 0 {name=Mgr L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1270 0 1 {name=l133 lab=VDDA}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l134 lab=IB}
C {devices/lab_pin.sym} 2020 1330 0 1 {name=l135 lab=GR}
C {devices/lab_pin.sym} 2020 1300 0 1 {name=l136 lab=VDDA}
T {50 nA charges CGR: soft release of the restore switch} 2060 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=Mgn L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l137 lab=GR}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l138 lab=RESTORE}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l139 lab=GM}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l140 lab=VSSA}
T {restore pull-down} 60 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1560 0 0 {name=Mgn2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l141 lab=GM}
C {devices/lab_pin.sym} 380 1560 0 0 {name=l142 lab=PDB}
C {devices/lab_pin.sym} 420 1590 0 1 {name=l143 lab=VSSA}
C {devices/lab_pin.sym} 420 1560 0 1 {name=l144 lab=VSSA}
T {off in PD, no path against the PD pull-up} 460 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1560 0 0 {name=Mgpd L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l145 lab=VDDA}
C {devices/lab_pin.sym} 780 1560 0 0 {name=l146 lab=PDB}
C {devices/lab_pin.sym} 820 1590 0 1 {name=l147 lab=GR}
C {devices/lab_pin.sym} 820 1560 0 1 {name=l148 lab=VDDA}
T {PD: restore gate to VDDA} 860 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1560 0 0 {name=Cgr model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1530 0 1 {name=l149 lab=GR}
C {devices/lab_pin.sym} 1200 1590 0 1 {name=l150 lab=VSSA}
T {ramp capacitor of the restore release} 1260 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1560 0 0 {name=Mrdn L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l151 lab=RB}
C {devices/lab_pin.sym} 1580 1560 0 0 {name=l152 lab=RB}
C {devices/lab_pin.sym} 1620 1590 0 1 {name=l153 lab=RD}
C {devices/lab_pin.sym} 1620 1560 0 1 {name=l154 lab=VSSA}
T {takes a VGS off the shift: cold and slow, where the input VGS is large, A sits higher} 1660 1600 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=IN}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=B}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=RESTORE}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=PD}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=IB}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=V_FB}
