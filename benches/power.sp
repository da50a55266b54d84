Jinpeak analog supply current, armed and in power-down

.include $ROOT/spice/jp_shaper.spice
.include $ROOT/spice/jp_frontend.spice
.include $ROOT/spice/jp_channel.spice
.include $ROOT/spice/jp_ctrl_io.spice
.model jp_ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/jp_ctrl.vvp"]

* Supplies, and the reference switched off after the channel powers down
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
iref vdda iref pwl(0 10u 34u 10u 34.1u 0)

* Detector
cdet in 0 5p
ileak 0 in 50p

* Macro pins: enable from 0.5 us to 33 us
vclk clk_src 0 pulse(0 {vdd} 10n 2n 2n 23n 50n)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 200n 0 202n {vdd})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 0.5u 0 0.502u {vdd} 33u {vdd} 33.002u 0)
ren en_src enable 1k
vhi hi 0 {vdd}
vlo lo 0 0

xch vdda 0 in iref out pd restore gate hold reset arm peak jp_channel
cadc out 0 2p
xio vddd 0 clk rst_n enable lo lo hi lo hi lo lo lo lo lo lo lo lo lo lo lo lo lo
+ peak pd restore gate hold reset arm valid jp_ctrl_io

.control
set num_threads=1
save i(vdda) i(vddd) gate pd vdda
tran 10n 47u

* Armed means PD low and the gate open
let gate_at = -1
let pd_at = -1
meas tran gate_at find v(gate) at=27u
meas tran pd_at find v(pd) at=42u
if (gate_at < 0.9) | (pd_at < 0.9)
  echo "power: channel not armed at 27 us or not powered down at 42 us"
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
echo "power: VDDD of the d_cosim controller's pin buffers, left out of the totals: $&buffers_active_ua uA armed, $&buffers_down_ua uA powered down"
echo "vdda_active_ua = $&vdda_active_ua"
echo "vdda_down_ua = $&vdda_down_ua"
echo "supply_v = $&supply"
.endc
.end
