pdh_error: held peak minus input minimum, and the arming threshold

.include $ROOT/spice/jp_ctrl_io.spice

* The controller is a copy that wakes 1 us after ENABLE, because the core starts from an
* operating point with its bias on. Its timing from the first reset on is the product's.
.model jp_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/jp_ctrl_wake1us.vvp"]

.param vbl=0.8 slope=4k

vdd vdda 0 {vdd}
vddd vddd 0 {vdd}
ib ib 0 dc 10u
vpd pd 0 0
cout out 0 2p

* Drive INP with a threshold ramp, then CR-RC4 pulses of 2 fC and 18 fC below the baseline.
* TRACK opens at 5.3 us, after the first reset. The ramp starts after the arming, PEAK falls on it
* after the 1.4 us blanking, and it stops at 14 mV, which closes the gate and returns it to the
* baseline during the hold. The stop lies above every arming threshold that leaves the 0.5 fC
* pulse its 2 mV margin.
.subckt pulse_source out
.param tau=250n
bshape shape 0 v = {vbl}
+ - (time > 6.3u && time < 10.8u ? min({slope}*(time-6.3u), 14m) : 0)
+ - (time > 15.3u ? 0.05*pow((time-15.3u)/{tau},4)*exp(4-(time-15.3u)/{tau}) : 0)/256
+ - (time > 22.3u ? 0.45*pow((time-22.3u)/{tau},4)*exp(4-(time-22.3u)/{tau}) : 0)/256
* Model a Sallen-Key output, inductive up to a few kilohms
rout shape mid 20
lout mid out 100u
rdamp mid out 2k
cwire out 0 0.2p
.ends

xsource inp pulse_source

* Controller pins: 20 MHz clock, reset, enable, HOLD_CYCLES = 40, WAKE_CYCLES = 0
vclk clk_src 0 pulse(0 {vdd} 10n 2n 2n 23n 50n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 50n 0 52n {vdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 100n 0 102n {vdd})
ren en_src enable 1k
vhi hi 0 {vdd}
vlo lo 0 0
xio vddd 0 clk rst_n enable lo lo hi lo hi lo lo lo lo lo lo lo lo lo lo lo lo lo
+ peak pd_ctrl restore gate hold reset arm valid jp_ctrl_io

xdut vdda 0 inp out gate hold reset arm peak pd ib jp_pdh_core

* Integrate with gear, because the trapezoidal rule stalled on a gate edge in one mismatch sample
.option method=gear

* Solve with KLU, which is faster on the extracted core and safe without a .noise
.option klu

.control
set num_threads=1
save v(inp) v(out) v(peak) v(gate) v(valid)
tran 10n 24.4u 0 25n

* Find the end of the blanking in the first TRACK
let t_track = -1
meas tran t_track when v(gate)=0.9 rise=1 from=0.5u to=6.2u
if t_track < 0
  echo "pdh_error: no TRACK after the first reset"
  quit 1
end
let t_blank = t_track + 1400n
meas tran peak_blank find v(peak) at=$&t_blank
if peak_blank < 0.9
  echo "pdh_error: PEAK low at the end of the blanking"
  quit 1
end

echo "pdh_error: arming threshold from the ramp"
let t_arm = -1
meas tran t_arm when v(peak)=0.9 fall=1 from=$&t_blank to=9.8u
if t_arm < 0
  echo "pdh_error: PEAK did not fall on the ramp"
  quit 1
end
meas tran v_arm find v(inp) at=$&t_arm
let threshold = 1000*(0.8 - v_arm)

* Held value at the rise of VALID against the input minimum before the gate closed
let errors = vector(2)
let starts = vector(2)
let starts[0] = 15.3u
let starts[1] = 22.3u
let index = 0
while index < 2
  let t_pulse = starts[index]
  let t_window = t_pulse + 2.5u
  let t_gate = -1
  let t_valid = -1
  meas tran t_gate when v(gate)=0.9 fall=1 from=$&t_pulse to=$&t_window
  meas tran t_valid when v(valid)=0.9 rise=1 from=$&t_pulse to=$&t_window
  if (t_gate < 0) | (t_valid < 0)
    echo "pdh_error: no acquisition of the pulse at $&t_pulse s"
    quit 1
  end
  meas tran v_min min v(inp) from=$&t_pulse to=$&t_gate
  meas tran v_held find v(out) at=$&t_valid
  let errors[index] = 1000*(v_held - v_min)
  let index = index + 1
end
let error_small = errors[0]
let error_large = errors[1]

echo "threshold_mv = $&threshold"
echo "error_mv = $&error_small"
echo "error_mv = $&error_large"
.endc
.end
