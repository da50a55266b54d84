Jinpeak model: charge amplifier with the detector model

* Supplies, reference and controls
vdd vdda 0 {vdd}
iref vdda iref 10u
rpd pd 0 10k
rrestore restore 0 10k
rpol pol 0 10k

* Bias block with its unused outputs returned to the supply
xbias vdda 0 iref pd restore ib_csa ib_ota1 ib_ota2 ib_ota3 ib_pdh ib_hold vbl jp_bias
vota1 vdda ib_ota1 0
vota2 vdda ib_ota2 0
vota3 vdda ib_ota3 0
vpdh vdda ib_pdh 0
vhold vdda ib_hold 0

* Amplifier, detector and the shaper's input network as load
.param qfc = 1
xdut vdda 0 in b pz restore pd pol ib_csa jp_csa
cdet in 0 5p
ileak 0 in 50p
iq 0 in pulse(0 {qfc*1e-15/50n} 1u 1n 1n 49n 1)
cwire b 0 60f

* The shaper's input network: C_D from B, R_D to V_BL, and the reset's copy into the CR node
xcd cr b sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58 MF=1 m=1
xrd cr vbl 0 sky130_fd_pr__res_high_po W=0.69 L=175.55 mult=1 m=1
vpz pz cr 0

* Test current into B for its output impedance, silent outside the ac run
iz 0 b dc 0 ac 1

.control
set num_threads=1
save v(b) v(cr) v(xdut.a) v(xdut.x) v(xdut.y) v(vdda)

* Operating point and the window of node A, as the leak_window bench sets it
op
let b_dc = v(b)
let a_dc = v(xdut.a)
let a_low = v(xdut.x) + 0.15
let a_top = v(xdut.y) - 0.2
echo "csa: B $&b_dc V, A $&a_dc V at 50 pA"
if (a_dc < a_low) | (a_dc > a_top)
  echo "csa: node A outside its window at 50 pA"
  quit 1
end
echo "b_dc_v = $&b_dc"
echo "a_dc_v = $&a_dc"

* Output impedance of B in the shaper's band
ac lin 1 1meg 1meg
let z_b = mag(v(b))
echo "rout_ohm = $&z_b"

* Node A and its window's edges against the detector leakage, for the model to find where
* A leaves its window
dc ileak 0 5n 20p
wrdata leakage.txt v(xdut.a) v(xdut.x) v(xdut.y)

* Step of B, its return slope, and the return that the copy leaves at the CR node, at each
* charge. The CR node's own decay (250 ns) is over by 3 us, so what remains there is the copy's
* residue, whose slope at B is the node's offset over the 250 ns of R_D C_D.
foreach charge 0.5 1 2 4 8 12 16 20
  alterparam qfc = $charge
  reset
  tran 2n 4u
  let b_base = -1
  let b_low = -1
  let a_low = -1
  let b_late = -1
  let cr_base = -1
  let cr_late = -1
  meas tran b_base find v(b) at=0.95u
  meas tran cr_base find v(cr) at=0.95u
  meas tran cr_late find v(cr) at=3u
  meas tran a_base find v(xdut.a) at=0.95u
  meas tran b_low min v(b) from=1u to=2u
  meas tran a_low min v(xdut.a) from=1u to=2u
  meas tran b_mid find v(b) at=2u
  meas tran b_late find v(b) at=4u
  if (b_base < 0) | (b_low < 0) | (a_low < 0) | (b_late < 0) | (cr_base < 0) | (cr_late < 0)
    echo "csa: no step of B at $charge fC"
    quit 1
  end
  let step_mv = (b_base - b_low)*1000
  let a_step_mv = (a_base - a_low)*1000
  let return_mv_us = (b_late - b_mid)*1000/2
  let residue_mv_us = (cr_late - cr_base)*1000/0.25
  echo "csa_point $charge $&step_mv $&return_mv_us $&a_step_mv $&residue_mv_us"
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
