* Bias start-up from a supply ramp and from power-down release

* supply ramp case, PD and RESTORE low
vdda vdda_a 0 pwl(0 0 1u {vdd})
iref_a vdda_a iref_a pwl(0 0 1u 10u)
rpd_a pd_a 0 1k
rrs_a rs_a 0 1k
xbias_a vdda_a 0 iref_a pd_a rs_a ibc_a ib1_a ib2_a ib3_a ibp_a ibh_a vbl_a jp_bias
vc_a vdda_a lc_a 0
xlc_a ibc_a ibc_a lc_a vdda_a sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
v1_a vdda_a l1_a 0
xl1_a ib1_a ib1_a l1_a vdda_a sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
v2_a vdda_a l2_a 0
xl2_a ib2_a ib2_a l2_a vdda_a sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
v3_a vdda_a l3_a 0
xl3_a ib3_a ib3_a l3_a vdda_a sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vp_a vdda_a lp_a 0
xlp_a ibp_a ibp_a lp_a vdda_a sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vh_a lh_a 0 0
xlh_a ibh_a ibh_a lh_a 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cbl_a vbl_a 0 2p

* power-down release case, RESTORE high for 10 us after PD falls
vddb vdda_b 0 {vdd}
iref_b vdda_b iref_b 10u
vpd_b pdd_b 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rpd_b pdd_b pd_b 1k
vrs_b rsd_b 0 pwl(0 0 2u 0 2.002u {vdd} 12u {vdd} 12.002u 0)
rrs_b rsd_b rs_b 1k
xbias_b vdda_b 0 iref_b pd_b rs_b ibc_b ib1_b ib2_b ib3_b ibp_b ibh_b vbl_b jp_bias
vc_b vdda_b lc_b 0
xlc_b ibc_b ibc_b lc_b vdda_b sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
v1_b vdda_b l1_b 0
xl1_b ib1_b ib1_b l1_b vdda_b sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
v2_b vdda_b l2_b 0
xl2_b ib2_b ib2_b l2_b vdda_b sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
v3_b vdda_b l3_b 0
xl3_b ib3_b ib3_b l3_b vdda_b sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vp_b vdda_b lp_b 0
xlp_b ibp_b ibp_b lp_b vdda_b sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vh_b lh_b 0 0
xlh_b ibh_b ibh_b lh_b 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cbl_b vbl_b 0 2p

* copy at the final supply for the reference operating point
vddo vdda_o 0 {vdd}
iref_o vdda_o iref_o 10u
rpd_o pd_o 0 1k
rrs_o rs_o 0 1k
xbias_o vdda_o 0 iref_o pd_o rs_o ibc_o ib1_o ib2_o ib3_o ibp_o ibh_o vbl_o jp_bias
vc_o vdda_o lc_o 0
xlc_o ibc_o ibc_o lc_o vdda_o sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
v1_o vdda_o l1_o 0
xl1_o ib1_o ib1_o l1_o vdda_o sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
v2_o vdda_o l2_o 0
xl2_o ib2_o ib2_o l2_o vdda_o sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
v3_o vdda_o l3_o 0
xl3_o ib3_o ib3_o l3_o vdda_o sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vp_o vdda_o lp_o 0
xlp_o ibp_o ibp_o lp_o vdda_o sky130_fd_pr__pfet_01v8_lvt L=2 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
vh_o lh_o 0 0
xlh_o ibh_o ibh_o lh_o 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cbl_o vbl_o 0 2p

* power-down state at release
.ic v(ib1_b)={vdd} v(ib2_b)={vdd} v(ib3_b)={vdd} v(ibp_b)={vdd} v(ibc_b)={vdd} v(ibh_b)=0 v(vbl_b)=0

.control
set num_threads=1
save i(v1_a) i(v2_a) i(v3_a) i(vp_a) i(vc_a) i(vh_a) i(v1_o) i(v2_o) i(v3_o) i(vp_o) i(vc_o) i(vh_o) i(v1_b) i(v2_b) i(v3_b) i(vp_b) i(vc_b) i(vh_b) v(vbl_a) v(vbl_b) v(vbl_o) v(vdda_o)

* reference operating point, which must be a biased one
op
let ref1 = i(v1_o)
let ref2 = i(v2_o)
let ref3 = i(v3_o)
let refp = i(vp_o)
let refc = i(vc_o)
let refh = i(vh_o)
let refbl = v(vbl_o)
echo "reference: IB_OTA1 $&ref1 IB_OTA2 $&ref2 IB_OTA3 $&ref3 IB_PDH $&refp IB_CSA $&refc IB_HOLD $&refh V_BL $&refbl"
let refok = 1
if abs(ref1 - 10u) > 3u | abs(ref2 - 10u) > 3u | abs(ref3 - 10u) > 3u | abs(refp - 10u) > 3u | abs(refc - 10u) > 3u
  echo "reference operating point is not biased"
  let refok = 0
end
if abs(refbl - 0.49*v(vdda_o)) > 0.03 | refh < 0.5n | refh > 10n
  echo "reference V_BL or IB_HOLD outside its window"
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
let err = abs(i(v3_a)/op1.ref3 - 1)
let last = -1
meas tran last when err=0.02 cross=LAST
if err[n] > 0.02 | last < 0
  let finalerr = err[n]
  echo "IB_OTA3 ramp case: final error $&finalerr, last crossing $&last"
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
echo "ramp case: V_BL off by $&dbl"
if abs(dbl) > 5m
  let ok = 0
end
let err = abs(v(vbl_a)/op1.refbl - 1)
let last = -1
meas tran last when err=0.005 cross=LAST
if last < 0
  let ok = 0
end
let settle = max(settle, last - 1u)

* IB_HOLD relaxes slowly to its sub-nA level once RESTORE falls, so its final value is held to a wide window
let ihend = 0
meas tran ihend find i(vh_a) at=39.5u
let ratio = ihend/op1.refh
echo "ramp case: IB_HOLD at the end $&ratio times its reference"
if ratio < 0.5 | ratio > 10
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
let err = abs(i(v3_b)/op1.ref3 - 1)
let last = -1
meas tran last when err=0.02 cross=LAST
if err[n] > 0.02 | last < 0
  let finalerr = err[n]
  echo "IB_OTA3 release case: final error $&finalerr, last crossing $&last"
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
echo "release case: V_BL off by $&dbl"
if abs(dbl) > 5m
  let ok = 0
end
let err = abs(v(vbl_b)/op1.refbl - 1)
let last = -1
meas tran last when err=0.005 cross=LAST
if last < 0
  let ok = 0
end
let settle = max(settle, last - 2u)

* IB_HOLD relaxes slowly to its sub-nA level once RESTORE falls, so its final value is held to a wide window
let ihend = 0
meas tran ihend find i(vh_b) at=39.5u
let ratio = ihend/op1.refh
echo "release case: IB_HOLD at the end $&ratio times its reference"
if ratio < 0.5 | ratio > 10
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
