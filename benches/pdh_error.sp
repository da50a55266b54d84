pdh_error: held peak minus input minimum, and the arming threshold

.param vbl=0.8 slope=4k

vdd vdda 0 {vdd}
ib ib 0 dc 10u
vpd pd 0 0
cout out 0 2p

* Drive INP with a threshold ramp, then CR-RC4 pulses of 2 fC and 18 fC below the baseline.
* Swap this subcircuit for the shaper output stage when it is ready.
.subckt pulse_source out
.param tau=250n
bshape shape 0 v = {vbl}
+ - (time > 3.2u && time < 9.9u ? min({slope}*(time-3.2u), 12m) : 0)
+ - (time > 13u ? 0.05*pow((time-13u)/{tau},4)*exp(4-(time-13u)/{tau}) : 0)/256
+ - (time > 27u ? 0.45*pow((time-27u)/{tau},4)*exp(4-(time-27u)/{tau}) : 0)/256
* Model a Sallen-Key output, inductive up to a few kilohms
rout shape mid 20
lout mid out 100u
rdamp mid out 2k
cwire out 0 0.2p
.ends

xsource inp pulse_source

* Sequence as the controller does: ARM takes the arming charge off CH 0.5 us into track, PEAK is
* ignored for 1 us, and the first rise of PEAK after a fall closes GATE 150 ns later.
* RESET falls as GATE rises, as in the controller's move from reset to track.
vwindow window 0 pwl(0 0 2u 0 2.01u 1 9.9u 1 9.91u 0 12u 0 12.01u 1 24.1u 1 24.11u 0 26.2u 0 26.21u 1)
vholdwin holdwin 0 pwl(0 0 12u 0 12.01u 1 24.2u 1 24.21u 0 26u 0 26.01u 1 38.4u 1 38.41u 0)
vrstwin rstwin 0 pwl(0 1 2u 1 2.01u 0 10u 0 10.01u 1 12u 1 12.01u 0 24.2u 0 24.21u 1 26.2u 1 26.21u 0)
aadc [peak window holdwin rstwin] [peakd windowd holdwind resetd] adc
.model adc adc_bridge(in_low=0.4 in_high=0.6)
vblank blank 0 pwl(0 0 3.01u 0 3.02u 1 9.9u 1 9.91u 0 13.01u 0 13.02u 1 24.1u 1 24.11u 0 27.21u 0 27.22u 1)
aadcb [blank] [blankd] adc
ainv peakd peakn inv
.model inv d_inverter(rise_delay=1n fall_delay=1n)
afallclk [peakn blankd] fallclk and
afallen vhigh fallclk vlow resetd fallen fallenb fallflop
.model fallflop d_dff(clk_delay=1n reset_delay=1n)
ariseclk [peakd fallen] riseclk and
aflop vhigh riseclk vlow resetd closed openb flop
.model flop d_dff(clk_delay=150n reset_delay=1n)
avhigh vhigh pullup
.model pullup d_pullup
avlow vlow pulldown
.model pulldown d_pulldown
agate [windowd openb] gated and
ahold [holdwind closedlate] holdd and
adelay closed closedlate delay
.model delay d_buffer(rise_delay=50n fall_delay=1n)
.model and d_and(rise_delay=1n fall_delay=1n)
adac [gated holdd resetd] [gatei holdi reseti] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
rgate gatei gate 1k
chgate gate 0 50f
rhold holdi hold 1k
chhold hold 0 50f
rreset reseti reset 1k
varmsrc armi 0 pwl(0 0 2.510u 0 2.512u {vdd} 2.610u {vdd} 2.612u 0 12.510u 0 12.512u {vdd} 12.610u {vdd} 12.612u 0 26.710u 0 26.712u {vdd} 26.810u {vdd} 26.812u 0)
rarm armi arm 1k
chreset reset 0 50f

xdut vdda 0 inp out gate hold reset arm peak pd ib jp_pdh_core

* Integrate with gear, because the trapezoidal rule stalled on a gate edge in one mismatch sample
.option method=gear

.control
set num_threads=1
save v(inp) v(out) v(peak) v(hold) v(gate)
tran 2n 39u

echo "pdh_error: arming threshold from the ramp"
meas tran tarm when v(peak)=0.9 fall=1 from=3.1u to=9.9u
meas tran varm find v(inp) at=tarm
let threshold = 1000*(0.8 - varm)
echo "threshold_mv = $&threshold"

echo "pdh_error: 2 fC acquisition"
meas tran tfall2 when v(peak)=0.9 fall=1 from=13u to=15u
meas tran trise2 when v(peak)=0.9 rise=1 from=13u to=15u
meas tran tgate2 when v(gate)=0.9 fall=1 from=13u to=16u
meas tran thold2 when v(hold)=0.9 rise=1 from=13u to=16u
meas tran vmin2 min v(inp) from=13u to=tgate2
meas tran vout2 find v(out) at=17u
let error2 = 1000*(vout2 - vmin2)

echo "pdh_error: 18 fC acquisition"
meas tran tfall18 when v(peak)=0.9 fall=1 from=27u to=29u
meas tran trise18 when v(peak)=0.9 rise=1 from=27u to=29u
meas tran tgate18 when v(gate)=0.9 fall=1 from=27u to=30u
meas tran thold18 when v(hold)=0.9 rise=1 from=27u to=30u
meas tran vmin18 min v(inp) from=27u to=tgate18
meas tran vout18 find v(out) at=31u
let error18 = 1000*(vout18 - vmin18)

* Time OUT settling to 1 mV after HOLD, from near the old baseline
meas tran tsettle when v(out)=vout18+1m fall=last from=thold18 to=31u
let settle = 1e9*(tsettle - thold18)
echo "pdh_error: OUT settles to 1 mV in $&settle ns after HOLD"

if threshold > 9
  echo "pdh_error: threshold above 9 mV, no error figure"
else
  if threshold < 3
    echo "pdh_error: threshold below 3 mV, no error figure"
  else
    echo "error_mv = $&error2"
    echo "error_mv = $&error18"
  end
end
.endc
.end
