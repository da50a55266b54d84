Jinpeak channel with its controller

.include $ROOT/spice/jp_shaper.spice
.include $ROOT/spice/jp_channel.spice
.include $ROOT/spice/jp_ctrl_io.spice
.model jp_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/jp_ctrl.vvp"]

* Supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref 10u

* Detector: 5 pF, 50 pA leakage, charge as 50 ns current pulses
* The second 10 fC arrives while the gate is closed after the first, and must not move the held value.
.param q1=10f q2=10f q3=1f
cdet in 0 5p
ileak 0 in 50p
iq1 0 in pulse(0 {q1/50n} 48u 1n 1n 49n 1)
iq2 0 in pulse(0 {q2/50n} 49.6u 1n 1n 49n 1)
iq3 0 in pulse(0 {q3/50n} 94u 1n 1n 49n 1)

* Macro pins: 20 MHz clock, reset, enable, HOLD_CYCLES = 40, WAKE_CYCLES = 0
vclk clk_src 0 pulse(0 {vdd} 10n 2n 2n 23n 50n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 200n 0 202n {vdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 1u 0 1.002u {vdd})
ren en_src enable 1k
vhi hi 0 {vdd}
vlo lo 0 0

xch vdda 0 in iref out pd restore gate hold reset arm peak jp_channel
cadc out 0 2p
xio vddd 0 clk rst_n enable lo lo hi lo hi lo lo lo lo lo lo lo lo lo lo lo lo lo
+ peak pd restore gate hold reset arm valid jp_ctrl_io

* Start from a long power-down: IN a junction drop above VDDA
.ic v(in)={vdd+0.5}

.control
set num_threads=1
save out valid gate reset
tran 10n 98u

* Zero-charge cycles give no VALID, and the channel is tracking before the charge
let valid_idle = 9
let gate_before = -1
meas tran valid_idle max v(valid) from=1u to=48u
meas tran gate_before find v(gate) at=47.9u
if (valid_idle > 0.5) | (gate_before < 0.9)
  echo "function: VALID during zero-charge cycles, or no track before the charge"
  quit 1
end

* Baseline at the end of the last reset before the charge
let t_base = -1
meas tran t_base when v(reset)=0.9 fall=last from=1u to=48u
if t_base < 0
  echo "function: no reset before the charge"
  quit 1
end
let t_base_read = t_base - 20n
meas tran base find v(out) at=$&t_base_read

* Held value at the rise of VALID, and again at its end
let t_valid = -1
let t_valid_end = -1
meas tran t_valid when v(valid)=0.9 rise=1 from=48u to=54u
meas tran t_valid_end when v(valid)=0.9 fall=1 from=48u to=54u
if (t_valid < 0) | (t_valid_end < 0)
  echo "function: no VALID after 10 fC"
  quit 1
end
let t_end_read = t_valid_end - 20n
meas tran held find v(out) at=$&t_valid
meas tran held_end find v(out) at=$&t_end_read
let t_valid2 = -1
meas tran t_valid2 when v(valid)=0.9 rise=2 from=48u to=62u
if t_valid2 > 0
  echo "function: the pulse during the closed gate gave a second VALID"
  quit 1
end
let settle_mv = abs(held_end - held)*1000
echo "function: OUT moved $&settle_mv mV between the rise and the end of VALID"
if settle_mv > 1
  echo "function: OUT had not settled when VALID rose"
  quit 1
end

* The 1 fC pulse after 40 us of idle track must be caught
let t_valid3 = -1
meas tran t_valid3 when v(valid)=0.9 rise=1 from=94u to=98u
if t_valid3 < 0
  echo "function: the 1 fC pulse after idle track was missed"
  quit 1
end
let t_base3 = -1
meas tran t_base3 when v(reset)=0.9 fall=last from=50u to=94u
if t_base3 < 0
  echo "function: no reset before the 1 fC pulse"
  quit 1
end
let t_base3_read = t_base3 - 20n
meas tran base3 find v(out) at=$&t_base3_read
meas tran held3 find v(out) at=$&t_valid3

let gain_mv_fc = (base - held)*1000/10
let gain_1fc = (base3 - held3)*1000
echo "function: held $&held V from a baseline of $&base V at 10 fC"
echo "function: 1 fC held $&gain_1fc mV below its baseline"
echo "held_settle_mv = $&settle_mv"
echo "gain_mv_fc = $&gain_mv_fc"
.endc
.end
