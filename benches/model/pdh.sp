Jinpeak model: peak detect and hold driven by shaper pulses

.include $ROOT/spice/jp_ctrl_io.spice

* The controller is a copy that wakes 1 us after ENABLE, because the core starts from an
* operating point with its bias on. Its timing from the first reset on is the product's.
.model jp_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/jp_ctrl_wake1us.vvp"]

* Baseline, pulse time constant and the eight pulse amplitudes, in V
.param vbl = 0.8
.param tau = 250n
.param a1 = 0.0125
.param a2 = 0.025
.param a3 = 0.05
.param a4 = 0.1
.param a5 = 0.2
.param a6 = 0.3
.param a7 = 0.4
.param a8 = 0.5

vdd vdda 0 {vdd}
vddd vddd 0 {vdd}
ib ib 0 dc 10u
vpd pd 0 0
cout out 0 2p

* CR-RC4 pulses below the baseline, 13.5 us apart from 7.5 us on. Each starts 1.5 to 2 us into its
* TRACK, after the 1.4 us blanking, and is held for 10 us, so the droop is read from the same
* acquisitions.
.subckt pulse_source out
bshape shape 0 v = {vbl}
+ - (time > 7.5u ? {a1}*pow((time-7.5u)/{tau}/4,4)*exp(4-(time-7.5u)/{tau}) : 0)
+ - (time > 21u ? {a2}*pow((time-21u)/{tau}/4,4)*exp(4-(time-21u)/{tau}) : 0)
+ - (time > 34.5u ? {a3}*pow((time-34.5u)/{tau}/4,4)*exp(4-(time-34.5u)/{tau}) : 0)
+ - (time > 48u ? {a4}*pow((time-48u)/{tau}/4,4)*exp(4-(time-48u)/{tau}) : 0)
+ - (time > 61.5u ? {a5}*pow((time-61.5u)/{tau}/4,4)*exp(4-(time-61.5u)/{tau}) : 0)
+ - (time > 75u ? {a6}*pow((time-75u)/{tau}/4,4)*exp(4-(time-75u)/{tau}) : 0)
+ - (time > 88.5u ? {a7}*pow((time-88.5u)/{tau}/4,4)*exp(4-(time-88.5u)/{tau}) : 0)
+ - (time > 102u ? {a8}*pow((time-102u)/{tau}/4,4)*exp(4-(time-102u)/{tau}) : 0)
* Model a Sallen-Key output, inductive up to a few kilohms
rout shape mid 20
lout mid out 100u
rdamp mid out 2k
cwire out 0 0.2p
.ends

xsource inp pulse_source

* Controller pins: 20 MHz clock, reset, enable, HOLD_CYCLES = 200, WAKE_CYCLES = 0
vclk clk_src 0 pulse(0 {vdd} 10n 2n 2n 23n 50n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 200n 0 202n {vdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 300n 0 302n {vdd})
ren en_src enable 1k
vhi hi 0 {vdd}
vlo lo 0 0
xio vddd 0 clk rst_n enable hi hi lo lo hi lo lo lo lo lo lo lo lo lo lo lo lo lo
+ peak pd_ctrl restore gate hold reset arm valid jp_ctrl_io

xdut vdda 0 inp out gate hold reset arm peak pd ib jp_pdh_core

* Integrate with gear, because the trapezoidal rule stalled on a gate edge in one mismatch sample
.option method=gear

* Solve with KLU, which is faster on the extracted core and safe without a .noise
.option klu

.control
set num_threads=1
save v(inp) v(out) v(gate) v(reset) v(valid)
tran 10n 115u 0 25n

* Baseline: OUT at the end of the first reset, as the channel reads it
let t_base = -1
meas tran t_base when v(reset)=0.9 fall=1 from=1u to=7.5u
if t_base < 0
  echo "pdh: no first reset"
  quit 1
end
let t_base_read = t_base - 20n
meas tran base find v(out) at=$&t_base_read
meas tran inp_base find v(inp) at=$&t_base_read
let offset_mv = (inp_base - base)*1000
echo "hold_offset_mv = $&offset_mv"

* Held value at the rise of VALID against the input minimum, and the drift of OUT from 2 us
* after VALID to the end of the hold, past the settling that VALID allows
let index = 0
while index < 8
  let t_pulse = 7.5u + index*13.5u
  let t_window = t_pulse + 13u
  let t_gate = -1
  let t_valid = -1
  let t_valid_end = -1
  meas tran t_gate when v(gate)=0.9 fall=1 from=$&t_pulse to=$&t_window
  meas tran t_valid when v(valid)=0.9 rise=1 from=$&t_pulse to=$&t_window
  meas tran t_valid_end when v(valid)=0.9 fall=1 from=$&t_pulse to=$&t_window
  if (t_gate < 0) | (t_valid < 0) | (t_valid_end < 0)
    echo "pdh: no acquisition of the pulse at $&t_pulse s"
    quit 1
  end
  let t_start_read = t_valid + 2u
  let t_end_read = t_valid_end - 20n
  meas tran v_min min v(inp) from=$&t_pulse to=$&t_gate
  meas tran v_held find v(out) at=$&t_valid
  meas tran v_start find v(out) at=$&t_start_read
  meas tran v_end find v(out) at=$&t_end_read
  let amplitude_mv = (inp_base - v_min)*1000
  let error_mv = (v_held - v_min)*1000
  let droop_mv_us = (v_end - v_start)*1000/((t_end_read - t_start_read)*1e6)
  echo "pdh_point $&amplitude_mv $&error_mv $&droop_mv_us"
  let index = index + 1
end
.endc
.end
