v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Peak detect and hold core} 200 -100 0 0 0.6 0.6 {}
T {Track entry delay} 160 1590 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 200 1700 0 0 {name=RDL W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 1670 0 1 {name=l145 lab=TRK}
C {devices/lab_pin.sym} 200 1730 0 1 {name=l146 lab=TRKR}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l147 lab=VSSA}
T {about 200 kOhm} 240 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1700 0 0 {name=CDL model=cap_mim_m3_1 W=17.3 L=17.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1670 0 1 {name=l148 lab=TRKR}
C {devices/lab_pin.sym} 600 1730 0 1 {name=l149 lab=VSSA}
T {with RDL, about 70 ns at track entry, so INP has settled when TR1 opens} 640 1740 0 0 0.2 0.2 {}
T {Bias and tail} 160 2840 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2950 0 0 {name=MPB L=1 W=80 nf=1 mult=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 2980 0 1 {name=l246 lab=IB}
C {devices/lab_pin.sym} 180 2950 0 0 {name=l247 lab=IB}
C {devices/lab_pin.sym} 220 2920 0 1 {name=l248 lab=VDDA}
C {devices/lab_pin.sym} 220 2950 0 1 {name=l249 lab=VDDA}
T {W/L=80 for a low tail Vdsat at 1.62 V} 240 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2950 0 0 {name=MPBX L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2980 0 1 {name=l250 lab=IB}
C {devices/lab_pin.sym} 580 2950 0 0 {name=l251 lab=PDB}
C {devices/lab_pin.sym} 620 2920 0 1 {name=l252 lab=VDDA}
C {devices/lab_pin.sym} 620 2950 0 1 {name=l253 lab=VDDA}
T {mirror off in power-down, standard Vt for low leakage} 640 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2950 0 0 {name=MPT L=1 W=320 nf=1 mult=1 ad=92.8 as=92.8 pd=640.58 ps=640.58 nrd=0.0009 nrs=0.0009 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 2980 0 1 {name=l254 lab=TAIL}
C {devices/lab_pin.sym} 980 2950 0 0 {name=l255 lab=IB}
C {devices/lab_pin.sym} 1020 2920 0 1 {name=l256 lab=VDDA}
C {devices/lab_pin.sym} 1020 2950 0 1 {name=l257 lab=VDDA}
T {tail 40 uA} 1040 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 3200 0 0 {name=MSWA L=1 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 3230 0 1 {name=l290 lab=CSA}
C {devices/lab_pin.sym} 1380 3200 0 0 {name=l291 lab=STEERA}
C {devices/lab_pin.sym} 1420 3170 0 1 {name=l292 lab=TAIL}
C {devices/lab_pin.sym} 1420 3200 0 1 {name=l293 lab=VDDA}
T {tail to stage A, L=1 for low leakage} 1440 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 3200 0 0 {name=MSWB L=1 W=40 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 3230 0 1 {name=l294 lab=CSB}
C {devices/lab_pin.sym} 1780 3200 0 0 {name=l295 lab=STEERB}
C {devices/lab_pin.sym} 1820 3170 0 1 {name=l296 lab=TAIL}
C {devices/lab_pin.sym} 1820 3200 0 1 {name=l297 lab=VDDA}
T {tail to stage B} 1840 3240 0 0 0.2 0.2 {}
T {Stage A} 160 3590 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 3700 0 0 {name=MA1 L=4 W=200 nf=1 mult=1 ad=58 as=58 pd=400.58 ps=400.58 nrd=0.0014 nrs=0.0014 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 3730 0 1 {name=l298 lab=N1}
C {devices/lab_pin.sym} 180 3700 0 0 {name=l299 lab=CH}
C {devices/lab_pin.sym} 220 3670 0 1 {name=l300 lab=CSA}
C {devices/lab_pin.sym} 220 3700 0 1 {name=l301 lab=VDDA}
T {800 um2 for 0.55 mV offset sigma, body on VDDA lifts CSA above N1 with CH at 0.18 V at ff} 240 3740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 3700 0 0 {name=MA2 L=4 W=200 nf=1 mult=1 ad=58 as=58 pd=400.58 ps=400.58 nrd=0.0014 nrs=0.0014 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 3730 0 1 {name=l302 lab=O}
C {devices/lab_pin.sym} 580 3700 0 0 {name=l303 lab=INN}
C {devices/lab_pin.sym} 620 3670 0 1 {name=l304 lab=CSA}
C {devices/lab_pin.sym} 620 3700 0 1 {name=l305 lab=VDDA}
T {matched to MA1} 640 3740 0 0 0.2 0.2 {}
T {Stage B} 160 4090 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 4200 0 0 {name=MB1 L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 4230 0 1 {name=l309 lab=N1}
C {devices/lab_pin.sym} 180 4200 0 0 {name=l310 lab=VSSA}
C {devices/lab_pin.sym} 220 4170 0 1 {name=l311 lab=CSB}
C {devices/lab_pin.sym} 220 4200 0 1 {name=l312 lab=CSB}
T {gate at VSSA takes the whole tail, output low} 240 4240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 4200 0 0 {name=MB2 L=1 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 4230 0 1 {name=l313 lab=O}
C {devices/lab_pin.sym} 580 4200 0 0 {name=l314 lab=VDDA}
C {devices/lab_pin.sym} 620 4170 0 1 {name=l315 lab=CSB}
C {devices/lab_pin.sym} 620 4200 0 1 {name=l316 lab=CSB}
T {gate at VDDA, off} 640 4240 0 0 0.2 0.2 {}
T {Load} 160 4590 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 4700 0 0 {name=MN1 L=4 W=64 nf=1 mult=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 4670 0 1 {name=l317 lab=N1}
C {devices/lab_pin.sym} 180 4700 0 0 {name=l318 lab=N1}
C {devices/lab_pin.sym} 220 4730 0 1 {name=l319 lab=VSSA}
C {devices/lab_pin.sym} 220 4700 0 1 {name=l320 lab=VSSA}
T {lvt keeps MA1 saturated with CH at 0.18 V at ff} 240 4740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 4700 0 0 {name=MN4 L=4 W=64 nf=1 mult=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 4670 0 1 {name=l321 lab=O}
C {devices/lab_pin.sym} 580 4700 0 0 {name=l322 lab=N1}
C {devices/lab_pin.sym} 620 4730 0 1 {name=l323 lab=VSSA}
C {devices/lab_pin.sym} 620 4700 0 1 {name=l324 lab=VSSA}
T {matched to MN1} 640 4740 0 0 0.2 0.2 {}
T {Output routing} 160 5090 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 5200 0 0 {name=TSGN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 5170 0 1 {name=l325 lab=O}
C {devices/lab_pin.sym} 180 5200 0 0 {name=l326 lab=TRKD}
C {devices/lab_pin.sym} 220 5230 0 1 {name=l327 lab=SG}
C {devices/lab_pin.sym} 220 5200 0 1 {name=l328 lab=VSSA}
T {amplifier to the sink gate in track} 240 5240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 5200 0 0 {name=TSGP L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 5230 0 1 {name=l329 lab=O}
C {devices/lab_pin.sym} 580 5200 0 0 {name=l330 lab=TRKDB}
C {devices/lab_pin.sym} 620 5170 0 1 {name=l331 lab=SG}
C {devices/lab_pin.sym} 620 5200 0 1 {name=l332 lab=VDDA}
T {pair of TSGN} 640 5240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 5200 0 0 {name=MOP L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 5170 0 1 {name=l333 lab=O}
C {devices/lab_pin.sym} 980 5200 0 0 {name=l334 lab=CLEAR}
C {devices/lab_pin.sym} 1020 5230 0 1 {name=l335 lab=VSSA}
C {devices/lab_pin.sym} 1020 5200 0 1 {name=l336 lab=VSSA}
T {empties O before it meets SG} 1040 5240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 5200 0 0 {name=TOUTN L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 5170 0 1 {name=l337 lab=O}
C {devices/lab_pin.sym} 1380 5200 0 0 {name=l338 lab=FOL}
C {devices/lab_pin.sym} 1420 5230 0 1 {name=l339 lab=OUT}
C {devices/lab_pin.sym} 1420 5200 0 1 {name=l340 lab=VSSA}
T {follower output in hold and reset, wide so its pole with the 2 pF load stays clear of crossover at 0.8 V at ss} 1440 5240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 5200 0 0 {name=TOUTP L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 5230 0 1 {name=l341 lab=O}
C {devices/lab_pin.sym} 1780 5200 0 0 {name=l342 lab=TRK}
C {devices/lab_pin.sym} 1820 5170 0 1 {name=l343 lab=OUT}
C {devices/lab_pin.sym} 1820 5200 0 1 {name=l344 lab=VDDA}
T {pair of TOUTN} 1840 5240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 5200 0 0 {name=TINPN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 5170 0 1 {name=l345 lab=INP}
C {devices/lab_pin.sym} 2180 5200 0 0 {name=l346 lab=OPEN}
C {devices/lab_pin.sym} 2220 5230 0 1 {name=l347 lab=INN}
C {devices/lab_pin.sym} 2220 5200 0 1 {name=l348 lab=VSSA}
T {switch, small for low injection} 2240 5240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 5200 0 0 {name=TINPP L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 5230 0 1 {name=l349 lab=INP}
C {devices/lab_pin.sym} 2580 5200 0 0 {name=l350 lab=OPENB}
C {devices/lab_pin.sym} 2620 5170 0 1 {name=l351 lab=INN}
C {devices/lab_pin.sym} 2620 5200 0 1 {name=l352 lab=VDDA}
T {pair of TINPN} 2640 5240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 5200 0 0 {name=TINON L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 5170 0 1 {name=l353 lab=OUT}
C {devices/lab_pin.sym} 2980 5200 0 0 {name=l354 lab=OPENB}
C {devices/lab_pin.sym} 3020 5230 0 1 {name=l355 lab=INN}
C {devices/lab_pin.sym} 3020 5200 0 1 {name=l356 lab=VSSA}
T {INN never floats, wide because it drives the MA2 gate in hold} 3040 5240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 5450 0 0 {name=TINOP L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 5480 0 1 {name=l357 lab=OUT}
C {devices/lab_pin.sym} 180 5450 0 0 {name=l358 lab=OPEN}
C {devices/lab_pin.sym} 220 5420 0 1 {name=l359 lab=INN}
C {devices/lab_pin.sym} 220 5450 0 1 {name=l360 lab=VDDA}
T {pair of TINON} 240 5490 0 0 0.2 0.2 {}
T {One-way sink} 160 5840 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 5950 0 0 {name=MD L=2 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 5920 0 1 {name=l361 lab=SG}
C {devices/lab_pin.sym} 180 5950 0 0 {name=l362 lab=SG}
C {devices/lab_pin.sym} 220 5980 0 1 {name=l363 lab=VSSA}
C {devices/lab_pin.sym} 220 5950 0 1 {name=l364 lab=VSSA}
T {diode, ratio 1/3 holds the margin at 30 nA, lvt so O reaches it with INP at 0.18 V} 240 5990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 5950 0 0 {name=MS1 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 5920 0 1 {name=l365 lab=CH}
C {devices/lab_pin.sym} 580 5950 0 0 {name=l366 lab=SG}
C {devices/lab_pin.sym} 620 5980 0 1 {name=l367 lab=MID}
C {devices/lab_pin.sym} 620 5950 0 1 {name=l368 lab=VSSA}
T {sink, 3 uA at 0.2 V overdrive, lvt as MD} 640 5990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 5950 0 0 {name=MS2 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 5920 0 1 {name=l369 lab=MID}
C {devices/lab_pin.sym} 980 5950 0 0 {name=l370 lab=SINKON}
C {devices/lab_pin.sym} 1020 5980 0 1 {name=l371 lab=VSSA}
C {devices/lab_pin.sym} 1020 5950 0 1 {name=l372 lab=VSSA}
T {off while the sink is idle, so idle track leaks through a stack} 1040 5990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 5950 0 0 {name=TMIDN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 5920 0 1 {name=l373 lab=MID}
C {devices/lab_pin.sym} 1380 5950 0 0 {name=l374 lab=FOL}
C {devices/lab_pin.sym} 1420 5980 0 1 {name=l375 lab=OUT}
C {devices/lab_pin.sym} 1420 5950 0 1 {name=l376 lab=VSSA}
T {drives the sink middle node from OUT in hold} 1440 5990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 5950 0 0 {name=TMIDP L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 5980 0 1 {name=l377 lab=MID}
C {devices/lab_pin.sym} 1780 5950 0 0 {name=l378 lab=TRK}
C {devices/lab_pin.sym} 1820 5920 0 1 {name=l379 lab=OUT}
C {devices/lab_pin.sym} 1820 5950 0 1 {name=l380 lab=VDDA}
T {pair of TMIDN} 1840 5990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 5950 0 0 {name=MSG L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 5920 0 1 {name=l381 lab=SG}
C {devices/lab_pin.sym} 2180 5950 0 0 {name=l382 lab=KILL}
C {devices/lab_pin.sym} 2220 5980 0 1 {name=l383 lab=VSSA}
C {devices/lab_pin.sym} 2220 5950 0 1 {name=l384 lab=VSSA}
T {holds the sink gate at VSSA outside track} 2240 5990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 5950 0 0 {name=CH model=cap_mim_m3_1 W=33.5 L=33.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 5920 0 1 {name=l385 lab=CH}
C {devices/lab_pin.sym} 2600 5980 0 1 {name=l386 lab=VSSA}
T {CH 2.25 pF: droop budget} 2640 5990 0 0 0.2 0.2 {}
T {Reset switch} 160 6340 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 6450 0 0 {name=TR1N L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 6420 0 1 {name=l387 lab=CH}
C {devices/lab_pin.sym} 180 6450 0 0 {name=l388 lab=RSW}
C {devices/lab_pin.sym} 220 6480 0 1 {name=l389 lab=RMID}
C {devices/lab_pin.sym} 220 6450 0 1 {name=l390 lab=VSSA}
T {lvt PMOS settles CH from VDDA in 0.5 us at ss and -20 C} 240 6490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 6450 0 0 {name=TR1P L=0.35 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 6480 0 1 {name=l391 lab=CH}
C {devices/lab_pin.sym} 580 6450 0 0 {name=l392 lab=RSWB}
C {devices/lab_pin.sym} 620 6420 0 1 {name=l393 lab=RMID}
C {devices/lab_pin.sym} 620 6450 0 1 {name=l394 lab=VDDA}
T {pair of TR1N} 640 6490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 6450 0 0 {name=TR2N L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 6420 0 1 {name=l395 lab=RMID}
C {devices/lab_pin.sym} 980 6450 0 0 {name=l396 lab=HOLDB}
C {devices/lab_pin.sym} 1020 6480 0 1 {name=l397 lab=INP}
C {devices/lab_pin.sym} 1020 6450 0 1 {name=l398 lab=VSSA}
T {sized as TR1, opens only in hold so INP stays still when TR1 opens} 1040 6490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 6450 0 0 {name=TR2P L=0.35 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 6480 0 1 {name=l399 lab=RMID}
C {devices/lab_pin.sym} 1380 6450 0 0 {name=l400 lab=HOLD}
C {devices/lab_pin.sym} 1420 6420 0 1 {name=l401 lab=INP}
C {devices/lab_pin.sym} 1420 6450 0 1 {name=l402 lab=VDDA}
T {pair of TR2N} 1440 6490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 6450 0 0 {name=TRGN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 6420 0 1 {name=l403 lab=RMID}
C {devices/lab_pin.sym} 1780 6450 0 0 {name=l404 lab=GUARD}
C {devices/lab_pin.sym} 1820 6480 0 1 {name=l405 lab=OUT}
C {devices/lab_pin.sym} 1820 6450 0 1 {name=l406 lab=VSSA}
T {drives the reset middle node from OUT in hold} 1840 6490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 6450 0 0 {name=TRGP L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 6480 0 1 {name=l407 lab=RMID}
C {devices/lab_pin.sym} 2180 6450 0 0 {name=l408 lab=GUARDB}
C {devices/lab_pin.sym} 2220 6420 0 1 {name=l409 lab=OUT}
C {devices/lab_pin.sym} 2220 6450 0 1 {name=l410 lab=VDDA}
T {pair of TRGN} 2240 6490 0 0 0.2 0.2 {}
T {Peak comparator} 160 6840 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 6950 0 0 {name=MCR L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 6920 0 1 {name=l411 lab=X}
C {devices/lab_pin.sym} 180 6950 0 0 {name=l412 lab=SG}
C {devices/lab_pin.sym} 220 6980 0 1 {name=l413 lab=VSSA}
C {devices/lab_pin.sym} 220 6950 0 1 {name=l414 lab=VSSA}
T {ten times the diode W/L, lvt as MD} 240 6990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 6950 0 0 {name=MCL L=2.6 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 6980 0 1 {name=l415 lab=X}
C {devices/lab_pin.sym} 580 6950 0 0 {name=l416 lab=IB}
C {devices/lab_pin.sym} 620 6920 0 1 {name=l417 lab=VDDA}
C {devices/lab_pin.sym} 620 6950 0 1 {name=l418 lab=VDDA}
T {about 60 nA, so PEAK recovers within 0.2 us} 640 6990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 6950 0 0 {name=MCX L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 6980 0 1 {name=l419 lab=X}
C {devices/lab_pin.sym} 980 6950 0 0 {name=l420 lab=PDB}
C {devices/lab_pin.sym} 1020 6920 0 1 {name=l421 lab=VDDA}
C {devices/lab_pin.sym} 1020 6950 0 1 {name=l422 lab=VDDA}
T {PEAK high in power-down, standard Vt: an lvt device leaks 100 nA at ff and 85 C} 1040 6990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 6950 0 0 {name=IC1N L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 6920 0 1 {name=l423 lab=XB}
C {devices/lab_pin.sym} 1380 6950 0 0 {name=l424 lab=X}
C {devices/lab_pin.sym} 1420 6980 0 1 {name=l425 lab=VSSA}
C {devices/lab_pin.sym} 1420 6950 0 1 {name=l426 lab=VSSA}
T {L=0.5 for low leakage} 1440 6990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 6950 0 0 {name=IC1P L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 6980 0 1 {name=l427 lab=XB}
C {devices/lab_pin.sym} 1780 6950 0 0 {name=l428 lab=X}
C {devices/lab_pin.sym} 1820 6920 0 1 {name=l429 lab=VDDA}
C {devices/lab_pin.sym} 1820 6950 0 1 {name=l430 lab=VDDA}
T {L=0.5 for low leakage} 1840 6990 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 200 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -200 240 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -200 280 0 0 {name=p3 lab=INP}
C {devices/opin.sym} -200 320 0 0 {name=p4 lab=OUT}
C {devices/ipin.sym} -200 360 0 0 {name=p5 lab=GATE}
C {devices/ipin.sym} -200 400 0 0 {name=p6 lab=HOLD}
C {devices/ipin.sym} -200 440 0 0 {name=p7 lab=RESET}
C {devices/ipin.sym} -200 600 0 0 {name=p11 lab=ARM}
C {devices/opin.sym} -200 480 0 0 {name=p8 lab=PEAK}
C {devices/ipin.sym} -200 520 0 0 {name=p9 lab=PD}
C {devices/ipin.sym} -200 560 0 0 {name=p10 lab=IB}
T {Ports} -260 130 0 0 0.4 0.4 {}
T {Control logic, kit standard cells on VDDA} 160 90 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 300 250 0 0 {name=XUPD VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 250 0 0 {name=l1001 lab=PD}
C {devices/lab_pin.sym} 340 250 0 1 {name=l1002 lab=PDB}
T {power-down, active low} 340 290 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 750 250 0 0 {name=XUTRK VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 690 230 0 0 {name=l1003 lab=HOLD}
C {devices/lab_pin.sym} 690 270 0 0 {name=l1004 lab=RESET}
C {devices/lab_pin.sym} 810 250 0 1 {name=l1005 lab=TRK}
T {track or gate closed} 790 290 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 250 0 0 {name=XUFOL VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 250 0 0 {name=l1006 lab=TRK}
C {devices/lab_pin.sym} 1240 250 0 1 {name=l1007 lab=FOL}
T {follower: hold or reset} 1240 290 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 1650 250 0 0 {name=XUSELB VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1590 210 0 0 {name=l1008 lab=GATE}
C {devices/lab_pin.sym} 1590 250 0 0 {name=l1009 lab=HOLD}
C {devices/lab_pin.sym} 1590 290 0 0 {name=l1010 lab=RESET}
C {devices/lab_pin.sym} 1710 250 0 1 {name=l1011 lab=SELB}
T {tail to stage B while the gate is closed} 1690 290 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2100 250 0 0 {name=XUSELA VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2060 250 0 0 {name=l1012 lab=SELB}
C {devices/lab_pin.sym} 2140 250 0 1 {name=l1013 lab=SELA}
T {} 2140 290 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2550 250 0 0 {name=XUHOLDB VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2510 250 0 0 {name=l1014 lab=HOLD}
C {devices/lab_pin.sym} 2590 250 0 1 {name=l1015 lab=HOLDB}
T {} 2590 290 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 300 550 0 0 {name=XUGRD VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 530 0 0 {name=l1016 lab=HOLDB}
C {devices/lab_pin.sym} 240 570 0 0 {name=l1017 lab=RESET}
C {devices/lab_pin.sym} 360 550 0 1 {name=l1018 lab=GUARD}
T {guard from OUT in hold} 340 590 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 750 550 0 0 {name=XUGRDB VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 710 550 0 0 {name=l1019 lab=GUARD}
C {devices/lab_pin.sym} 790 550 0 1 {name=l1020 lab=GUARDB}
T {} 790 590 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 550 0 0 {name=XUGATEB VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 550 0 0 {name=l1021 lab=GATE}
C {devices/lab_pin.sym} 1240 550 0 1 {name=l1022 lab=GATEB}
T {} 1240 590 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1650 550 0 0 {name=XUOPEN VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1590 530 0 0 {name=l1023 lab=GATEB}
C {devices/lab_pin.sym} 1590 570 0 0 {name=l1024 lab=FOL}
C {devices/lab_pin.sym} 1710 550 0 1 {name=l1025 lab=OPEN}
T {INN on INP only in open track} 1690 590 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2100 550 0 0 {name=XUOPENB VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2060 550 0 0 {name=l1026 lab=OPEN}
C {devices/lab_pin.sym} 2140 550 0 1 {name=l1027 lab=OPENB}
T {} 2140 590 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 2550 550 0 0 {name=XUKILL VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2490 530 0 0 {name=l1028 lab=TRKD}
C {devices/lab_pin.sym} 2490 570 0 0 {name=l1029 lab=PDB}
C {devices/lab_pin.sym} 2610 550 0 1 {name=l1030 lab=KILL}
T {sink gate held at VSSA outside track} 2590 590 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 300 850 0 0 {name=XUTRKRB VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 850 0 0 {name=l1031 lab=TRKR}
C {devices/lab_pin.sym} 340 850 0 1 {name=l1032 lab=TRKRB}
T {end of the track-entry delay} 340 890 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 750 850 0 0 {name=XUTRKD VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 690 810 0 0 {name=l1033 lab=HOLD}
C {devices/lab_pin.sym} 690 850 0 0 {name=l1034 lab=RESET}
C {devices/lab_pin.sym} 690 890 0 0 {name=l1035 lab=TRKRB}
C {devices/lab_pin.sym} 810 850 0 1 {name=l1036 lab=TRKD}
T {delayed track} 790 890 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1200 850 0 0 {name=XUTRKDB VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 850 0 0 {name=l1037 lab=TRKD}
C {devices/lab_pin.sym} 1240 850 0 1 {name=l1038 lab=TRKDB}
T {} 1240 890 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1650 850 0 0 {name=XUCLEAR VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1590 830 0 0 {name=l1039 lab=FOL}
C {devices/lab_pin.sym} 1590 870 0 0 {name=l1040 lab=TRKD}
C {devices/lab_pin.sym} 1710 850 0 1 {name=l1041 lab=CLEAR}
T {discharges O before it joins the sink gate} 1690 890 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 2100 850 0 0 {name=XURLS VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2040 830 0 0 {name=l1042 lab=HOLD}
C {devices/lab_pin.sym} 2040 870 0 0 {name=l1043 lab=TRKD}
C {devices/lab_pin.sym} 2160 850 0 1 {name=l1044 lab=RLS}
T {} 2140 890 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 2550 850 0 0 {name=XURSWB VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2490 830 0 0 {name=l1045 lab=RESET}
C {devices/lab_pin.sym} 2490 870 0 0 {name=l1046 lab=RLS}
C {devices/lab_pin.sym} 2610 850 0 1 {name=l1047 lab=RSWB}
T {reset switch opens after the delay} 2590 890 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 300 1150 0 0 {name=XURSW VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 1150 0 0 {name=l1048 lab=RSWB}
C {devices/lab_pin.sym} 340 1150 0 1 {name=l1049 lab=RSW}
T {} 340 1190 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 750 1150 0 0 {name=XUSTEERA VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 690 1130 0 0 {name=l1050 lab=SELA}
C {devices/lab_pin.sym} 690 1170 0 0 {name=l1051 lab=PDB}
C {devices/lab_pin.sym} 810 1150 0 1 {name=l1052 lab=STEERA}
T {tail steering to stage A} 790 1190 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1200 1150 0 0 {name=XUSTEERB VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 1130 0 0 {name=l1053 lab=SELB}
C {devices/lab_pin.sym} 1140 1170 0 0 {name=l1054 lab=PDB}
C {devices/lab_pin.sym} 1260 1150 0 1 {name=l1055 lab=STEERB}
T {tail steering to stage B} 1240 1190 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1650 1150 0 0 {name=XUPEAK VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1610 1150 0 0 {name=l1056 lab=XB}
C {devices/lab_pin.sym} 1690 1150 0 1 {name=l1057 lab=PEAK}
T {PEAK low while the sink conducts} 1690 1190 0 0 0.2 0.2 {}
T {Arming charge} 160 1600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1750 0 0 {name=MPA L=5 W=4.6 nf=1 mult=1 ad=1.334 as=1.334 pd=9.78 ps=9.78 nrd=0.063 nrs=0.063 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1780 0 1 {name=l1061 lab=ARMN}
C {devices/lab_pin.sym} 180 1750 0 0 {name=l1062 lab=IB}
C {devices/lab_pin.sym} 220 1720 0 1 {name=l1063 lab=VDDA}
C {devices/lab_pin.sym} 220 1750 0 1 {name=l1064 lab=VDDA}
T {about 120 nA from IB, long for matching} 240 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1750 0 0 {name=MNAD L=8 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1720 0 1 {name=l1065 lab=ARMN}
C {devices/lab_pin.sym} 580 1750 0 0 {name=l1066 lab=ARMN}
C {devices/lab_pin.sym} 620 1780 0 1 {name=l1067 lab=VSSA}
C {devices/lab_pin.sym} 620 1750 0 1 {name=l1068 lab=VSSA}
T {diode, matched to MNA} 640 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1750 0 0 {name=MNA L=8 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1720 0 1 {name=l1069 lab=ANODE}
C {devices/lab_pin.sym} 980 1750 0 0 {name=l1070 lab=ARMN}
C {devices/lab_pin.sym} 1020 1780 0 1 {name=l1071 lab=VSSA}
C {devices/lab_pin.sym} 1020 1750 0 1 {name=l1072 lab=VSSA}
T {arming current, a fixed charge in the ARM pulse} 1040 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1750 0 0 {name=MNAS L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1720 0 1 {name=l1073 lab=CH}
C {devices/lab_pin.sym} 1380 1750 0 0 {name=l1074 lab=ARM}
C {devices/lab_pin.sym} 1420 1780 0 1 {name=l1075 lab=ANODE}
C {devices/lab_pin.sym} 1420 1750 0 1 {name=l1076 lab=VSSA}
T {small switch, little injection onto CH} 1440 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1750 0 0 {name=MSGP L=8 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1720 0 1 {name=l1077 lab=SG}
C {devices/lab_pin.sym} 1780 1750 0 0 {name=l1078 lab=ARMN}
C {devices/lab_pin.sym} 1820 1780 0 1 {name=l1079 lab=VSSA}
C {devices/lab_pin.sym} 1820 1750 0 1 {name=l1080 lab=VSSA}
T {about 40 nA pull-down holds the idle sink gate low} 1840 1790 0 0 0.2 0.2 {}
C {sky130_stdcells/o21a_1.sym} 2100 1150 0 0 {name=XUSINK VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2020 1110 0 0 {name=l2001 lab=XB}
C {devices/lab_pin.sym} 2020 1150 0 0 {name=l2002 lab=PUSH}
C {devices/lab_pin.sym} 2020 1190 0 0 {name=l2003 lab=TRK}
C {devices/lab_pin.sym} 2180 1150 0 1 {name=l2004 lab=SINKON}
T {sink stack on while the comparator sees conduction or CH is being nulled} 2140 1190 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 300 1450 0 0 {name=XUARMQ VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 240 1430 0 0 {name=l2005 lab=RESET}
C {devices/lab_pin.sym} 240 1470 0 0 {name=l2006 lab=ARMQB}
C {devices/lab_pin.sym} 360 1450 0 1 {name=l2007 lab=ARMQ}
T {armed latch, cleared by RESET} 340 1490 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 750 1450 0 0 {name=XUARMQB VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 690 1430 0 0 {name=l2008 lab=ARM}
C {devices/lab_pin.sym} 690 1470 0 0 {name=l2009 lab=ARMQ}
C {devices/lab_pin.sym} 810 1450 0 1 {name=l2010 lab=ARMQB}
T {set by ARM} 790 1490 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 1200 1450 0 0 {name=XUPUSH VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1140 1430 0 0 {name=l2011 lab=TRK}
C {devices/lab_pin.sym} 1140 1470 0 0 {name=l2012 lab=ARMQB}
C {devices/lab_pin.sym} 1260 1450 0 1 {name=l2013 lab=PUSH}
T {push from track entry to ARM} 1240 1490 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1650 1450 0 0 {name=XUPUSHB VGND=VSSA VNB=VSSA VPB=VDDA VPWR=VDDA prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1610 1450 0 0 {name=l2014 lab=PUSH}
C {devices/lab_pin.sym} 1690 1450 0 1 {name=l2015 lab=PUSHB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1750 0 0 {name=MPP L=5 W=2.8 nf=1 mult=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0.1036 nrs=0.1036 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 1780 0 1 {name=l2016 lab=PNODE}
C {devices/lab_pin.sym} 2180 1750 0 0 {name=l2017 lab=IB}
C {devices/lab_pin.sym} 2220 1720 0 1 {name=l2018 lab=VDDA}
C {devices/lab_pin.sym} 2220 1750 0 1 {name=l2019 lab=VDDA}
T {about 70 nA push, so the track loop nulls CH at a finite sink current} 2240 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2600 1750 0 0 {name=MPPS L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 1780 0 1 {name=l2020 lab=CH}
C {devices/lab_pin.sym} 2580 1750 0 0 {name=l2021 lab=PUSHB}
C {devices/lab_pin.sym} 2620 1720 0 1 {name=l2022 lab=PNODE}
C {devices/lab_pin.sym} 2620 1750 0 1 {name=l2023 lab=VDDA}
T {high Vt and L=1: an hvt switch at L=0.5 leaks 37 nA into CH at ss, 85 C} 2640 1790 0 0 0.2 0.2 {}
