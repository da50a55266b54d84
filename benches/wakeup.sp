Jinpeak wake-up from power-down

.include $ROOT/spice/jp_shaper.spice
.include $ROOT/spice/jp_channel.spice
.include $ROOT/spice/jp_ctrl_io.spice

* The controller is a copy that refreshes after 5 us of idle track, so that OUT is driven
* again in several resets within the run. Its wake-up and the rest of its timing are the product's.
.model jp_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/jp_ctrl_refresh5us.vvp"]

* Supplies, and the reference that starts with ENABLE
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref dc 10u pwl(0 0 1u 0 1.1u 10u)

* Detector
cdet in 0 5p
ileak 0 in 50p

* Controller pins: 20 MHz clock, reset, ENABLE at 1 us, HOLD_CYCLES = 40, WAKE_CYCLES = 0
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

* Long power-down: IN a junction drop above VDDA, V_FB collapsed, PD high
* PD is set too, because the controller's outputs are low in the operating point.
.ic v(in)={vdd+0.5} v(xch.v_fb)=0 v(pd)={vdd}

* Solve with KLU, which is faster on the channel and safe without a .noise
.option klu

.control
set num_threads=1
save out pd reset
tran 10n 36u 0 25n

* Release of PD and the first reset
let t_release = -1
let t_reset = -1
meas tran t_release when v(pd)=0.9 fall=1 from=0.5u to=5u
meas tran t_reset when v(reset)=0.9 rise=1 from=1u to=34u
if (t_release < 0) | (t_reset < 0)
  echo "wakeup: no release of PD or no first reset"
  quit 1
end
let wake_us = (t_reset - t_release)*1e6
echo "wakeup: first reset $&wake_us us after PD falls"
echo "wake_release $&t_release"
echo "wake_reset $&t_reset"
set release = $&t_release

* OUT at the end of every reset, the baseline that the ADC reads
let fall = 1
let t_fall = 0
while t_fall >= 0
  let t_fall = -1
  meas tran t_fall when v(reset)=0.9 fall=$&fall
  if t_fall > 0
    let t_read = t_fall - 20n
    meas tran v_read find v(out) at=$&t_read
    echo "wake_sample $&t_read $&v_read"
  end
  let fall = fall + 1
end

* OUT and RESET every 100 ns from the release, on a 10 ns grid
linearize out v(reset)
let index = 0
let count = length(time)
while index < count
  let t_point = time[index]
  if t_point >= $release
    let v_out = out[index]
    let in_reset = v(reset)[index] > 0.9
    echo "wake_point $&t_point $&v_out $&in_reset"
  end
  let index = index + 10
end
.endc
.end
