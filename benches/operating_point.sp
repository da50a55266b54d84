Jinpeak channel operating point and headroom

.include $ROOT/spice/jp_shaper.spice
.include $ROOT/spice/jp_channel.spice

* Supplies, reference and detector
vdda vdda 0 {vdd}
iref vdda iref 10u
cdet in 0 5p
ileak 0 in 50p

* Tracking, gate open
vlo lo 0 0
vhi gate_src 0 {vdd}
rgate gate_src gate 1k
xch vdda 0 in iref out lo lo gate lo lo lo peak jp_channel
cadc out 0 2p

.control
set num_threads=1
option itl1=1000
op

* Node A against its window: the sink cascode's floor plus the 20 fC swing, and 0.4 V below VDDA
let a = v(xch.xcsa.a)
let a_floor_mv = (a - 0.83)*1000
let a_top_mv = (v(vdda) - 0.4 - a)*1000
echo "operating_point: IN $&v(in) V, A $&a V, B $&v(xch.b) V"

* Baseline against V_BL, and the Sallen-Key tails' drain-source voltage at the baseline
let v_bl = v(xch.v_bl)
let base_offset_mv = (v(xch.shaped) - v_bl)*1000
let tail1_mv = (v(vdda) - v(xch.xshaper.xsk1.xota.tail))*1000
let tail2_mv = (v(vdda) - v(xch.xshaper.xsk2.xota.tail))*1000
let sk_tail_mv = min(tail1_mv, tail2_mv)
echo "operating_point: V_BL $&v_bl V, shaper output $&v(xch.shaped) V"
echo "a_v = $&a"
echo "a_floor_mv = $&a_floor_mv"
echo "a_top_mv = $&a_top_mv"
echo "v_bl = $&v_bl"
echo "base_offset_mv = $&base_offset_mv"
echo "sk_tail_mv = $&sk_tail_mv"
.endc
.end
