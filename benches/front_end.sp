Jinpeak front end: shaper linearity, gain under leakage and the lowest level

.include $ROOT/spice/jp_shaper.spice
.include $ROOT/spice/jp_frontend.spice

* Supplies, reference and controls
vdda vdda 0 {vdd}
iref vdda iref 10u
vlo lo 0 0

* Detector: 5 pF with its leakage, and the charges 6 us apart
* 10 and 20 fC come first, because the run at 1 nA stops after them.
cdet in 0 5p
ileak 0 in dc 50p
iq1 0 in pulse(0 {10f/50n} 4u 1n 1n 49n 1)
iq2 0 in pulse(0 {20f/50n} 10u 1n 1n 49n 1)
iq3 0 in pulse(0 {0.5f/50n} 16u 1n 1n 49n 1)
iq4 0 in pulse(0 {1f/50n} 22u 1n 1n 49n 1)
iq5 0 in pulse(0 {2f/50n} 28u 1n 1n 49n 1)
iq6 0 in pulse(0 {4f/50n} 34u 1n 1n 49n 1)
iq7 0 in pulse(0 {8f/50n} 40u 1n 1n 49n 1)
iq8 0 in pulse(0 {12f/50n} 46u 1n 1n 49n 1)
iq9 0 in pulse(0 {16f/50n} 52u 1n 1n 49n 1)

xfront vdda 0 in iref shaped v_bl lo lo lo ib_pdh jp_frontend
vpdh vdda ib_pdh 0
cpdh shaped 0 50f

.control
set num_threads=1
option itl1=1000
save v(shaped)
let charges = vector(9)
let charges[0] = 10
let charges[1] = 20
let charges[2] = 0.5
let charges[3] = 1
let charges[4] = 2
let charges[5] = 4
let charges[6] = 8
let charges[7] = 12
let charges[8] = 16
let amplitude = vector(9)

let lowest = vector(9)

* Every charge at the specification's 50 pA
tran 5n 58u
let k = 0
while k < 9
  let t_start = 4u + 6u*k
  let t_base = t_start - 0.1u
  let t_end = t_start + 4u
  let base = -1
  let low = -1
  meas tran base find v(shaped) at=$&t_base
  meas tran low min v(shaped) from=$&t_start to=$&t_end
  if (base < 0) | (low < 0)
    echo "front_end: no pulse at $&t_start s"
    quit 1
  end
  let amplitude[k] = (base - low)*1000
  let lowest[k] = low
  let k = k + 1
end
let k = 1
while k < 9
  let q = charges[k]
  let a = amplitude[k]
  echo "shaper_point $&q $&a"
  let k = k + 1
end
let amp_low_leak = amplitude[0]
set amp_low_leak = $&amp_low_leak

* 10 and 20 fC with 1 nA of leakage, and the lowest level against the peak detector's
* lowest linear input, 0.17 V. That is the highest over tt, ss, ff and the crossings of the level
* below which the core's held value leaves its straight line by 1 mV (a scratch ramp-and-hold
* sweep of jp_pdh_core), reached at ss, 85 C.
alter ileak dc = 1n
tran 5n 15u
let base = -1
let low = -1
let low20 = -1
meas tran base find v(shaped) at=3.9u
meas tran low min v(shaped) from=4u to=8u
meas tran low20 min v(shaped) from=10u to=14u
if (base < 0) | (low < 0) | (low20 < 0)
  echo "front_end: no pulse at 1 nA"
  quit 1
end
let amp_high_leak = (base - low)*1000
if (base - low20) < 1.5*(base - low)
  echo "front_end: the 20 fC pulse at 1 nA is not twice the 10 fC one, base $&base V, lowest $&low20 V"
  quit 1
end
let amp_low_leak = $amp_low_leak
let leak_gain = (amp_high_leak/amp_low_leak - 1)*100
let floor_margin = (low20 - 0.17)*1000
echo "front_end: 10 fC gives $&amp_low_leak mV at 50 pA and $&amp_high_leak mV at 1 nA"
echo "front_end: lowest level at 20 fC and 1 nA $&low20 V"
echo "leak_gain_pct = $&leak_gain"
echo "floor_margin_mv = $&floor_margin"
.endc
.end
