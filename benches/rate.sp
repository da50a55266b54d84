Jinpeak front end at a high rate: eight 20 fC pulses at 20 kHz

.include $ROOT/spice/jp_shaper_margin.spice
.include $ROOT/spice/jp_frontend_margin.spice

* Supplies, reference and controls
vdda vdda 0 {vdd}
iref vdda iref 10u
vlo lo 0 0

* Detector with the specification's leakage, and 20 fC every 50 us from 5 us on
cdet in 0 5p
ileak 0 in dc 50p
iq 0 in pulse(0 {20f/50n} 5u 1n 1n 49n 50u)

xfront vdda 0 in iref shaped v_bl lo lo lo ib_pdh jp_frontend_margin
vpdh vdda ib_pdh 0
cpdh shaped 0 50f

.control
set num_threads=1
option itl1=1000
save v(shaped)
* A 50 ns step reads each peak 0.05 % above a 10 ns step, the same for the first and
* the eighth pulse
tran 50n 360u

* Amplitude of the first and the eighth pulse, each against the baseline just before it
let base1 = -1
let low1 = -1
let base8 = -1
let low8 = -1
meas tran base1 find v(shaped) at=4.9u
meas tran low1 min v(shaped) from=5u to=9u
meas tran base8 find v(shaped) at=354.9u
meas tran low8 min v(shaped) from=355u to=359u
if (base1 < 0) | (low1 < 0) | (base8 < 0) | (low8 < 0) | (base1 - low1 < 0.1)
  echo "rate: a pulse is missing"
  quit 1
end
let first_mv = (base1 - low1)*1000
let eighth_mv = (base8 - low8)*1000
let amplitude_pct = (eighth_mv/first_mv - 1)*100
let baseline_mv = (base8 - base1)*1000
echo "rate: first $&first_mv mV, eighth $&eighth_mv mV, baseline $&base1 V then $&base8 V"
echo "amplitude_pct = $&amplitude_pct"
echo "baseline_mv = $&baseline_mv"
.endc
.end
