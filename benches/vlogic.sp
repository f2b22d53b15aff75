vlogic loop gain over load and supply steps

* supply, real bias
Vsupply vdd 0 {vdd}
Xbias vdd 0 vref_bias ib_cn ib_cp ib_su ib_vl bias
Xload_cn ib_cn ib_cn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_cp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_su ib_su ib_su vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* series injection at the reference input
* The loop gain is v(fb) / (v(vref) - v(fb)), the return over the error at the amplifier input.
Vinject vref_bias vref dc 0 ac 1
Vidd vdd vddvl 0
Xvl vddvl 0 vref ib_vl vl vlogic
Iload vl 0 0

* supply steps: a second bias and two regulators, one unloaded and one with 200 uA in 9 kohm,
* on a supply that falls from 3.4 V to 2.0 V and rises back, both at 2 V/us, and a third,
* unloaded, on the same swing at 0.5 V/us, where the slope sensors give the least help
Vslew slew 0 pwl(0 0 2u 3.4 20u 3.4 20.7u 2.0 35u 2.0 35.7u 3.4 50u 3.4)
Vslow slow 0 pwl(0 0 2u 3.4 20u 3.4 22.8u 2.0 35u 2.0 37.8u 3.4 50u 3.4)
Xbias2 slew 0 vref2 ib2_cn ib2_cp ib2_su ib2_vl bias
Xload2_su ib2_su ib2_su slew slew sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvl2 slew 0 vref2 ib2_vl vl2 vlogic
Xvl3 slew 0 vref2 ib2_cn vl3 vlogic
Rload3 vl3 0 9k
Xvl4 slow 0 vref2 ib2_cp vl4 vlogic

.control
set num_threads=1
let pm_worst = 180
let vl_low = 10
let vl_high = 0
let iq = 0
let vl_dc = 0
let pm = 0
foreach load 0 10u 50u 100u 200u
  alter iload dc = $load
  op
  if $load eq 0
    let iq = i(vidd)
  end
  let vl_dc = v(vl)
  if vl_dc < vl_low
    let vl_low = vl_dc
  end
  if vl_dc > vl_high
    let vl_high = vl_dc
  end
  ac dec 40 100 1g
  let loop = v(xvl.fb) / (v(vref) - v(xvl.fb))
  let mag = db(loop)
  let phase = 180 / pi * cph(loop)
  meas ac fcross when mag=0 fall=1
  meas ac phcross find phase at=fcross
  let pm = 180 + phcross
  echo "load $load: vl $&vl_dc V, crossover $&fcross Hz, margin $&pm deg"
  if pm < pm_worst
    let pm_worst = pm
  end
end

* regulation at the lowest working supply, full load
let vl_1v8 = 0
alter vsupply dc = 1.8
alter iload dc = 200u
op
let vl_1v8 = v(vl)

let iq_ua = iq * 1e6
echo "pm_deg = $&pm_worst"
echo "vl_v = $&vl_low"
echo "vl_max_v = $&vl_high"
echo "vl_1v8_v = $&vl_1v8"
echo "iq_ua = $&iq_ua"
* supply steps, from before the fall to the end
save slew slow vl2 vl3 vl4
option method=gear
tran 5n 50u 0 20n
meas tran vl2_low min vl2 from=19u to=50u
meas tran vl2_high max vl2 from=19u to=50u
meas tran vl3_low min vl3 from=19u to=50u
meas tran vl3_high max vl3 from=19u to=50u
meas tran vl4_low min vl4 from=19u to=50u
meas tran vl4_high max vl4 from=19u to=50u
let lows = vector(3)
let lows[0] = vl2_low
let lows[1] = vl3_low
let lows[2] = vl4_low
let highs = vector(3)
let highs[0] = vl2_high
let highs[1] = vl3_high
let highs[2] = vl4_high
let vl_slew_min_v = vecmin(lows)
let vl_slew_max_v = vecmax(highs)
echo "vl_slew_min_v = $&vl_slew_min_v"
echo "vl_slew_max_v = $&vl_slew_max_v"
.endc
.end
