Jinpeak front end: shaper linearity, gain under leakage and the lowest level

.include $ROOT/spice/jp_shaper_margin.spice
.include $ROOT/spice/jp_frontend_margin.spice

* Supplies, reference and controls
vdda vdda 0 {vdd}
iref vdda iref 10u
vlo lo 0 0

* Detector: 5 pF with its leakage
cdet in 0 5p
ileak 0 in dc 50p

* Eight charges in rising order, 3.5 us apart
* A pulse's slow tail is under 1 % of its peak, so a rising order keeps each charge clear of
* the one before it.
iq1 0 in pulse(0 {0.5f/50n} 3u 1n 1n 49n 1)
iq2 0 in pulse(0 {1f/50n} 6.5u 1n 1n 49n 1)
iq3 0 in pulse(0 {2f/50n} 10u 1n 1n 49n 1)
iq4 0 in pulse(0 {4f/50n} 13.5u 1n 1n 49n 1)
iq5 0 in pulse(0 {8f/50n} 17u 1n 1n 49n 1)
iq6 0 in pulse(0 {12f/50n} 20.5u 1n 1n 49n 1)
iq7 0 in pulse(0 {16f/50n} 24u 1n 1n 49n 1)
iq8 0 in pulse(0 {20f/50n} 27.5u 1n 1n 49n 1)

* 10 fC and then 20 fC, silent until the runs under leakage
iqa 0 in pulse(0 0 3u 1n 1n 49n 1)
iqb 0 in pulse(0 0 6.5u 1n 1n 49n 1)

xfront vdda 0 in iref shaped v_bl lo lo lo ib_pdh jp_frontend_margin
vpdh vdda ib_pdh 0
cpdh shaped 0 50f

.control
set num_threads=1
option itl1=1000
save v(shaped)

* Shaper peak at each charge, at the specification's 50 pA
tran 20n 31u
let k = 0
foreach charge 0.5 1 2 4 8 12 16 20
  let t_start = 3u + 3.5u*k
  let t_base = t_start - 0.1u
  let t_end = t_start + 3u
  let base = -1
  let low = -1
  meas tran base find v(shaped) at=$&t_base
  meas tran low min v(shaped) from=$&t_start to=$&t_end
  if (base < 0) | (low < 0)
    echo "front_end: no pulse for $charge fC"
    quit 1
  end
  let amplitude = (base - low)*1000
  echo "shaper_point $charge $&amplitude"
  let k = k + 1
end

* Silence the eight charges and sound 10 and 20 fC
alter @iq1[pulse] = [ 0 0 3u 1n 1n 49n 1 ]
alter @iq2[pulse] = [ 0 0 6.5u 1n 1n 49n 1 ]
alter @iq3[pulse] = [ 0 0 10u 1n 1n 49n 1 ]
alter @iq4[pulse] = [ 0 0 13.5u 1n 1n 49n 1 ]
alter @iq5[pulse] = [ 0 0 17u 1n 1n 49n 1 ]
alter @iq6[pulse] = [ 0 0 20.5u 1n 1n 49n 1 ]
alter @iq7[pulse] = [ 0 0 24u 1n 1n 49n 1 ]
alter @iq8[pulse] = [ 0 0 27.5u 1n 1n 49n 1 ]
alter @iqa[pulse] = [ 0 2e-7 3u 1n 1n 49n 1 ]
alter @iqb[pulse] = [ 0 4e-7 6.5u 1n 1n 49n 1 ]

* 10 fC at 50 pA and at 1 nA, and the lowest level of 20 fC at 1 nA against the peak
* detector's lowest linear input, 0.17 V. That is the highest over tt, ss, ff and the crossings
* of the level below which the core's held value leaves its straight line by 1 mV (a scratch
* ramp-and-hold sweep of jp_pdh_core), reached at ss, 85 C.
foreach leakage 50p 1n
  alter ileak dc = $leakage
  tran 20n 9.5u
  let base = -1
  let low = -1
  let low20 = -1
  meas tran base find v(shaped) at=2.9u
  meas tran low min v(shaped) from=3u to=6u
  meas tran low20 min v(shaped) from=6.5u to=9.5u
  if (base < 0) | (low < 0) | (low20 < 0) | ((base - low20) < 1.5*(base - low))
    echo "front_end: no 10 and 20 fC pulses at $leakage"
    quit 1
  end
  let amplitude = (base - low)*1000
  echo "front_end: 10 fC gives $&amplitude mV at $leakage, 20 fC reaches $&low20 V"
  if $leakage = 50p
    set amp_low_leak = $&amplitude
  else
    set amp_high_leak = $&amplitude
  end
end
let amp_low_leak = $amp_low_leak
let amp_high_leak = $amp_high_leak
let leak_gain = (amp_high_leak/amp_low_leak - 1)*100
let floor_margin = (low20 - 0.17)*1000
echo "leak_gain_pct = $&leak_gain"
echo "floor_margin_mv = $&floor_margin"
.endc
.end
