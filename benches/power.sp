Jinpeak analog supply current, armed and in power-down

.include $ROOT/spice/jp_shaper.spice
.include $ROOT/spice/jp_channel.spice

* Supplies, and the reference switched off after the channel powers down
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref pwl(0 10u 34u 10u 34.1u 0)

* Detector
cdet in 0 5p
ileak 0 in 50p

* Controller sequence into the controller's pin buffers
* ENABLE is high from 0.5 us to 33 us with HOLD_CYCLES = 40 and WAKE_CYCLES = 0, and no charge
* arrives, so the controller's outputs follow its clock counts (rtl/jp_ctrl.sv) and the run needs
* no clock. Each edge starts 2.4 ns after the clock edge k at 11 ns + k x 50 ns and rises in 1 ns,
* as from the controller's bridges: PD falls and RESTORE rises at k = 13, RESTORE falls at 213,
* the first reset runs from 223 to 304, ARM is high from 318 to 320, and PD rises and the gate
* closes at 662. PD rises at the start, when the controller's reset reaches its outputs.
vpd pd_l 0 pwl(0 0 1n {vdd} 663.4n {vdd} 664.4n 0 33113.4n 0 33114.4n {vdd})
vrestore restore_l 0 pwl(0 0 663.4n 0 664.4n {vdd} 10663.4n {vdd} 10664.4n 0)
vgate gate_l 0 pwl(0 0 15213.4n 0 15214.4n {vdd} 33113.4n {vdd} 33114.4n 0)
vreset reset_l 0 pwl(0 0 11163.4n 0 11164.4n {vdd} 15213.4n {vdd} 15214.4n 0)
varm arm_l 0 pwl(0 0 15913.4n 0 15914.4n {vdd} 16013.4n {vdd} 16014.4n 0)

* Controller's input and output buffers, in the order of jp_ctrl_io
xbpeak peak 0 0 vddd vddd peak_in sky130_fd_sc_hd__buf_1
xbpd pd_l 0 0 vddd vddd pd sky130_fd_sc_hd__buf_2
xbrestore restore_l 0 0 vddd vddd restore sky130_fd_sc_hd__buf_2
xbgate gate_l 0 0 vddd vddd gate sky130_fd_sc_hd__buf_2
xbhold 0 0 0 vddd vddd hold sky130_fd_sc_hd__buf_2
xbreset reset_l 0 0 vddd vddd reset sky130_fd_sc_hd__buf_2
xbarm arm_l 0 0 vddd vddd arm sky130_fd_sc_hd__buf_2
xbvalid 0 0 0 vddd vddd valid sky130_fd_sc_hd__buf_2

xch vdda 0 in iref out pd restore gate hold reset arm peak jp_channel
cadc out 0 2p

* Solve with KLU, which is faster here and safe without a .noise
.option klu

.control
set num_threads=1
save i(vdda) i(vddd) vdda pd restore gate reset arm peak
tran 10n 47u 0 25n

* Edges of the sequence, printed for the check against the controller's counts
let pd_fall = -1
let restore_rise = -1
let restore_fall = -1
let reset_rise = -1
let reset_fall = -1
let gate_rise = -1
let arm_rise = -1
let arm_fall = -1
let pd_rise = -1
let gate_fall = -1
meas tran pd_fall when v(pd)=0.9 fall=1
meas tran restore_rise when v(restore)=0.9 rise=1
meas tran restore_fall when v(restore)=0.9 fall=1
meas tran reset_rise when v(reset)=0.9 rise=1
meas tran reset_fall when v(reset)=0.9 fall=1
meas tran gate_rise when v(gate)=0.9 rise=1
meas tran arm_rise when v(arm)=0.9 rise=1
meas tran arm_fall when v(arm)=0.9 fall=1
meas tran pd_rise when v(pd)=0.9 rise=1 from=1u
meas tran gate_fall when v(gate)=0.9 fall=1
if (pd_fall < 0) | (restore_rise < 0) | (restore_fall < 0) | (reset_rise < 0) | (reset_fall < 0)
  echo "power: an edge of the wake-up is missing"
  quit 1
end
if (gate_rise < 0) | (arm_rise < 0) | (arm_fall < 0) | (pd_rise < 0) | (gate_fall < 0)
  echo "power: an edge of the track or of the power-down is missing"
  quit 1
end
echo "power_sequence $&pd_fall $&restore_rise $&restore_fall $&reset_rise $&reset_fall $&gate_rise $&arm_rise $&arm_fall $&pd_rise $&gate_fall"

* Armed means PD low and the gate open
let gate_at = -1
let pd_at = -1
meas tran gate_at find v(gate) at=27u
meas tran pd_at find v(pd) at=42u
if (gate_at < 0.9) | (pd_at < 0.9)
  echo "power: channel not armed at 27 us or not powered down at 42 us"
  quit 1
end

* The controller would close the gate on a fall of PEAK after the blanking, which the fixed
* sequence cannot follow, so such a fall fails the bench
let peak_low = 9
meas tran peak_low min v(peak) from=16.6u to=33.1u
if peak_low < 0.9
  echo "power: PEAK fell in TRACK, where the controller would have closed the gate"
  quit 1
end

meas tran ia_active avg i(vdda) from=27u to=32u
meas tran id_active avg i(vddd) from=27u to=32u
meas tran ia_down avg i(vdda) from=42u to=47u
meas tran id_down avg i(vddd) from=42u to=47u
meas tran supply avg v(vdda) from=27u to=32u
let vdda_active_ua = -ia_active*1e6
let vdda_down_ua = -ia_down*1e6
let buffers_active_ua = -id_active*1e6
let buffers_down_ua = -id_down*1e6
echo "power: VDDD of the controller's pin buffers, left out of the totals: $&buffers_active_ua uA armed, $&buffers_down_ua uA powered down"
echo "vdda_active_ua = $&vdda_active_ua"
echo "vdda_down_ua = $&vdda_down_ua"
echo "supply_v = $&supply"
.endc
.end
