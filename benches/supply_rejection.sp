Jinpeak front end: VDDA ripple at the shaper output, as input charge

.include $ROOT/spice/jp_shaper_margin.spice
.include $ROOT/spice/jp_frontend_margin.spice

* Supply with ripple, reference and controls
vdda vdda 0 dc {vdd} ac 1
iref vdda iref 10u
vlo lo 0 0

* Detector returned to VSSA, and a 1 fC charge for the gain
cdet in 0 5p
ileak 0 in dc 50p
iq 0 in pulse(0 {1f/50n} 2u 1n 1n 49n 1)

xfront vdda 0 in iref shaped v_bl lo lo lo ib_pdh jp_frontend_margin
vpdh vdda ib_pdh 0
cpdh shaped 0 50f

.control
set num_threads=1
option itl1=1000
save v(shaped)

* Largest gain from VDDA to the shaper output, 1 kHz to 10 MHz
ac dec 20 1k 10Meg
let ripple = mag(v(shaped))
let worst = -1
let at_worst = -1
meas ac worst max ripple
meas ac at_worst max_at ripple
if (worst < 0) | (at_worst < 0)
  echo "supply_rejection: no ac response"
  quit 1
end
set worst = $&worst
set at_worst = $&at_worst

* Shaper peak per fC
tran 5n 6u
let base = -1
let low = -1
meas tran base find v(shaped) at=1.9u
meas tran low min v(shaped) from=2u to=5u
if (base < 0) | (low < 0) | (base - low < 5m)
  echo "supply_rejection: no pulse at the shaper output"
  quit 1
end
let peak_mv_fc = (base - low)*1000
let worst = $worst
let e_per_mv = worst/peak_mv_fc*6241.5
echo "supply_rejection: largest gain from VDDA $&worst at $at_worst Hz, shaper peak $&peak_mv_fc mV/fC"
echo "e_per_mv = $&e_per_mv"
.endc
.end
