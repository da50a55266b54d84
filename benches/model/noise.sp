Jinpeak model: noise spectrum of the channel at the shaper output

.include $ROOT/spice/jp_shaper.spice
.include $ROOT/spice/jp_channel.spice

* Supplies and reference
vdda vdda 0 {vdd}
iref vdda iref 10u

* Detector: 5 pF and 50 pA leakage with its shot noise
* The bootstrapped resistor carries no DC or signal current, only a noise current of 2qI at the corner's temperature.
.param rshot = {2*1.380649e-23*(temper+273.15)/(1.602177e-19*50e-12)}
cdet in 0 5p
ileak 0 in 50p
rshot in shot_copy {rshot}
eshot shot_copy 0 in 0 1
iq 0 in dc 0 ac 1 pulse(0 20n 2u 1n 1n 49n 1)

* Controls: channel armed in track
vlo lo 0 0
vhi gate_src 0 {vdd}
rgate gate_src gate 1k
xch vdda 0 in iref out lo lo gate lo lo lo peak jp_channel
cadc out 0 2p

.control
set num_threads=1

* Input-referred spectrum with the 5 pF detector, then with 10 pF for the amplifier's own capacitance
* More Newton iterations let the channel converge without gmin stepping, which
* fails here and would leave a transient operating point.
option itl1=1000
noise v(xch.shaped) iq dec 20 100 200Meg
let noise_uv = onoise_total*1e6
set noise_uv = $&noise_uv
setplot noise1
wrdata spectrum_5p inoise_spectrum onoise_spectrum
alter cdet 10p
noise v(xch.shaped) iq dec 20 100 200Meg
setplot noise3
wrdata spectrum_10p inoise_spectrum
alter cdet 5p
echo "noise: $noise_uv uV rms at the shaper output"

* Operating point: V_BL and the shaper output at the baseline
op
let v_bl = v(xch.v_bl)
let shaped_dc = v(xch.shaped)
if (abs(v_bl - 0.8) > 20m) | (abs(shaped_dc - v_bl) > 20m)
  echo "noise: operating point off its baseline, V_BL $&v_bl V, shaper $&shaped_dc V"
  quit 1
end

* Signal per electron from a 1 fC pulse
save v(xch.shaped)
tran 5n 6u
let base = -1
let low = -1
let t_low = -1
meas tran base find v(xch.shaped) at=1.9u
meas tran low min v(xch.shaped) from=2u to=5u
meas tran t_low min_at v(xch.shaped) from=2u to=5u
if (base < 0) | (low < 0) | (t_low < 0)
  echo "noise: no pulse at the shaper output"
  quit 1
end
let peak_mv = (base - low)*1000
let peak_us = (t_low - 2.025u)*1e6
let enc = $noise_uv/((base - low)*1e6/6241.5)
echo "peak_mv_fc = $&peak_mv"
echo "noise: shaper peak $&peak_us us after the charge"
if peak_mv > 1
  echo "enc_reference_e = $&enc"
end
.endc
.end
