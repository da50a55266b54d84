* CSA loop gain and charge gain

* supply, reference and controls
vdd vdda 0 {vdd}
iref vdda iref 10u
rpd pd 0 10k
rrestore restore 0 10k

* bias block with its unused outputs returned to the supply
xbias vdda 0 iref pd restore ib_csa ib_ota1 ib_ota2 ib_pdh vbl vfb jp_bias
vota1 vdda ib_ota1 0
vota2 vdda ib_ota2 0
vpdh vdda ib_pdh 0

* amplifier, detector and shaper input load
xdut vdda 0 in b restore pd ib_csa vfb jp_csa
cdet in 0 5p
ileak 0 in 50p
rcr b cr 30k
ccr cr vbl 1p

* charge of 1 fC, 50 ns
iq 0 in pulse(0 20n 1u 1n 1n 50n 1)

* loop break: drive IN through rdrive, ground A and B in ac for the reference run
vdrive drive 0 dc 1 ac 1
rdrive drive in 1e15
cagnd xdut.a 0 1e-18
cbgnd b 0 1e-18

.control
set num_threads=1
save v(b) v(in) v(xdut.a) v(vdda) i(vdrive)

* operating point inside the window of node A
op
let vin0 = v(in)
let va0 = v(xdut.a)
let vtop = v(vdda) - 0.4
set vinvalue = $&vin0
echo "IN $&vin0 V, A $&va0 V"
let opok = 1
if va0 < 0.83 | va0 > vtop
  echo "node A outside its window"
  let opok = 0
end
set opvalid = $&opok

* charge gain
tran 1n 3u
let bbase = 1e9
let bmin = 1e9
meas tran bbase find v(b) at=0.95u
meas tran bmin min v(b) from=1u to=3u
let step = (bbase - bmin)*1000
let tranok = 1
if bbase > 10 | bmin > 10 | step <= 0
  echo "charge step not found"
  let tranok = 0
end
set stepvalue = $&step
set tranvalid = $&tranok

* loop gain from the drive current with and without the forward path
alter vdrive dc = $vinvalue
alter rdrive = 1e-3
ac dec 20 10 1g
let iopen = i(vdrive)
let forward = v(xdut.a)/v(in)
alter cagnd = 1
alter cbgnd = 1
ac dec 20 10 1g
let loop = 1 - ac1.iopen/i(vdrive)
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
let gaindb = db(ac1.forward)
let fc = -1
let pm = -1000
let gain = -1000
meas ac fc when loopdb=0
meas ac pm find loopph when loopdb=0
meas ac gain find gaindb at=10
let acok = 1
if fc < 0 | pm < -999 | gain < -999
  echo "loop crossover not found"
  let acok = 0
end
echo "crossover $&fc Hz"

if $opvalid = 1 & $tranvalid = 1 & acok = 1
  echo "pm_deg = $&pm"
  echo "gain_db = $&gain"
  echo "b_step_mv_fc = $stepvalue"
else
  echo "csa loop failed"
end
.endc
.end
