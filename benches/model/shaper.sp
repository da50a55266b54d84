Jinpeak model: shaper driven from a model of B

.include $ROOT/spice/jp_shaper.spice

* Supplies, reference and controls
vdd vdda 0 {vdd}
iref vdda iref 10u
rpd pd 0 10k
rrestore restore 0 10k

* Bias block, with the amplifier's and the peak detector's currents returned to the supply
xbias vdda 0 iref pd restore ib_csa ib_ota1 ib_ota2 ib_pdh vbl vfb jp_bias
vcsa vdda ib_csa 0
vpdh vdda ib_pdh 0

* B as a falling step from its operating point through the amplifier's output impedance
.param b_dc = 1.43
.param rout = 800
.param bstep = 0.02
vb bsrc 0 pwl(0 {b_dc} 1u {b_dc} 1.05u {b_dc - bstep})
rb bsrc b {rout}
cwire_b b 0 60f

* Shaper, loaded by its wire and the peak detector's input
xsh vdda 0 b shaped vbl pd ib_ota1 ib_ota2 jp_shaper
cwire_shaped shaped 0 80f
cpdh shaped 0 0.3p

.control
set num_threads=1
save v(shaped) v(vbl)

* Operating point at the baseline
op
let vbl_v = v(vbl)
let shaped_dc = v(shaped)
echo "shaper: V_BL $&vbl_v V, output $&shaped_dc V"
if abs(shaped_dc - vbl_v) > 0.05
  echo "shaper: output off its baseline"
  quit 1
end
echo "baseline_v = $&shaped_dc"

* Peak and peaking time at each step of B, in mV
foreach step 10 25 50 100 200 300 400 500 600
  alterparam bstep = {$step/1000}
  reset
  tran 2n 8u
  let base = -1
  let low = -1
  let t_low = -1
  meas tran base find v(shaped) at=0.95u
  meas tran low min v(shaped) from=1u to=6u
  meas tran t_low min_at v(shaped) from=1u to=6u
  if (base < 0) | (low < 0) | (t_low < 0)
    echo "shaper: no pulse for a step of $step mV"
    quit 1
  end
  let peak_mv = (base - low)*1000
  let peak_us = (t_low - 1.025u)*1e6
  echo "shaper_point $step $&peak_mv $&peak_us"
  wrdata pulse_$step v(shaped)
end
.endc
.end
