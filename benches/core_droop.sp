core_droop: droop of the drawn core with its hold capacitor alone

.param level=0.5

vdd vdda 0 {vdd}
ib ib 0 dc 10u
vpd pd 0 0
vgate gate 0 0
varm arm 0 0

* Drive INP through a source resistance, at the level during reset and at the baseline after it
vsrc src 0 pwl(0 {level} 2u {level} 3u 0.8)
rsrc src inp 1k
cinp inp 0 0.5p
cout out 0 2p

* Reset CH to the level, then hold from 2 us to 14 us
vreset reset 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
vhold hold 0 pwl(0 0 2.02u 0 2.03u {vdd})

xdut vdda 0 inp out gate hold reset arm peak pd ib jp_pdh_core

.control
set num_threads=1
save v(out) v(hold)

foreach target 0.2 0.5 0.75
  alterparam level=$target
  reset
  echo "core_droop: CH reset to $target V, then held"
  tran 5n 14u
  let trise = 0
  meas tran trise when v(hold)=0.9 rise=1
  meas tran vstart find v(out) at=3.5u
  meas tran vend find v(out) at=13.5u
  let follows = abs(vstart - $target) lt 0.1
  if trise gt 2u and trise lt 2.1u and follows
    let droop = 1000*abs(vend - vstart)
    echo "core_droop: OUT $&vstart V at 3.5 us, $&vend V at 13.5 us"
    echo "droop_mv = $&droop"
  else
    echo "core_droop: no hold found, or OUT $&vstart V is not the level"
  end
end
.endc
.end
