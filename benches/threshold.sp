threshold: arming threshold on slow ramps at the core's input

.param vbl=0.8 slope=4k

vdd vdda 0 {vdd}
vddd vddd 0 {vdd}
ib ib 0 dc 10u
vpd pd 0 0
cout out 0 2p

* Ramps of 4 mV/us below the baseline, through a Sallen-Key output impedance
* The first TRACK opens at 0.51 us. One ramp starts after 10 us of idle track and returns to
* the baseline during its hold. The other starts once PEAK is watched in the next TRACK,
* which opens at 19.46 us, so that it starts after the 1.4 us blanking.
.subckt ramp_source out
bshape shape 0 v = {vbl}
+ - (time > 10.5u && time < 15.5u ? min({slope}*(time-10.5u), 16m) : 0)
+ - (time > 21.5u ? min({slope}*(time-21.5u), 16m) : 0)
rout shape mid 20
lout mid out 100u
rdamp mid out 2k
cwire out 0 0.2p
.ends

xsource inp ramp_source

* Controller sequence into the controller's pin buffers
* With HOLD_CYCLES = 40 the controller's outputs follow its clock counts (rtl/jp_ctrl.sv),
* and only the close of the gate after the idle ramp waits for PEAK. That close is placed on
* the clock edge where the controller closed it at ss, -20 C. Each edge starts 2.4 ns after
* a clock edge at 11 ns + k x 50 ns and rises in 1 ns, as from the controller's bridges.
* The first reset starts in the operating point and lasts 10 clocks in place of 81, because
* the core is already settled in reset there.
vgate gate_l 0 pwl(0 0 513.4n 0 514.4n {vdd} 15363.4n {vdd} 15364.4n 0
+ 19463.4n 0 19464.4n {vdd})
varm arm_l 0 pwl(0 0 1213.4n 0 1214.4n {vdd} 1313.4n {vdd} 1314.4n 0
+ 20163.4n 0 20164.4n {vdd} 20263.4n {vdd} 20264.4n 0)
vhold hold_l 0 pwl(0 0 15463.4n 0 15464.4n {vdd} 17463.4n {vdd} 17464.4n 0)
vreset reset_l 0 pwl(0 {vdd} 513.4n {vdd} 514.4n 0
+ 17463.4n 0 17464.4n {vdd} 19463.4n {vdd} 19464.4n 0)

* Controller's input and output buffers, in the order of jp_ctrl_io
* The unused PD, RESTORE and VALID buffers are kept, so that a mismatch sample draws the same
* core devices as the bench with the controller.
xbpeak peak 0 0 vddd vddd peak_in sky130_fd_sc_hd__buf_1
xbpd 0 0 0 vddd vddd pd_ctrl sky130_fd_sc_hd__buf_2
xbrestore 0 0 0 vddd vddd restore sky130_fd_sc_hd__buf_2
xbgate gate_l 0 0 vddd vddd gate sky130_fd_sc_hd__buf_2
xbhold hold_l 0 0 vddd vddd hold sky130_fd_sc_hd__buf_2
xbreset reset_l 0 0 vddd vddd reset sky130_fd_sc_hd__buf_2
xbarm arm_l 0 0 vddd vddd arm sky130_fd_sc_hd__buf_2
xbvalid 0 0 0 vddd vddd valid sky130_fd_sc_hd__buf_2

xdut vdda 0 inp out gate hold reset arm peak pd ib jp_pdh_core

* Integrate with gear, as the pdh_error bench does
.option method=gear

* Solve with KLU, which is faster on the extracted core and safe without a .noise
.option klu

.control
set num_threads=1
save v(inp) v(peak) v(gate) v(arm) v(hold) v(reset)
tran 10n 25.7u 0 25n

* Edges of the sequence, printed for the check against the controller's counts
let gate_open = -1
let arm_start = -1
let arm_end = -1
let gate_close = -1
let hold_start = -1
let hold_end = -1
let reset_end = -1
let gate_reopen = -1
let rearm_start = -1
let rearm_end = -1
let peak_return = -1
meas tran gate_open when v(gate)=0.9 rise=1
meas tran arm_start when v(arm)=0.9 rise=1
meas tran arm_end when v(arm)=0.9 fall=1
meas tran gate_close when v(gate)=0.9 fall=1
meas tran hold_start when v(hold)=0.9 rise=1
meas tran hold_end when v(hold)=0.9 fall=1
meas tran reset_end when v(reset)=0.9 fall=2
meas tran gate_reopen when v(gate)=0.9 rise=2
meas tran rearm_start when v(arm)=0.9 rise=2
meas tran rearm_end when v(arm)=0.9 fall=2
meas tran peak_return when v(peak)=0.9 rise=1 from=10.5u to=17.4u
if (gate_open < 0) | (arm_start < 0) | (arm_end < 0) | (gate_close < 0) | (hold_start < 0)
  echo "threshold: an edge of the first acquisition is missing"
  quit 1
end
if (hold_end < 0) | (reset_end < 0) | (gate_reopen < 0) | (rearm_start < 0) | (rearm_end < 0)
  echo "threshold: an edge of the second acquisition is missing"
  quit 1
end
if peak_return < 0
  echo "threshold: PEAK did not return after the idle ramp"
  quit 1
end
echo "threshold_sequence $&gate_open $&arm_start $&arm_end 10.5e-6 $&peak_return $&gate_close $&hold_start $&hold_end $&reset_end $&gate_reopen $&rearm_start $&rearm_end 21.5e-6"

* Threshold after idle track, then fresh, each from the input at the end of its reset
let track_from = vector(2)
let track_to = vector(2)
let ramp_starts = vector(2)
let ramp_ends = vector(2)
let track_from[0] = 0.1u
let track_to[0] = 10u
let ramp_starts[0] = 10.5u
let ramp_ends[0] = 14.5u
let track_from[1] = 15.5u
let track_to[1] = 21.4u
let ramp_starts[1] = 21.5u
let ramp_ends[1] = 25.7u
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
