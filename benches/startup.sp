* Bias start-up from a supply ramp and from power-down release

* supply ramp case, PD low
vdda vdda_a 0 pwl(0 0 1u {vdd})
iref_a vdda_a iref_a pwl(0 0 1u 10u)
rpd_a pd_a 0 1k
rrs_a rs_a 0 1k
xbias_a vdda_a 0 iref_a pd_a rs_a ibc_a ib1_a ib2_a ibp_a vbl_a vfb_a jp_bias
xcsa_a vdda_a 0 in_a b_a rs_a pd_a ibcm_a vfb_a jp_csa
vc_a ibcm_a ibc_a 0
v1_a vdda_a l1_a 0
xl1_a ib1_a ib1_a l1_a vdda_a sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
v2_a vdda_a l2_a 0
xl2_a ib2_a ib2_a l2_a vdda_a sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vp_a vdda_a lp_a 0
xlp_a ibp_a ibp_a lp_a vdda_a sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
cdet_a in_a 0 5p
ileak_a 0 in_a 50p
rd_a b_a bd_a 30k
cd_a bd_a vbl_a 1p
cbl_a vbl_a 0 2p

* power-down release case, RESTORE high for 10 us after PD falls
vddb vdda_b 0 {vdd}
iref_b vdda_b iref_b 10u
vpd_b pdd_b 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rpd_b pdd_b pd_b 1k
vrs_b rsd_b 0 pwl(0 0 2u 0 2.002u {vdd} 12u {vdd} 12.002u 0)
rrs_b rsd_b rs_b 1k
xbias_b vdda_b 0 iref_b pd_b rs_b ibc_b ib1_b ib2_b ibp_b vbl_b vfb_b jp_bias
xcsa_b vdda_b 0 in_b b_b rs_b pd_b ibcm_b vfb_b jp_csa
vc_b ibcm_b ibc_b 0
v1_b vdda_b l1_b 0
xl1_b ib1_b ib1_b l1_b vdda_b sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
v2_b vdda_b l2_b 0
xl2_b ib2_b ib2_b l2_b vdda_b sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vp_b vdda_b lp_b 0
xlp_b ibp_b ibp_b lp_b vdda_b sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
cdet_b in_b 0 5p
ileak_b 0 in_b 50p
rd_b b_b bd_b 30k
cd_b bd_b vbl_b 1p
cbl_b vbl_b 0 2p

* copy at the final supply for the reference operating point
vddo vdda_o 0 {vdd}
iref_o vdda_o iref_o 10u
rpd_o pd_o 0 1k
rrs_o rs_o 0 1k
xbias_o vdda_o 0 iref_o pd_o rs_o ibc_o ib1_o ib2_o ibp_o vbl_o vfb_o jp_bias
xcsa_o vdda_o 0 in_o b_o rs_o pd_o ibcm_o vfb_o jp_csa
vc_o ibcm_o ibc_o 0
v1_o vdda_o l1_o 0
xl1_o ib1_o ib1_o l1_o vdda_o sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
v2_o vdda_o l2_o 0
xl2_o ib2_o ib2_o l2_o vdda_o sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vp_o vdda_o lp_o 0
xlp_o ibp_o ibp_o lp_o vdda_o sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
cdet_o in_o 0 5p
ileak_o 0 in_o 50p
rd_o b_o bd_o 30k
cd_o bd_o vbl_o 1p
cbl_o vbl_o 0 2p

* power-down state at release
.ic v(vfb_b)=0 v(ib1_b)={vdd} v(ib2_b)={vdd} v(ibp_b)={vdd} v(ibc_b)={vdd} v(in_b)={vdd+0.6}

.control
set num_threads=1
save i(v1_a) i(v2_a) i(vp_a) i(vc_a) i(v1_o) i(v2_o) i(vp_o) i(vc_o) i(v1_b) i(v2_b) i(vp_b) i(vc_b) v(vbl_a) v(vfb_a) v(vbl_b) v(vfb_b) v(vbl_o) v(vfb_o)

* reference operating point, which must be a biased one
op
let ref1 = i(v1_o)
let ref2 = i(v2_o)
let refp = i(vp_o)
let refc = i(vc_o)
let refbl = v(vbl_o)
let reffb = v(vfb_o)
echo "reference: IB_OTA1 $&ref1 IB_OTA2 $&ref2 IB_PDH $&refp IB_CSA $&refc V_BL $&refbl V_FB $&reffb"
let refok = 1
if abs(ref1 - 10u) > 3u | abs(ref2 - 10u) > 3u | abs(refp - 10u) > 3u | abs(refc - 10u) > 3u | abs(refbl - 0.8) > 0.05 | reffb < 0.05
  echo "reference operating point is not biased"
  let refok = 0
end

* ramp case from 1 us, release case from 2 us
tran 10n 40u uic
let ok = op1.refok
let settle = 0
let n = length(time) - 1
let err = abs(i(v1_a)/op1.ref1 - 1)
let last = -1
meas tran last when err=0.02 cross=LAST
if err[n] > 0.02 | last < 0
  let finalerr = err[n]
  echo "IB_OTA1 ramp case: final error $&finalerr, last crossing $&last"
  let ok = 0
end
let settle = max(settle, last - 1u)
let err = abs(i(v2_a)/op1.ref2 - 1)
let last = -1
meas tran last when err=0.02 cross=LAST
if err[n] > 0.02 | last < 0
  let finalerr = err[n]
  echo "IB_OTA2 ramp case: final error $&finalerr, last crossing $&last"
  let ok = 0
end
let settle = max(settle, last - 1u)
let err = abs(i(vp_a)/op1.refp - 1)
let last = -1
meas tran last when err=0.02 cross=LAST
if err[n] > 0.02 | last < 0
  let finalerr = err[n]
  echo "IB_PDH ramp case: final error $&finalerr, last crossing $&last"
  let ok = 0
end
let settle = max(settle, last - 1u)
let err = abs(i(vc_a)/op1.refc - 1)
let last = -1
meas tran last when err=0.02 cross=LAST
if err[n] > 0.02 | last < 0
  let finalerr = err[n]
  echo "IB_CSA ramp case: final error $&finalerr, last crossing $&last"
  let ok = 0
end
let settle = max(settle, last - 1u)
let dbl = v(vbl_a)[n] - op1.refbl
let dfb = v(vfb_a)[n] - op1.reffb
echo "ramp case: V_BL off by $&dbl, V_FB off by $&dfb"
if abs(dbl) > 5m | abs(dfb) > 5m
  let ok = 0
end
let err = abs(i(v1_b)/op1.ref1 - 1)
let last = -1
meas tran last when err=0.02 cross=LAST
if err[n] > 0.02 | last < 0
  let finalerr = err[n]
  echo "IB_OTA1 release case: final error $&finalerr, last crossing $&last"
  let ok = 0
end
let settle = max(settle, last - 2u)
let err = abs(i(v2_b)/op1.ref2 - 1)
let last = -1
meas tran last when err=0.02 cross=LAST
if err[n] > 0.02 | last < 0
  let finalerr = err[n]
  echo "IB_OTA2 release case: final error $&finalerr, last crossing $&last"
  let ok = 0
end
let settle = max(settle, last - 2u)
let err = abs(i(vp_b)/op1.refp - 1)
let last = -1
meas tran last when err=0.02 cross=LAST
if err[n] > 0.02 | last < 0
  let finalerr = err[n]
  echo "IB_PDH release case: final error $&finalerr, last crossing $&last"
  let ok = 0
end
let settle = max(settle, last - 2u)
let err = abs(i(vc_b)/op1.refc - 1)
let last = -1
meas tran last when err=0.02 cross=LAST
if err[n] > 0.02 | last < 0
  let finalerr = err[n]
  echo "IB_CSA release case: final error $&finalerr, last crossing $&last"
  let ok = 0
end
let settle = max(settle, last - 2u)
let dbl = v(vbl_b)[n] - op1.refbl
let dfb = v(vfb_b)[n] - op1.reffb
echo "release case: V_BL off by $&dbl, V_FB off by $&dfb"
if abs(dbl) > 5m | abs(dfb) > 5m
  let ok = 0
end

if ok = 1
  let settle_us = settle*1e6
  echo "settle_us = $&settle_us"
else
  echo "start-up failed"
end
.endc
.end
