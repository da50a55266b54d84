Jinpeak routed controller supply current, powered down and waking

.include $ROOT/build/jp_ctrl_routed.spice

* Supply and pins: enable at 1.6 us, the clock running throughout
vddd vddd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 10n 2n 2n 23n 50n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 200n 0 202n {vdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 1.6u 0 1.602u {vdd})
ren en_src enable 1k
vhi hi 0 {vdd}
vlo lo 0 0
vpeak peak 0 {vdd}

xctrl vddd 0 clk rst_n enable lo lo hi lo hi lo lo lo lo lo lo lo lo lo lo lo lo lo
+ peak pd restore gate hold reset arm valid jp_ctrl_routed

* Loads of the channel's control inputs, estimated
cpd pd 0 200f
crestore restore 0 50f
cgate gate 0 50f
chold hold 0 50f
creset reset 0 50f
carm arm 0 50f
cvalid valid 0 50f

.option klu

.control
set num_threads=1
save i(vddd) i(v.xctrl.vclock_gate) pd restore
tran 10n 3.5u

* Powered down before ENABLE, waking after it
let pd_down = -1
let pd_awake = -1
let restore_awake = -1
meas tran pd_down find v(pd) at=1.5u
meas tran pd_awake find v(pd) at=2.5u
meas tran restore_awake find v(restore) at=2.5u
if (pd_down < 1.4) | (pd_awake > 0.2) | (restore_awake < 1.4)
  echo "power_controller: PD or RESTORE off the expected sequence"
  quit 1
end

meas tran id_down avg i(vddd) from=0.5u to=1.5u
meas tran id_gate avg i(v.xctrl.vclock_gate) from=0.5u to=1.5u
meas tran id_active avg i(vddd) from=2.5u to=3.5u
let vddd_down_ua = -id_down*1e6
let clock_gate_down_ua = id_gate*1e6
let vddd_active_ua = -id_active*1e6
echo "power_controller: clock gate $&clock_gate_down_ua uA of the powered-down VDDD current"
echo "vddd_down_ua = $&vddd_down_ua"
echo "clock_gate_down_ua = $&clock_gate_down_ua"
echo "vddd_active_ua = $&vddd_active_ua"
.endc
.end
