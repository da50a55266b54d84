Jinpeak wake-up from power-down

.include $ROOT/spice/jp_shaper.spice
.include $ROOT/spice/jp_channel.spice

* Supplies, and the reference that starts with the release
vdda vdda 0 {vdd}
iref vdda iref dc 10u pwl(0 0 1u 0 1.1u 10u)

* Detector
cdet in 0 5p
ileak 0 in 50p

* Power-down released at 1 us, RESTORE for 10 us as the controller gives it
vpd pd_src 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vrestore restore_src 0 dc 0 pwl(0 0 1u 0 1.002u {vdd} 11u {vdd} 11.002u 0)
rpd pd_src pd 1k
rrestore restore_src restore 1k

* Zero-charge acquisitions every 2.5 us: reset 0.5 us, track 1.5 us, hold 0.5 us
vreset reset_src 0 dc {vdd} pulse(0 {vdd} 1u 2n 2n 0.498u 2.5u)
vgate gate_src 0 dc 0 pulse(0 {vdd} 1.55u 2n 2n 1.45u 2.5u)
vhold hold_src 0 dc 0 pulse(0 {vdd} 3.05u 2n 2n 0.44u 2.5u)
rreset reset_src reset 1k
rgate gate_src gate 1k
rhold hold_src hold 1k
vlo lo 0 0
xch vdda 0 in iref out pd restore gate hold reset lo peak jp_channel
cadc out 0 2p

* Long power-down: IN a junction drop above VDDA, V_FB collapsed
.ic v(in)={vdd+0.5} v(xch.v_fb)=0

.control
set num_threads=1

* Settled baseline from an independent operating point, in reset
op
let base_op = v(out)
echo "wakeup: operating point OUT = $&base_op V"
set base_op = $&base_op

save out
tran 10n 81u
let count = 32
let samples = vector(count)
let times = vector(count)
let index = 0
while index < count
  let t_sample = 3.45u + index*2.5u
  let value = -1
  meas tran value find v(out) at=$&t_sample
  if value < 0
    echo "wakeup: no sample at $&t_sample"
    quit 1
  end
  let samples[index] = value
  let times[index] = t_sample
  let index = index + 1
end

* Last sample as the settled baseline, held to the operating point
let settled = samples[count-1]
let window_mv = abs(settled - $base_op)*1000
echo "wakeup: settled OUT = $&settled V, $&window_mv mV from the operating point"
if window_mv > 5
  echo "wakeup: settled baseline outside the operating point window"
  quit 1
end

* First sample within 2 mV for good
let first = count
let index = count - 1
while index >= 0
  if abs(samples[index] - settled) > 2m
    break
  end
  let first = index
  let index = index - 1
end
if first > count - 4
  echo "wakeup: OUT not settled within the run"
  quit 1
end
let wakeup_us = (times[first] - 1u)*1e6
echo "wakeup_us = $&wakeup_us"
.endc
.end
