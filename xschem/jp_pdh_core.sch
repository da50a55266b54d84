v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Peak detect and hold core} 200 -100 0 0 0.6 0.6 {}
T {Control logic} 160 90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=IPDN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 lab=PDB}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=VSSA}
T {L=0.5 for low leakage} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=IPDP L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l5 lab=PDB}
C {devices/lab_pin.sym} 580 200 0 0 {name=l6 lab=PD}
C {devices/lab_pin.sym} 620 170 0 1 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 620 200 0 1 {name=l8 lab=VDDA}
T {L=0.5 for low leakage} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=NTRKNA L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l9 lab=TRK}
C {devices/lab_pin.sym} 980 200 0 0 {name=l10 lab=HOLD}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l12 lab=VSSA}
T {L=0.5 for low leakage} 1040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=NTRKNB L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l13 lab=TRK}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l14 lab=RESET}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l16 lab=VSSA}
T {L=0.5 for low leakage} 1440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=NTRKPA L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l17 lab=ntrk_m}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l18 lab=HOLD}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l20 lab=VDDA}
T {stacked, twice the width} 1840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=NTRKPB L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l21 lab=TRK}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l22 lab=RESET}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l23 lab=ntrk_m}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l24 lab=VDDA}
T {stacked, twice the width} 2240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=IFOLN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 170 0 1 {name=l25 lab=FOL}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l26 lab=TRK}
C {devices/lab_pin.sym} 2620 230 0 1 {name=l27 lab=VSSA}
C {devices/lab_pin.sym} 2620 200 0 1 {name=l28 lab=VSSA}
T {L=0.5 for low leakage} 2640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=IFOLP L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 230 0 1 {name=l29 lab=FOL}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l30 lab=TRK}
C {devices/lab_pin.sym} 3020 170 0 1 {name=l31 lab=VDDA}
C {devices/lab_pin.sym} 3020 200 0 1 {name=l32 lab=VDDA}
T {L=0.5 for low leakage} 3040 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=NSELNA L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 420 0 1 {name=l33 lab=SELB}
C {devices/lab_pin.sym} 180 450 0 0 {name=l34 lab=GATE}
C {devices/lab_pin.sym} 220 480 0 1 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 220 450 0 1 {name=l36 lab=VSSA}
T {L=0.5 for low leakage} 240 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=NSELNB L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 1 {name=l37 lab=SELB}
C {devices/lab_pin.sym} 580 450 0 0 {name=l38 lab=HOLD}
C {devices/lab_pin.sym} 620 480 0 1 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} 620 450 0 1 {name=l40 lab=VSSA}
T {L=0.5 for low leakage} 640 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 450 0 0 {name=NSELNC L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l41 lab=SELB}
C {devices/lab_pin.sym} 980 450 0 0 {name=l42 lab=RESET}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l43 lab=VSSA}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l44 lab=VSSA}
T {L=0.5 for low leakage} 1040 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 450 0 0 {name=NSELPA L=0.5 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l45 lab=nsel_m1}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l46 lab=GATE}
C {devices/lab_pin.sym} 1420 420 0 1 {name=l47 lab=VDDA}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l48 lab=VDDA}
T {stack of three} 1440 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 450 0 0 {name=NSELPB L=0.5 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l49 lab=nsel_m2}
C {devices/lab_pin.sym} 1780 450 0 0 {name=l50 lab=HOLD}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l51 lab=nsel_m1}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l52 lab=VDDA}
T {stack of three} 1840 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 450 0 0 {name=NSELPC L=0.5 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 480 0 1 {name=l53 lab=SELB}
C {devices/lab_pin.sym} 2180 450 0 0 {name=l54 lab=RESET}
C {devices/lab_pin.sym} 2220 420 0 1 {name=l55 lab=nsel_m2}
C {devices/lab_pin.sym} 2220 450 0 1 {name=l56 lab=VDDA}
T {stack of three} 2240 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 450 0 0 {name=ISELN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 420 0 1 {name=l57 lab=SELA}
C {devices/lab_pin.sym} 2580 450 0 0 {name=l58 lab=SELB}
C {devices/lab_pin.sym} 2620 480 0 1 {name=l59 lab=VSSA}
C {devices/lab_pin.sym} 2620 450 0 1 {name=l60 lab=VSSA}
T {L=0.5 for low leakage} 2640 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 450 0 0 {name=ISELP L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 480 0 1 {name=l61 lab=SELA}
C {devices/lab_pin.sym} 2980 450 0 0 {name=l62 lab=SELB}
C {devices/lab_pin.sym} 3020 420 0 1 {name=l63 lab=VDDA}
C {devices/lab_pin.sym} 3020 450 0 1 {name=l64 lab=VDDA}
T {L=0.5 for low leakage} 3040 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=IHLDN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 1 {name=l65 lab=HOLDB}
C {devices/lab_pin.sym} 180 700 0 0 {name=l66 lab=HOLD}
C {devices/lab_pin.sym} 220 730 0 1 {name=l67 lab=VSSA}
C {devices/lab_pin.sym} 220 700 0 1 {name=l68 lab=VSSA}
T {L=0.5 for low leakage} 240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=IHLDP L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 730 0 1 {name=l69 lab=HOLDB}
C {devices/lab_pin.sym} 580 700 0 0 {name=l70 lab=HOLD}
C {devices/lab_pin.sym} 620 670 0 1 {name=l71 lab=VDDA}
C {devices/lab_pin.sym} 620 700 0 1 {name=l72 lab=VDDA}
T {L=0.5 for low leakage} 640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=NGRDNA L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l73 lab=GUARD}
C {devices/lab_pin.sym} 980 700 0 0 {name=l74 lab=HOLDB}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l75 lab=VSSA}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l76 lab=VSSA}
T {L=0.5 for low leakage} 1040 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=NGRDNB L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l77 lab=GUARD}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l78 lab=RESET}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l79 lab=VSSA}
C {devices/lab_pin.sym} 1420 700 0 1 {name=l80 lab=VSSA}
T {L=0.5 for low leakage} 1440 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 700 0 0 {name=NGRDPA L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l81 lab=ngrd_m}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l82 lab=HOLDB}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l83 lab=VDDA}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l84 lab=VDDA}
T {stacked, twice the width} 1840 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 700 0 0 {name=NGRDPB L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 730 0 1 {name=l85 lab=GUARD}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l86 lab=RESET}
C {devices/lab_pin.sym} 2220 670 0 1 {name=l87 lab=ngrd_m}
C {devices/lab_pin.sym} 2220 700 0 1 {name=l88 lab=VDDA}
T {stacked, twice the width} 2240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 700 0 0 {name=IGRDN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 670 0 1 {name=l89 lab=GUARDB}
C {devices/lab_pin.sym} 2580 700 0 0 {name=l90 lab=GUARD}
C {devices/lab_pin.sym} 2620 730 0 1 {name=l91 lab=VSSA}
C {devices/lab_pin.sym} 2620 700 0 1 {name=l92 lab=VSSA}
T {L=0.5 for low leakage} 2640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 700 0 0 {name=IGRDP L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 730 0 1 {name=l93 lab=GUARDB}
C {devices/lab_pin.sym} 2980 700 0 0 {name=l94 lab=GUARD}
C {devices/lab_pin.sym} 3020 670 0 1 {name=l95 lab=VDDA}
C {devices/lab_pin.sym} 3020 700 0 1 {name=l96 lab=VDDA}
T {L=0.5 for low leakage} 3040 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 950 0 0 {name=IRSTN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 920 0 1 {name=l97 lab=RESETB}
C {devices/lab_pin.sym} 180 950 0 0 {name=l98 lab=RESET}
C {devices/lab_pin.sym} 220 980 0 1 {name=l99 lab=VSSA}
C {devices/lab_pin.sym} 220 950 0 1 {name=l100 lab=VSSA}
T {L=0.5 for low leakage} 240 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 950 0 0 {name=IRSTP L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 980 0 1 {name=l101 lab=RESETB}
C {devices/lab_pin.sym} 580 950 0 0 {name=l102 lab=RESET}
C {devices/lab_pin.sym} 620 920 0 1 {name=l103 lab=VDDA}
C {devices/lab_pin.sym} 620 950 0 1 {name=l104 lab=VDDA}
T {L=0.5 for low leakage} 640 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 950 0 0 {name=IGATN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 920 0 1 {name=l105 lab=GATEB}
C {devices/lab_pin.sym} 980 950 0 0 {name=l106 lab=GATE}
C {devices/lab_pin.sym} 1020 980 0 1 {name=l107 lab=VSSA}
C {devices/lab_pin.sym} 1020 950 0 1 {name=l108 lab=VSSA}
T {L=0.5 for low leakage} 1040 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 950 0 0 {name=IGATP L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 980 0 1 {name=l109 lab=GATEB}
C {devices/lab_pin.sym} 1380 950 0 0 {name=l110 lab=GATE}
C {devices/lab_pin.sym} 1420 920 0 1 {name=l111 lab=VDDA}
C {devices/lab_pin.sym} 1420 950 0 1 {name=l112 lab=VDDA}
T {L=0.5 for low leakage} 1440 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 950 0 0 {name=NOPNNA L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 920 0 1 {name=l113 lab=OPEN}
C {devices/lab_pin.sym} 1780 950 0 0 {name=l114 lab=GATEB}
C {devices/lab_pin.sym} 1820 980 0 1 {name=l115 lab=VSSA}
C {devices/lab_pin.sym} 1820 950 0 1 {name=l116 lab=VSSA}
T {L=0.5 for low leakage} 1840 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 950 0 0 {name=NOPNNB L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 920 0 1 {name=l117 lab=OPEN}
C {devices/lab_pin.sym} 2180 950 0 0 {name=l118 lab=FOL}
C {devices/lab_pin.sym} 2220 980 0 1 {name=l119 lab=VSSA}
C {devices/lab_pin.sym} 2220 950 0 1 {name=l120 lab=VSSA}
T {L=0.5 for low leakage} 2240 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 950 0 0 {name=NOPNPA L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 980 0 1 {name=l121 lab=nopn_m}
C {devices/lab_pin.sym} 2580 950 0 0 {name=l122 lab=GATEB}
C {devices/lab_pin.sym} 2620 920 0 1 {name=l123 lab=VDDA}
C {devices/lab_pin.sym} 2620 950 0 1 {name=l124 lab=VDDA}
T {stacked, twice the width} 2640 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 950 0 0 {name=NOPNPB L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 980 0 1 {name=l125 lab=OPEN}
C {devices/lab_pin.sym} 2980 950 0 0 {name=l126 lab=FOL}
C {devices/lab_pin.sym} 3020 920 0 1 {name=l127 lab=nopn_m}
C {devices/lab_pin.sym} 3020 950 0 1 {name=l128 lab=VDDA}
T {stacked, twice the width} 3040 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=IOPNN L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l129 lab=OPENB}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l130 lab=OPEN}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l131 lab=VSSA}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l132 lab=VSSA}
T {L=0.5 for low leakage} 240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=IOPNP L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l133 lab=OPENB}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l134 lab=OPEN}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l135 lab=VDDA}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l136 lab=VDDA}
T {L=0.5 for low leakage} 640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=NKILNA L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l137 lab=KILL}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l138 lab=TRKD}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l139 lab=nkil_m}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l140 lab=VSSA}
T {stacked, twice the width} 1040 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=NKILNB L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l141 lab=nkil_m}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l142 lab=PDB}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l143 lab=VSSA}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l144 lab=VSSA}
T {stacked, twice the width} 1440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=NKILPA L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l145 lab=KILL}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l146 lab=TRKD}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l147 lab=VDDA}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l148 lab=VDDA}
T {L=0.5 for low leakage} 1840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1200 0 0 {name=NKILPB L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1230 0 1 {name=l149 lab=KILL}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l150 lab=PDB}
C {devices/lab_pin.sym} 2220 1170 0 1 {name=l151 lab=VDDA}
C {devices/lab_pin.sym} 2220 1200 0 1 {name=l152 lab=VDDA}
T {L=0.5 for low leakage} 2240 1240 0 0 0.2 0.2 {}
T {Track entry delay} 160 1590 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 200 1700 0 0 {name=RDL W=0.35 L=90 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1670 0 1 {name=l153 lab=TRK}
C {devices/lab_pin.sym} 200 1730 0 1 {name=l154 lab=TRKR}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l155 lab=VSSA}
T {about 100 kOhm} 240 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1700 0 0 {name=CDL model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1670 0 1 {name=l156 lab=TRKR}
C {devices/lab_pin.sym} 600 1730 0 1 {name=l157 lab=VSSA}
T {with RDL, 20 ns delay at track entry} 640 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1700 0 0 {name=IDL1N L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1670 0 1 {name=l158 lab=TRKDB}
C {devices/lab_pin.sym} 980 1700 0 0 {name=l159 lab=TRKR}
C {devices/lab_pin.sym} 1020 1730 0 1 {name=l160 lab=VSSA}
C {devices/lab_pin.sym} 1020 1700 0 1 {name=l161 lab=VSSA}
T {L=0.5 for low leakage} 1040 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1700 0 0 {name=IDL1P L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1730 0 1 {name=l162 lab=TRKDB}
C {devices/lab_pin.sym} 1380 1700 0 0 {name=l163 lab=TRKR}
C {devices/lab_pin.sym} 1420 1670 0 1 {name=l164 lab=VDDA}
C {devices/lab_pin.sym} 1420 1700 0 1 {name=l165 lab=VDDA}
T {L=0.5 for low leakage} 1440 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1700 0 0 {name=IDL2N L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1670 0 1 {name=l166 lab=TRKD}
C {devices/lab_pin.sym} 1780 1700 0 0 {name=l167 lab=TRKDB}
C {devices/lab_pin.sym} 1820 1730 0 1 {name=l168 lab=VSSA}
C {devices/lab_pin.sym} 1820 1700 0 1 {name=l169 lab=VSSA}
T {L=0.5 for low leakage} 1840 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1700 0 0 {name=IDL2P L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1730 0 1 {name=l170 lab=TRKD}
C {devices/lab_pin.sym} 2180 1700 0 0 {name=l171 lab=TRKDB}
C {devices/lab_pin.sym} 2220 1670 0 1 {name=l172 lab=VDDA}
C {devices/lab_pin.sym} 2220 1700 0 1 {name=l173 lab=VDDA}
T {L=0.5 for low leakage} 2240 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1700 0 0 {name=NPULNA L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 1670 0 1 {name=l174 lab=CLEAR}
C {devices/lab_pin.sym} 2580 1700 0 0 {name=l175 lab=FOL}
C {devices/lab_pin.sym} 2620 1730 0 1 {name=l176 lab=VSSA}
C {devices/lab_pin.sym} 2620 1700 0 1 {name=l177 lab=VSSA}
T {L=0.5 for low leakage} 2640 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1700 0 0 {name=NPULNB L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1670 0 1 {name=l178 lab=CLEAR}
C {devices/lab_pin.sym} 2980 1700 0 0 {name=l179 lab=TRKD}
C {devices/lab_pin.sym} 3020 1730 0 1 {name=l180 lab=VSSA}
C {devices/lab_pin.sym} 3020 1700 0 1 {name=l181 lab=VSSA}
T {L=0.5 for low leakage} 3040 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1950 0 0 {name=NPULPA L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1980 0 1 {name=l182 lab=npul_m}
C {devices/lab_pin.sym} 180 1950 0 0 {name=l183 lab=FOL}
C {devices/lab_pin.sym} 220 1920 0 1 {name=l184 lab=VDDA}
C {devices/lab_pin.sym} 220 1950 0 1 {name=l185 lab=VDDA}
T {stacked, twice the width} 240 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1950 0 0 {name=NPULPB L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1980 0 1 {name=l186 lab=CLEAR}
C {devices/lab_pin.sym} 580 1950 0 0 {name=l187 lab=TRKD}
C {devices/lab_pin.sym} 620 1920 0 1 {name=l188 lab=npul_m}
C {devices/lab_pin.sym} 620 1950 0 1 {name=l189 lab=VDDA}
T {stacked, twice the width} 640 1990 0 0 0.2 0.2 {}
T {Bias and tail} 160 2340 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2450 0 0 {name=MPB L=1 W=80 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 2480 0 1 {name=l190 lab=IB}
C {devices/lab_pin.sym} 180 2450 0 0 {name=l191 lab=IB}
C {devices/lab_pin.sym} 220 2420 0 1 {name=l192 lab=VDDA}
C {devices/lab_pin.sym} 220 2450 0 1 {name=l193 lab=VDDA}
T {W/L=80 for a low tail Vdsat at 1.62 V} 240 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2450 0 0 {name=MPBX L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2480 0 1 {name=l194 lab=IB}
C {devices/lab_pin.sym} 580 2450 0 0 {name=l195 lab=PDB}
C {devices/lab_pin.sym} 620 2420 0 1 {name=l196 lab=VDDA}
C {devices/lab_pin.sym} 620 2450 0 1 {name=l197 lab=VDDA}
T {mirror off in power-down, standard Vt for low leakage} 640 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2450 0 0 {name=MPT L=1 W=320 nf=1 mult=1 ad=92.8 as=92.8 pd=640.58 ps=640.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 2480 0 1 {name=l198 lab=TAIL}
C {devices/lab_pin.sym} 980 2450 0 0 {name=l199 lab=IB}
C {devices/lab_pin.sym} 1020 2420 0 1 {name=l200 lab=VDDA}
C {devices/lab_pin.sym} 1020 2450 0 1 {name=l201 lab=VDDA}
T {tail 40 uA} 1040 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2450 0 0 {name=NGANA L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2420 0 1 {name=l202 lab=STEERA}
C {devices/lab_pin.sym} 1380 2450 0 0 {name=l203 lab=SELA}
C {devices/lab_pin.sym} 1420 2480 0 1 {name=l204 lab=nga_m}
C {devices/lab_pin.sym} 1420 2450 0 1 {name=l205 lab=VSSA}
T {stacked, twice the width} 1440 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2450 0 0 {name=NGANB L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2420 0 1 {name=l206 lab=nga_m}
C {devices/lab_pin.sym} 1780 2450 0 0 {name=l207 lab=PDB}
C {devices/lab_pin.sym} 1820 2480 0 1 {name=l208 lab=VSSA}
C {devices/lab_pin.sym} 1820 2450 0 1 {name=l209 lab=VSSA}
T {stacked, twice the width} 1840 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2450 0 0 {name=NGAPA L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2480 0 1 {name=l210 lab=STEERA}
C {devices/lab_pin.sym} 2180 2450 0 0 {name=l211 lab=SELA}
C {devices/lab_pin.sym} 2220 2420 0 1 {name=l212 lab=VDDA}
C {devices/lab_pin.sym} 2220 2450 0 1 {name=l213 lab=VDDA}
T {L=0.5 for low leakage} 2240 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 2450 0 0 {name=NGAPB L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 2480 0 1 {name=l214 lab=STEERA}
C {devices/lab_pin.sym} 2580 2450 0 0 {name=l215 lab=PDB}
C {devices/lab_pin.sym} 2620 2420 0 1 {name=l216 lab=VDDA}
C {devices/lab_pin.sym} 2620 2450 0 1 {name=l217 lab=VDDA}
T {L=0.5 for low leakage} 2640 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 2450 0 0 {name=NGBNA L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 2420 0 1 {name=l218 lab=STEERB}
C {devices/lab_pin.sym} 2980 2450 0 0 {name=l219 lab=SELB}
C {devices/lab_pin.sym} 3020 2480 0 1 {name=l220 lab=ngb_m}
C {devices/lab_pin.sym} 3020 2450 0 1 {name=l221 lab=VSSA}
T {stacked, twice the width} 3040 2490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2700 0 0 {name=NGBNB L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2670 0 1 {name=l222 lab=ngb_m}
C {devices/lab_pin.sym} 180 2700 0 0 {name=l223 lab=PDB}
C {devices/lab_pin.sym} 220 2730 0 1 {name=l224 lab=VSSA}
C {devices/lab_pin.sym} 220 2700 0 1 {name=l225 lab=VSSA}
T {stacked, twice the width} 240 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2700 0 0 {name=NGBPA L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2730 0 1 {name=l226 lab=STEERB}
C {devices/lab_pin.sym} 580 2700 0 0 {name=l227 lab=SELB}
C {devices/lab_pin.sym} 620 2670 0 1 {name=l228 lab=VDDA}
C {devices/lab_pin.sym} 620 2700 0 1 {name=l229 lab=VDDA}
T {L=0.5 for low leakage} 640 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2700 0 0 {name=NGBPB L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2730 0 1 {name=l230 lab=STEERB}
C {devices/lab_pin.sym} 980 2700 0 0 {name=l231 lab=PDB}
C {devices/lab_pin.sym} 1020 2670 0 1 {name=l232 lab=VDDA}
C {devices/lab_pin.sym} 1020 2700 0 1 {name=l233 lab=VDDA}
T {L=0.5 for low leakage} 1040 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 2700 0 0 {name=MSWA L=1 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 2730 0 1 {name=l234 lab=CSA}
C {devices/lab_pin.sym} 1380 2700 0 0 {name=l235 lab=STEERA}
C {devices/lab_pin.sym} 1420 2670 0 1 {name=l236 lab=TAIL}
C {devices/lab_pin.sym} 1420 2700 0 1 {name=l237 lab=VDDA}
T {tail to stage A, L=1 for low leakage} 1440 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 2700 0 0 {name=MSWB L=1 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 2730 0 1 {name=l238 lab=CSB}
C {devices/lab_pin.sym} 1780 2700 0 0 {name=l239 lab=STEERB}
C {devices/lab_pin.sym} 1820 2670 0 1 {name=l240 lab=TAIL}
C {devices/lab_pin.sym} 1820 2700 0 1 {name=l241 lab=VDDA}
T {tail to stage B} 1840 2740 0 0 0.2 0.2 {}
T {Stage A} 160 3090 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 3200 0 0 {name=MA1 L=4 W=200 nf=1 mult=1 ad=58 as=58 pd=400.58 ps=400.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 3230 0 1 {name=l242 lab=N1}
C {devices/lab_pin.sym} 180 3200 0 0 {name=l243 lab=CH}
C {devices/lab_pin.sym} 220 3170 0 1 {name=l244 lab=CSA}
C {devices/lab_pin.sym} 220 3200 0 1 {name=l245 lab=CSA}
T {800 um2 for 0.55 mV offset sigma} 240 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 3200 0 0 {name=MA2 L=4 W=200 nf=1 mult=1 ad=58 as=58 pd=400.58 ps=400.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 3230 0 1 {name=l246 lab=O}
C {devices/lab_pin.sym} 580 3200 0 0 {name=l247 lab=INN}
C {devices/lab_pin.sym} 620 3170 0 1 {name=l248 lab=SA2}
C {devices/lab_pin.sym} 620 3200 0 1 {name=l249 lab=CSA}
T {matched to MA1} 640 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 3200 0 0 {name=ROFF W=2.85 L=1.35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 3170 0 1 {name=l250 lab=CSA}
C {devices/lab_pin.sym} 1000 3230 0 1 {name=l251 lab=SA2}
C {devices/lab_pin.sym} 980 3200 0 0 {name=l252 lab=VSSA}
T {300 Ohm, built-in offset of 6 mV at 20 uA} 1040 3240 0 0 0.2 0.2 {}
T {Stage B} 160 3590 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 3700 0 0 {name=MB1 L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 3730 0 1 {name=l253 lab=N1}
C {devices/lab_pin.sym} 180 3700 0 0 {name=l254 lab=VSSA}
C {devices/lab_pin.sym} 220 3670 0 1 {name=l255 lab=CSB}
C {devices/lab_pin.sym} 220 3700 0 1 {name=l256 lab=CSB}
T {gate at VSSA takes the whole tail, output low} 240 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 3700 0 0 {name=MB2 L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 3730 0 1 {name=l257 lab=O}
C {devices/lab_pin.sym} 580 3700 0 0 {name=l258 lab=VDDA}
C {devices/lab_pin.sym} 620 3670 0 1 {name=l259 lab=CSB}
C {devices/lab_pin.sym} 620 3700 0 1 {name=l260 lab=CSB}
T {gate at VDDA, off} 640 3740 0 0 0.2 0.2 {}
T {Load} 160 4090 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4200 0 0 {name=MN1 L=4 W=64 nf=1 mult=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 4170 0 1 {name=l261 lab=N1}
C {devices/lab_pin.sym} 180 4200 0 0 {name=l262 lab=N1}
C {devices/lab_pin.sym} 220 4230 0 1 {name=l263 lab=VSSA}
C {devices/lab_pin.sym} 220 4200 0 1 {name=l264 lab=VSSA}
T {low Vgs keeps MA1 saturated at OUT 0.3 V} 240 4240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 4200 0 0 {name=MN4 L=4 W=64 nf=1 mult=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 4170 0 1 {name=l265 lab=O}
C {devices/lab_pin.sym} 580 4200 0 0 {name=l266 lab=N1}
C {devices/lab_pin.sym} 620 4230 0 1 {name=l267 lab=VSSA}
C {devices/lab_pin.sym} 620 4200 0 1 {name=l268 lab=VSSA}
T {matched to MN1} 640 4240 0 0 0.2 0.2 {}
T {Output routing} 160 4590 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4700 0 0 {name=TSGN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 4670 0 1 {name=l269 lab=O}
C {devices/lab_pin.sym} 180 4700 0 0 {name=l270 lab=TRKD}
C {devices/lab_pin.sym} 220 4730 0 1 {name=l271 lab=SG}
C {devices/lab_pin.sym} 220 4700 0 1 {name=l272 lab=VSSA}
T {amplifier to the sink gate in track} 240 4740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 4700 0 0 {name=TSGP L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 4730 0 1 {name=l273 lab=O}
C {devices/lab_pin.sym} 580 4700 0 0 {name=l274 lab=TRKDB}
C {devices/lab_pin.sym} 620 4670 0 1 {name=l275 lab=SG}
C {devices/lab_pin.sym} 620 4700 0 1 {name=l276 lab=VDDA}
T {pair of TSGN} 640 4740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 4700 0 0 {name=MOP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 4670 0 1 {name=l277 lab=O}
C {devices/lab_pin.sym} 980 4700 0 0 {name=l278 lab=CLEAR}
C {devices/lab_pin.sym} 1020 4730 0 1 {name=l279 lab=VSSA}
C {devices/lab_pin.sym} 1020 4700 0 1 {name=l280 lab=VSSA}
T {empties O before it meets SG} 1040 4740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 4700 0 0 {name=TOUTN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 4670 0 1 {name=l281 lab=O}
C {devices/lab_pin.sym} 1380 4700 0 0 {name=l282 lab=FOL}
C {devices/lab_pin.sym} 1420 4730 0 1 {name=l283 lab=OUT}
C {devices/lab_pin.sym} 1420 4700 0 1 {name=l284 lab=VSSA}
T {follower output in hold and reset} 1440 4740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 4700 0 0 {name=TOUTP L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 4730 0 1 {name=l285 lab=O}
C {devices/lab_pin.sym} 1780 4700 0 0 {name=l286 lab=TRK}
C {devices/lab_pin.sym} 1820 4670 0 1 {name=l287 lab=OUT}
C {devices/lab_pin.sym} 1820 4700 0 1 {name=l288 lab=VDDA}
T {pair of TOUTN} 1840 4740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 4700 0 0 {name=TINPN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 4670 0 1 {name=l289 lab=INP}
C {devices/lab_pin.sym} 2180 4700 0 0 {name=l290 lab=OPEN}
C {devices/lab_pin.sym} 2220 4730 0 1 {name=l291 lab=INN}
C {devices/lab_pin.sym} 2220 4700 0 1 {name=l292 lab=VSSA}
T {switch, small for low injection} 2240 4740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 4700 0 0 {name=TINPP L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 4730 0 1 {name=l293 lab=INP}
C {devices/lab_pin.sym} 2580 4700 0 0 {name=l294 lab=OPENB}
C {devices/lab_pin.sym} 2620 4670 0 1 {name=l295 lab=INN}
C {devices/lab_pin.sym} 2620 4700 0 1 {name=l296 lab=VDDA}
T {pair of TINPN} 2640 4740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 4700 0 0 {name=TINON L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 4670 0 1 {name=l297 lab=OUT}
C {devices/lab_pin.sym} 2980 4700 0 0 {name=l298 lab=OPENB}
C {devices/lab_pin.sym} 3020 4730 0 1 {name=l299 lab=INN}
C {devices/lab_pin.sym} 3020 4700 0 1 {name=l300 lab=VSSA}
T {INN never floats} 3040 4740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 4950 0 0 {name=TINOP L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 4980 0 1 {name=l301 lab=OUT}
C {devices/lab_pin.sym} 180 4950 0 0 {name=l302 lab=OPEN}
C {devices/lab_pin.sym} 220 4920 0 1 {name=l303 lab=INN}
C {devices/lab_pin.sym} 220 4950 0 1 {name=l304 lab=VDDA}
T {pair of TINON} 240 4990 0 0 0.2 0.2 {}
T {One-way sink} 160 5340 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 5450 0 0 {name=MD L=2 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 5420 0 1 {name=l305 lab=SG}
C {devices/lab_pin.sym} 180 5450 0 0 {name=l306 lab=SG}
C {devices/lab_pin.sym} 220 5480 0 1 {name=l307 lab=VSSA}
C {devices/lab_pin.sym} 220 5450 0 1 {name=l308 lab=VSSA}
T {diode, ratio 1/3 holds the margin at 30 nA} 240 5490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 5450 0 0 {name=MS1 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 5420 0 1 {name=l309 lab=CH}
C {devices/lab_pin.sym} 580 5450 0 0 {name=l310 lab=SG}
C {devices/lab_pin.sym} 620 5480 0 1 {name=l311 lab=MID}
C {devices/lab_pin.sym} 620 5450 0 1 {name=l312 lab=VSSA}
T {sink, 3 uA at 0.2 V overdrive} 640 5490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 5450 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 5420 0 1 {name=l313 lab=MID}
C {devices/lab_pin.sym} 980 5450 0 0 {name=l314 lab=TRK}
C {devices/lab_pin.sym} 1020 5480 0 1 {name=l315 lab=VSSA}
C {devices/lab_pin.sym} 1020 5450 0 1 {name=l316 lab=VSSA}
T {series switch, open in hold} 1040 5490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 5450 0 0 {name=TMIDN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 5420 0 1 {name=l317 lab=MID}
C {devices/lab_pin.sym} 1380 5450 0 0 {name=l318 lab=FOL}
C {devices/lab_pin.sym} 1420 5480 0 1 {name=l319 lab=OUT}
C {devices/lab_pin.sym} 1420 5450 0 1 {name=l320 lab=VSSA}
T {drives the sink middle node from OUT in hold} 1440 5490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 5450 0 0 {name=TMIDP L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 5480 0 1 {name=l321 lab=MID}
C {devices/lab_pin.sym} 1780 5450 0 0 {name=l322 lab=TRK}
C {devices/lab_pin.sym} 1820 5420 0 1 {name=l323 lab=OUT}
C {devices/lab_pin.sym} 1820 5450 0 1 {name=l324 lab=VDDA}
T {pair of TMIDN} 1840 5490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 5450 0 0 {name=MSG L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 5420 0 1 {name=l325 lab=SG}
C {devices/lab_pin.sym} 2180 5450 0 0 {name=l326 lab=KILL}
C {devices/lab_pin.sym} 2220 5480 0 1 {name=l327 lab=VSSA}
C {devices/lab_pin.sym} 2220 5450 0 1 {name=l328 lab=VSSA}
T {holds the sink gate at VSSA outside track} 2240 5490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 5450 0 0 {name=CH model=cap_mim_m3_1 W=33.5 L=33.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 5420 0 1 {name=l329 lab=CH}
C {devices/lab_pin.sym} 2600 5480 0 1 {name=l330 lab=VSSA}
T {CH 2.25 pF: droop budget} 2640 5490 0 0 0.2 0.2 {}
T {Reset switch} 160 5840 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 5950 0 0 {name=TR1N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 5920 0 1 {name=l331 lab=CH}
C {devices/lab_pin.sym} 180 5950 0 0 {name=l332 lab=RESET}
C {devices/lab_pin.sym} 220 5980 0 1 {name=l333 lab=RMID}
C {devices/lab_pin.sym} 220 5950 0 1 {name=l334 lab=VSSA}
T {small for low injection} 240 5990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 5950 0 0 {name=TR1P L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 5980 0 1 {name=l335 lab=CH}
C {devices/lab_pin.sym} 580 5950 0 0 {name=l336 lab=RESETB}
C {devices/lab_pin.sym} 620 5920 0 1 {name=l337 lab=RMID}
C {devices/lab_pin.sym} 620 5950 0 1 {name=l338 lab=VDDA}
T {pair of TR1N} 640 5990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 5950 0 0 {name=TR2N L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 5920 0 1 {name=l339 lab=RMID}
C {devices/lab_pin.sym} 980 5950 0 0 {name=l340 lab=RESET}
C {devices/lab_pin.sym} 1020 5980 0 1 {name=l341 lab=INP}
C {devices/lab_pin.sym} 1020 5950 0 1 {name=l342 lab=VSSA}
T {switch, small for low injection} 1040 5990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 5950 0 0 {name=TR2P L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 5980 0 1 {name=l343 lab=RMID}
C {devices/lab_pin.sym} 1380 5950 0 0 {name=l344 lab=RESETB}
C {devices/lab_pin.sym} 1420 5920 0 1 {name=l345 lab=INP}
C {devices/lab_pin.sym} 1420 5950 0 1 {name=l346 lab=VDDA}
T {pair of TR2N} 1440 5990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 5950 0 0 {name=TRGN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 5920 0 1 {name=l347 lab=RMID}
C {devices/lab_pin.sym} 1780 5950 0 0 {name=l348 lab=GUARD}
C {devices/lab_pin.sym} 1820 5980 0 1 {name=l349 lab=OUT}
C {devices/lab_pin.sym} 1820 5950 0 1 {name=l350 lab=VSSA}
T {drives the reset middle node from OUT in hold} 1840 5990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 5950 0 0 {name=TRGP L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 5980 0 1 {name=l351 lab=RMID}
C {devices/lab_pin.sym} 2180 5950 0 0 {name=l352 lab=GUARDB}
C {devices/lab_pin.sym} 2220 5920 0 1 {name=l353 lab=OUT}
C {devices/lab_pin.sym} 2220 5950 0 1 {name=l354 lab=VDDA}
T {pair of TRGN} 2240 5990 0 0 0.2 0.2 {}
T {Peak comparator} 160 6340 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 6450 0 0 {name=MCR L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 6420 0 1 {name=l355 lab=X}
C {devices/lab_pin.sym} 180 6450 0 0 {name=l356 lab=SG}
C {devices/lab_pin.sym} 220 6480 0 1 {name=l357 lab=VSSA}
C {devices/lab_pin.sym} 220 6450 0 1 {name=l358 lab=VSSA}
T {ten times the diode W/L} 240 6490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 6450 0 0 {name=MCL L=2.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 6480 0 1 {name=l359 lab=X}
C {devices/lab_pin.sym} 580 6450 0 0 {name=l360 lab=IB}
C {devices/lab_pin.sym} 620 6420 0 1 {name=l361 lab=VDDA}
C {devices/lab_pin.sym} 620 6450 0 1 {name=l362 lab=VDDA}
T {about 30 nA, trips near 4 nA of sink current} 640 6490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 6450 0 0 {name=MCX L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 6480 0 1 {name=l363 lab=X}
C {devices/lab_pin.sym} 980 6450 0 0 {name=l364 lab=PDB}
C {devices/lab_pin.sym} 1020 6420 0 1 {name=l365 lab=VDDA}
C {devices/lab_pin.sym} 1020 6450 0 1 {name=l366 lab=VDDA}
T {PEAK high in power-down, standard Vt: an lvt device leaks 100 nA at ff and 85 C} 1040 6490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 6450 0 0 {name=IC1N L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 6420 0 1 {name=l367 lab=XB}
C {devices/lab_pin.sym} 1380 6450 0 0 {name=l368 lab=X}
C {devices/lab_pin.sym} 1420 6480 0 1 {name=l369 lab=VSSA}
C {devices/lab_pin.sym} 1420 6450 0 1 {name=l370 lab=VSSA}
T {L=0.5 for low leakage} 1440 6490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 6450 0 0 {name=IC1P L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 6480 0 1 {name=l371 lab=XB}
C {devices/lab_pin.sym} 1780 6450 0 0 {name=l372 lab=X}
C {devices/lab_pin.sym} 1820 6420 0 1 {name=l373 lab=VDDA}
C {devices/lab_pin.sym} 1820 6450 0 1 {name=l374 lab=VDDA}
T {L=0.5 for low leakage} 1840 6490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 6450 0 0 {name=IC2N L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 6420 0 1 {name=l375 lab=PEAK}
C {devices/lab_pin.sym} 2180 6450 0 0 {name=l376 lab=XB}
C {devices/lab_pin.sym} 2220 6480 0 1 {name=l377 lab=VSSA}
C {devices/lab_pin.sym} 2220 6450 0 1 {name=l378 lab=VSSA}
T {L=0.5 for low leakage} 2240 6490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 6450 0 0 {name=IC2P L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 6480 0 1 {name=l379 lab=PEAK}
C {devices/lab_pin.sym} 2580 6450 0 0 {name=l380 lab=XB}
C {devices/lab_pin.sym} 2620 6420 0 1 {name=l381 lab=VDDA}
C {devices/lab_pin.sym} 2620 6450 0 1 {name=l382 lab=VDDA}
T {L=0.5 for low leakage} 2640 6490 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 200 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -200 240 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -200 280 0 0 {name=p3 lab=INP}
C {devices/opin.sym} -200 320 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} -200 360 0 0 {name=p5 lab=GATE}
C {devices/ipin.sym} -200 400 0 0 {name=p6 lab=HOLD}
C {devices/ipin.sym} -200 440 0 0 {name=p7 lab=RESET}
C {devices/opin.sym} -200 480 0 0 {name=p8 lab=PEAK}
C {devices/ipin.sym} -200 520 0 0 {name=p9 lab=PD}
C {devices/ipin.sym} -200 560 0 0 {name=p10 lab=IB}
T {Ports} -260 130 0 0 0.4 0.4 {}
