pdh_loop: peak detect and hold loop gain in track and in hold

.param isink=30n hold_on=0 level=0.55

vdd vdda 0 {vdd}
ib ib 0 dc 10u
vsrc src 0 {level}
rsrc src inp 1k
cinp inp 0 0.5p
cout out 0 2p

vgate gate 0 {vdd*(1-hold_on)}
varm arm 0 0
vhold hold 0 {vdd*hold_on}
vreset reset 0 0
vpd pd 0 0

xdut vdda 0 inp out gate hold reset arm peak pd ib jp_pdh_core

* Force the sink current in track, and give the floating CH a DC level in hold
itrack vdda xdut.ch dc {isink*(1-hold_on)}
rlevel xdut.ch src 1g

* Inject into CH in track, and kill the loop at the amplifier output for the open impedance
iinject 0 xdut.ch dc 0 ac {1-hold_on}
ckill xdut.o 0 1f

* Drive CH through a large capacitor in hold, so that OUT follows it
vdrive drive 0 dc 0 ac {hold_on}
cdrive drive xdut.ch 1f

.control
set num_threads=1

* Sweep the input range
foreach input 0.2 0.55 0.8
  foreach current 30n 300n 3u
    alterparam hold_on=0
    alterparam level=$input
    alterparam isink=$current
    reset
    echo "pdh_loop: track at $current into CH, INP at $input V"

    * Compare the closed and the killed impedance of CH
    alter cdrive c=1f
    alter ckill c=1f
    ac dec 40 1k 1g
    let zclosed = v(xdut.ch)
    set closed = $curplot
    alter ckill c=1
    ac dec 40 1k 1g
    let loop = v(xdut.ch) / {$closed}.zclosed - 1
    let loopmag = mag(loop)
    let loopph = 180/pi*cph(loop)
    let fc = -1
    meas ac fc when loopmag=1 fall=last
    meas ac phc find loopph at=fc

    * Fold the phase into -360..0 deg, because cph can unwrap past zero near crossover
    if phc > 0
      let phc = phc - 360
    end
    let pm = 180 + phc
    echo "pdh_loop: crossover at $&fc Hz"
    if fc > 0
      echo "pm_deg = $&pm"
    end
  end

  * Convert the follower response H to loop gain H/(1-H), since hold is a unity follower
  alterparam hold_on=1
  alterparam level=$input
  alterparam isink=0
  reset
  echo "pdh_loop: hold at $input V"
  alter ckill c=1f
  alter cdrive c=1
  ac dec 40 1k 1g
  let follow = v(out) / v(drive)
  let loop = follow / (1 - follow)
  let loopmag = mag(loop)
  let loopph = 180/pi*cph(loop)
  let fc = -1
  meas ac fc when loopmag=1 fall=last
  meas ac phc find loopph at=fc
  if phc > 0
    let phc = phc - 360
  end
  let pm = 180 + phc
  echo "pdh_loop: crossover at $&fc Hz"
  if fc > 0
    echo "pm_deg = $&pm"
  end
end
.endc
.end
