Jinpeak held peak against charge

.include $ROOT/spice/jp_shaper.spice
.include $ROOT/spice/jp_channel.spice

* Supplies and reference
vdda vdda 0 {vdd}
iref vdda iref 10u

* Detector and charge
.param qfc = 1
cdet in 0 5p
ileak 0 in 50p
iq 0 in pulse(0 {qfc*1e-15/50n} 2u 1n 1n 49n 1)

* PDH sequence: reset, track, gate closed after the peak, hold
vreset reset_src 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vgate gate_src 0 pwl(0 0 1.1u 0 1.102u {vdd} 4.5u {vdd} 4.502u 0)
vhold hold_src 0 pwl(0 0 4.6u 0 4.602u {vdd})
rreset reset_src reset 1k
rgate gate_src gate 1k
rhold hold_src hold 1k

* Arming charge 0.5 us into track
varm arm_src 0 pwl(0 0 1.5u 0 1.502u {vdd} 1.6u {vdd} 1.602u 0)
rarm arm_src arm 1k
vlo lo 0 0
xch vdda 0 in iref out lo lo gate hold reset arm peak jp_channel
cadc out 0 2p

.control
set num_threads=1
save out peak v(xch.shaped)
compose charges values 0.5 1 2 4 8 12 16 20
let ok = 1
let index = 0
while index < length(charges)
  let qnow = charges[index]
  alterparam qfc = $&qnow
  reset
  tran 5n 6u
  let base = -1
  let held = -1
  let peak_low = 9
  meas tran base find v(out) at=0.95u
  meas tran held find v(out) at=5.9u
  meas tran peak_low min v(peak) from=2u to=4.4u
  if (base < 0) | (held < 0)
    echo "linearity: no held value at $&qnow fC"
    let ok = 0
  end
  if peak_low > 0.5
    echo "linearity: no PEAK at $&qnow fC"
    let ok = 0
  end
  let held_mv = (base - held)*1000
  echo "held_point $&qnow $&held_mv"
  let index = index + 1
end
if ok = 0
  echo "linearity: a charge gave no event"
  quit 1
end
.endc
.end
