threshold_noise: noise and the 0.5 fC peak at the shaper output

.include $ROOT/spice/jp_shaper.spice
.include $ROOT/spice/jp_channel.spice

* Supplies and reference
vdda vdda 0 {vdd}
iref vdda iref 10u

* Detector: 5 pF, 50 pA leakage with its shot noise, and 0.5 fC as a 50 ns pulse
* The bootstrapped resistor carries no DC or signal current, only a noise current of 2qI at the corner's temperature.
.param rshot = {2*1.380649e-23*(temper+273.15)/(1.602177e-19*50e-12)}
cdet in 0 5p
ileak 0 in 50p
rshot in shot_copy {rshot}
eshot shot_copy 0 in 0 1
iq 0 in dc 0 ac 1 pulse(0 10n 1u 1n 1n 49n 1)

* Controls: channel armed in track
vlo lo 0 0
vhi gate_src 0 {vdd}
rgate gate_src gate 1k
xch vdda 0 in iref out lo lo gate lo lo lo peak jp_channel
cadc out 0 2p

.control
set num_threads=1

* Output noise integrated over the shaper's band
* More Newton iterations let the channel converge without gmin stepping, which
* fails here and would leave a transient operating point.
option itl1=1000
noise v(xch.shaped) iq dec 20 100 200Meg
let noise_mv = onoise_total*1e3
set noise_mv = $&noise_mv

* Shaper peak of 0.5 fC
save v(xch.shaped)
tran 10n 3u 0 25n
let base = -1
let low = -1
meas tran base find v(xch.shaped) at=0.95u
meas tran low min v(xch.shaped) from=1u to=3u
if (base < 0) | (low < 0)
  echo "threshold_noise: no 0.5 fC pulse at the shaper output"
  quit 1
end
let peak_mv = (base - low)*1000
echo "noise_mv = $noise_mv"
echo "peak_mv = $&peak_mv"
.endc
.end
