Jinpeak held peak against charge

.include $ROOT/spice/jp_shaper.spice
.include $ROOT/spice/jp_channel.spice
.include $ROOT/spice/jp_ctrl_io.spice

* The controller is a copy that wakes 1 us after ENABLE, because the channel starts from its
* operating point with PD and RESTORE low. Its timing from the first reset on is the product's.
.model jp_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/jp_ctrl_wake1us.vvp"]

* Supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref 10u

* Detector and charge, 1.5 us into the first TRACK
.param qfc = 1
.csparam charge = {qfc}
cdet in 0 5p
ileak 0 in 50p
iq 0 in pulse(0 {qfc*1e-15/50n} 7u 1n 1n 49n 1)

* Controller pins: 20 MHz clock, reset, enable, HOLD_CYCLES = 40, WAKE_CYCLES = 0
vclk clk_src 0 pulse(0 {vdd} 10n 2n 2n 23n 50n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 200n 0 202n {vdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 300n 0 302n {vdd})
ren en_src enable 1k
vhi hi 0 {vdd}
vlo lo 0 0

xch vdda 0 in iref out lo lo gate hold reset arm peak jp_channel
cadc out 0 2p
xio vddd 0 clk rst_n enable lo lo hi lo hi lo lo lo lo lo lo lo lo lo lo lo lo lo
+ peak pd restore gate hold reset arm valid jp_ctrl_io

.control
set num_threads=1
save out peak gate reset valid v(xch.shaped)
tran 10n 9.6u 0 25n

* Baseline in the reset before the charge
let t_base = -1
meas tran t_base when v(reset)=0.9 fall=last from=1u to=7u
if t_base < 0
  echo "linearity: no reset before the charge"
  quit 1
end
let t_base_read = t_base - 20n
meas tran base find v(out) at=$&t_base_read

* PEAK falls, the gate closes and VALID rises
let peak_low = 9
let t_gate = -1
let t_valid = -1
meas tran peak_low min v(peak) from=7u to=9.6u
meas tran t_gate when v(gate)=0.9 fall=1 from=7u to=9.6u
meas tran t_valid when v(valid)=0.9 rise=1 from=7u to=9.6u
if peak_low > 0.9
  echo "linearity: PEAK did not fall at $&charge fC"
  quit 1
end
if (t_gate < 0) | (t_valid < 0)
  echo "linearity: no VALID at $&charge fC"
  quit 1
end

* Held value at VALID, against the baseline and against the shaper's minimum
meas tran held find v(out) at=$&t_valid
meas tran shaped_min min v(xch.shaped) from=7u to=$&t_gate
meas tran t_shaped_min min_at v(xch.shaped) from=7u to=$&t_gate
let held_mv = (base - held)*1000
let held_error_mv = (held - shaped_min)*1000
let peak_us = (t_shaped_min - 7.025u)*1e6
echo "linearity: shaper peak $&peak_us us after the charge, gate closed at $&t_gate s"
echo "held_point $&charge $&held_mv"
echo "held_error_mv = $&held_error_mv"
.endc
.end
