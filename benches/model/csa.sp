Jinpeak model: charge amplifier with the detector model

* Supplies, reference and controls
vdd vdda 0 {vdd}
iref vdda iref 10u
rpd pd 0 10k
rrestore restore 0 10k

* Bias block with its unused outputs returned to the supply
xbias vdda 0 iref pd restore ib_csa ib_ota1 ib_ota2 ib_pdh vbl vfb jp_bias
vota1 vdda ib_ota1 0
vota2 vdda ib_ota2 0
vpdh vdda ib_pdh 0

* Amplifier, detector and the shaper's input network as load
.param qfc = 1
xdut vdda 0 in b restore pd ib_csa vfb jp_csa
cdet in 0 5p
ileak 0 in 50p
iq 0 in pulse(0 {qfc*1e-15/50n} 1u 1n 1n 49n 1)
cwire b 0 60f
rcr b cr 30k
ccr cr vbl 1p

* Test current into B for its output impedance, silent outside the ac run
iz 0 b dc 0 ac 1

.control
set num_threads=1
save v(b) v(xdut.a) v(vdda)

* Operating point and the window of node A
op
let b_dc = v(b)
let a_dc = v(xdut.a)
let a_top = v(vdda) - 0.4
echo "csa: B $&b_dc V, A $&a_dc V at 50 pA"
if (a_dc < 0.83) | (a_dc > a_top)
  echo "csa: node A outside its window at 50 pA"
  quit 1
end
echo "b_dc_v = $&b_dc"
echo "a_dc_v = $&a_dc"

* Output impedance of B in the shaper's band
ac lin 1 1meg 1meg
let z_b = mag(v(b))
echo "rout_ohm = $&z_b"

* Node A against the detector leakage, written for the model to find where it leaves its window
dc ileak 0 400p 2p
wrdata leakage.txt v(xdut.a) v(vdda)

* Step of B and its return slope at each charge
foreach charge 0.5 1 2 4 8 12 16 20
  alterparam qfc = $charge
  reset
  tran 2n 4u
  let b_base = -1
  let b_low = -1
  let a_low = -1
  let b_late = -1
  meas tran b_base find v(b) at=0.95u
  meas tran a_base find v(xdut.a) at=0.95u
  meas tran b_low min v(b) from=1u to=2u
  meas tran a_low min v(xdut.a) from=1u to=2u
  meas tran b_mid find v(b) at=2u
  meas tran b_late find v(b) at=4u
  if (b_base < 0) | (b_low < 0) | (a_low < 0) | (b_late < 0)
    echo "csa: no step of B at $charge fC"
    quit 1
  end
  let step_mv = (b_base - b_low)*1000
  let a_step_mv = (a_base - a_low)*1000
  let return_mv_us = (b_late - b_mid)*1000/2
  echo "csa_point $charge $&step_mv $&return_mv_us $&a_step_mv"
end

* Recovery after full scale: return rate from 20 to 80 % and the time to within 1 % of the step
alterparam qfc = 20
reset
tran 50n 900u 0 200n
let b_base = -1
let b_low = -1
meas tran b_base find v(b) at=0.95u
meas tran b_low min v(b) from=1u to=3u
let step = b_base - b_low
let level20 = b_low + 0.2*step
let level80 = b_low + 0.8*step
let level99 = b_low + 0.99*step
let t20 = -1
let t80 = -1
let t99 = -1
meas tran t20 when v(b)=$&level20 rise=1 from=1.2u
meas tran t80 when v(b)=$&level80 rise=1 from=1.2u
meas tran t99 when v(b)=$&level99 rise=1 from=1.2u
if (b_base < 0) | (b_low < 0) | (t20 < 0) | (t80 < 0) | (t99 < 0)
  echo "csa: B did not return within 900 us of 20 fC"
  quit 1
end
let recovery_us = (t99 - 1u)*1e6
let recovery_pa = 0.6*20e-15/(t80 - t20)*1e12
echo "recovery_us = $&recovery_us"
echo "recovery_pa = $&recovery_pa"
wrdata recovery.txt v(b) v(xdut.a)
.endc
.end
