blind: a 2 fC pulse across a refresh or a post-hold reset

.include $ROOT/spice/jp_ctrl_io.spice

* The controller is a copy that wakes 1 us after ENABLE and refreshes after 2 us of idle
* track, so that a refresh comes early in a short run. Its timing around the peak, its
* refresh reset and the rest are the product's.
.model jp_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/jp_ctrl_wake1us_refresh2us.vvp"]

* Arrival of the 2 fC pulse against the event of the mode
* Mode 0 sweeps it across the refresh that starts 2 us into the first TRACK (7.51 us).
* Mode 1 sweeps it across the reset after a first 2 fC pulse at 6.5 us, which ends near 11.96 us.
.param mode = 0
.param offset_ns = 0
.param vbl = 0.8 tau = 250n
.param arrival = {(mode > 0.5 ? 11.964u : 7.514u) + offset_ns*1n}
.param primer = {mode > 0.5 ? 1 : 0}
.csparam t_arrival = {arrival}
.csparam sweep_mode = {mode}

vdd vdda 0 {vdd}
vddd vddd 0 {vdd}
ib ib 0 dc 10u
vpd pd 0 0
cout out 0 2p

* CR-RC4 pulses of 50 mV below the baseline, through a Sallen-Key output impedance
.subckt pulse_source out
bshape shape 0 v = {vbl}
+ - {primer}*(time > 6.5u ? 0.05*pow((time-6.5u)/{tau},4)*exp(4-(time-6.5u)/{tau}) : 0)/256
+ - (time > {arrival} ? 0.05*pow((time-{arrival})/{tau},4)*exp(4-(time-{arrival})/{tau}) : 0)/256
rout shape mid 20
lout mid out 100u
rdamp mid out 2k
cwire out 0 0.2p
.ends

xsource inp pulse_source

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
let t_stop = t_arrival + 2.6u
save v(inp) v(out) v(reset) v(valid)
tran 10n $&t_stop 0 25n

* The event: the refresh due 40 clocks into the first TRACK, or the end of the reset
* that follows the first pulse
let t_event = -1
if sweep_mode > 0.5
  meas tran t_event when v(reset)=0.9 fall=2 from=1u to=14u
else
  let t_track = -1
  meas tran t_track when v(reset)=0.9 fall=1 from=1u to=7u
  if t_track > 0
    let t_event = t_track + 2u
  end
end
if t_event < 0
  echo "blind: no first TRACK or no post-hold reset in mode $&sweep_mode"
  quit 1
end
if sweep_mode > 0.5
  let t_primer = -1
  meas tran t_primer when v(valid)=0.9 rise=1 from=6.5u to=9u
  if t_primer < 0
    echo "blind: the first pulse gave no VALID"
    quit 1
  end
end

* The pulse is caught when VALID rises after it with the held value within 10 mV of its minimum
let t_valid = -1
meas tran t_valid when v(valid)=0.9 rise=1 from=$&t_arrival to=$&t_stop
let caught = 0
let error_mv = 0
if t_valid > 0
  meas tran v_min min v(inp) from=$&t_arrival to=$&t_valid
  meas tran v_held find v(out) at=$&t_valid
  let error_mv = 1000*(v_held - v_min)
  let caught = 1
end
let offset_ns = (t_arrival - t_event)*1e9
echo "blind_point $&sweep_mode $&offset_ns $&caught $&error_mv"
.endc
.end
