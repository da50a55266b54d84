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
C {sky130_fd_pr/nfet_01v8.sym} 1250 1850 0 0 {name=Mq1 L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 1400 0 0 {name=Mq2 L=4 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1650 1400 0 0 {name=Mq3 L=4 W=17 nf=1 mult=1 ad=4.93 as=4.93 pd=34.58 ps=34.58 nrd=0.0170588 nrs=0.0170588 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1670 1900 0 0 {name=Rbl W=0.35 L=183.51 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 1450 1400 0 0 {name=Mvprpd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1820 0 0 {name=Mt L=2 W=6.4 nf=1 mult=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 nrd=0.0453125 nrs=0.0453125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2580 1640 0 0 {name=Mia L=2 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.0120833 nrs=0.0120833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3050 1640 0 1 {name=Mib L=2 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.0120833 nrs=0.0120833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 1400 0 1 {name=Mla L=4 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3430 1400 0 0 {name=Mlb L=4 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1400 0 0 {name=Mlapd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 1700 0 0 {name=Cc model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3430 1620 0 0 {name=Mdn L=0.6 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3430 1790 0 0 {name=Msw L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3430 1960 0 0 {name=Mdp L=0.5 W=30 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.00966667 nrs=0.00966667 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3430 2130 0 0 {name=Mqk L=2 W=3.2 nf=1 mult=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd=0.090625 nrs=0.090625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3930 1500 0 0 {name=Mon L=0.6 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3930 2050 0 0 {name=Mop L=0.5 W=60 nf=1 mult=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3730 1640 0 0 {name=Mg1pd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3730 1900 0 0 {name=Mg2pd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3880 3500 0 0 {name=Mx1 L=2 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0.18125 nrs=0.18125 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3880 2700 0 0 {name=Mx2 L=0.75 W=4.8 nf=1 mult=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 nrd=0.0604167 nrs=0.0604167 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 360 3500 0 0 {name=Mf1 L=17 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 2700 0 1 {name=Mf2 L=2 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 2700 0 0 {name=Mf3 L=15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 3300 0 1 {name=Mf4 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3300 0 0 {name=Mf5 L=2 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3680 2950 0 0 {name=Mfsw L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2850 0 0 {name=Mrep1 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1520 2850 0 0 {name=Mrep2 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1740 2850 0 0 {name=Mrep3 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1960 2850 0 0 {name=Mrep4 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2180 2850 0 0 {name=Mrep5 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2400 2850 0 0 {name=Mrep6 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2620 2850 0 0 {name=Mrep7 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2840 2850 0 0 {name=Mrep8 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3060 2850 0 0 {name=Mrep9 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3280 2850 0 0 {name=Mrep10 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 3150 0 0 {name=Mrep11 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1520 3150 0 0 {name=Mrep12 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1740 3150 0 0 {name=Mrep13 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1960 3150 0 0 {name=Mrep14 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2180 3150 0 0 {name=Mrep15 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2400 3150 0 0 {name=Mrep16 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2620 3150 0 0 {name=Mrep17 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2840 3150 0 0 {name=Mrep18 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3060 3150 0 0 {name=Mrep19 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3280 3150 0 0 {name=Mrep20 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 60 2700 0 0 {name=Mvp1pd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 3450 0 0 {name=Mvn1pd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3450 0 0 {name=Mvfbpd L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1250 1650 0 0 {name=Mcq L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1980 1700 0 0 {name=Rf W=0.35 L=8376 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 1870 0 0 {name=Cf model=cap_mim_m3_1 W=35 L=35 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 1700 0 1 {name=Mbyp L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1400 0 1 {name=Mdc L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 2040 0 0 {name=Cd model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=Mdpd L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 660 1560 0 1 {name=Mdip L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 1720 0 1 {name=Mdin L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 1400 0 1 {name=Mdl L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 1400 0 0 {name=Mql L=8 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/iopin.sym} 40 0 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} 40 1000 0 1 {name=p2 lab=VSSA}
C {devices/ipin.sym} 1960 600 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} 80 480 0 0 {name=p4 lab=PD}
C {devices/ipin.sym} 80 760 0 0 {name=p5 lab=RESTORE}
C {devices/opin.sym} 3650 200 0 0 {name=p6 lab=IB_CSA}
C {devices/opin.sym} 3650 260 0 0 {name=p7 lab=IB_OTA1}
C {devices/opin.sym} 3650 320 0 0 {name=p8 lab=IB_OTA2}
C {devices/opin.sym} 3650 380 0 0 {name=p9 lab=IB_PDH}
C {devices/opin.sym} 4200 1780 0 0 {name=p10 lab=V_BL}
C {devices/opin.sym} 4100 3620 0 0 {name=p11 lab=V_FB}
T {not used in this cell} 100 752 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 40 1300 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 40 2300 0 0 {name=l2 lab=VSSA}
C {devices/lab_pin.sym} 40 2600 0 0 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 40 3700 0 0 {name=l4 lab=VSSA}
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
N 1270 1850 1270 1880 {}
N 1270 1400 1270 1370 {}
N 1670 1400 1670 1370 {}
N 1470 1400 1470 1370 {}
N 2820 1820 2820 1850 {}
N 2600 1640 2690 1640 {}
C {devices/lab_pin.sym} 2690 1640 0 1 {name=l11 lab=VSSA}
N 3030 1640 2940 1640 {}
C {devices/lab_pin.sym} 2940 1640 0 0 {name=l12 lab=VSSA}
N 2600 1400 2600 1370 {}
N 3450 1400 3450 1370 {}
N 2320 1400 2320 1370 {}
N 3450 1620 3540 1620 {}
C {devices/lab_pin.sym} 3540 1620 0 1 {name=l13 lab=VSSA}
N 3450 1790 3540 1790 {}
C {devices/lab_pin.sym} 3540 1790 0 1 {name=l14 lab=VSSA}
N 3450 1960 3450 1930 {}
N 3450 2130 3450 2160 {}
N 3950 1500 4040 1500 {}
C {devices/lab_pin.sym} 4040 1500 0 1 {name=l15 lab=VSSA}
N 3950 2050 3950 2020 {}
N 3750 1640 3750 1670 {}
N 3750 1900 3750 1870 {}
N 3900 3500 3900 3530 {}
N 3900 2700 3900 2670 {}
N 380 3500 380 3530 {}
N 380 2700 380 2670 {}
N 720 2700 720 2670 {}
N 720 3300 720 3330 {}
N 1020 3300 1020 3330 {}
N 3700 2950 3790 2950 {}
C {devices/lab_pin.sym} 3790 2950 0 1 {name=l16 lab=VDDA}
N 1320 2850 1410 2850 {}
C {devices/lab_pin.sym} 1410 2850 0 1 {name=l17 lab=VDDA}
N 1540 2850 1630 2850 {}
C {devices/lab_pin.sym} 1630 2850 0 1 {name=l18 lab=VDDA}
N 1760 2850 1850 2850 {}
C {devices/lab_pin.sym} 1850 2850 0 1 {name=l19 lab=VDDA}
N 1980 2850 2070 2850 {}
C {devices/lab_pin.sym} 2070 2850 0 1 {name=l20 lab=VDDA}
N 2200 2850 2290 2850 {}
C {devices/lab_pin.sym} 2290 2850 0 1 {name=l21 lab=VDDA}
N 2420 2850 2510 2850 {}
C {devices/lab_pin.sym} 2510 2850 0 1 {name=l22 lab=VDDA}
N 2640 2850 2730 2850 {}
C {devices/lab_pin.sym} 2730 2850 0 1 {name=l23 lab=VDDA}
N 2860 2850 2950 2850 {}
C {devices/lab_pin.sym} 2950 2850 0 1 {name=l24 lab=VDDA}
N 3080 2850 3170 2850 {}
C {devices/lab_pin.sym} 3170 2850 0 1 {name=l25 lab=VDDA}
N 3300 2850 3390 2850 {}
C {devices/lab_pin.sym} 3390 2850 0 1 {name=l26 lab=VDDA}
N 1320 3150 1410 3150 {}
C {devices/lab_pin.sym} 1410 3150 0 1 {name=l27 lab=VDDA}
N 1540 3150 1630 3150 {}
C {devices/lab_pin.sym} 1630 3150 0 1 {name=l28 lab=VDDA}
N 1760 3150 1850 3150 {}
C {devices/lab_pin.sym} 1850 3150 0 1 {name=l29 lab=VDDA}
N 1980 3150 2070 3150 {}
C {devices/lab_pin.sym} 2070 3150 0 1 {name=l30 lab=VDDA}
N 2200 3150 2290 3150 {}
C {devices/lab_pin.sym} 2290 3150 0 1 {name=l31 lab=VDDA}
N 2420 3150 2510 3150 {}
C {devices/lab_pin.sym} 2510 3150 0 1 {name=l32 lab=VDDA}
N 2640 3150 2730 3150 {}
C {devices/lab_pin.sym} 2730 3150 0 1 {name=l33 lab=VDDA}
N 2860 3150 2950 3150 {}
C {devices/lab_pin.sym} 2950 3150 0 1 {name=l34 lab=VDDA}
N 3080 3150 3170 3150 {}
C {devices/lab_pin.sym} 3170 3150 0 1 {name=l35 lab=VDDA}
N 3300 3150 3390 3150 {}
C {devices/lab_pin.sym} 3390 3150 0 1 {name=l36 lab=VDDA}
N 80 2700 80 2670 {}
N 880 3450 880 3480 {}
N 1520 3450 1520 3480 {}
N 1270 1650 1360 1650 {}
C {devices/lab_pin.sym} 1360 1650 0 1 {name=l37 lab=VSSA}
N 2280 1700 2190 1700 {}
C {devices/lab_pin.sym} 2190 1700 0 0 {name=l38 lab=VSSA}
N 880 1400 880 1370 {}
N 1020 1800 1020 1830 {}
N 640 1560 640 1530 {}
N 640 1720 640 1750 {}
N 420 1400 420 1370 {}
N 1870 1400 1870 1370 {}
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
N 420 1370 420 1300 {}
N 640 1530 640 1300 {}
N 880 1370 880 1300 {}
N 1270 1370 1270 1300 {}
N 1470 1370 1470 1300 {}
N 1670 1370 1670 1300 {}
N 1870 1370 1870 1300 {}
N 2320 1370 2320 1300 {}
N 2600 1370 2600 1300 {}
N 3450 1370 3450 1300 {}
N 3950 1470 3950 1300 {}
N 1270 1880 1270 2300 {}
N 2820 1850 2820 2300 {}
N 880 2070 880 2300 {}
N 1020 1830 1020 2300 {}
N 1670 1930 1670 2300 {}
N 2120 1900 2120 2300 {}
N 880 1430 880 2010 {}
N 680 1560 680 1720 {}
N 640 1590 640 1690 {}
N 640 1750 640 1780 {}
C {devices/lab_pin.sym} 640 1780 0 1 {name=l69 lab=VSSA}
N 880 1640 680 1640 {}
N 640 1640 500 1640 {}
N 500 1640 500 1400 {}
N 500 1400 460 1400 {}
C {devices/lab_wire.sym} 590 1640 0 0 {name=l70 lab=DONEB}
N 420 1430 420 1950 {}
N 420 1950 880 1950 {}
C {devices/lab_wire.sym} 700 1950 0 0 {name=l71 lab=DONE}
N 1020 1770 1020 1720 {}
N 1020 1720 880 1720 {}
N 980 1800 950 1800 {}
C {devices/lab_pin.sym} 950 1800 0 0 {name=l72 lab=PD}
N 920 1400 1230 1400 {}
N 1270 1430 1270 1490 {}
N 1270 1490 1230 1490 {}
N 1230 1490 1230 1400 {}
N 1270 1490 1270 1620 {}
N 1270 1530 1630 1530 {}
N 1630 1530 1630 1400 {}
C {devices/lab_wire.sym} 1400 1530 0 0 {name=l73 lab=VPR}
N 1470 1430 1470 1530 {}
N 1430 1400 1400 1400 {}
C {devices/lab_pin.sym} 1400 1400 0 0 {name=l74 lab=PDB}
N 1230 1650 1200 1650 {}
C {devices/lab_pin.sym} 1200 1650 0 0 {name=l75 lab=VCN}
N 1270 1680 1270 1820 {}
C {devices/lab_pin.sym} 1270 1750 0 1 {name=l76 lab=NQ}
N 1230 1850 1200 1850 {}
C {devices/lab_pin.sym} 1200 1850 0 0 {name=l77 lab=IREF}
N 1830 1400 1800 1400 {}
C {devices/lab_pin.sym} 1800 1400 0 0 {name=l78 lab=VP}
N 1670 1430 1670 1870 {}
N 1870 1430 1870 1500 {}
N 1870 1500 1670 1500 {}
N 1650 1900 1620 1900 {}
C {devices/lab_pin.sym} 1620 1900 0 0 {name=l79 lab=VSSA}
N 1670 1600 2280 1600 {}
N 2280 1600 2280 1670 {}
C {devices/lab_wire.sym} 1850 1600 0 0 {name=l80 lab=VR}
N 1980 1670 1980 1600 {}
N 1980 1730 1980 1780 {}
N 1960 1700 1930 1700 {}
C {devices/lab_pin.sym} 1930 1700 0 0 {name=l81 lab=VSSA}
N 2280 1730 2280 1780 {}
N 2320 1700 2350 1700 {}
C {devices/lab_pin.sym} 2350 1700 0 1 {name=l82 lab=DONEB}
N 1980 1780 2560 1780 {}
N 2560 1780 2560 1640 {}
N 2120 1840 2120 1780 {}
C {devices/lab_wire.sym} 2400 1780 0 0 {name=l83 lab=VRF}
N 2600 1430 2600 1610 {}
N 2660 1400 2660 1480 {}
N 2660 1480 2600 1480 {}
N 2640 1400 3410 1400 {}
N 2320 1430 2320 1500 {}
N 2320 1500 2600 1500 {}
N 2280 1400 2250 1400 {}
C {devices/lab_pin.sym} 2250 1400 0 0 {name=l84 lab=PDB}
C {devices/lab_wire.sym} 3000 1400 0 0 {name=l85 lab=D1}
N 2600 1670 2600 1720 {}
N 2600 1720 3030 1720 {}
N 3030 1720 3030 1670 {}
N 2820 1790 2820 1720 {}
C {devices/lab_wire.sym} 2930 1720 0 0 {name=l86 lab=TAIL}
N 2780 1820 2750 1820 {}
C {devices/lab_pin.sym} 2750 1820 0 0 {name=l87 lab=IREF}
N 3450 1430 3450 1590 {}
N 3450 1560 3030 1560 {}
N 3030 1560 3030 1610 {}
C {devices/lab_wire.sym} 3160 1560 0 0 {name=l88 lab=G1}
N 3410 1620 3410 1560 {}
N 3450 1650 3450 1760 {}
C {devices/lab_pin.sym} 3450 1705 0 1 {name=l89 lab=MN}
N 3410 1790 3380 1790 {}
C {devices/lab_pin.sym} 3380 1790 0 0 {name=l90 lab=PDB}
N 3450 1820 3450 1930 {}
C {devices/lab_pin.sym} 3450 1875 0 1 {name=l91 lab=M}
N 3450 1990 3450 2100 {}
N 3410 1960 3410 2020 {}
N 3410 2020 3450 2020 {}
N 3410 2130 3380 2130 {}
C {devices/lab_pin.sym} 3380 2130 0 0 {name=l92 lab=IREF}
N 3450 2160 3450 2190 {}
C {devices/lab_pin.sym} 3450 2190 0 0 {name=l93 lab=VSSA}
N 3200 1670 3200 1560 {}
N 3200 1730 3200 1760 {}
C {devices/lab_pin.sym} 3200 1760 0 0 {name=l94 lab=VSSA}
N 3450 1500 3910 1500 {}
N 3450 2050 3910 2050 {}
C {devices/lab_wire.sym} 3600 2050 0 0 {name=l95 lab=G2}
N 3750 1610 3750 1500 {}
N 3710 1640 3680 1640 {}
C {devices/lab_pin.sym} 3680 1640 0 0 {name=l96 lab=PD}
N 3750 1670 3750 1700 {}
C {devices/lab_pin.sym} 3750 1700 0 0 {name=l97 lab=VSSA}
N 3750 1930 3750 2050 {}
N 3710 1900 3680 1900 {}
C {devices/lab_pin.sym} 3680 1900 0 0 {name=l98 lab=PDB}
N 3750 1870 3750 1840 {}
C {devices/lab_pin.sym} 3750 1840 0 0 {name=l99 lab=VDDA}
N 3950 1530 3950 2020 {}
N 3950 2080 3950 2110 {}
C {devices/lab_pin.sym} 3950 2110 0 0 {name=l100 lab=VSSA}
N 3950 1780 4100 1780 {}
N 4100 1780 4200 1780 {}
N 4100 1780 4100 2240 {}
N 4100 2240 3100 2240 {}
N 3100 2240 3100 1640 {}
N 3100 1640 3070 1640 {}
N 80 2670 80 2600 {}
N 380 2670 380 2600 {}
N 720 2670 720 2600 {}
N 3900 2670 3900 2600 {}
N 380 3530 380 3700 {}
N 720 3330 720 3700 {}
N 1020 3330 1020 3700 {}
N 880 3480 880 3700 {}
N 1520 3480 1520 3700 {}
N 420 2700 680 2700 {}
N 380 2730 380 3470 {}
N 440 2700 440 2780 {}
N 440 2780 380 2780 {}
N 80 2730 80 2820 {}
N 80 2820 380 2820 {}
N 40 2700 10 2700 {}
C {devices/lab_pin.sym} 10 2700 0 0 {name=l101 lab=PDB}
C {devices/lab_wire.sym} 560 2700 0 0 {name=l102 lab=VP1}
N 340 3500 310 3500 {}
C {devices/lab_pin.sym} 310 3500 0 0 {name=l103 lab=IREF}
N 720 2730 720 3270 {}
N 760 3300 980 3300 {}
N 780 3300 780 3220 {}
N 780 3220 720 3220 {}
N 880 3420 880 3300 {}
N 840 3450 810 3450 {}
C {devices/lab_pin.sym} 810 3450 0 0 {name=l104 lab=PD}
C {devices/lab_wire.sym} 940 3300 0 0 {name=l105 lab=VN1}
N 1320 2760 3500 2760 {}
N 1240 2960 3300 2960 {}
N 1320 2820 1320 2760 {}
N 1320 2880 1320 2960 {}
N 1280 2850 1280 2960 {}
N 1540 2820 1540 2760 {}
N 1540 2880 1540 2960 {}
N 1500 2850 1500 2960 {}
N 1760 2820 1760 2760 {}
N 1760 2880 1760 2960 {}
N 1720 2850 1720 2960 {}
N 1980 2820 1980 2760 {}
N 1980 2880 1980 2960 {}
N 1940 2850 1940 2960 {}
N 2200 2820 2200 2760 {}
N 2200 2880 2200 2960 {}
N 2160 2850 2160 2960 {}
N 2420 2820 2420 2760 {}
N 2420 2880 2420 2960 {}
N 2380 2850 2380 2960 {}
N 2640 2820 2640 2760 {}
N 2640 2880 2640 2960 {}
N 2600 2850 2600 2960 {}
N 2860 2820 2860 2760 {}
N 2860 2880 2860 2960 {}
N 2820 2850 2820 2960 {}
N 3080 2820 3080 2760 {}
N 3080 2880 3080 2960 {}
N 3040 2850 3040 2960 {}
N 3300 2820 3300 2760 {}
N 3300 2880 3300 2960 {}
N 3260 2850 3260 2960 {}
N 1320 3060 3500 3060 {}
N 1240 3260 3300 3260 {}
N 1320 3120 1320 3060 {}
N 1320 3180 1320 3260 {}
N 1280 3150 1280 3260 {}
N 1540 3120 1540 3060 {}
N 1540 3180 1540 3260 {}
N 1500 3150 1500 3260 {}
N 1760 3120 1760 3060 {}
N 1760 3180 1760 3260 {}
N 1720 3150 1720 3260 {}
N 1980 3120 1980 3060 {}
N 1980 3180 1980 3260 {}
N 1940 3150 1940 3260 {}
N 2200 3120 2200 3060 {}
N 2200 3180 2200 3260 {}
N 2160 3150 2160 3260 {}
N 2420 3120 2420 3060 {}
N 2420 3180 2420 3260 {}
N 2380 3150 2380 3260 {}
N 2640 3120 2640 3060 {}
N 2640 3180 2640 3260 {}
N 2600 3150 2600 3260 {}
N 2860 3120 2860 3060 {}
N 2860 3180 2860 3260 {}
N 2820 3150 2820 3260 {}
N 3080 3120 3080 3060 {}
N 3080 3180 3080 3260 {}
N 3040 3150 3040 3260 {}
N 3300 3120 3300 3060 {}
N 3300 3180 3300 3260 {}
N 3260 3150 3260 3260 {}
N 3500 2760 3500 3060 {}
N 1240 2960 1240 3260 {}
N 1020 3270 1020 2960 {}
N 1020 2960 1240 2960 {}
C {devices/lab_wire.sym} 2900 2760 0 0 {name=l106 lab=INS}
N 3300 3260 3400 3260 {}
N 3400 3260 3400 3620 {}
N 3400 3620 4100 3620 {}
N 1520 3420 1520 3260 {}
N 1480 3450 1450 3450 {}
C {devices/lab_pin.sym} 1450 3450 0 0 {name=l107 lab=PD}
N 3900 2730 3900 3470 {}
N 3860 2700 3860 2770 {}
N 3860 2770 3900 2770 {}
N 3860 3500 3830 3500 {}
C {devices/lab_pin.sym} 3830 3500 0 0 {name=l108 lab=IREF}
N 3900 3530 3900 3560 {}
C {devices/lab_pin.sym} 3900 3560 0 0 {name=l109 lab=VSSA}
N 3900 2880 3700 2880 {}
N 3700 2880 3700 2920 {}
C {devices/lab_wire.sym} 3820 2880 0 0 {name=l110 lab=INR}
N 3700 2980 3700 3010 {}
N 3700 3010 3500 3010 {}
N 3660 2950 3630 2950 {}
C {devices/lab_pin.sym} 3630 2950 0 0 {name=l111 lab=PD}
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
T {5 uA for the baseline
reference} 1280 1878 0 0 0.2 0.2 {}
T {PMOS diode of the reference,
L=4 against 1/f noise} 1280 1428 0 0 0.2 0.2 {}
T {85 % of the Rbl current, L=4
against 1/f noise} 1680 1428 0 0 0.2 0.2 {}
T {183 kOhm: VR 0.796 V, offset
of the buffer trimmed in} 1685 1940 0 0 0.2 0.2 {}
T {PD: VPR to VDDA} 1480 1428 0 0 0.2 0.2 {}
T {tail 8 uA} 2830 1848 0 0 0.2 0.2 {}
T {input pair, wide for gm, L=2
for gain} 2610 1668 0 0 0.2 0.2 {}
T {input pair, wide for gm, L=2
for gain} 3020 1668 0 1 0.2 0.2 {}
T {load, L=4 for gain} 2590 1428 0 1 0.2 0.2 {}
T {load at twice Mla, its extra
current biases the class-AB
stack} 3460 1428 0 0 0.2 0.2 {}
T {PD: load gate to VDDA} 2330 1428 0 0 0.2 0.2 {}
T {dominant pole of the
buffer loop, 13 MHz
unity gain} 3215 1765 0 0 0.2 0.2 {}
T {stack diode, native like Mon,
about 16 uA in the followers} 3460 1648 0 0 0.2 0.2 {}
T {opens the class-AB stack in
PD, since the native diode
still conducts at zero VGS} 3460 1818 0 0 0.2 0.2 {}
T {stack diode, own well like Mop} 3460 1988 0 0 0.2 0.2 {}
T {half the tail out of the
class-AB stack, so the IREF
noise of both cancels at G1} 3460 2158 0 0 0.2 0.2 {}
T {native source follower,
sources V_BL current} 3960 1528 0 0 0.2 0.2 {}
T {PMOS follower in its own well,
sinks V_BL current} 3960 2078 0 0 0.2 0.2 {}
T {PD: G1 to VSSA} 3760 1668 0 0 0.2 0.2 {}
T {PD: G2 to VDDA} 3760 1928 0 0 0.2 0.2 {}
T {2 uA for the input level
replica} 3910 3528 0 0 0.2 0.2 {}
T {replica of the CSA input
device at its current density} 3910 2728 0 0 0.2 0.2 {}
T {about 60 nA into the I0 chain} 390 3528 0 0 0.2 0.2 {}
T {diode of the divide-by-100
mirror} 370 2728 0 1 0.2 0.2 {}
T {L=15 divides the chain current
down to 2 nA. W=0.5 because
the ss model of W=0.42 at this
length fails its parameter
check} 730 2728 0 0 0.2 0.2 {}
T {diode at 2 nA} 710 3328 0 1 0.2 0.2 {}
T {sinks 20 x I0 from the
replicas, 1.5 times the chain
so that I0 stays near 100 pA
at ss, 85 C} 1030 3328 0 0 0.2 0.2 {}
T {PD: opens the replica path, no
current with V_FB low} 3710 2978 0 0 0.2 0.2 {}
T {PD: VP1 to VDDA} 90 2728 0 0 0.2 0.2 {}
T {PD: VN1 to VSSA} 890 3478 0 0 0.2 0.2 {}
T {PD: holds V_FB low so it needs
no slow recharge} 1530 3478 0 0 0.2 0.2 {}
T {cascode, keeps the reference
current off VDDA} 1280 1678 0 0 0.2 0.2 {}
T {8 MOhm of the VR filter,
corner 8 kHz, so the reference
noise stays out of the shaper
band} 1920 1720 0 1 0.2 0.2 {}
T {2.5 pF of the VR filter, small
so that VR settles within the
bypass} 2135 1915 0 0 0.2 0.2 {}
T {shorts Rf until DONE rises, so
VRF settles with VR at start-
up} 2330 1728 0 0 0.2 0.2 {}
T {about 20 nA into DONE} 870 1428 0 1 0.2 0.2 {}
T {sets the bypass time with Mdc,
about 6 us} 895 2085 0 0 0.2 0.2 {}
T {PD: DONE to VSSA, stronger
than Mdl} 1030 1828 0 0 0.2 0.2 {}
T {latches DONE high, no current
after} 410 1428 0 1 0.2 0.2 {}
T {10 uA mirror output} 2480 828 0 0 0.2 0.2 {}
T {cascode, compliance 0.3 V} 2480 588 0 0 0.2 0.2 {}
T {10 uA mirror output} 2780 828 0 0 0.2 0.2 {}
T {cascode, compliance 0.3 V} 2780 588 0 0 0.2 0.2 {}
T {10 uA mirror output} 3080 828 0 0 0.2 0.2 {}
T {cascode, compliance 0.3 V} 3080 588 0 0 0.2 0.2 {}
T {10 uA mirror output} 3380 828 0 0 0.2 0.2 {}
T {cascode, compliance 0.3 V} 3380 588 0 0 0.2 0.2 {}
T {replica 1 of 20 of the
feedback MOS, 100 to 220 pA} 1330 2878 0 0 0.2 0.2 {}
T {replica 2 of 20 of the
feedback MOS, 100 to 220 pA} 1550 2878 0 0 0.2 0.2 {}
T {replica 3 of 20 of the
feedback MOS, 100 to 220 pA} 1770 2878 0 0 0.2 0.2 {}
T {replica 4 of 20 of the
feedback MOS, 100 to 220 pA} 1990 2878 0 0 0.2 0.2 {}
T {replica 5 of 20 of the
feedback MOS, 100 to 220 pA} 2210 2878 0 0 0.2 0.2 {}
T {replica 6 of 20 of the
feedback MOS, 100 to 220 pA} 2430 2878 0 0 0.2 0.2 {}
T {replica 7 of 20 of the
feedback MOS, 100 to 220 pA} 2650 2878 0 0 0.2 0.2 {}
T {replica 8 of 20 of the
feedback MOS, 100 to 220 pA} 2870 2878 0 0 0.2 0.2 {}
T {replica 9 of 20 of the
feedback MOS, 100 to 220 pA} 3090 2878 0 0 0.2 0.2 {}
T {replica 10 of 20 of the
feedback MOS, 100 to 220 pA} 3310 2878 0 0 0.2 0.2 {}
T {replica 11 of 20 of the
feedback MOS, 100 to 220 pA} 1330 3178 0 0 0.2 0.2 {}
T {replica 12 of 20 of the
feedback MOS, 100 to 220 pA} 1550 3178 0 0 0.2 0.2 {}
T {replica 13 of 20 of the
feedback MOS, 100 to 220 pA} 1770 3178 0 0 0.2 0.2 {}
T {replica 14 of 20 of the
feedback MOS, 100 to 220 pA} 1990 3178 0 0 0.2 0.2 {}
T {replica 15 of 20 of the
feedback MOS, 100 to 220 pA} 2210 3178 0 0 0.2 0.2 {}
T {replica 16 of 20 of the
feedback MOS, 100 to 220 pA} 2430 3178 0 0 0.2 0.2 {}
T {replica 17 of 20 of the
feedback MOS, 100 to 220 pA} 2650 3178 0 0 0.2 0.2 {}
T {replica 18 of 20 of the
feedback MOS, 100 to 220 pA} 2870 3178 0 0 0.2 0.2 {}
T {replica 19 of 20 of the
feedback MOS, 100 to 220 pA} 3090 3178 0 0 0.2 0.2 {}
T {replica 20 of 20 of the
feedback MOS, 100 to 220 pA} 3310 3178 0 0 0.2 0.2 {}
T {PD inverter} 230 588 0 0 0.2 0.2 {}
T {Self-biased loop, cascode bias and IREF mirror} 40 -90 0 0 0.4 0.4 {}
T {Baseline reference and V_BL buffer} 40 1210 0 0 0.4 0.4 {}
T {V_FB from the feedback MOS replicas} 40 2510 0 0 0.4 0.4 {}
T {DONE inverter} 630 1748 0 1 0.2 0.2 {}
N 40 0 1620 0 {}
N 40 1000 3370 1000 {}
N 40 1300 3950 1300 {}
N 40 2300 2820 2300 {}
N 40 2600 3900 2600 {}
N 40 3700 1520 3700 {}
