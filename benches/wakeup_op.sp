wakeup_op: settled output baseline from an operating point in reset

.include $ROOT/spice/jp_shaper.spice
.include $ROOT/spice/jp_channel.spice

* Supplies and reference
vdda vdda 0 {vdd}
iref vdda iref 10u

* Detector
cdet in 0 5p
ileak 0 in 50p

* Controls: powered, in reset
vhi hi 0 {vdd}
vlo lo 0 0
xch vdda 0 in iref out lo lo lo lo hi lo peak jp_channel
cadc out 0 2p

.control
set num_threads=1
op
let op_out = v(out)
let op_shaped = v(xch.shaped)
echo "op_out = $&op_out"
echo "op_shaped = $&op_shaped"
.endc
.end
