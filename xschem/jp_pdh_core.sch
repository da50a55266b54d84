v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/res_high_po.sym} 900 2210 0 0 {name=RDL W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 2290 0 0 {name=CDL model=cap_mim_m3_1 W=17.3 L=17.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 120 0 1 {name=MPB L=1 W=80 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1160 120 0 0 {name=MPBX L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 120 0 0 {name=MPT L=1 W=320 nf=1 mult=1 ad=92.8 as=92.8 pd=640.58 ps=640.58 nrd=0.0009 nrs=0.0009 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 280 0 0 {name=MSWA L=1 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1970 280 0 0 {name=MSWB L=1 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 460 0 1 {name=MA1 L=4 W=200 nf=1 mult=1 ad=58 as=58 pd=400.58 ps=400.58 nrd=0.0014 nrs=0.0014 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 460 0 0 {name=MA2 L=4 W=200 nf=1 mult=1 ad=58 as=58 pd=400.58 ps=400.58 nrd=0.0014 nrs=0.0014 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1820 620 0 0 {name=MB1 L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 620 0 0 {name=MB2 L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 860 0 0 {name=MN1 L=4 W=64 nf=1 mult=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 860 0 1 {name=MN4 L=4 W=64 nf=1 mult=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3100 840 0 0 {name=TSGN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3440 840 2 0 {name=TSGP L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 840 0 0 {name=MOP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2500 840 0 0 {name=TOUTN L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2840 840 2 0 {name=TOUTP L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 430 0 0 {name=TINPN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 430 2 0 {name=TINPP L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 630 2 1 {name=TINON L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 630 0 1 {name=TINOP L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4180 970 0 1 {name=MD L=2 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 970 0 0 {name=MS1 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1110 0 0 {name=MS2 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4720 1140 0 0 {name=TMIDN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5060 1140 2 0 {name=TMIDP L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3620 970 0 0 {name=MSG L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4580 560 0 0 {name=CH model=cap_mim_m3_1 W=33.5 L=33.5 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5000 560 0 0 {name=TR1N L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5340 560 2 0 {name=TR1P L=0.35 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4940 800 0 0 {name=TR2N L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5280 800 2 0 {name=TR2P L=0.35 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5600 800 0 0 {name=TRGN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5940 800 2 0 {name=TRGP L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3740 1620 0 0 {name=MCR L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3780 1480 0 1 {name=MCL L=2.6 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4020 1480 0 0 {name=MCX L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4360 1620 0 0 {name=IC1N L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4360 1480 0 0 {name=IC1P L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/iopin.sym} 100 0 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} 100 1500 0 1 {name=p2 lab=VSSA}
C {devices/ipin.sym} 100 340 0 0 {name=p3 lab=INP}
C {devices/opin.sym} 6600 1240 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} 100 1910 0 0 {name=p5 lab=GATE}
C {devices/ipin.sym} 100 2020 0 0 {name=p6 lab=HOLD}
C {devices/ipin.sym} 100 2060 0 0 {name=p7 lab=RESET}
C {devices/ipin.sym} 100 2800 0 0 {name=p11 lab=ARM}
C {devices/opin.sym} 6600 1550 0 0 {name=p8 lab=PEAK}
C {devices/ipin.sym} 100 1800 0 0 {name=p9 lab=PD}
C {devices/ipin.sym} 100 200 0 0 {name=p10 lab=IB}
C {sky130_stdcells/inv_1.sym} 300 1800 0 0 {name=XUPD VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor2_1.sym} 700 2180 0 0 {name=XUTRK VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 940 2480 0 0 {name=XUFOL VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor3_1.sym} 560 1950 0 0 {name=XUSELB VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 760 1950 0 0 {name=XUSELA VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 1620 1950 0 0 {name=XUHOLDB VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor2_1.sym} 1820 1970 0 0 {name=XUGRD VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 2000 1970 0 0 {name=XUGRDB VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 560 2400 0 0 {name=XUGATEB VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor2_1.sym} 1100 2420 0 0 {name=XUOPEN VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 1260 2420 0 0 {name=XUOPENB VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nand2_1.sym} 1580 2720 0 0 {name=XUKILL VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 1090 2260 0 0 {name=XUTRKRB VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor3_1.sym} 1280 2220 0 0 {name=XUTRKD VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 1560 2400 0 0 {name=XUTRKDB VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor2_1.sym} 1580 2560 0 0 {name=XUCLEAR VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor2_1.sym} 1500 2200 0 0 {name=XURLS VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor2_1.sym} 1700 2200 0 0 {name=XURSWB VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 1880 2200 0 0 {name=XURSW VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nand2_1.sym} 960 1970 0 0 {name=XUSTEERA VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nand2_1.sym} 1200 1870 0 0 {name=XUSTEERB VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 4560 1550 0 0 {name=XUPEAK VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6340 120 0 0 {name=MPA L=5 W=4.6 nf=1 mult=1 ad=1.334 as=1.334 pd=9.78 ps=9.78 nrd=0.063 nrs=0.063 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6340 720 0 0 {name=MNAD L=8 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6160 720 0 1 {name=MNA L=8 W=3.6 nf=1 mult=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 nrd=0.0806 nrs=0.0806 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6120 560 0 0 {name=MNAS L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3880 970 0 0 {name=MSGP L=8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_stdcells/o21a_1.sym} 1240 2900 0 0 {name=XUSINK VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor2_1.sym} 560 2640 0 0 {name=XUARMQ VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/nor2_1.sym} 560 2780 2 1 {name=XUARMQB VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/and2_1.sym} 1000 2760 0 0 {name=XUPUSH VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {sky130_stdcells/inv_1.sym} 1200 2760 0 0 {name=XUPUSHB VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4760 120 0 0 {name=MPP L=5 W=2.8 nf=1 mult=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0.1036 nrs=0.1036 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4760 360 0 0 {name=MPPS L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {Peak detect and hold core} 100 -200 0 0 0.4 0.4 {}
T {Bias and tail} 1100 -70 0 0 0.4 0.4 {}
N 1180 120 1180 90 {}
N 1180 90 1180 0 {}
N 1440 120 1440 90 {}
N 1440 90 1440 0 {}
N 1720 120 1720 90 {}
N 1720 90 1720 0 {}
N 1140 120 1110 120 {}
C {devices/lab_pin.sym} 1110 120 0 0 {name=l1 lab=PDB}
N 1480 120 1680 120 {}
N 100 200 1180 200 {}
N 1180 200 1440 200 {}
N 1440 200 1500 200 {}
N 1500 200 1500 120 {}
N 1180 150 1180 200 {}
N 1440 150 1440 200 {}
T {mirror off in power-
down, standard Vt for
low leakage} 1190 148 0 0 0.2 0.2 {}
T {W/L=80 for a low tail
Vdsat at 1.62 V} 1430 148 0 1 0.2 0.2 {}
T {tail 40 uA} 1730 148 0 0 0.2 0.2 {}
N 1420 250 1990 250 {}
N 1720 150 1720 250 {}
C {devices/lab_wire.sym} 1600 250 0 0 {name=l2 lab=TAIL}
N 1420 280 1510 280 {}
C {devices/lab_pin.sym} 1510 280 0 1 {name=l3 lab=VDDA}
N 1990 280 2080 280 {}
C {devices/lab_pin.sym} 2080 280 0 1 {name=l4 lab=VDDA}
N 1380 280 1350 280 {}
C {devices/lab_pin.sym} 1350 280 0 0 {name=l5 lab=STEERA}
N 1950 280 1920 280 {}
C {devices/lab_pin.sym} 1920 280 0 0 {name=l6 lab=STEERB}
T {tail to stage A, L=1 for
low leakage} 1430 308 0 0 0.2 0.2 {}
T {tail to stage B} 2000 308 0 0 0.2 0.2 {}
T {Stage A} 1250 590 0 0 0.4 0.4 {}
N 1200 430 1640 430 {}
N 1420 310 1420 430 {}
C {devices/lab_wire.sym} 1560 430 0 0 {name=l7 lab=CSA}
N 1200 460 1290 460 {}
C {devices/lab_pin.sym} 1290 460 0 1 {name=l8 lab=VDDA}
N 1640 460 1550 460 {}
C {devices/lab_pin.sym} 1550 460 0 0 {name=l9 lab=VDDA}
T {matched to MA1} 1210 488 0 0 0.2 0.2 {}
T {800 um2 for 0.55 mV offset
sigma, body on VDDA lifts
CSA above N1 with CH at 0.18
V at ff} 1630 488 0 1 0.2 0.2 {}
T {Stage B} 1880 520 0 0 0.4 0.4 {}
N 1840 620 1840 590 {}
N 2140 620 2140 590 {}
N 1840 590 2140 590 {}
N 1990 310 1990 590 {}
C {devices/lab_wire.sym} 2080 590 0 0 {name=l10 lab=CSB}
N 1800 620 1770 620 {}
C {devices/lab_pin.sym} 1770 620 0 0 {name=l11 lab=VSSA}
N 2100 620 2070 620 {}
C {devices/lab_pin.sym} 2070 620 0 0 {name=l12 lab=VDDA}
T {gate at VSSA takes the
whole tail, output low} 1850 648 0 0 0.2 0.2 {}
T {gate at VDDA, off} 2150 648 0 0 0.2 0.2 {}
T {Load} 1360 960 0 0 0.4 0.4 {}
N 1200 860 1200 890 {}
N 1640 860 1640 890 {}
N 1240 860 1600 860 {}
N 1200 490 1200 830 {}
N 1640 490 1640 830 {}
N 1640 800 1580 800 {}
N 1580 800 1580 860 {}
N 1840 650 1840 680 {}
N 1840 680 1640 680 {}
C {devices/lab_wire.sym} 1760 680 0 0 {name=l13 lab=N1}
N 1200 890 1200 920 {}
C {devices/lab_pin.sym} 1200 920 0 1 {name=l14 lab=VSSA}
N 1640 890 1640 920 {}
C {devices/lab_pin.sym} 1640 920 0 0 {name=l15 lab=VSSA}
T {matched to MN1} 1190 888 0 1 0.2 0.2 {}
T {lvt keeps MA1 saturated
with CH at 0.18 V at ff} 1650 888 0 0 0.2 0.2 {}
N 2140 650 2140 720 {}
T {Input switches} 600 290 0 0 0.4 0.4 {}
N 620 400 920 400 {}
N 620 460 920 460 {}
N 620 430 680 430 {}
C {devices/lab_pin.sym} 680 430 0 1 {name=l16 lab=VSSA}
N 920 430 860 430 {}
C {devices/lab_pin.sym} 860 430 0 0 {name=l17 lab=VDDA}
N 100 340 750 340 {}
N 750 340 750 400 {}
N 920 460 1160 460 {}
N 580 430 550 430 {}
C {devices/lab_pin.sym} 550 430 0 0 {name=l18 lab=OPEN}
N 960 430 990 430 {}
C {devices/lab_pin.sym} 990 430 0 1 {name=l19 lab=OPENB}
C {devices/lab_wire.sym} 1060 460 0 0 {name=l20 lab=INN}
N 620 600 920 600 {}
N 620 660 920 660 {}
N 620 630 680 630 {}
C {devices/lab_pin.sym} 680 630 0 1 {name=l21 lab=VSSA}
N 920 630 860 630 {}
C {devices/lab_pin.sym} 860 630 0 0 {name=l22 lab=VDDA}
N 620 460 620 600 {}
N 920 660 920 1240 {}
N 580 630 550 630 {}
C {devices/lab_pin.sym} 550 630 0 0 {name=l23 lab=OPENB}
N 960 630 990 630 {}
C {devices/lab_pin.sym} 990 630 0 1 {name=l24 lab=OPEN}
T {switch, small for low
injection} 630 475 0 0 0.2 0.2 {}
T {pair of TINPN} 930 475 0 0 0.2 0.2 {}
T {INN never floats, wide
because it drives the MA2
gate in hold} 630 675 0 0 0.2 0.2 {}
T {pair of TINON} 930 675 0 0 0.2 0.2 {}
N 300 340 300 1300 {}
T {Output routing} 2440 660 0 0 0.4 0.4 {}
N 1200 720 3120 720 {}
C {devices/lab_wire.sym} 2240 720 0 0 {name=l25 lab=O}
N 2320 840 2320 870 {}
N 2320 810 2320 720 {}
N 2280 840 2250 840 {}
C {devices/lab_pin.sym} 2250 840 0 0 {name=l26 lab=CLEAR}
N 2320 870 2320 900 {}
C {devices/lab_pin.sym} 2320 900 0 0 {name=l27 lab=VSSA}
T {empties O before
it meets SG} 2330 880 0 0 0.2 0.2 {}
N 2520 810 2820 810 {}
N 2520 870 2820 870 {}
N 2520 840 2580 840 {}
C {devices/lab_pin.sym} 2580 840 0 1 {name=l28 lab=VSSA}
N 2820 840 2760 840 {}
C {devices/lab_pin.sym} 2760 840 0 0 {name=l29 lab=VDDA}
N 2520 810 2520 720 {}
N 2520 870 2520 1240 {}
N 2480 840 2450 840 {}
C {devices/lab_pin.sym} 2450 840 0 0 {name=l30 lab=FOL}
N 2860 840 2890 840 {}
C {devices/lab_pin.sym} 2890 840 0 1 {name=l31 lab=TRK}
T {follower output in hold and reset, wide
so its pole with the 2 pF load stays
clear of crossover at 0.8 V at ss} 2530 885 0 0 0.2 0.2 {}
T {pair of TOUTN} 2830 885 0 0 0.2 0.2 {}
N 3120 810 3420 810 {}
N 3120 870 3420 870 {}
N 3120 840 3180 840 {}
C {devices/lab_pin.sym} 3180 840 0 1 {name=l32 lab=VSSA}
N 3420 840 3360 840 {}
C {devices/lab_pin.sym} 3360 840 0 0 {name=l33 lab=VDDA}
N 3120 810 3120 720 {}
N 3080 840 3050 840 {}
C {devices/lab_pin.sym} 3050 840 0 0 {name=l34 lab=TRKD}
N 3460 840 3490 840 {}
C {devices/lab_pin.sym} 3490 840 0 1 {name=l35 lab=TRKDB}
T {amplifier to the sink
gate in track} 3130 885 0 0 0.2 0.2 {}
T {pair of TSGN} 3430 885 0 0 0.2 0.2 {}
T {One-way sink} 3660 780 0 0 0.4 0.4 {}
N 3420 870 4220 870 {}
N 4220 870 4220 970 {}
C {devices/lab_wire.sym} 3580 870 0 0 {name=l36 lab=SG}
N 3640 970 3640 1000 {}
N 3900 970 3900 1000 {}
N 4160 970 4160 1000 {}
N 4420 1110 4420 1140 {}
N 3640 940 3640 870 {}
N 3640 1000 3640 1030 {}
C {devices/lab_pin.sym} 3640 1030 0 0 {name=l37 lab=VSSA}
N 3900 940 3900 870 {}
N 3900 1000 3900 1030 {}
C {devices/lab_pin.sym} 3900 1030 0 0 {name=l38 lab=VSSA}
N 4160 940 4160 870 {}
N 4160 1000 4160 1030 {}
C {devices/lab_pin.sym} 4160 1030 0 1 {name=l39 lab=VSSA}
N 3600 970 3570 970 {}
C {devices/lab_pin.sym} 3570 970 0 0 {name=l40 lab=KILL}
N 3860 970 3830 970 {}
C {devices/lab_pin.sym} 3830 970 0 0 {name=l41 lab=ARMN}
N 4200 970 4380 970 {}
N 4420 970 4510 970 {}
C {devices/lab_pin.sym} 4510 970 0 1 {name=l42 lab=VSSA}
N 4420 1000 4420 1080 {}
N 4380 1110 4350 1110 {}
C {devices/lab_pin.sym} 4350 1110 0 0 {name=l43 lab=SINKON}
N 4420 1140 4420 1170 {}
C {devices/lab_pin.sym} 4420 1170 0 0 {name=l44 lab=VSSA}
N 4420 940 4420 460 {}
T {holds the sink gate
at VSSA outside
track} 3650 998 0 0 0.2 0.2 {}
T {about 40 nA pull-
down holds the idle
sink gate low} 3910 998 0 0 0.2 0.2 {}
T {diode, ratio 1/3 holds
the margin at 30 nA,
lvt so O reaches it
with INP at 0.18 V} 4150 998 0 1 0.2 0.2 {}
T {sink, 3 uA at 0.2 V
overdrive, lvt as MD} 4430 998 0 0 0.2 0.2 {}
T {off while the sink is
idle, so idle track
leaks through a stack} 4430 1138 0 0 0.2 0.2 {}
N 4740 1110 5040 1110 {}
N 4740 1170 5040 1170 {}
N 4740 1140 4800 1140 {}
C {devices/lab_pin.sym} 4800 1140 0 1 {name=l45 lab=VSSA}
N 5040 1140 4980 1140 {}
C {devices/lab_pin.sym} 4980 1140 0 0 {name=l46 lab=VDDA}
N 4420 1040 4740 1040 {}
N 4740 1040 4740 1110 {}
C {devices/lab_wire.sym} 4700 1040 0 0 {name=l47 lab=MID}
N 4740 1170 4740 1240 {}
N 4700 1140 4670 1140 {}
C {devices/lab_pin.sym} 4670 1140 0 0 {name=l48 lab=FOL}
N 5080 1140 5110 1140 {}
C {devices/lab_pin.sym} 5110 1140 0 1 {name=l49 lab=TRK}
T {drives the sink middle node from OUT in
hold} 4750 1185 0 0 0.2 0.2 {}
T {pair of TMIDN} 5050 1185 0 0 0.2 0.2 {}
N 1680 460 4420 460 {}
C {devices/lab_wire.sym} 2300 460 0 0 {name=l50 lab=CH}
N 4580 530 4580 460 {}
N 4580 590 4580 620 {}
C {devices/lab_pin.sym} 4580 620 0 0 {name=l51 lab=VSSA}
T {2.25 pF for the
droop budget} 4595 640 0 0 0.2 0.2 {}
T {Push} 4700 -70 0 0 0.4 0.4 {}
N 4780 120 4780 90 {}
N 4780 90 4780 0 {}
N 4740 120 4710 120 {}
C {devices/lab_pin.sym} 4710 120 0 0 {name=l52 lab=IB}
N 4780 360 4870 360 {}
C {devices/lab_pin.sym} 4870 360 0 1 {name=l53 lab=VDDA}
N 4780 150 4780 330 {}
C {devices/lab_wire.sym} 4780 240 0 0 {name=l54 lab=PNODE}
N 4780 390 4780 460 {}
N 4740 360 4710 360 {}
C {devices/lab_pin.sym} 4710 360 0 0 {name=l55 lab=PUSHB}
T {about 70 nA push, so the
track loop nulls CH at a
finite sink current} 4790 148 0 0 0.2 0.2 {}
T {high Vt and L=1: an hvt
switch at L=0.5 leaks 37
nA into CH at ss, 85 C} 4790 388 0 0 0.2 0.2 {}
T {Reset switch} 5480 530 0 0 0.4 0.4 {}
N 5020 530 5320 530 {}
N 5020 590 5320 590 {}
N 5020 560 5080 560 {}
C {devices/lab_pin.sym} 5080 560 0 1 {name=l56 lab=VSSA}
N 5320 560 5260 560 {}
C {devices/lab_pin.sym} 5260 560 0 0 {name=l57 lab=VDDA}
N 5020 530 5020 460 {}
N 4980 560 4950 560 {}
C {devices/lab_pin.sym} 4950 560 0 0 {name=l58 lab=RSW}
N 5360 560 5390 560 {}
C {devices/lab_pin.sym} 5390 560 0 1 {name=l59 lab=RSWB}
T {lvt PMOS settles CH from
VDDA in 0.5 us at ss and
-20 C} 5030 602 0 0 0.2 0.2 {}
T {pair of TR1N} 5330 602 0 0 0.2 0.2 {}
N 4960 770 5260 770 {}
N 4960 830 5260 830 {}
N 4960 800 5020 800 {}
C {devices/lab_pin.sym} 5020 800 0 1 {name=l60 lab=VSSA}
N 5260 800 5200 800 {}
C {devices/lab_pin.sym} 5200 800 0 0 {name=l61 lab=VDDA}
N 5620 770 5920 770 {}
N 5620 830 5920 830 {}
N 5620 800 5680 800 {}
C {devices/lab_pin.sym} 5680 800 0 1 {name=l62 lab=VSSA}
N 5920 800 5860 800 {}
C {devices/lab_pin.sym} 5860 800 0 0 {name=l63 lab=VDDA}
N 5320 590 5320 700 {}
N 5110 700 5770 700 {}
N 5110 700 5110 770 {}
N 5770 700 5770 770 {}
C {devices/lab_wire.sym} 5460 700 0 0 {name=l64 lab=RMID}
N 5260 830 5260 1300 {}
N 5620 830 5620 1240 {}
N 4920 800 4890 800 {}
C {devices/lab_pin.sym} 4890 800 0 0 {name=l65 lab=HOLDB}
N 5300 800 5330 800 {}
C {devices/lab_pin.sym} 5330 800 0 1 {name=l66 lab=HOLD}
N 5580 800 5550 800 {}
C {devices/lab_pin.sym} 5550 800 0 0 {name=l67 lab=GUARD}
N 5960 800 5990 800 {}
C {devices/lab_pin.sym} 5990 800 0 1 {name=l68 lab=GUARDB}
T {sized as TR1, opens only
in hold so INP stays
still when TR1 opens} 4970 845 0 0 0.2 0.2 {}
T {pair of TR2N} 5270 845 0 0 0.2 0.2 {}
T {drives the reset middle
node from OUT in hold} 5630 845 0 0 0.2 0.2 {}
T {pair of TRGN} 5930 845 0 0 0.2 0.2 {}
T {Arming charge} 5960 380 0 0 0.4 0.4 {}
N 6140 530 6140 460 {}
N 4420 460 6140 460 {}
N 6140 560 6230 560 {}
C {devices/lab_pin.sym} 6230 560 0 1 {name=l69 lab=VSSA}
N 6100 560 6070 560 {}
C {devices/lab_pin.sym} 6070 560 0 0 {name=l70 lab=ARM}
N 6140 720 6140 750 {}
N 6360 720 6360 750 {}
N 6360 120 6360 90 {}
N 6140 590 6140 690 {}
C {devices/lab_wire.sym} 6140 650 0 0 {name=l71 lab=ANODE}
N 6180 720 6320 720 {}
N 6140 750 6140 780 {}
C {devices/lab_pin.sym} 6140 780 0 1 {name=l72 lab=VSSA}
N 6360 750 6360 780 {}
C {devices/lab_pin.sym} 6360 780 0 0 {name=l73 lab=VSSA}
N 6360 90 6360 0 {}
N 100 0 6360 0 {}
N 6320 120 6290 120 {}
C {devices/lab_pin.sym} 6290 120 0 0 {name=l74 lab=IB}
N 6360 150 6360 690 {}
N 6300 720 6300 660 {}
N 6300 660 6360 660 {}
C {devices/lab_wire.sym} 6360 400 0 0 {name=l75 lab=ARMN}
T {small switch, little
injection onto CH} 6150 588 0 0 0.2 0.2 {}
T {0.9 of the diode, sets
the arming threshold} 6130 748 0 1 0.2 0.2 {}
T {diode, same L as MNA} 6370 748 0 0 0.2 0.2 {}
T {about 120 nA from
IB, long for
matching} 6370 148 0 0 0.2 0.2 {}
T {Peak comparator} 3620 1730 0 0 0.4 0.4 {}
N 3510 870 3510 1380 {}
N 3510 1380 3580 1380 {}
N 3580 1380 3580 1620 {}
N 3760 1480 3760 1450 {}
N 3760 1620 3760 1650 {}
N 4040 1480 4040 1450 {}
N 4380 1480 4380 1450 {}
N 4380 1620 4380 1650 {}
N 3760 1450 3760 1420 {}
C {devices/lab_pin.sym} 3760 1420 0 1 {name=l76 lab=VDDA}
N 4040 1450 4040 1420 {}
C {devices/lab_pin.sym} 4040 1420 0 0 {name=l77 lab=VDDA}
N 4380 1450 4380 1420 {}
C {devices/lab_pin.sym} 4380 1420 0 0 {name=l78 lab=VDDA}
N 3760 1650 3760 1680 {}
C {devices/lab_pin.sym} 3760 1680 0 0 {name=l79 lab=VSSA}
N 4380 1650 4380 1680 {}
C {devices/lab_pin.sym} 4380 1680 0 0 {name=l80 lab=VSSA}
N 3800 1480 3830 1480 {}
C {devices/lab_pin.sym} 3830 1480 0 1 {name=l81 lab=IB}
N 4000 1480 3970 1480 {}
C {devices/lab_pin.sym} 3970 1480 0 0 {name=l82 lab=PDB}
N 3580 1620 3720 1620 {}
N 3760 1510 3760 1590 {}
N 4040 1510 4040 1550 {}
N 4040 1550 3760 1550 {}
N 4340 1480 4300 1480 {}
N 4300 1480 4300 1620 {}
N 4300 1620 4340 1620 {}
N 4040 1550 4300 1550 {}
N 4380 1510 4380 1590 {}
C {devices/lab_wire.sym} 4260 1550 0 0 {name=l83 lab=X}
N 4380 1550 4520 1550 {}
C {devices/lab_wire.sym} 4460 1550 0 0 {name=l84 lab=XB}
N 4600 1550 6600 1550 {}
N 920 1240 6600 1240 {}
C {devices/lab_wire.sym} 6460 1240 0 0 {name=l85 lab=OUT}
N 300 1300 5260 1300 {}
C {devices/lab_wire.sym} 2000 1300 0 0 {name=l86 lab=INP}
T {ten times the diode
W/L, lvt as MD} 3770 1648 0 0 0.2 0.2 {}
T {about 60 nA, so PEAK
recovers within 0.2 us} 3750 1508 0 1 0.2 0.2 {}
T {PEAK high in power-down,
standard Vt: an lvt device
leaks 100 nA at ff and 85 C} 4050 1420 0 0 0.2 0.2 {}
T {L=0.5 for low leakage} 4390 1508 0 0 0.2 0.2 {}
T {L=0.5 for low leakage} 4390 1648 0 0 0.2 0.2 {}
T {PEAK low while the
sink conducts} 4520 1580 0 0 0.2 0.2 {}
T {Control logic, kit standard cells on VDDA} 100 1680 0 0 0.4 0.4 {}
N 100 1800 260 1800 {}
N 100 1910 500 1910 {}
N 460 2020 460 1950 {}
N 460 1950 500 1950 {}
N 480 2060 480 1990 {}
N 480 1990 500 1990 {}
N 620 1950 720 1950 {}
N 800 1950 900 1950 {}
N 660 1950 660 1850 {}
N 660 1850 1140 1850 {}
N 340 1800 1400 1800 {}
N 1400 1800 1400 1990 {}
N 1400 1990 900 1990 {}
N 1120 1990 1120 1890 {}
N 1120 1890 1140 1890 {}
C {devices/lab_wire.sym} 1300 1800 0 0 {name=l87 lab=PDB}
C {devices/lab_wire.sym} 660 1900 0 0 {name=l88 lab=SELB}
C {devices/lab_wire.sym} 850 1950 0 0 {name=l89 lab=SELA}
N 1020 1970 1060 1970 {}
C {devices/lab_pin.sym} 1060 1970 0 1 {name=l90 lab=STEERA}
N 1260 1870 1300 1870 {}
C {devices/lab_pin.sym} 1300 1870 0 1 {name=l91 lab=STEERB}
T {power-down, active low} 260 1830 0 0 0.2 0.2 {}
T {tail to stage B while the
gate is closed} 150 1942 0 0 0.2 0.2 {}
T {tail steering to stage A} 920 2008 0 0 0.2 0.2 {}
T {tail steering to stage B} 1160 1908 0 0 0.2 0.2 {}
N 100 2020 1500 2020 {}
N 100 2060 1680 2060 {}
N 620 2020 620 2160 {}
N 620 2160 640 2160 {}
N 600 2060 600 2200 {}
N 600 2200 640 2200 {}
T {track or
gate closed} 660 2225 0 0 0.2 0.2 {}
N 760 2180 900 2180 {}
C {devices/lab_pin.sym} 880 2210 0 0 {name=l92 lab=VSSA}
C {devices/lab_wire.sym} 800 2180 0 0 {name=l93 lab=TRK}
N 900 2240 900 2260 {}
N 900 2260 980 2260 {}
N 980 2320 980 2350 {}
C {devices/lab_pin.sym} 980 2350 0 0 {name=l94 lab=VSSA}
T {Track entry delay} 860 2120 0 0 0.4 0.4 {}
T {about 200 kOhm} 1000 2150 0 0 0.2 0.2 {}
T {with RDL, about 70 ns at track
entry, so INP has settled when
TR1 opens} 1000 2330 0 0 0.2 0.2 {}
N 980 2260 1050 2260 {}
C {devices/lab_wire.sym} 1030 2260 0 0 {name=l95 lab=TRKR}
T {end of the track-entry delay} 1050 2218 0 0 0.2 0.2 {}
N 1130 2260 1220 2260 {}
C {devices/lab_wire.sym} 1190 2260 0 0 {name=l96 lab=TRKRB}
N 1190 2020 1190 2180 {}
N 1190 2180 1220 2180 {}
N 1170 2060 1170 2220 {}
N 1170 2220 1220 2220 {}
N 1340 2220 1440 2220 {}
N 1420 2020 1420 2180 {}
N 1420 2180 1440 2180 {}
C {devices/lab_wire.sym} 1395 2220 0 0 {name=l97 lab=TRKD}
N 1620 2060 1620 2180 {}
N 1620 2180 1640 2180 {}
N 1560 2200 1600 2200 {}
N 1600 2200 1600 2220 {}
N 1600 2220 1640 2220 {}
C {devices/lab_wire.sym} 1590 2200 0 0 {name=l98 lab=RLS}
N 1760 2200 1840 2200 {}
C {devices/lab_wire.sym} 1810 2200 0 0 {name=l99 lab=RSWB}
N 1920 2200 1960 2200 {}
C {devices/lab_pin.sym} 1960 2200 0 1 {name=l100 lab=RSW}
T {delayed track} 1250 2280 0 0 0.2 0.2 {}
T {reset switch opens
after the delay} 1660 2245 0 0 0.2 0.2 {}
N 860 2180 860 2940 {}
N 1400 2220 1400 2700 {}
N 420 1910 420 2400 {}
N 420 2400 520 2400 {}
N 600 2400 1040 2400 {}
C {devices/lab_wire.sym} 700 2400 0 0 {name=l101 lab=GATEB}
N 860 2480 900 2480 {}
N 980 2480 1020 2480 {}
N 1020 2480 1020 2440 {}
N 1020 2440 1040 2440 {}
T {follower: hold
or reset} 900 2515 0 0 0.2 0.2 {}
N 1160 2420 1220 2420 {}
C {devices/lab_wire.sym} 1190 2420 0 0 {name=l102 lab=OPEN}
N 1300 2420 1330 2420 {}
C {devices/lab_pin.sym} 1330 2420 0 1 {name=l103 lab=OPENB}
T {INN on INP only
in open track} 1080 2460 0 0 0.2 0.2 {}
N 1020 2480 1020 2540 {}
N 1020 2540 1520 2540 {}
C {devices/lab_wire.sym} 1200 2540 0 0 {name=l104 lab=FOL}
N 1400 2580 1520 2580 {}
N 1640 2560 1680 2560 {}
C {devices/lab_pin.sym} 1680 2560 0 1 {name=l105 lab=CLEAR}
T {discharges O before it
joins the sink gate} 1540 2605 0 0 0.2 0.2 {}
N 1400 2400 1520 2400 {}
N 1600 2400 1640 2400 {}
C {devices/lab_pin.sym} 1640 2400 0 1 {name=l106 lab=TRKDB}
N 1400 2700 1520 2700 {}
N 1520 2740 1490 2740 {}
C {devices/lab_pin.sym} 1490 2740 0 0 {name=l107 lab=PDB}
N 1640 2720 1680 2720 {}
C {devices/lab_pin.sym} 1680 2720 0 1 {name=l108 lab=KILL}
T {sink gate held at
VSSA outside track} 1540 2765 0 0 0.2 0.2 {}
N 400 2060 400 2620 {}
N 400 2620 500 2620 {}
N 100 2800 500 2800 {}
N 620 2640 650 2640 {}
N 650 2640 650 2690 {}
N 650 2690 470 2690 {}
N 470 2690 470 2760 {}
N 470 2760 500 2760 {}
N 620 2780 660 2780 {}
N 660 2780 660 2710 {}
N 660 2710 480 2710 {}
N 480 2710 480 2660 {}
N 480 2660 500 2660 {}
C {devices/lab_wire.sym} 560 2690 0 0 {name=l109 lab=ARMQ}
T {armed latch,
cleared by RESET} 670 2610 0 0 0.2 0.2 {}
T {set by ARM} 520 2825 0 0 0.2 0.2 {}
N 860 2740 940 2740 {}
N 660 2780 940 2780 {}
C {devices/lab_wire.sym} 760 2780 0 0 {name=l110 lab=ARMQB}
N 1060 2760 1160 2760 {}
C {devices/lab_wire.sym} 1110 2760 0 0 {name=l111 lab=PUSH}
N 1240 2760 1270 2760 {}
C {devices/lab_pin.sym} 1270 2760 0 1 {name=l112 lab=PUSHB}
T {push from track
entry to ARM} 960 2800 0 0 0.2 0.2 {}
N 1080 2760 1080 2900 {}
N 1080 2900 1160 2900 {}
N 860 2940 1160 2940 {}
N 1160 2860 1130 2860 {}
C {devices/lab_pin.sym} 1130 2860 0 0 {name=l113 lab=XB}
N 1320 2900 1360 2900 {}
C {devices/lab_pin.sym} 1360 2900 0 1 {name=l114 lab=SINKON}
T {sink stack on while the
comparator sees conduction or
CH is being nulled} 1180 2955 0 0 0.2 0.2 {}
N 1500 2020 1500 1950 {}
N 1500 1950 1580 1950 {}
N 1660 1950 1760 1950 {}
C {devices/lab_wire.sym} 1690 1950 0 0 {name=l115 lab=HOLDB}
N 1680 2060 1680 1990 {}
N 1680 1990 1760 1990 {}
N 1880 1970 1960 1970 {}
C {devices/lab_wire.sym} 1930 1970 0 0 {name=l116 lab=GUARD}
N 2040 1970 2080 1970 {}
C {devices/lab_pin.sym} 2080 1970 0 1 {name=l117 lab=GUARDB}
T {guard from OUT in hold} 1780 2008 0 0 0.2 0.2 {}
