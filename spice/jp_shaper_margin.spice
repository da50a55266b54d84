* Jinpeak CR-RC4 shaper with its baseline holder, for the front end with margin

* CR differentiator and SK1
* C_D, R_D and SK1 are solved as one third-order network with a triple pole
* at 1/250 ns, because the CR node's impedance adds to SK1's input resistor.
* Values include the resistors' parasitic capacitance and the OTA's finite
* bandwidth, fitted in ac at tt. OTA_OUT and OUT are separate ports only so
* that a testbench can break the loop between them; jp_shaper_margin ties them.
.subckt jp_shaper_margin_sk1 VDDA VSSA IN CR OTA_OUT OUT REF PD IB
* C_D is 76 units of the size of the amplifier's Cfb, so that C_D/Cf, which
* the count of the reset's copy must equal, holds at every cap corner. A single
* large C_D moved 7 % against Cf between the corners through the edge term.
xcd1 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd2 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd3 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd4 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd5 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd6 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd7 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd8 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd9 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd10 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd11 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd12 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd13 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd14 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd15 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd16 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd17 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd18 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd19 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd20 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd21 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd22 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd23 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd24 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd25 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd26 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd27 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd28 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd29 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd30 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd31 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd32 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd33 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd34 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd35 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd36 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd37 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd38 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd39 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd40 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd41 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd42 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd43 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd44 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd45 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd46 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd47 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd48 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd49 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd50 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd51 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd52 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd53 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd54 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd55 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd56 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd57 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd58 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd59 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd60 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd61 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd62 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd63 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd64 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd65 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd66 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd67 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd68 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd69 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd70 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd71 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd72 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd73 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd74 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd75 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xcd76 CR IN sky130_fd_pr__cap_mim_m3_1 W=4.28 L=4.28 MF=1 m=1
xrd CR REF VSSA sky130_fd_pr__res_high_po W=0.69 L=176.5 mult=1 m=1
xr1 CR mid VSSA sky130_fd_pr__res_high_po W=0.69 L=269.98 mult=1 m=1
xr2 mid inp VSSA sky130_fd_pr__res_high_po W=0.69 L=104.89 mult=1 m=1
xc1 mid OUT sky130_fd_pr__cap_mim_m3_1 W=31.43 L=31.43 MF=1 m=1
xc2 inp VSSA sky130_fd_pr__cap_mim_m3_1 W=45.26 L=45.26 MF=1 m=1
xota VDDA VSSA inp inn OTA_OUT PD IB jp_ota

* gain divider, K1 = 2.45
xrf OUT inn VSSA sky130_fd_pr__res_high_po W=0.69 L=121.85 mult=1 m=1
xrg inn REF VSSA sky130_fd_pr__res_high_po W=0.69 L=83.69 mult=1 m=1
.ends jp_shaper_margin_sk1

* SK2 with R1 = R2 and C1/C2 = 0.452
* K2 sits at 2.38 rather than 2.45 to cancel the Q rise from the OTA's phase
* lag, so the pole pair stays double at 1/250 ns.
.subckt jp_shaper_margin_sk2 VDDA VSSA IN OTA_OUT OUT REF PD IB
xr1 IN mid VSSA sky130_fd_pr__res_high_po W=0.69 L=298.19 mult=1 m=1
xr2 mid inp VSSA sky130_fd_pr__res_high_po W=0.69 L=298.19 mult=1 m=1
xc1 mid OUT sky130_fd_pr__cap_mim_m3_1 W=23.62 L=23.62 MF=1 m=1
xc2 inp VSSA sky130_fd_pr__cap_mim_m3_1 W=35.21 L=35.21 MF=1 m=1
xota VDDA VSSA inp inn OTA_OUT PD IB jp_ota

* gain divider, K2 = 2.38
xrf OUT inn VSSA sky130_fd_pr__res_high_po W=0.69 L=115.3 mult=1 m=1
xrg inn REF VSSA sky130_fd_pr__res_high_po W=0.69 L=83.69 mult=1 m=1
.ends jp_shaper_margin_sk2

* Baseline holder
* A preamplifier with resistor loads drives a slow OTA that integrates the
* output's error against V_BL on CH. A follower copies CH onto REF, the far
* end of R_D and of both gain dividers. The OTA's tail is IB_HOLD divided by
* 19, about 0.1 nA in operation and 2.7 nA while RESTORE is high, which
* settles the OTA's own nodes while CH is still held at V_BL. A faster stage
* in parallel acquires the baseline after the precharge.
.subckt jp_shaper_margin_holder VDDA VSSA SENSE V_BL REF PD IB IB_HOLD
* V_BL and sense filters
xrbl V_BL blf VSSA sky130_fd_pr__res_high_po W=0.35 L=500 mult=1 m=1
xcbl blf VSSA sky130_fd_pr__cap_mim_m3_1 W=45 L=45 MF=1 m=1
xrs SENSE sns VSSA sky130_fd_pr__res_high_po W=0.35 L=500 mult=1 m=1

* preamplifier, gain near 9, tail 0.8 uA from the follower's bias
xmp1t ptail IB VDDA VDDA sky130_fd_pr__pfet_01v8 L=10 W=6.4 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 nrd=0.0453125 nrs=0.0453125 sa=0 sb=0 sd=0 mult=1 m=1
xmp1a gm blf ptail VDDA sky130_fd_pr__pfet_01v8_lvt L=10 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xmp1b gp sns ptail VDDA sky130_fd_pr__pfet_01v8_lvt L=10 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xrla gm VSSA VSSA sky130_fd_pr__res_high_po W=0.35 L=2000 mult=1 m=1
xrlb gp VSSA VSSA sky130_fd_pr__res_high_po W=0.35 L=2000 mult=1 m=1

* clamp of the preamplifier's swing
* A pulse would swing the OTA's tail by 0.6 V, and the charge of that node
* reached CH through the mirror, 0.3 mV a pulse.
xdca gm gm gp VSSA sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xdcb gp gp gm VSSA sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* integrating OTA
xmd IB_HOLD IB_HOLD VSSA VSSA sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xmt tail IB_HOLD VSSA VSSA sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
xm2a na gp tail VSSA sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xm2b ch gm tail VSSA sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xm2la na na VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xm2lb ch na VDDA VDDA sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* CH, 15 pF
xch ch VSSA sky130_fd_pr__cap_mim_m3_1 W=86.6 L=86.6 MF=1 m=1

* follower onto REF
xbuf VDDA VSSA ch REF REF PD IB jp_ota

* precharge of CH to V_BL while PD is high and for about 11 us after it falls
* The loop stays open through the restore, because the amplifier's restore
* sweeps the output, and a loop closed then integrated that sweep onto CH.
* The switches are low-threshold and driven rail to rail by two inverters,
* because at mid-supply a switch on the slowly falling RC node opened early.
xrpd PD pdd VSSA sky130_fd_pr__res_high_po W=0.35 L=2000 mult=1 m=1
xcpd pdd VSSA sky130_fd_pr__cap_mim_m3_1 W=63 L=63 MF=1 m=1
xpid pddb pdd VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
xnid pddb pdd VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
xpie pdde pddb VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
xnie pdde pddb VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
xtgn1 ch pdde tgn VSSA sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
xtgn2 tgn pdde V_BL VSSA sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
xtgp1 ch pddb tgp VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
xtgp2 tgp pddb V_BL VDDA sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1

* power-down: the tail gate to VSSA, the mirror gate a threshold below VDDA,
* near its level in operation, so that it settles within the precharge
* The tail's pull and the precharge switches are stacks of two devices, because
* one short switch leaks about 0.3 nA at ff and 85 C. The mirror's pull is
* far off in operation, with its gate 1.2 V below its source.
xpdt1 IB_HOLD PD pdt VSSA sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
xpdt2 pdt PD VSSA VSSA sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
xpdm VDDA PD na VSSA sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1

* fast acquisition for 29 to 43 us after PD falls
* The window ends before the first pulse of the function testbench at 48 us,
* because a pulse inside it pulls CH by up to 2.5 mV/us.
* A second pair senses the output with gain one, so that an error of 40 mV
* does not saturate it, and its 38 nA tail slews CH at 2.5 mV/us. Its loop
* crosses at 8 to 9 kHz. It cannot be faster, because REF reaches OUT through
* the gain dividers inverted above about 30 kHz. The stage is joined to CH
* through a T switch whose middle goes to V_BL afterwards, so that the idle
* stage neither kicks nor leaks onto CH. The cascoded mirror keeps both
* halves at the same drain voltage, which leaves under 1 mV of offset
* between the two loops.
xrpw PD pdw VSSA sky130_fd_pr__res_high_po W=0.35 L=4500 mult=1 m=1
xcpw pdw VSSA sky130_fd_pr__cap_mim_m3_1 W=63 L=63 MF=1 m=1

* fast charge of both delays when PD rises
* Without it the delay nodes crossed mid-supply for tens of microseconds
* after power-down, and the inverters on them drew supply current then.
xpin pdn PD VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
xnin pdn PD VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
xpcd pdd pdn VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
xpcw pdw pdn VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
xpiw pdwb pdw VDDA VDDA sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
xniw pdwb pdw VSSA VSSA sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
xpwe pdwe pdwb VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
xnwe pdwe pdwb VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1

* tail, off in power-down and after the window
xfsp fs1 PD VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xfsw fs2 pdwb fs1 VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xft ftail IB fs2 VDDA sky130_fd_pr__pfet_01v8 L=16 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1

* pair and mirror
xfa fd blf ftail VDDA sky130_fd_pr__pfet_01v8_lvt L=10 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xfb fo sns ftail VDDA sky130_fd_pr__pfet_01v8_lvt L=10 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
xfla fm fm VSSA VSSA sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xflb fn fm VSSA VSSA sky130_fd_pr__nfet_01v8 L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xfca fd fd fm VSSA sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xfcb fo fd fn VSSA sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* T switch onto CH
xfo1 fo pdwe fom VSSA sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
xfo2 fom pdwe ch VSSA sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
xfo3 fom pdwb V_BL VSSA sky130_fd_pr__nfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
.ends jp_shaper_margin_holder

* PZ carries the reset copy's current into the CR node beside C_D
.subckt jp_shaper_margin VDDA VSSA IN PZ OUT V_BL PD IB1 IB2 IB3 IB_HOLD
xsk1 VDDA VSSA IN PZ sk1_out sk1_out ref PD IB1 jp_shaper_margin_sk1
xsk2 VDDA VSSA sk1_out sk2_out sk2_out ref PD IB2 jp_shaper_margin_sk2

* output filter, 5 MHz
* It takes the wideband noise of SK2's OTA and gain divider, which reaches
* tens of MHz, off the output. It delays the peak by about 40 ns.
xro sk2_out OUT VSSA sky130_fd_pr__res_high_po W=0.69 L=21 mult=1 m=1
xco OUT VSSA sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1 m=1
xhold VDDA VSSA OUT V_BL ref PD IB3 IB_HOLD jp_shaper_margin_holder
.ends jp_shaper_margin
