threshold: arming threshold on slow ramps at the core's input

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

* Ramps of 4 mV/us below the baseline, through a Sallen-Key output impedance
* The first TRACK opens at 5.5 us. One ramp starts after 10 us of idle track and returns to
* the baseline during its hold. The other starts once PEAK is watched in the next TRACK,
* which opens at about 24.7 us, so that it starts after the 1.4 us blanking.
.subckt ramp_source out
bshape shape 0 v = {vbl}
+ - (time > 15.5u && time < 20.5u ? min({slope}*(time-15.5u), 16m) : 0)
+ - (time > 26.5u ? min({slope}*(time-26.5u), 16m) : 0)
rout shape mid 20
lout mid out 100u
rdamp mid out 2k
cwire out 0 0.2p
.ends

xsource inp ramp_source

* Controller pins: 20 MHz clock, reset, enable, HOLD_CYCLES = 40, WAKE_CYCLES = 0
vclk clk_src 0 pulse(0 {vdd} 10n 2n 2n 23n 50n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 200n 0 202n {vdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 300n 0 302n {vdd})
ren en_src enable 1k
vhi hi 0 {vdd}
vlo lo 0 0
xio vddd 0 clk rst_n enable lo lo hi lo hi lo lo lo lo lo lo lo lo lo lo lo lo lo
+ peak pd_ctrl restore gate hold reset arm valid jp_ctrl_io

xdut vdda 0 inp out gate hold reset arm peak pd ib jp_pdh_core

* Integrate with gear, as the pdh_error bench does
.option method=gear

.control
set num_threads=1
save v(inp) v(peak) v(gate)
tran 10n 30.7u 0 25n

* Threshold after idle track, then fresh, each from the input at the end of its reset
let track_from = vector(2)
let track_to = vector(2)
let ramp_starts = vector(2)
let ramp_ends = vector(2)
let track_from[0] = 1u
let track_to[0] = 15u
let ramp_starts[0] = 15.5u
let ramp_ends[0] = 19.5u
let track_from[1] = 20.5u
let track_to[1] = 26.4u
let ramp_starts[1] = 26.5u
let ramp_ends[1] = 30.7u
let thresholds = vector(2)
let index = 0
while index < 2
  let t_from = track_from[index]
  let t_to = track_to[index]
  let t_ramp = ramp_starts[index]
  let t_end = ramp_ends[index]
  let t_track = -1
  meas tran t_track when v(gate)=0.9 rise=1 from=$&t_from to=$&t_to
  if t_track < 0
    echo "threshold: no TRACK before the ramp at $&t_ramp s"
    quit 1
  end
  let t_base = t_track - 20n
  let t_blank = t_track + 1400n
  if t_blank >= t_ramp
    echo "threshold: PEAK still blanked when the ramp at $&t_ramp s starts"
    quit 1
  end
  meas tran base find v(inp) at=$&t_base
  meas tran peak_blank find v(peak) at=$&t_blank
  let peak_idle = 9
  meas tran peak_idle min v(peak) from=$&t_blank to=$&t_ramp
  if (peak_blank < 0.9) | (peak_idle < 0.9)
    echo "threshold: PEAK fell before the ramp at $&t_ramp s"
    quit 1
  end
  let t_arm = -1
  meas tran t_arm when v(peak)=0.9 fall=1 from=$&t_ramp to=$&t_end
  if t_arm < 0
    echo "threshold: PEAK did not fall on the ramp at $&t_ramp s"
    quit 1
  end
  meas tran level find v(inp) at=$&t_arm
  let thresholds[index] = 1000*(base - level)
  if index = 0
    let idle_us = (t_ramp - t_track)*1e6
  end
  let index = index + 1
end
let threshold_idle = thresholds[0]
let threshold_fresh = thresholds[1]
echo "threshold: $&threshold_fresh mV fresh, $&threshold_idle mV after $&idle_us us of idle track"
echo "threshold_mv = $&threshold_fresh"
echo "threshold_mv = $&threshold_idle"
.endc
.end
