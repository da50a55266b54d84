wake_recovery: a 20 fC pulse 200 us after a long power-down

.include $ROOT/spice/jp_shaper.spice
.include $ROOT/spice/jp_channel.spice

* Supplies and references
.csparam supply = {vdd}
vdda vdda 0 {vdd}
iref_wake vdda iref_wake dc 10u pwl(0 0 1u 0 1.1u 10u)
iref_settled vdda iref_settled 10u

* Detectors and 20 fC 200 us after the release of PD, into both channels
cdet_wake in_wake 0 5p
ileak_wake 0 in_wake 50p
iq_wake 0 in_wake pulse(0 400n 201u 1n 1n 49n 1)
cdet_settled in_settled 0 5p
ileak_settled 0 in_settled 50p
iq_settled 0 in_settled pulse(0 400n 201u 1n 1n 49n 1)

* Controls in the controller's timing, as sources, so that the run can take long steps
* PD falls at 1 us and RESTORE is high for 200 clocks. The first reset comes 210 clocks
* after the release and lasts 80, ARM is high for 2 clocks from 4 clocks into TRACK, and
* the refresh comes 2000 clocks into TRACK with a 3-clock reset. The gate closes 2 us after
* the charge, once PEAK has risen at every corner, and HOLD follows a clock later.
vpd pd_src 0 dc 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vrestore restore_src 0 dc 0 pwl(0 0 1u 0 1.002u {vdd} 11u {vdd} 11.002u 0)
vreset reset_src 0 dc 0 pwl(0 0 11.5u 0 11.502u {vdd} 15.5u {vdd} 15.502u 0
+ 115.5u 0 115.502u {vdd} 115.65u {vdd} 115.652u 0)
vgate gate_src 0 dc 0 pwl(0 0 15.5u 0 15.502u {vdd} 115.5u {vdd} 115.502u 0
+ 115.65u 0 115.652u {vdd} 203u {vdd} 203.002u 0)
varm arm_src 0 dc 0 pwl(0 0 15.7u 0 15.702u {vdd} 15.8u {vdd} 15.802u 0
+ 115.85u 0 115.852u {vdd} 115.95u {vdd} 115.952u 0)
vhold hold_src 0 dc 0 pwl(0 0 203.05u 0 203.052u {vdd})
rpd pd_src pd 1k
rrestore restore_src restore 1k
rreset reset_src reset 1k
rgate gate_src gate 1k
rarm arm_src arm 1k
rhold hold_src hold 1k
vlo lo 0 0

* One channel from a long power-down, the other from its settled operating point
xwake vdda 0 in_wake iref_wake out_wake pd restore gate hold reset arm peak_wake jp_channel
cadc_wake out_wake 0 2p
xsettled vdda 0 in_settled iref_settled out_settled lo lo gate hold reset arm peak_settled jp_channel
cadc_settled out_settled 0 2p

* Long power-down: IN a junction drop above VDDA, V_FB collapsed
.ic v(in_wake)={vdd+0.5} v(xwake.v_fb)=0

.control
set num_threads=1
save out_wake out_settled peak_wake peak_settled v(xwake.xcsa.A) v(xsettled.xcsa.A)
tran 10n 203.5u 0 200n

* PEAK falls for the charge and has risen again when the gate closes
meas tran low_wake min v(peak_wake) from=201u to=202.9u
meas tran low_settled min v(peak_settled) from=201u to=202.9u
meas tran high_wake find v(peak_wake) at=202.99u
meas tran high_settled find v(peak_settled) at=202.99u
if (low_wake > 0.9) | (low_settled > 0.9)
  echo "wake_recovery: PEAK did not fall for the charge"
  quit 1
end
if (high_wake < 0.9) | (high_settled < 0.9)
  echo "wake_recovery: PEAK still low when the gate closed"
  quit 1
end

* Node A in its window: the 20 fC swing above the sink cascode's floor, and below VDDA - 0.4 V
meas tran a_before find v(xwake.xcsa.A) at=200.9u
meas tran a_low min v(xwake.xcsa.A) from=201u to=203.5u
meas tran a_settled find v(xsettled.xcsa.A) at=200.9u
let a_swing = a_before - a_low
echo "wake_recovery: A at $&a_before V against $&a_settled V settled, falls $&a_swing V to $&a_low V"
let a_top = supply - 0.4
if (a_low < 0.4) | (a_before > a_top)
  echo "wake_recovery: node A outside its window"
  quit 1
end

* Held amplitude at VALID against OUT at the end of the refresh before the charge
meas tran base_wake find v(out_wake) at=115.63u
meas tran base_settled find v(out_settled) at=115.63u
meas tran held_wake find v(out_wake) at=203.2u
meas tran held_settled find v(out_settled) at=203.2u
let amplitude_wake = (base_wake - held_wake)*1000
let amplitude_settled = (base_settled - held_settled)*1000
let held_error_pct = 100*(amplitude_wake - amplitude_settled)/amplitude_settled
echo "wake_recovery: held $&amplitude_wake mV after wake-up, $&amplitude_settled mV settled"
echo "held_error_pct = $&held_error_pct"
.endc
.end
