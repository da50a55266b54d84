v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=Mpi L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 560 0 0 {name=Mni L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2050 800 0 0 {name=Mr L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2260 800 0 0 {name=Mrpd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2450 800 0 0 {name=Mo1 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2450 560 0 0 {name=Mc1 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2750 800 0 0 {name=Mo2 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2750 560 0 0 {name=Mc2 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3050 800 0 0 {name=Mo3 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3050 560 0 0 {name=Mc3 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3350 800 0 0 {name=Mo4 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3350 560 0 0 {name=Mc4 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 100 0 0 {name=Mp1 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 100 0 1 {name=Mp2 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 1 {name=Mn1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=Mn2 L=2 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1220 900 0 0 {name=Rs W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=Mvppd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 640 0 0 {name=Mvnpd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 470 0 0 {name=Ms1 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 620 0 0 {name=Ms4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 560 0 1 {name=Ms2 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 300 0 0 {name=Ms3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 300 0 0 {name=Cs model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 100 0 0 {name=Mp3 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=Mn3 L=4 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1820 800 0 0 {name=Mcnpd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/iopin.sym} 40 0 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} 40 1000 0 1 {name=p2 lab=VSSA}
C {devices/ipin.sym} 1960 600 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} 80 480 0 0 {name=p4 lab=PD}
C {devices/ipin.sym} 80 760 0 0 {name=p5 lab=RESTORE}
C {devices/opin.sym} 3650 200 0 0 {name=p6 lab=IB_CSA}
C {devices/opin.sym} 3650 260 0 0 {name=p7 lab=IB_OTA1}
C {devices/opin.sym} 3650 320 0 0 {name=p8 lab=IB_OTA2}
C {devices/opin.sym} 3650 380 0 0 {name=p9 lab=IB_PDH}
N 220 400 220 370 {}
N 220 560 220 590 {}
N 2070 800 2070 830 {}
N 2280 800 2280 830 {}
N 2470 800 2470 830 {}
N 2470 560 2560 560 {}
C {devices/lab_pin.sym} 2560 560 0 1 {name=l5 lab=VSSA}
N 2770 800 2770 830 {}
N 2770 560 2860 560 {}
C {devices/lab_pin.sym} 2860 560 0 1 {name=l6 lab=VSSA}
N 3070 800 3070 830 {}
N 3070 560 3160 560 {}
C {devices/lab_pin.sym} 3160 560 0 1 {name=l7 lab=VSSA}
N 3370 800 3370 830 {}
N 3370 560 3460 560 {}
C {devices/lab_pin.sym} 3460 560 0 1 {name=l8 lab=VSSA}
N 1220 100 1220 70 {}
N 580 100 580 70 {}
N 580 800 580 830 {}
N 1220 800 1310 800 {}
C {devices/lab_pin.sym} 1310 800 0 1 {name=l9 lab=VSSA}
N 1420 100 1420 70 {}
N 440 640 440 670 {}
N 1080 470 1170 470 {}
C {devices/lab_pin.sym} 1170 470 0 1 {name=l10 lab=VSSA}
N 1080 620 1080 650 {}
N 840 560 840 590 {}
N 740 300 740 270 {}
N 1620 100 1620 70 {}
N 1620 800 1620 830 {}
N 1840 800 1840 830 {}
N 220 370 220 0 {}
N 220 590 220 1000 {}
N 180 400 180 560 {}
N 220 430 220 530 {}
N 80 480 180 480 {}
N 220 480 330 480 {}
C {devices/lab_pin.sym} 330 480 0 1 {name=l39 lab=PDB}
N 580 70 580 0 {}
N 1220 70 1220 0 {}
N 1420 70 1420 0 {}
N 1620 70 1620 0 {}
N 580 830 580 1000 {}
N 1620 830 1620 1000 {}
N 1840 830 1840 1000 {}
N 440 670 440 1000 {}
N 2070 830 2070 1000 {}
N 2280 830 2280 1000 {}
N 2470 830 2470 1000 {}
N 2770 830 2770 1000 {}
N 3070 830 3070 1000 {}
N 3370 830 3370 1000 {}
N 620 100 1180 100 {}
N 620 800 1180 800 {}
N 580 130 580 770 {}
N 640 800 640 720 {}
N 640 720 580 720 {}
N 440 610 440 560 {}
N 440 560 580 560 {}
N 400 640 370 640 {}
C {devices/lab_pin.sym} 370 640 0 0 {name=l40 lab=PD}
C {devices/lab_wire.sym} 625 720 0 0 {name=l41 lab=VN}
N 1220 130 1220 190 {}
N 1220 190 1180 190 {}
N 1180 190 1180 100 {}
N 1220 190 1220 770 {}
N 1220 230 1580 230 {}
N 1580 230 1580 100 {}
N 1420 130 1420 230 {}
N 1380 100 1350 100 {}
C {devices/lab_pin.sym} 1350 100 0 0 {name=l42 lab=PDB}
C {devices/lab_wire.sym} 1520 230 0 0 {name=l43 lab=VP}
N 1220 830 1220 870 {}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l44 lab=RS}
N 1220 930 1220 1000 {}
N 1200 900 1170 900 {}
C {devices/lab_pin.sym} 1170 900 0 0 {name=l45 lab=VSSA}
N 740 270 740 240 {}
C {devices/lab_pin.sym} 740 240 0 0 {name=l46 lab=VDDA}
N 700 300 670 300 {}
C {devices/lab_pin.sym} 670 300 0 0 {name=l47 lab=PDB}
N 960 270 960 240 {}
C {devices/lab_pin.sym} 960 240 0 0 {name=l48 lab=VDDA}
N 740 330 740 400 {}
N 960 330 960 400 {}
N 740 400 1020 400 {}
N 1020 400 1020 470 {}
N 1020 470 1040 470 {}
C {devices/lab_wire.sym} 800 400 0 0 {name=l49 lab=KICK}
N 1080 440 1080 100 {}
N 1080 500 1080 590 {}
C {devices/lab_pin.sym} 1080 545 0 1 {name=l50 lab=KS}
N 1040 620 1010 620 {}
C {devices/lab_pin.sym} 1010 620 0 0 {name=l51 lab=PDB}
N 1080 650 1080 680 {}
C {devices/lab_pin.sym} 1080 680 0 0 {name=l52 lab=VSSA}
N 840 400 840 530 {}
N 880 560 880 800 {}
N 840 590 840 650 {}
C {devices/lab_pin.sym} 840 650 0 0 {name=l53 lab=VSSA}
N 1620 130 1620 770 {}
N 1580 800 1580 720 {}
N 1580 720 1620 720 {}
N 1840 770 1840 680 {}
N 1840 680 1620 680 {}
N 1800 800 1770 800 {}
C {devices/lab_pin.sym} 1770 800 0 0 {name=l54 lab=PD}
N 1620 400 1760 400 {}
C {devices/lab_pin.sym} 1760 400 0 1 {name=l55 lab=VCN}
N 1960 600 2070 600 {}
N 2070 600 2070 770 {}
N 2030 800 2030 720 {}
N 2030 720 2070 720 {}
N 2280 770 2280 680 {}
N 2280 680 2070 680 {}
N 2240 800 2210 800 {}
C {devices/lab_pin.sym} 2210 800 0 0 {name=l56 lab=PD}
N 2430 800 2400 800 {}
C {devices/lab_pin.sym} 2400 800 0 0 {name=l57 lab=IREF}
N 2430 560 2400 560 {}
C {devices/lab_pin.sym} 2400 560 0 0 {name=l58 lab=VCN}
N 2470 770 2470 590 {}
C {devices/lab_pin.sym} 2470 680 0 1 {name=l59 lab=N1}
N 2470 530 2470 200 {}
N 2470 200 3650 200 {}
N 2730 800 2700 800 {}
C {devices/lab_pin.sym} 2700 800 0 0 {name=l60 lab=IREF}
N 2730 560 2700 560 {}
C {devices/lab_pin.sym} 2700 560 0 0 {name=l61 lab=VCN}
N 2770 770 2770 590 {}
C {devices/lab_pin.sym} 2770 680 0 1 {name=l62 lab=N2}
N 2770 530 2770 260 {}
N 2770 260 3650 260 {}
N 3030 800 3000 800 {}
C {devices/lab_pin.sym} 3000 800 0 0 {name=l63 lab=IREF}
N 3030 560 3000 560 {}
C {devices/lab_pin.sym} 3000 560 0 0 {name=l64 lab=VCN}
N 3070 770 3070 590 {}
C {devices/lab_pin.sym} 3070 680 0 1 {name=l65 lab=N3}
N 3070 530 3070 320 {}
N 3070 320 3650 320 {}
N 3330 800 3300 800 {}
C {devices/lab_pin.sym} 3300 800 0 0 {name=l66 lab=IREF}
N 3330 560 3300 560 {}
C {devices/lab_pin.sym} 3300 560 0 0 {name=l67 lab=VCN}
N 3370 770 3370 590 {}
C {devices/lab_pin.sym} 3370 680 0 1 {name=l68 lab=N4}
N 3370 530 3370 380 {}
N 3370 380 3650 380 {}
T {IREF diode, 10 uA} 2080 828 0 0 0.2 0.2 {}
T {PD: mirror gate to VSSA} 2290 828 0 0 0.2 0.2 {}
T {self-biased loop, 8 uA} 1230 128 0 0 0.2 0.2 {}
T {self-biased loop} 570 128 0 1 0.2 0.2 {}
T {loop diode, ratio 1} 570 828 0 1 0.2 0.2 {}
T {ratio 4, degenerated by Rs} 1230 828 0 0 0.2 0.2 {}
T {sets the loop current, about 8
uA} 1235 940 0 0 0.2 0.2 {}
T {PD: VP to VDDA} 1430 128 0 0 0.2 0.2 {}
T {PD: VN to VSSA} 450 668 0 0 0.2 0.2 {}
T {start-up kick while KICK is
high} 1090 498 0 0 0.2 0.2 {}
T {off in PD, no path against the
PD switches} 1090 648 0 0 0.2 0.2 {}
T {discharges KICK once
the loop runs, then no
current} 830 588 0 1 0.2 0.2 {}
T {PD: precharges KICK to VDDA} 750 328 0 0 0.2 0.2 {}
T {couples KICK
up on a supply
ramp} 975 340 0 0 0.2 0.2 {}
T {2 uA for the cascode bias} 1630 128 0 0 0.2 0.2 {}
T {long diode sets VCN} 1630 828 0 0 0.2 0.2 {}
T {PD: VCN to VSSA} 1850 828 0 0 0.2 0.2 {}
T {10 uA mirror output} 2480 828 0 0 0.2 0.2 {}
T {cascode, compliance 0.3 V} 2480 588 0 0 0.2 0.2 {}
T {10 uA mirror output} 2780 828 0 0 0.2 0.2 {}
T {cascode, compliance 0.3 V} 2780 588 0 0 0.2 0.2 {}
T {10 uA mirror output} 3080 828 0 0 0.2 0.2 {}
T {cascode, compliance 0.3 V} 3080 588 0 0 0.2 0.2 {}
T {10 uA mirror output} 3380 828 0 0 0.2 0.2 {}
T {cascode, compliance 0.3 V} 3380 588 0 0 0.2 0.2 {}
T {PD inverter} 230 588 0 0 0.2 0.2 {}
T {Self-biased loop, cascode bias and IREF mirror} 40 -90 0 0 0.4 0.4 {}
N 40 0 1620 0 {}
N 40 1000 3570 1000 {}
C {sky130_fd_pr/nfet_01v8.sym} 3550 800 0 0 {name=Mo5 L=2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3570 800 3570 830 {}
N 3570 830 3570 1000 {}
N 3530 800 3500 800 {}
C {devices/lab_pin.sym} 3500 800 0 0 {name=l201 lab=IREF}
N 3570 770 3570 590 {}
C {devices/lab_pin.sym} 3570 680 0 1 {name=l202 lab=N5}
C {sky130_fd_pr/nfet_01v8.sym} 3550 560 0 0 {name=Mc5 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 3570 560 3600 560 {}
C {devices/lab_pin.sym} 3600 560 0 1 {name=l203 lab=VSSA}
N 3530 560 3500 560 {}
C {devices/lab_pin.sym} 3500 560 0 0 {name=l204 lab=VCN}
N 3570 530 3570 440 {}
N 3570 440 3650 440 {}
C {devices/opin.sym} 3650 440 0 0 {name=p12 lab=IB_OTA3}
T {10 uA mirror output
for the holder's
follower} 3600 828 0 0 0.2 0.2 {}
T {cascode, compliance
0.3 V} 3600 588 0 0 0.2 0.2 {}
T {Baseline reference V_BL, 0.49 VDDA} 40 1210 0 0 0.4 0.4 {}
N 40 1300 1700 1300 {}
C {devices/lab_pin.sym} 40 1300 0 0 {name=l205 lab=VDDA}
N 40 2300 1700 2300 {}
C {devices/lab_pin.sym} 40 2300 0 0 {name=l206 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=Mbs1 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 620 1370 620 1300 {}
N 580 1400 540 1400 {}
C {devices/lab_pin.sym} 540 1400 0 0 {name=l207 lab=PD}
N 620 1400 680 1400 {}
C {devices/lab_pin.sym} 680 1400 0 1 {name=l208 lab=VDDA}
N 620 1430 620 1470 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=Mbs2 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 580 1500 540 1500 {}
C {devices/lab_pin.sym} 540 1500 0 0 {name=l209 lab=PD}
N 620 1500 680 1500 {}
C {devices/lab_pin.sym} 680 1500 0 1 {name=l210 lab=VDDA}
T {PD: opens the divider. Two in series
with L=0.5, because one short switch
leaks 0.15 uA at ff, 85 C and 1.98 V.
Together about 1.5 kOhm in operation} 700 1400 0 0 0.2 0.2 {}
N 620 1530 620 1570 {}
C {sky130_fd_pr/res_high_po.sym} 620 1600 0 0 {name=Rbt W=0.35 L=88.5 model=res_high_po spiceprefix=X mult=1}
N 600 1600 560 1600 {}
C {devices/lab_pin.sym} 560 1600 0 0 {name=l211 lab=VSSA}
T {about 88 kOhm, which with the
switches makes 90 kOhm} 660 1590 0 0 0.2 0.2 {}
N 620 1630 620 1870 {}
N 620 1750 1200 1750 {}
C {devices/opin.sym} 1200 1750 0 0 {name=p10 lab=V_BL}
C {sky130_fd_pr/res_high_po.sym} 620 1900 0 0 {name=Rbb W=0.35 L=88 model=res_high_po spiceprefix=X mult=1}
N 600 1900 560 1900 {}
C {devices/lab_pin.sym} 560 1900 0 0 {name=l212 lab=VSSA}
N 620 1930 620 2300 {}
T {about 87 kOhm, the same kind and width
as Rbt, so V_BL = 0.49 VDDA at every
corner: 0.79 V at 1.62 V, 0.97 V at 1.98 V.
About 10 uA at 1.8 V, so that V_BL and
the holder's precharge settle within 10 us. The shaper filters
V_BL, and the holder follows it only below\n1 kHz} 660 1890 0 0 0.2 0.2 {}
T {Holder tail current IB_HOLD} 40 2510 0 0 0.4 0.4 {}
N 40 2600 1700 2600 {}
C {devices/lab_pin.sym} 40 2600 0 0 {name=l213 lab=VDDA}
N 40 3700 1700 3700 {}
C {devices/lab_pin.sym} 40 3700 0 0 {name=l214 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 60 2700 0 0 {name=Mvp1pd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 80 2670 80 2600 {}
N 40 2700 10 2700 {}
C {devices/lab_pin.sym} 10 2700 0 0 {name=l215 lab=PDB}
N 80 2700 120 2700 {}
C {devices/lab_pin.sym} 120 2700 0 1 {name=l216 lab=VDDA}
N 80 2730 80 2820 {}
N 80 2820 380 2820 {}
T {PD: VP1 to VDDA} 90 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2700 0 1 {name=Mf2 L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 380 2670 380 2600 {}
N 380 2700 340 2700 {}
C {devices/lab_pin.sym} 340 2700 0 0 {name=l217 lab=VDDA}
N 420 2700 680 2700 {}
N 440 2700 440 2780 {}
N 440 2780 380 2780 {}
N 380 2730 380 3470 {}
C {devices/lab_wire.sym} 560 2700 0 0 {name=l218 lab=VP1}
T {diode of the chain} 240 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 3500 0 0 {name=Mf1 L=17 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 380 3530 380 3700 {}
N 340 3500 310 3500 {}
C {devices/lab_pin.sym} 310 3500 0 0 {name=l219 lab=IREF}
N 380 3500 420 3500 {}
C {devices/lab_pin.sym} 420 3500 0 1 {name=l220 lab=VSSA}
T {about 60 nA into the chain} 450 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2700 0 0 {name=Mh1 L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 720 2670 720 2600 {}
N 720 2700 760 2700 {}
C {devices/lab_pin.sym} 760 2700 0 1 {name=l221 lab=VDDA}
N 720 2730 720 3300 {}
N 720 3300 1800 3300 {}
C {devices/opin.sym} 1800 3300 0 0 {name=p13 lab=IB_HOLD}
T {W=0.42 L=20, about 2 nA,
which the shaper divides by 19
for the slow tail of the holder} 740 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 2700 0 0 {name=Mh2 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1180 2670 1180 2600 {}
N 1140 2700 1100 2700 {}
C {devices/lab_pin.sym} 1100 2700 0 0 {name=l222 lab=VP}
N 1180 2700 1220 2700 {}
C {devices/lab_pin.sym} 1220 2700 0 1 {name=l223 lab=VDDA}
T {Mh2 and Mh5, W=0.42 L=8 in series,
from the self-biased loop: about
50 nA, which keeps the fast loop
near 6 kHz with 60 deg or more} 1240 2640 0 0 0.2 0.2 {}
N 1180 2730 1180 2750 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 2780 0 0 {name=Mh5 L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1140 2780 1100 2780 {}
C {devices/lab_pin.sym} 1100 2780 0 0 {name=l224 lab=VP}
N 1180 2780 1220 2780 {}
C {devices/lab_pin.sym} 1220 2780 0 1 {name=l225 lab=VDDA}
N 1180 2810 1180 2820 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 2850 0 0 {name=Mh3 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1140 2850 1100 2850 {}
C {devices/lab_pin.sym} 1100 2850 0 0 {name=l226 lab=RSTB}
N 1180 2850 1220 2850 {}
C {devices/lab_pin.sym} 1220 2850 0 1 {name=l227 lab=VDDA}
N 1180 2880 1180 2970 {}
C {sky130_fd_pr/pfet_01v8.sym} 1160 3000 0 0 {name=Mh4 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1140 3000 1100 3000 {}
C {devices/lab_pin.sym} 1100 3000 0 0 {name=l228 lab=RSTB}
N 1180 3000 1220 3000 {}
C {devices/lab_pin.sym} 1220 3000 0 1 {name=l229 lab=VDDA}
N 1180 3030 1180 3300 {}
T {two long switches in series: RESTORE
high adds 50 nA, so the holder settles
faster after release. Off, the stack
leaks far below 2 nA at ff and 85 C} 1240 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 2750 0 0 {name=Mrp L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1520 2720 1520 2600 {}
N 1480 2750 1440 2750 {}
C {devices/lab_pin.sym} 1440 2750 0 0 {name=l230 lab=RESTORE}
N 1520 2750 1560 2750 {}
C {devices/lab_pin.sym} 1560 2750 0 1 {name=l231 lab=VDDA}
N 1520 2780 1520 2870 {}
C {devices/lab_wire.sym} 1520 2820 0 1 {name=l232 lab=RSTB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2900 0 0 {name=Mrn L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1480 2900 1440 2900 {}
C {devices/lab_pin.sym} 1440 2900 0 0 {name=l233 lab=RESTORE}
N 1520 2930 1520 3200 {}
N 1520 3200 1600 3200 {}
N 1600 3200 1600 3700 {}
N 1520 2900 1560 2900 {}
C {devices/lab_pin.sym} 1560 2900 0 1 {name=l234 lab=VSSA}
T {RESTORE inverter} 1580 2780 0 0 0.2 0.2 {}
