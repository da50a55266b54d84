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
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mr L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=IREF}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=IREF}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=VSSA}
T {IREF diode, 10 uA} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mrpd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=IREF}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=PD}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSSA}
T {PD: mirror gate to VSSA} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mo1 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=N1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=IREF}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSSA}
T {10 uA mirror output} 1660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=Mc1 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l21 lab=IB_CSA}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=VCN}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23 lab=N1}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSSA}
T {cascode, compliance 0.3 V} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=Mo2 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 lab=N2}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=IREF}
C {devices/lab_pin.sym} 20 290 0 1 {name=l27 lab=VSSA}
C {devices/lab_pin.sym} 20 260 0 1 {name=l28 lab=VSSA}
T {10 uA mirror output} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=Mc2 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 1 {name=l29 lab=IB_OTA1}
C {devices/lab_pin.sym} 380 260 0 0 {name=l30 lab=VCN}
C {devices/lab_pin.sym} 420 290 0 1 {name=l31 lab=N2}
C {devices/lab_pin.sym} 420 260 0 1 {name=l32 lab=VSSA}
T {cascode, compliance 0.3 V} 460 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=Mo3 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 1 {name=l33 lab=N3}
C {devices/lab_pin.sym} 780 260 0 0 {name=l34 lab=IREF}
C {devices/lab_pin.sym} 820 290 0 1 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 820 260 0 1 {name=l36 lab=VSSA}
T {10 uA mirror output} 860 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=Mc3 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l37 lab=IB_OTA2}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l38 lab=VCN}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l39 lab=N3}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l40 lab=VSSA}
T {cascode, compliance 0.3 V} 1260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=Mo4 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l41 lab=N4}
C {devices/lab_pin.sym} 1580 260 0 0 {name=l42 lab=IREF}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l43 lab=VSSA}
C {devices/lab_pin.sym} 1620 260 0 1 {name=l44 lab=VSSA}
T {10 uA mirror output} 1660 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 260 0 0 {name=Mc4 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l45 lab=IB_PDH}
C {devices/lab_pin.sym} 1980 260 0 0 {name=l46 lab=VCN}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l47 lab=N4}
C {devices/lab_pin.sym} 2020 260 0 1 {name=l48 lab=VSSA}
T {cascode, compliance 0.3 V} 2060 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=Mp1 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l49 lab=VDDA}
C {devices/lab_pin.sym} -20 520 0 0 {name=l50 lab=VP}
C {devices/lab_pin.sym} 20 550 0 1 {name=l51 lab=VP}
C {devices/lab_pin.sym} 20 520 0 1 {name=l52 lab=VDDA}
T {self-biased loop, 8 uA} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 520 0 0 {name=Mp2 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 490 0 1 {name=l53 lab=VDDA}
C {devices/lab_pin.sym} 380 520 0 0 {name=l54 lab=VP}
C {devices/lab_pin.sym} 420 550 0 1 {name=l55 lab=VN}
C {devices/lab_pin.sym} 420 520 0 1 {name=l56 lab=VDDA}
T {self-biased loop} 460 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 520 0 0 {name=Mn1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 490 0 1 {name=l57 lab=VN}
C {devices/lab_pin.sym} 780 520 0 0 {name=l58 lab=VN}
C {devices/lab_pin.sym} 820 550 0 1 {name=l59 lab=VSSA}
C {devices/lab_pin.sym} 820 520 0 1 {name=l60 lab=VSSA}
T {loop diode, ratio 1} 860 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=Mn2 L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l61 lab=VP}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l62 lab=VN}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l63 lab=RS}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l64 lab=VSSA}
T {ratio 4, degenerated by RS} 1260 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 520 0 0 {name=Rs W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 490 0 1 {name=l65 lab=RS}
C {devices/lab_pin.sym} 1600 550 0 1 {name=l66 lab=VSSA}
C {devices/lab_pin.sym} 1580 520 0 0 {name=l67 lab=VSSA}
T {sets the loop current, about 8 uA} 1660 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 520 0 0 {name=Mvppd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 490 0 1 {name=l68 lab=VDDA}
C {devices/lab_pin.sym} 1980 520 0 0 {name=l69 lab=PDB}
C {devices/lab_pin.sym} 2020 550 0 1 {name=l70 lab=VP}
C {devices/lab_pin.sym} 2020 520 0 1 {name=l71 lab=VDDA}
T {PD: VP to VDDA} 2060 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=Mvnpd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l72 lab=VN}
C {devices/lab_pin.sym} -20 780 0 0 {name=l73 lab=PD}
C {devices/lab_pin.sym} 20 810 0 1 {name=l74 lab=VSSA}
C {devices/lab_pin.sym} 20 780 0 1 {name=l75 lab=VSSA}
T {PD: VN to VSSA} 60 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 780 0 0 {name=Ms1 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 750 0 1 {name=l76 lab=VP}
C {devices/lab_pin.sym} 380 780 0 0 {name=l77 lab=KICK}
C {devices/lab_pin.sym} 420 810 0 1 {name=l78 lab=KS}
C {devices/lab_pin.sym} 420 780 0 1 {name=l79 lab=VSSA}
T {start-up kick while KICK is high} 460 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 780 0 0 {name=Ms4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 750 0 1 {name=l80 lab=KS}
C {devices/lab_pin.sym} 780 780 0 0 {name=l81 lab=PDB}
C {devices/lab_pin.sym} 820 810 0 1 {name=l82 lab=VSSA}
C {devices/lab_pin.sym} 820 780 0 1 {name=l83 lab=VSSA}
T {off in PD, no path against the PD switches} 860 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=Ms2 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l84 lab=KICK}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l85 lab=VN}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l86 lab=VSSA}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l87 lab=VSSA}
T {discharges KICK once the loop runs, then no current} 1260 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 780 0 0 {name=Ms3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 750 0 1 {name=l88 lab=VDDA}
C {devices/lab_pin.sym} 1580 780 0 0 {name=l89 lab=PDB}
C {devices/lab_pin.sym} 1620 810 0 1 {name=l90 lab=KICK}
C {devices/lab_pin.sym} 1620 780 0 1 {name=l91 lab=VDDA}
T {PD: precharges KICK to VDDA} 1660 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 780 0 0 {name=Cs model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 750 0 1 {name=l92 lab=VDDA}
C {devices/lab_pin.sym} 2000 810 0 1 {name=l93 lab=KICK}
T {couples KICK up on a supply ramp} 2060 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=Mp3 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l94 lab=VDDA}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l95 lab=VP}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l96 lab=VCN}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l97 lab=VDDA}
T {2 uA for the cascode bias} 60 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1040 0 0 {name=Mn3 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1010 0 1 {name=l98 lab=VCN}
C {devices/lab_pin.sym} 380 1040 0 0 {name=l99 lab=VCN}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l100 lab=VSSA}
C {devices/lab_pin.sym} 420 1040 0 1 {name=l101 lab=VSSA}
T {long diode sets VCN} 460 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1040 0 0 {name=Mcnpd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1010 0 1 {name=l102 lab=VCN}
C {devices/lab_pin.sym} 780 1040 0 0 {name=l103 lab=PD}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l104 lab=VSSA}
C {devices/lab_pin.sym} 820 1040 0 1 {name=l105 lab=VSSA}
T {PD: VCN to VSSA} 860 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1040 0 0 {name=Mq1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l106 lab=NQ}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l107 lab=IREF}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l108 lab=VSSA}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l109 lab=VSSA}
T {5 uA for the baseline reference} 1260 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1040 0 0 {name=Mq2 L=4 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1010 0 1 {name=l110 lab=VDDA}
C {devices/lab_pin.sym} 1580 1040 0 0 {name=l111 lab=VPR}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l112 lab=VPR}
C {devices/lab_pin.sym} 1620 1040 0 1 {name=l113 lab=VDDA}
T {PMOS diode of the reference, L=4 against 1/f noise} 1660 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1040 0 0 {name=Mq3 L=4 W=17 nf=1 mult=1 ad=4.93 as=4.93 pd=34.58 ps=34.58 nrd=0.0170588 nrs=0.0170588 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1010 0 1 {name=l114 lab=VDDA}
C {devices/lab_pin.sym} 1980 1040 0 0 {name=l115 lab=VPR}
C {devices/lab_pin.sym} 2020 1070 0 1 {name=l116 lab=VR}
C {devices/lab_pin.sym} 2020 1040 0 1 {name=l117 lab=VDDA}
T {85 % of the RBL current, L=4 against 1/f noise} 2060 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=Rbl W=0.35 L=183.51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l118 lab=VR}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l119 lab=VSSA}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l120 lab=VSSA}
T {RBL 183 kOhm: VR 0.796 V, offset of the buffer trimmed in} 60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1300 0 0 {name=Mvprpd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l121 lab=VDDA}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l122 lab=PDB}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l123 lab=VPR}
C {devices/lab_pin.sym} 420 1300 0 1 {name=l124 lab=VDDA}
T {PD: VPR to VDDA} 460 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1300 0 0 {name=Mt L=2 W=6.4 nf=1 mult=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 nrd=0.0453125 nrs=0.0453125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l125 lab=TAIL}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l126 lab=IREF}
C {devices/lab_pin.sym} 820 1330 0 1 {name=l127 lab=VSSA}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l128 lab=VSSA}
T {tail 8 uA} 860 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=Mia L=2 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.0120833 nrs=0.0120833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l129 lab=D1}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l130 lab=VRF}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l131 lab=TAIL}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l132 lab=VSSA}
T {input pair, wide for gm, L=2 for gain} 1260 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=Mib L=2 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.0120833 nrs=0.0120833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1270 0 1 {name=l133 lab=G1}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l134 lab=V_BL}
C {devices/lab_pin.sym} 1620 1330 0 1 {name=l135 lab=TAIL}
C {devices/lab_pin.sym} 1620 1300 0 1 {name=l136 lab=VSSA}
T {input pair, wide for gm, L=2 for gain} 1660 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1300 0 0 {name=Mla L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1270 0 1 {name=l137 lab=VDDA}
C {devices/lab_pin.sym} 1980 1300 0 0 {name=l138 lab=D1}
C {devices/lab_pin.sym} 2020 1330 0 1 {name=l139 lab=D1}
C {devices/lab_pin.sym} 2020 1300 0 1 {name=l140 lab=VDDA}
T {load, L=4 for gain} 2060 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1560 0 0 {name=Mlb L=4 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l141 lab=VDDA}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l142 lab=D1}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l143 lab=G1}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l144 lab=VDDA}
T {load at twice XMla, its extra current biases the class-AB stack} 60 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1560 0 0 {name=Mlapd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l145 lab=VDDA}
C {devices/lab_pin.sym} 380 1560 0 0 {name=l146 lab=PDB}
C {devices/lab_pin.sym} 420 1590 0 1 {name=l147 lab=D1}
C {devices/lab_pin.sym} 420 1560 0 1 {name=l148 lab=VDDA}
T {PD: load gate to VDDA} 460 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1560 0 0 {name=Cc model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 1530 0 1 {name=l149 lab=G1}
C {devices/lab_pin.sym} 800 1590 0 1 {name=l150 lab=VSSA}
T {dominant pole of the buffer loop, 13 MHz unity gain} 860 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 1560 0 0 {name=Mdn L=0.6 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l151 lab=G1}
C {devices/lab_pin.sym} 1180 1560 0 0 {name=l152 lab=G1}
C {devices/lab_pin.sym} 1220 1590 0 1 {name=l153 lab=MN}
C {devices/lab_pin.sym} 1220 1560 0 1 {name=l154 lab=VSSA}
T {stack diode, native like MON, about 16 uA in the followers} 1260 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1560 0 0 {name=Msw L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l155 lab=MN}
C {devices/lab_pin.sym} 1580 1560 0 0 {name=l156 lab=PDB}
C {devices/lab_pin.sym} 1620 1590 0 1 {name=l157 lab=M}
C {devices/lab_pin.sym} 1620 1560 0 1 {name=l158 lab=VSSA}
T {opens the class-AB stack in PD, since the native diode still conducts at zero VGS} 1660 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1560 0 0 {name=Mdp L=0.5 W=30 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l159 lab=M}
C {devices/lab_pin.sym} 1980 1560 0 0 {name=l160 lab=G2}
C {devices/lab_pin.sym} 2020 1590 0 1 {name=l161 lab=G2}
C {devices/lab_pin.sym} 2020 1560 0 1 {name=l162 lab=M}
T {stack diode, own well like MOP} 2060 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=Mqk L=2 W=3.2 nf=1 mult=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd=0.090625 nrs=0.090625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l163 lab=G2}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l164 lab=IREF}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l165 lab=VSSA}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l166 lab=VSSA}
T {half the tail out of the class-AB stack, so the IREF noise of both cancels at G1} 60 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 1820 0 0 {name=Mon L=0.6 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1790 0 1 {name=l167 lab=VDDA}
C {devices/lab_pin.sym} 380 1820 0 0 {name=l168 lab=G1}
C {devices/lab_pin.sym} 420 1850 0 1 {name=l169 lab=V_BL}
C {devices/lab_pin.sym} 420 1820 0 1 {name=l170 lab=VSSA}
T {native source follower, sources V_BL current} 460 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1820 0 0 {name=Mop L=0.5 W=60 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1790 0 1 {name=l171 lab=V_BL}
C {devices/lab_pin.sym} 780 1820 0 0 {name=l172 lab=G2}
C {devices/lab_pin.sym} 820 1850 0 1 {name=l173 lab=VSSA}
C {devices/lab_pin.sym} 820 1820 0 1 {name=l174 lab=V_BL}
T {PMOS follower in its own well, sinks V_BL current} 860 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1820 0 0 {name=Mg1pd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1790 0 1 {name=l175 lab=G1}
C {devices/lab_pin.sym} 1180 1820 0 0 {name=l176 lab=PD}
C {devices/lab_pin.sym} 1220 1850 0 1 {name=l177 lab=VSSA}
C {devices/lab_pin.sym} 1220 1820 0 1 {name=l178 lab=VSSA}
T {PD: G1 to VSSA} 1260 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1820 0 0 {name=Mg2pd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1790 0 1 {name=l179 lab=VDDA}
C {devices/lab_pin.sym} 1580 1820 0 0 {name=l180 lab=PDB}
C {devices/lab_pin.sym} 1620 1850 0 1 {name=l181 lab=G2}
C {devices/lab_pin.sym} 1620 1820 0 1 {name=l182 lab=VDDA}
T {PD: G2 to VDDA} 1660 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1820 0 0 {name=Mx1 L=2 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0.18125 nrs=0.18125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1790 0 1 {name=l183 lab=INR}
C {devices/lab_pin.sym} 1980 1820 0 0 {name=l184 lab=IREF}
C {devices/lab_pin.sym} 2020 1850 0 1 {name=l185 lab=VSSA}
C {devices/lab_pin.sym} 2020 1820 0 1 {name=l186 lab=VSSA}
T {2 uA for the input level replica} 2060 1860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2080 0 0 {name=Mx2 L=0.75 W=4.8 nf=1 mult=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 nrd=0.0604167 nrs=0.0604167 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l187 lab=VDDA}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l188 lab=INR}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l189 lab=INR}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l190 lab=VDDA}
T {replica of the CSA input device at its current density} 60 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2080 0 0 {name=Mf1 L=17 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2050 0 1 {name=l191 lab=VP1}
C {devices/lab_pin.sym} 380 2080 0 0 {name=l192 lab=IREF}
C {devices/lab_pin.sym} 420 2110 0 1 {name=l193 lab=VSSA}
C {devices/lab_pin.sym} 420 2080 0 1 {name=l194 lab=VSSA}
T {about 60 nA into the I0 chain} 460 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2080 0 0 {name=Mf2 L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2050 0 1 {name=l195 lab=VDDA}
C {devices/lab_pin.sym} 780 2080 0 0 {name=l196 lab=VP1}
C {devices/lab_pin.sym} 820 2110 0 1 {name=l197 lab=VP1}
C {devices/lab_pin.sym} 820 2080 0 1 {name=l198 lab=VDDA}
T {diode of the divide-by-100 mirror} 860 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2080 0 0 {name=Mf3 L=15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2050 0 1 {name=l199 lab=VDDA}
C {devices/lab_pin.sym} 1180 2080 0 0 {name=l200 lab=VP1}
C {devices/lab_pin.sym} 1220 2110 0 1 {name=l201 lab=VN1}
C {devices/lab_pin.sym} 1220 2080 0 1 {name=l202 lab=VDDA}
T {L=15 divides the chain current down to 2 nA. W=0.5 because the ss model of W=0.42 at this length fails its parameter check} 1260 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2080 0 0 {name=Mf4 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2050 0 1 {name=l203 lab=VN1}
C {devices/lab_pin.sym} 1580 2080 0 0 {name=l204 lab=VN1}
C {devices/lab_pin.sym} 1620 2110 0 1 {name=l205 lab=VSSA}
C {devices/lab_pin.sym} 1620 2080 0 1 {name=l206 lab=VSSA}
T {diode at 2 nA} 1660 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2080 0 0 {name=Mf5 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2050 0 1 {name=l207 lab=V_FB}
C {devices/lab_pin.sym} 1980 2080 0 0 {name=l208 lab=VN1}
C {devices/lab_pin.sym} 2020 2110 0 1 {name=l209 lab=VSSA}
C {devices/lab_pin.sym} 2020 2080 0 1 {name=l210 lab=VSSA}
T {sinks 20 x I0 from the replicas} 2060 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2340 0 0 {name=Mfsw L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l211 lab=INR}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l212 lab=PD}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l213 lab=INS}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l214 lab=VDDA}
T {PD: opens the replica path, no current with V_FB low} 60 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2340 0 0 {name=Mrep1 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2310 0 1 {name=l215 lab=INS}
C {devices/lab_pin.sym} 380 2340 0 0 {name=l216 lab=V_FB}
C {devices/lab_pin.sym} 420 2370 0 1 {name=l217 lab=V_FB}
C {devices/lab_pin.sym} 420 2340 0 1 {name=l218 lab=VDDA}
T {replica 1 of 20 of the feedback MOS, 100 pA each} 460 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2340 0 0 {name=Mrep2 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2310 0 1 {name=l219 lab=INS}
C {devices/lab_pin.sym} 780 2340 0 0 {name=l220 lab=V_FB}
C {devices/lab_pin.sym} 820 2370 0 1 {name=l221 lab=V_FB}
C {devices/lab_pin.sym} 820 2340 0 1 {name=l222 lab=VDDA}
T {replica 2 of 20 of the feedback MOS, 100 pA each} 860 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2340 0 0 {name=Mrep3 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2310 0 1 {name=l223 lab=INS}
C {devices/lab_pin.sym} 1180 2340 0 0 {name=l224 lab=V_FB}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l225 lab=V_FB}
C {devices/lab_pin.sym} 1220 2340 0 1 {name=l226 lab=VDDA}
T {replica 3 of 20 of the feedback MOS, 100 pA each} 1260 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2340 0 0 {name=Mrep4 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2310 0 1 {name=l227 lab=INS}
C {devices/lab_pin.sym} 1580 2340 0 0 {name=l228 lab=V_FB}
C {devices/lab_pin.sym} 1620 2370 0 1 {name=l229 lab=V_FB}
C {devices/lab_pin.sym} 1620 2340 0 1 {name=l230 lab=VDDA}
T {replica 4 of 20 of the feedback MOS, 100 pA each} 1660 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2340 0 0 {name=Mrep5 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2310 0 1 {name=l231 lab=INS}
C {devices/lab_pin.sym} 1980 2340 0 0 {name=l232 lab=V_FB}
C {devices/lab_pin.sym} 2020 2370 0 1 {name=l233 lab=V_FB}
C {devices/lab_pin.sym} 2020 2340 0 1 {name=l234 lab=VDDA}
T {replica 5 of 20 of the feedback MOS, 100 pA each} 2060 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2600 0 0 {name=Mrep6 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l235 lab=INS}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l236 lab=V_FB}
C {devices/lab_pin.sym} 20 2630 0 1 {name=l237 lab=V_FB}
C {devices/lab_pin.sym} 20 2600 0 1 {name=l238 lab=VDDA}
T {replica 6 of 20 of the feedback MOS, 100 pA each} 60 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2600 0 0 {name=Mrep7 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2570 0 1 {name=l239 lab=INS}
C {devices/lab_pin.sym} 380 2600 0 0 {name=l240 lab=V_FB}
C {devices/lab_pin.sym} 420 2630 0 1 {name=l241 lab=V_FB}
C {devices/lab_pin.sym} 420 2600 0 1 {name=l242 lab=VDDA}
T {replica 7 of 20 of the feedback MOS, 100 pA each} 460 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2600 0 0 {name=Mrep8 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2570 0 1 {name=l243 lab=INS}
C {devices/lab_pin.sym} 780 2600 0 0 {name=l244 lab=V_FB}
C {devices/lab_pin.sym} 820 2630 0 1 {name=l245 lab=V_FB}
C {devices/lab_pin.sym} 820 2600 0 1 {name=l246 lab=VDDA}
T {replica 8 of 20 of the feedback MOS, 100 pA each} 860 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2600 0 0 {name=Mrep9 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2570 0 1 {name=l247 lab=INS}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l248 lab=V_FB}
C {devices/lab_pin.sym} 1220 2630 0 1 {name=l249 lab=V_FB}
C {devices/lab_pin.sym} 1220 2600 0 1 {name=l250 lab=VDDA}
T {replica 9 of 20 of the feedback MOS, 100 pA each} 1260 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2600 0 0 {name=Mrep10 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2570 0 1 {name=l251 lab=INS}
C {devices/lab_pin.sym} 1580 2600 0 0 {name=l252 lab=V_FB}
C {devices/lab_pin.sym} 1620 2630 0 1 {name=l253 lab=V_FB}
C {devices/lab_pin.sym} 1620 2600 0 1 {name=l254 lab=VDDA}
T {replica 10 of 20 of the feedback MOS, 100 pA each} 1660 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2600 0 0 {name=Mrep11 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2570 0 1 {name=l255 lab=INS}
C {devices/lab_pin.sym} 1980 2600 0 0 {name=l256 lab=V_FB}
C {devices/lab_pin.sym} 2020 2630 0 1 {name=l257 lab=V_FB}
C {devices/lab_pin.sym} 2020 2600 0 1 {name=l258 lab=VDDA}
T {replica 11 of 20 of the feedback MOS, 100 pA each} 2060 2640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2860 0 0 {name=Mrep12 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l259 lab=INS}
C {devices/lab_pin.sym} -20 2860 0 0 {name=l260 lab=V_FB}
C {devices/lab_pin.sym} 20 2890 0 1 {name=l261 lab=V_FB}
C {devices/lab_pin.sym} 20 2860 0 1 {name=l262 lab=VDDA}
T {replica 12 of 20 of the feedback MOS, 100 pA each} 60 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2860 0 0 {name=Mrep13 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2830 0 1 {name=l263 lab=INS}
C {devices/lab_pin.sym} 380 2860 0 0 {name=l264 lab=V_FB}
C {devices/lab_pin.sym} 420 2890 0 1 {name=l265 lab=V_FB}
C {devices/lab_pin.sym} 420 2860 0 1 {name=l266 lab=VDDA}
T {replica 13 of 20 of the feedback MOS, 100 pA each} 460 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2860 0 0 {name=Mrep14 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2830 0 1 {name=l267 lab=INS}
C {devices/lab_pin.sym} 780 2860 0 0 {name=l268 lab=V_FB}
C {devices/lab_pin.sym} 820 2890 0 1 {name=l269 lab=V_FB}
C {devices/lab_pin.sym} 820 2860 0 1 {name=l270 lab=VDDA}
T {replica 14 of 20 of the feedback MOS, 100 pA each} 860 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2860 0 0 {name=Mrep15 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2830 0 1 {name=l271 lab=INS}
C {devices/lab_pin.sym} 1180 2860 0 0 {name=l272 lab=V_FB}
C {devices/lab_pin.sym} 1220 2890 0 1 {name=l273 lab=V_FB}
C {devices/lab_pin.sym} 1220 2860 0 1 {name=l274 lab=VDDA}
T {replica 15 of 20 of the feedback MOS, 100 pA each} 1260 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2860 0 0 {name=Mrep16 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2830 0 1 {name=l275 lab=INS}
C {devices/lab_pin.sym} 1580 2860 0 0 {name=l276 lab=V_FB}
C {devices/lab_pin.sym} 1620 2890 0 1 {name=l277 lab=V_FB}
C {devices/lab_pin.sym} 1620 2860 0 1 {name=l278 lab=VDDA}
T {replica 16 of 20 of the feedback MOS, 100 pA each} 1660 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2860 0 0 {name=Mrep17 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 2830 0 1 {name=l279 lab=INS}
C {devices/lab_pin.sym} 1980 2860 0 0 {name=l280 lab=V_FB}
C {devices/lab_pin.sym} 2020 2890 0 1 {name=l281 lab=V_FB}
C {devices/lab_pin.sym} 2020 2860 0 1 {name=l282 lab=VDDA}
T {replica 17 of 20 of the feedback MOS, 100 pA each} 2060 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3120 0 0 {name=Mrep18 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3090 0 1 {name=l283 lab=INS}
C {devices/lab_pin.sym} -20 3120 0 0 {name=l284 lab=V_FB}
C {devices/lab_pin.sym} 20 3150 0 1 {name=l285 lab=V_FB}
C {devices/lab_pin.sym} 20 3120 0 1 {name=l286 lab=VDDA}
T {replica 18 of 20 of the feedback MOS, 100 pA each} 60 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3120 0 0 {name=Mrep19 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3090 0 1 {name=l287 lab=INS}
C {devices/lab_pin.sym} 380 3120 0 0 {name=l288 lab=V_FB}
C {devices/lab_pin.sym} 420 3150 0 1 {name=l289 lab=V_FB}
C {devices/lab_pin.sym} 420 3120 0 1 {name=l290 lab=VDDA}
T {replica 19 of 20 of the feedback MOS, 100 pA each} 460 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 3120 0 0 {name=Mrep20 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3090 0 1 {name=l291 lab=INS}
C {devices/lab_pin.sym} 780 3120 0 0 {name=l292 lab=V_FB}
C {devices/lab_pin.sym} 820 3150 0 1 {name=l293 lab=V_FB}
C {devices/lab_pin.sym} 820 3120 0 1 {name=l294 lab=VDDA}
T {replica 20 of 20 of the feedback MOS, 100 pA each} 860 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3120 0 0 {name=Mvp1pd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3090 0 1 {name=l295 lab=VDDA}
C {devices/lab_pin.sym} 1180 3120 0 0 {name=l296 lab=PDB}
C {devices/lab_pin.sym} 1220 3150 0 1 {name=l297 lab=VP1}
C {devices/lab_pin.sym} 1220 3120 0 1 {name=l298 lab=VDDA}
T {PD: VP1 to VDDA} 1260 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3120 0 0 {name=Mvn1pd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3090 0 1 {name=l299 lab=VN1}
C {devices/lab_pin.sym} 1580 3120 0 0 {name=l300 lab=PD}
C {devices/lab_pin.sym} 1620 3150 0 1 {name=l301 lab=VSSA}
C {devices/lab_pin.sym} 1620 3120 0 1 {name=l302 lab=VSSA}
T {PD: VN1 to VSSA} 1660 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3120 0 0 {name=Mvfbpd L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 3090 0 1 {name=l303 lab=V_FB}
C {devices/lab_pin.sym} 1980 3120 0 0 {name=l304 lab=PD}
C {devices/lab_pin.sym} 2020 3150 0 1 {name=l305 lab=VSSA}
C {devices/lab_pin.sym} 2020 3120 0 1 {name=l306 lab=VSSA}
T {PD: holds V_FB low so it needs no slow recharge} 2060 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3380 0 0 {name=Mcq L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3350 0 1 {name=l307 lab=VPR}
C {devices/lab_pin.sym} -20 3380 0 0 {name=l308 lab=VCN}
C {devices/lab_pin.sym} 20 3410 0 1 {name=l309 lab=NQ}
C {devices/lab_pin.sym} 20 3380 0 1 {name=l310 lab=VSSA}
T {cascode, keeps the reference current off VDDA} 60 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 3380 0 0 {name=Rf W=0.35 L=8376 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 3350 0 1 {name=l311 lab=VR}
C {devices/lab_pin.sym} 400 3410 0 1 {name=l312 lab=VRF}
C {devices/lab_pin.sym} 380 3380 0 0 {name=l313 lab=VSSA}
T {8 MOhm of the VR filter, corner 8 kHz, so the reference noise stays out of the shaper band} 460 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 3380 0 0 {name=Cf model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 3350 0 1 {name=l314 lab=VRF}
C {devices/lab_pin.sym} 800 3410 0 1 {name=l315 lab=VSSA}
T {2.5 pF of the VR filter, small so that VR settles within the bypass} 860 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 3380 0 0 {name=Mbyp L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 3350 0 1 {name=l316 lab=VR}
C {devices/lab_pin.sym} 1180 3380 0 0 {name=l317 lab=DONEB}
C {devices/lab_pin.sym} 1220 3410 0 1 {name=l318 lab=VRF}
C {devices/lab_pin.sym} 1220 3380 0 1 {name=l319 lab=VSSA}
T {shorts RF until DONE rises, so VRF settles with VR at start-up} 1260 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 3380 0 0 {name=Mdc L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 3350 0 1 {name=l320 lab=VDDA}
C {devices/lab_pin.sym} 1580 3380 0 0 {name=l321 lab=VPR}
C {devices/lab_pin.sym} 1620 3410 0 1 {name=l322 lab=DONE}
C {devices/lab_pin.sym} 1620 3380 0 1 {name=l323 lab=VDDA}
T {about 20 nA into DONE} 1660 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 3380 0 0 {name=Cd model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 3350 0 1 {name=l324 lab=DONE}
C {devices/lab_pin.sym} 2000 3410 0 1 {name=l325 lab=VSSA}
T {sets the bypass time with XMdc, about 6 us} 2060 3420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3640 0 0 {name=Mdpd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3610 0 1 {name=l326 lab=DONE}
C {devices/lab_pin.sym} -20 3640 0 0 {name=l327 lab=PD}
C {devices/lab_pin.sym} 20 3670 0 1 {name=l328 lab=VSSA}
C {devices/lab_pin.sym} 20 3640 0 1 {name=l329 lab=VSSA}
T {PD: DONE to VSSA, stronger than XMdl} 60 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3640 0 0 {name=Mdip L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3610 0 1 {name=l330 lab=VDDA}
C {devices/lab_pin.sym} 380 3640 0 0 {name=l331 lab=DONE}
C {devices/lab_pin.sym} 420 3670 0 1 {name=l332 lab=DONEB}
C {devices/lab_pin.sym} 420 3640 0 1 {name=l333 lab=VDDA}
T {DONE inverter} 460 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3640 0 0 {name=Mdin L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3610 0 1 {name=l334 lab=DONEB}
C {devices/lab_pin.sym} 780 3640 0 0 {name=l335 lab=DONE}
C {devices/lab_pin.sym} 820 3670 0 1 {name=l336 lab=VSSA}
C {devices/lab_pin.sym} 820 3640 0 1 {name=l337 lab=VSSA}
T {DONE inverter} 860 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3640 0 0 {name=Mdl L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3610 0 1 {name=l338 lab=VDDA}
C {devices/lab_pin.sym} 1180 3640 0 0 {name=l339 lab=DONEB}
C {devices/lab_pin.sym} 1220 3670 0 1 {name=l340 lab=DONE}
C {devices/lab_pin.sym} 1220 3640 0 1 {name=l341 lab=VDDA}
T {latches DONE high, no current after} 1260 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 3640 0 0 {name=Mql L=8 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 3610 0 1 {name=l342 lab=VDDA}
C {devices/lab_pin.sym} 1580 3640 0 0 {name=l343 lab=VP}
C {devices/lab_pin.sym} 1620 3670 0 1 {name=l344 lab=VR}
C {devices/lab_pin.sym} 1620 3640 0 1 {name=l345 lab=VDDA}
T {15 % of the RBL current from the self-biased loop, which rises as RBL falls} 1660 3680 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=PD}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=RESTORE}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=IB_CSA}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=IB_OTA1}
C {devices/opin.sym} -400 -120 0 0 {name=p8 lab=IB_OTA2}
C {devices/opin.sym} -400 -80 0 0 {name=p9 lab=IB_PDH}
C {devices/opin.sym} -400 -40 0 0 {name=p10 lab=V_BL}
C {devices/opin.sym} -400 0 0 0 {name=p11 lab=V_FB}
