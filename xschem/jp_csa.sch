v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -760 0 0 {name=Mpi L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -640 0 0 {name=Mni L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -440 0 0 {name=Mri L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -320 0 0 {name=Mrn L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 120 0 0 {name=Mib L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 120 0 0 {name=Mibpd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 120 0 1 {name=Mpn L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 560 0 0 {name=Mnd L=8 W=22.8 nf=1 mult=1 ad=6.612 as=6.612 pd=46.18 ps=46.18 nrd=0.0127193 nrs=0.0127193 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 60 560 0 0 {name=Mnbpd L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 120 0 0 {name=Mpc L=2 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 560 0 0 {name=Mncd L=4.8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 560 0 0 {name=Mncpd L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=Mnc L=8 W=4.56 nf=1 mult=1 ad=1.3224 as=1.3224 pd=9.7 ps=9.7 nrd=0.0635965 nrs=0.0635965 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 210 0 1 {name=Mbp L=1 W=60 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 120 0 0 {name=Mpcpd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1540 620 0 0 {name=Mrf L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1780 620 0 0 {name=Mbyp L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 800 0 0 {name=Cnb model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 620 0 0 {name=Mnbfpd L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 120 0 0 {name=M1 L=0.75 W=600 nf=1 mult=1 ad=174 as=174 pd=1200.58 ps=1200.58 nrd=0.000483333 nrs=0.000483333 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 300 0 0 {name=M2 L=1 W=400 nf=1 mult=1 ad=116 as=116 pd=800.58 ps=800.58 nrd=0.000725 nrs=0.000725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=M4 L=2 W=240 nf=1 mult=1 ad=69.6 as=69.6 pd=480.58 ps=480.58 nrd=0.00120833 nrs=0.00120833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1440 720 0 1 {name=M3 L=8 W=400 nf=1 mult=1 ad=116.0 as=116.0 pd=800.58 ps=800.58 nrd=0.000725 nrs=0.000725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 250 0 0 {name=Mapd L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 390 0 0 {name=Mf L=0.35 W=100 nf=1 mult=1 ad=29 as=29 pd=200.58 ps=200.58 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 180 0 0 {name=Mfs L=2 W=50 nf=1 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3550 -200 0 0 {name=Cfa model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3780 -200 0 0 {name=Cfb model=cap_mim_m3_1 W=4.28 L=4.28 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2650 -760 0 0 {name=Mrd L=8 W=80 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.003625 nrs=0.003625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 2670 -620 0 0 {name=Rrd W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 2650 -360 0 0 {name=Mrdsw L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3150 -330 0 0 {name=Mls L=16 W=53 nf=1 mult=1 ad=15.37 as=15.37 pd=106.58 ps=106.58 nrd=0.0054717 nrs=0.0054717 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 3350 -190 0 0 {name=Rls W=0.35 L=95 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -560 2 1 {name=Mfb L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2050 -560 2 1 {name=Mr L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -760 0 0 {name=Mgr L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -580 0 0 {name=Mgn L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -440 0 0 {name=Mgn2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1650 -760 0 0 {name=Mgpd L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -560 0 0 {name=Cgr model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2650 -480 0 0 {name=Mrdn L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/iopin.sym} 40 0 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} 40 900 0 1 {name=p2 lab=VSSA}
C {devices/ipin.sym} 1200 -880 0 0 {name=p3 lab=IN}
C {devices/opin.sym} 2650 280 0 0 {name=p4 lab=B}
C {devices/ipin.sym} 120 -380 0 0 {name=p5 lab=RESTORE}
C {devices/ipin.sym} 120 -700 0 0 {name=p6 lab=PD}
C {devices/ipin.sym} 400 190 0 0 {name=p7 lab=IB}
C {devices/ipin.sym} 2320 -560 0 0 {name=p8 lab=V_FB}
N 40 0 1220 0 {}
N 40 900 2320 900 {}
N 320 -760 320 -790 {}
N 320 -640 320 -610 {}
N 320 -440 320 -470 {}
N 320 -320 320 -290 {}
N 520 120 520 90 {}
N 720 120 720 90 {}
N 280 120 280 90 {}
N 280 560 280 590 {}
N 80 560 80 590 {}
N 920 120 920 90 {}
N 920 560 920 590 {}
N 620 560 620 590 {}
N 1220 400 1220 430 {}
N 1220 210 1220 180 {}
N 1120 120 1120 90 {}
N 1560 620 1560 590 {}
N 1800 620 1800 590 {}
N 2040 620 2040 590 {}
N 1420 120 1420 90 {}
N 1420 300 1510 300 {}
C {devices/lab_pin.sym} 1510 300 0 1 {name=l1 lab=VDDA}
N 1420 480 1510 480 {}
C {devices/lab_pin.sym} 1510 480 0 1 {name=l2 lab=VSSA}
N 1420 720 1420 750 {}
N 1720 250 1720 220 {}
N 2320 390 2320 360 {}
N 2320 180 2320 150 {}
N 2670 -760 2670 -790 {}
N 2670 -360 2670 -330 {}
N 3170 -330 3170 -360 {}
N 2420 -560 2510 -560 {}
C {devices/lab_pin.sym} 2510 -560 0 1 {name=l3 lab=VDDA}
N 2070 -560 2160 -560 {}
C {devices/lab_pin.sym} 2160 -560 0 1 {name=l4 lab=VDDA}
N 1420 -760 1420 -790 {}
N 1420 -580 1510 -580 {}
C {devices/lab_pin.sym} 1510 -580 0 1 {name=l5 lab=VSSA}
N 1420 -440 1420 -410 {}
N 1670 -760 1670 -790 {}
N 2670 -480 2760 -480 {}
C {devices/lab_pin.sym} 2760 -480 0 1 {name=l6 lab=VSSA}
N 320 -790 320 -820 {}
C {devices/lab_pin.sym} 320 -820 0 0 {name=l7 lab=VDDA}
N 320 -610 320 -580 {}
C {devices/lab_pin.sym} 320 -580 0 0 {name=l8 lab=VSSA}
N 280 -760 280 -640 {}
N 320 -730 320 -670 {}
N 120 -700 280 -700 {}
N 320 -700 450 -700 {}
C {devices/lab_pin.sym} 450 -700 0 1 {name=l9 lab=PDB}
N 320 -470 320 -500 {}
C {devices/lab_pin.sym} 320 -500 0 0 {name=l10 lab=VDDA}
N 320 -290 320 -260 {}
C {devices/lab_pin.sym} 320 -260 0 0 {name=l11 lab=VSSA}
N 280 -440 280 -320 {}
N 320 -410 320 -350 {}
N 120 -380 280 -380 {}
N 320 -380 450 -380 {}
C {devices/lab_pin.sym} 450 -380 0 1 {name=l12 lab=RESTOREB}
N 280 90 280 0 {}
N 520 90 520 0 {}
N 720 90 720 0 {}
N 920 90 920 0 {}
N 1220 180 1220 0 {}
N 1120 90 1120 0 {}
N 320 120 480 120 {}
N 520 150 520 190 {}
N 400 190 880 190 {}
N 880 190 880 120 {}
N 480 190 480 120 {}
N 720 150 720 190 {}
N 680 120 650 120 {}
C {devices/lab_pin.sym} 650 120 0 0 {name=l13 lab=PDB}
N 280 150 280 530 {}
N 240 560 240 500 {}
N 240 500 280 500 {}
N 80 530 80 460 {}
N 80 460 280 460 {}
C {devices/lab_wire.sym} 200 460 0 0 {name=l14 lab=VNB}
N 40 560 10 560 {}
C {devices/lab_pin.sym} 10 560 0 0 {name=l15 lab=PD}
N 280 590 280 900 {}
N 80 590 80 900 {}
N 920 590 920 900 {}
N 620 590 620 900 {}
N 920 150 920 530 {}
N 880 560 880 500 {}
N 880 500 920 500 {}
N 620 530 620 460 {}
N 620 460 920 460 {}
N 580 560 550 560 {}
C {devices/lab_pin.sym} 550 560 0 0 {name=l16 lab=PD}
N 920 480 1380 480 {}
C {devices/lab_wire.sym} 1250 480 0 0 {name=l17 lab=VCN}
N 1420 210 1260 210 {}
C {devices/lab_wire.sym} 1330 210 0 0 {name=l18 lab=X}
N 1220 240 1220 270 {}
N 1220 270 1220 300 {}
N 1220 300 1380 300 {}
N 1220 300 1220 370 {}
C {devices/lab_wire.sym} 1330 300 0 0 {name=l19 lab=VCP}
N 1120 150 1120 270 {}
N 1120 270 1220 270 {}
N 1080 120 1050 120 {}
C {devices/lab_pin.sym} 1050 120 0 0 {name=l20 lab=PDB}
N 1180 400 1150 400 {}
C {devices/lab_pin.sym} 1150 400 0 0 {name=l21 lab=VNB}
N 1220 430 1220 450 {}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l22 lab=VSSA}
N 1420 90 1420 40 {}
C {devices/lab_pin.sym} 1420 40 0 0 {name=l23 lab=VDDA}
N 1420 150 1420 270 {}
N 1420 330 1420 450 {}
N 1420 510 1420 690 {}
C {devices/lab_pin.sym} 1420 590 0 1 {name=l24 lab=Y}
N 1420 750 1420 900 {}
N 1200 -880 1300 -880 {}
N 1300 -880 1300 120 {}
N 1300 120 1380 120 {}
N 1420 390 2280 390 {}
C {devices/lab_wire.sym} 1600 390 0 0 {name=l25 lab=A}
N 1720 280 1720 390 {}
N 1720 220 1720 190 {}
C {devices/lab_pin.sym} 1720 190 0 0 {name=l26 lab=VDDA}
N 1680 250 1650 250 {}
C {devices/lab_pin.sym} 1650 250 0 0 {name=l27 lab=PDB}
N 2320 150 2320 120 {}
C {devices/lab_pin.sym} 2320 120 0 0 {name=l28 lab=VDDA}
N 2280 180 2250 180 {}
C {devices/lab_pin.sym} 2250 180 0 0 {name=l29 lab=IB}
N 2320 210 2320 360 {}
N 2320 420 2320 900 {}
N 2320 280 2650 280 {}
N 1490 560 2040 560 {}
C {devices/lab_pin.sym} 1490 560 0 0 {name=l30 lab=VNB}
N 1560 590 1560 560 {}
N 1560 650 1560 720 {}
N 1800 590 1800 560 {}
N 1800 650 1800 720 {}
N 2040 590 2040 560 {}
N 2040 650 2040 720 {}
N 1520 620 1520 560 {}
N 1760 620 1730 620 {}
C {devices/lab_pin.sym} 1730 620 0 0 {name=l31 lab=RESTOREB}
N 2000 620 1970 620 {}
C {devices/lab_pin.sym} 1970 620 0 0 {name=l32 lab=PDB}
N 1460 720 2040 720 {}
N 1640 770 1640 720 {}
N 1640 830 1640 900 {}
C {devices/lab_wire.sym} 1950 720 0 0 {name=l33 lab=VNBF}
N 1420 -830 1670 -830 {}
C {devices/lab_pin.sym} 1420 -830 0 0 {name=l34 lab=VDDA}
N 1420 -790 1420 -830 {}
N 1670 -790 1670 -830 {}
N 1380 -760 1350 -760 {}
C {devices/lab_pin.sym} 1350 -760 0 0 {name=l35 lab=IB}
N 1630 -760 1600 -760 {}
C {devices/lab_pin.sym} 1600 -760 0 0 {name=l36 lab=PDB}
N 1420 -730 1420 -680 {}
N 1670 -730 1670 -680 {}
N 1420 -680 2010 -680 {}
N 2010 -680 2010 -560 {}
N 2010 -560 2030 -560 {}
C {devices/lab_wire.sym} 1950 -680 0 0 {name=l37 lab=GR}
N 1420 -680 1420 -610 {}
N 1420 -550 1420 -470 {}
C {devices/lab_pin.sym} 1420 -510 0 1 {name=l38 lab=GM}
N 1380 -580 1350 -580 {}
C {devices/lab_pin.sym} 1350 -580 0 0 {name=l39 lab=RESTORE}
N 1380 -440 1350 -440 {}
C {devices/lab_pin.sym} 1350 -440 0 0 {name=l40 lab=PDB}
N 1420 -410 1420 -380 {}
C {devices/lab_pin.sym} 1420 -380 0 0 {name=l41 lab=VSSA}
N 1800 -590 1800 -680 {}
N 1800 -530 1800 -500 {}
C {devices/lab_pin.sym} 1800 -500 0 0 {name=l42 lab=VSSA}
N 1300 -880 3780 -880 {}
N 2070 -590 2070 -880 {}
N 2070 -530 2070 -250 {}
N 2420 -590 2420 -880 {}
N 2420 -530 2420 -250 {}
N 2070 -250 3350 -250 {}
N 3350 -250 3350 -220 {}
N 2320 -560 2380 -560 {}
N 3170 -300 3170 -250 {}
N 3170 -360 3170 -390 {}
C {devices/lab_pin.sym} 3170 -390 0 0 {name=l43 lab=VDDA}
C {devices/lab_wire.sym} 2900 -250 0 0 {name=l44 lab=S}
N 3350 -160 3350 -120 {}
N 3330 -190 3310 -190 {}
C {devices/lab_pin.sym} 3310 -190 0 0 {name=l45 lab=VSSA}
N 3550 -230 3550 -880 {}
N 3550 -170 3550 -120 {}
N 3780 -230 3780 -880 {}
N 3780 -170 3780 -70 {}
N 3550 -120 2150 -120 {}
N 2150 -120 2150 390 {}
N 3780 -70 2530 -70 {}
N 2530 -70 2530 280 {}
N 2670 -790 2670 -820 {}
C {devices/lab_pin.sym} 2670 -820 0 0 {name=l46 lab=VDDA}
N 2630 -760 2630 -700 {}
N 2630 -700 2670 -700 {}
N 2670 -730 2670 -650 {}
N 2650 -620 2630 -620 {}
C {devices/lab_pin.sym} 2630 -620 0 0 {name=l47 lab=VSSA}
N 2670 -590 2670 -510 {}
N 2630 -480 2630 -540 {}
N 2630 -540 2670 -540 {}
C {devices/lab_pin.sym} 2670 -570 0 1 {name=l48 lab=RB}
N 2670 -450 2670 -390 {}
C {devices/lab_pin.sym} 2670 -420 0 0 {name=l49 lab=RD}
N 2630 -360 2600 -360 {}
C {devices/lab_pin.sym} 2600 -360 0 0 {name=l50 lab=PDB}
N 2670 -330 2670 -300 {}
C {devices/lab_pin.sym} 2670 -300 0 0 {name=l51 lab=VSSA}
N 2670 -680 3100 -680 {}
N 3100 -680 3100 -330 {}
N 3100 -330 3130 -330 {}
C {devices/lab_wire.sym} 2900 -680 0 0 {name=l52 lab=INR}
T {IB diode, 10 uA} 530 148 0 0 0.2 0.2 {}
T {PD: IB gate to VDDA} 730 148 0 0 0.2 0.2 {}
T {10 uA into the sink diode} 270 148 0 1 0.2 0.2 {}
T {sink diode, 1/17.5 of M3} 290 588 0 0 0.2 0.2 {}
T {PD: sink gates to VSSA} 90 588 0 0 0.2 0.2 {}
T {5 uA for the
cascode bias} 930 148 0 0 0.2 0.2 {}
T {L=4.8 sets VCN: the sink keeps
about 0.27 V at ss, and enough for
its output resistance at ff} 930 588 0 0 0.2 0.2 {}
T {PD: VCN to VSSA} 630 588 0 0 0.2 0.2 {}
T {2 uA load of the booster} 1230 428 0 0 0.2 0.2 {}
T {booster of the input cascode,
holds X about 0.35 V below
VDDA} 1210 310 0 1 0.2 0.2 {}
T {PD: cascode
gate to VDDA} 1130 148 0 0 0.2 0.2 {}
T {off PMOS in the VNB well: the DC
path of the filter, no junction
leaks to VSSA} 1570 648 0 0 0.2 0.2 {}
T {bypasses the filter during
RESTORE so the sink settles
within the wake-up} 1810 648 0 0 0.2 0.2 {}
T {4 pF MIM: filters the bias
noise that M3 multiplies by
17.5} 1760 790 0 0 0.2 0.2 {}
T {PD: filtered gate toward VNB,
which is held at VSSA} 2050 648 0 0 0.2 0.2 {}
T {input, 175 uA, W=600 L=0.75
for gm and 1/f noise at 5 pF,
lvt for headroom} 1430 148 0 0 0.2 0.2 {}
T {cascode, wide so VDS 0.2 V
saturates it} 1430 328 0 0 0.2 0.2 {}
T {NMOS cascode, L=2 for output
resistance} 1430 508 0 0 0.2 0.2 {}
T {sink 175 uA, W/L=50 at 3200
um2 against 1/f, gate filtered
against bias noise} 1410 748 0 1 0.2 0.2 {}
T {PD: node A to VDDA, so the
input path carries no current} 1730 278 0 0 0.2 0.2 {}
T {PMOS follower in its own well,
body on B: gain near 1, so A
swings no more than B; wide
for a small VGS at ss} 2330 418 0 0 0.2 0.2 {}
T {follower source 25 uA, 2.5
times the IB diode, keeps 0.28
V at ss} 2330 208 0 0 0.2 0.2 {}
T {small Cf part on A,
phase margin} 3565 -165 0 0 0.2 0.2 {}
T {main Cf on B, sets
the charge gain} 3795 -165 0 0 0.2 0.2 {}
T {diode near the input level,
its current follows IN less
one NMOS VGS over Rrd} 2680 -732 0 0 0.2 0.2 {}
T {150 kOhm, matched to Rls: sets
the shift at ff, where A is
closest to the top of its
window} 2780 -650 0 0 0.2 0.2 {}
T {off in PD, no path through Rrd} 2680 -332 0 0 0.2 0.2 {}
T {1.4 uA for the level shift,
1/3 of Mrd, L=16 keeps A's
load high} 3270 -360 0 0 0.2 0.2 {}
T {96 kOhm: S sits 0.05 V above A
at ss, 0.10 V at ff and 1.62
V, 0.15 V at ff and 1.98 V} 3250 -235 0 1 0.2 0.2 {}
T {feedback MOS, I0 from V_FB,
near zero VDS. 1/1 rather than
0.5/0.5 halves its Vt mismatch} 2430 -532 0 0 0.2 0.2 {}
T {restore switch, minimum size
to keep injection small} 2080 -532 0 0 0.2 0.2 {}
T {50 nA charges Cgr: soft
release of the restore switch} 1430 -732 0 0 0.2 0.2 {}
T {restore pull-down} 1430 -552 0 0 0.2 0.2 {}
T {off in PD, no path against the
PD pull-up} 1430 -412 0 0 0.2 0.2 {}
T {PD: restore gate to VDDA} 1680 -732 0 0 0.2 0.2 {}
T {ramp capacitor of
the restore release} 1815 -515 0 0 0.2 0.2 {}
T {takes a VGS off the shift:
cold and slow, where the input
VGS is large, A sits higher} 2680 -452 0 0 0.2 0.2 {}
T {PD inverter} 330 -612 0 0 0.2 0.2 {}
T {RESTORE inverter} 330 -292 0 0 0.2 0.2 {}
