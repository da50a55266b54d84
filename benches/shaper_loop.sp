Shaper loop gain and step response

.include $ROOT/spice/jp_shaper.spice

* drive supplies and bias
vdd vdda 0 {vdd}
vpd pd 0 0
vbl bl_src 0 0.8
* give each copy its own V_BL buffer impedance so the loops stay independent
rbla bl_src bl_a 200
rblb bl_src bl_b 200
rblt bl_src bl_t 200
vin in_src 0 pwl(0 0.9 2u 0.9 2.01u 0.878)
vcsa csa_src 0 0.9
ib1a ib1a 0 10u
ib2a ib2a 0 10u
ib1b ib1b 0 10u
ib2b ib2b 0 10u
ib1t ib1t 0 10u
ib2t ib2t 0 10u

* break the SK1 loop at its OTA output
rsa csa_src ina 2k
xa1 vdda 0 ina ota_a mid_a bl_a pd ib1a jp_shaper_sk1
via mid_a ota_a dc 0 ac 0
iia 0 mid_a dc 0 ac 0
cwa1 mid_a 0 0.2p
xa2 vdda 0 mid_a out_a out_a bl_a pd ib2a jp_shaper_sk2
cwa2 out_a 0 0.2p
cpa out_a 0 0.3p

* break the SK2 loop at its OTA output
rsb csa_src inb 2k
xb1 vdda 0 inb mid_b mid_b bl_b pd ib1b jp_shaper_sk1
cwb1 mid_b 0 0.2p
xb2 vdda 0 mid_b ota_b out_b bl_b pd ib2b jp_shaper_sk2
vib out_b ota_b dc 0 ac 0
iib 0 out_b dc 0 ac 0
cwb2 out_b 0 0.2p
cpb out_b 0 0.3p

* step IN by 22 mV (1 fC)
rst in_src in_t 2k
xt vdda 0 in_t out_t bl_t pd ib1t ib2t jp_shaper
cwt out_t 0 0.2p
cpt out_t 0 0.3p

.control
set num_threads=1
save v(bl_a) v(bl_b) v(bl_t) v(mid_a) v(out_a) v(mid_b) v(out_b) v(out_t) v(xt.sk1_out) i(via) i(vib)
set failed = 0

* check the operating point
op
let dc_a = v(out_a) - v(bl_a)
let dc_b = v(out_b) - v(bl_b)
let dc_t = v(out_t) - v(bl_t)
let dc_sk1 = v(xt.sk1_out) - v(bl_t)
echo "operating point: OUT - V_BL = $&dc_t V, SK1 out - V_BL = $&dc_sk1 V"
if abs(dc_a) > 0.05 or abs(dc_b) > 0.05 or abs(dc_t) > 0.05
  echo "FAIL: shaper output is not at its baseline"
  set failed = 1
end

* step through IN
echo "running the step response"
tran 2n 7u 0 2n
let base = -1
let v_min = -1
let t_min = -1
meas tran base find v(out_t) at=1.95u
meas tran v_min min v(out_t) from=2u to=6u
let slope = deriv(v(out_t))
meas tran t_min when slope=0 rise=1 from=2.2u to=6u
if base < 0 or v_min < 0 or t_min < 0
  echo "FAIL: no peak found in the step response"
  set failed = 1
end
let peak = (t_min - 2.005u)*1e6
let gain = (base - v_min)/0.022

* inject voltage
echo "running the loop gain"
alter via acmag=1
alter vib acmag=1
ac dec 40 1k 1g
let vx_a = v(mid_a)
let ip_a = i(via)
let vx_b = v(out_b)
let ip_b = i(vib)
alter via acmag=0
alter vib acmag=0

* inject current, then combine both runs (Tian)
alter iia acmag=1
alter iib acmag=1
ac dec 40 1k 1g
let loop_a = -1/(1-1/(2*(ac1.ip_a*v(mid_a)-ac1.vx_a*i(via))+ac1.vx_a+i(via)))
let loop_b = -1/(1-1/(2*(ac1.ip_b*v(out_b)-ac1.vx_b*i(vib))+ac1.vx_b+i(vib)))
let db_a = db(loop_a)
let db_b = db(loop_b)
let ph_a = 180/pi*cph(loop_a)
let ph_b = 180/pi*cph(loop_b)

* find each crossover and its phase
let fc_a = -1
let fc_b = -1
meas ac fc_a when db_a=0 fall=1
meas ac fc_b when db_b=0 fall=1
meas ac low_db_a find db_a at=1e3
meas ac low_db_b find db_b at=1e3
meas ac low_ph_a find ph_a at=1e3
meas ac low_ph_b find ph_b at=1e3
echo "SK1 loop: $&low_db_a dB at 1 kHz, crossover $&fc_a Hz"
echo "SK2 loop: $&low_db_b dB at 1 kHz, crossover $&fc_b Hz"
if fc_a <= 0 or fc_b <= 0
  echo "FAIL: no crossover found"
  set failed = 1
else
  meas ac ph_fc_a find ph_a at=$&fc_a
  meas ac ph_fc_b find ph_b at=$&fc_b
end

* A loop gain that starts near 180 degrees is positive feedback.
if low_db_a < 20 or low_db_b < 20 or abs(low_ph_a) > 45 or abs(low_ph_b) > 45
  echo "FAIL: loop gain is not negative feedback at low frequency"
  set failed = 1
end

* print figures
if $failed = 0
  let pm_a = 180 + ph_fc_a
  let pm_b = 180 + ph_fc_b
  echo "pm_deg = $&pm_a"
  echo "pm_deg = $&pm_b"
  setplot tran1
  echo "peak_us = $&peak"
  echo "gain_peak = $&gain"
end
.endc
.end
