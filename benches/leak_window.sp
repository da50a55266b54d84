Jinpeak charge amplifier with margin: node A against its window under leakage, in each polarity

* Supplies, reference and controls
vdda vdda 0 {vdd}
iref vdda iref 10u
vlo lo 0 0
vpol pol 0 0

* Bias block with the shaper's and the peak detector's currents returned to the supply
xbias vdda 0 iref lo lo ib_csa ib_ota1 ib_ota2 ib_ota3 ib_pdh ib_hold v_bl jp_bias_margin
vota1 vdda ib_ota1 0
vota2 vdda ib_ota2 0
vota3 vdda ib_ota3 0
vpdh vdda ib_pdh 0
vhold vdda ib_hold 0

* Detector with a leakage that the runs below set, and 20 fC for the swing of A
cdet in 0 5p
ileak 0 in dc 50p
iq 0 in pulse(0 {20f/50n} 1u 1n 1n 49n 1)

* Amplifier into the shaper's input network: C_D from B, R_D to V_BL, the reset's copy into
* the CR node
xcsa vdda 0 in b pz lo lo pol ib_csa jp_csa_margin
cwire b 0 60f
xcd pz b sky130_fd_pr__cap_mim_m3_1 W=38.58 L=38.58 MF=1 m=1
xrd pz v_bl 0 sky130_fd_pr__res_high_po W=0.69 L=175.55 mult=1 m=1

.control
set num_threads=1
option itl1=1000
save v(vdda) v(xcsa.a) v(xcsa.x) v(xcsa.y)

* Swing of A at 20 fC, from the operating point at 50 pA
tran 20n 3u
let a_base = -1
let a_low = -1
meas tran a_base find v(xcsa.a) at=0.95u
meas tran a_low min v(xcsa.a) from=1u to=3u
if (a_base < 0) | (a_low < 0)
  echo "leak_window: no transient of A"
  quit 1
end
let swing = a_base - a_low
set swing = $&swing
let supply = v(vdda)[0]
set supply = $&supply
echo "leak_window: A swings $&swing V at 20 fC"

* An A that moves less than 0.2 V at 20 fC is pinned outside its window, so the figure then
* counts how far short of 0.2 V it moves.
set worst0 = 1e3
set worst1 = 1e3
if $swing < 0.2
  let short = ($swing - 0.2)*1000
  set worst0 = $&short
  echo "leak_window: A is pinned, $&short mV short of a 0.2 V swing"
end

* The window: the input cascode keeps 0.15 V above its source X and the load cascode
* 0.2 V below its source Y, with room for the 20 fC swing on the side that it goes to
foreach pol 0 1
  let pol_v = $pol*$supply
  alter vpol dc = $&pol_v
  foreach leak 0 50p 1n
    if $pol = 0
      alter ileak dc = $leak
    else
      alter ileak dc = -$leak
    end
    op
    let a = v(xcsa.a)
    let low = v(xcsa.x) + 0.15
    let high = v(xcsa.y) - 0.2
    if $pol = 0
      let distance = min(a - $swing - low, high - a)*1000
    else
      let distance = min(a - low, high - a - $swing)*1000
    end
    echo "leak_window: POL $pol, leakage $leak, A $&a V, window $&low to $&high V, $&distance mV inside"
    if ($pol = 0) & ($&distance < $worst0)
      set worst0 = $&distance
    end
    if ($pol = 1) & ($&distance < $worst1)
      set worst1 = $&distance
    end
    destroy
  end
end

* The positive-charge mode is judged; the negative-charge mode's operating point is printed
echo "window_mv = $worst0"
echo "window_pol1_mv = $worst1"
.endc
.end
