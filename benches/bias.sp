bias start-up, slow start, loop steps and supply steps

* supply ramp through 10 ohm, then a 0.3 V supply drop at 13 us
.param tramp=1u
Vsupply supply 0 pwl(0 0 {tramp} {vdd} 13u {vdd} 13.1u {vdd-0.3})
Rsupply supply vdd 10
Vidd vdd vddbias 0

* bias with receiver-like loads
Xbias vddbias 0 vref ib_cn ib_cp ib_su ib_vl bias
Vsense load_cn ib_cn 0
Xload_cn load_cn load_cn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_cp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_su ib_su ib_su vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_vl ib_vl ib_vl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_vref vref 0 50f

* vref load step, 0.5 uA for 2 us
Istep vref 0 pulse(0 0.5u 16u 10n 10n 2u 100u)

* second copy on a 100 us ramp
Vslow slow 0 pwl(0 0 100u {vdd})
Rslow slow vdd2 10
Xbias2 vdd2 0 vref2 ib2_cn ib2_cp ib2_su ib2_vl bias
Vsense2 load2_cn ib2_cn 0
Xload2_cn load2_cn load2_cn vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload2_cp ib2_cp ib2_cp vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload2_su ib2_su ib2_su vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload2_vl ib2_vl ib2_vl vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_vref2 vref2 0 50f

* third copy on a supply that falls from 3.4 V to 2.0 V and rises back, both at 2 V/us
Vslew slew 0 pwl(0 0 1u 3.4 20u 3.4 20.7u 2.0 40u 2.0 40.7u 3.4 60u 3.4)
Rslew slew vdd3 10
Xbias3 vdd3 0 vref3 ib3_cn ib3_cp ib3_su ib3_vl bias
Vsense3 load3_cn ib3_cn 0
Xload3_cn load3_cn load3_cn vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload3_cp ib3_cp ib3_cp vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload3_su ib3_su ib3_su vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload3_vl ib3_vl ib3_vl vdd3 vdd3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_vref3 vref3 0 50f

.control
set num_threads=1
* Use Gear integration, because trapezoidal steps ring on the stiff current-sense node and
* break the 5 % band.
option method=gear
save vsense#branch vidd#branch vref vsense2#branch vdd2 vref2 vsense3#branch vref3
tran 2n 112u 0 10n

* settle over 10 to 12 us
meas tran ifinal avg vsense#branch from=10u to=12u
meas tran iddfinal avg vidd#branch from=10u to=12u
meas tran vreffinal avg vref from=10u to=12u

* start time, last exit from the 5 % band before the supply drop
let band = abs(vsense#branch / ifinal - 1)
meas tran tstart when band=0.05 cross=last from=0 to=12.9u

* supply drop, largest change and settling to 1 % of the new value
meas tran idrop avg vsense#branch from=15u to=15.9u
let dropband = abs(vsense#branch / idrop - 1)
meas tran tdrop when dropband=0.01 cross=last from=13u to=15.9u
meas tran idropmax max dropband from=13u to=15.9u

* vref load step, first dip and the largest value after it
meas tran vstepfinal avg vref from=17.5u to=18u
meas tran vbefore avg vref from=15.5u to=16u
meas tran vdip min vref from=16u to=17.5u
meas tran vback max vref from=16.5u to=17.5u

* slow ramp, final current and the supply where the current last enters its band
meas tran islow avg vsense2#branch from=108u to=112u
let band2 = abs(vsense2#branch / islow - 1)
meas tran tslow when band2=0.05 cross=last from=0 to=107u
meas tran slow_start_v find v(vdd2) at=tslow
meas tran tslow14 when v(vdd2)=1.4 rise=1
meas tran islow14 find vsense2#branch at=tslow14
meas tran vref_1v4_v find vref2 at=tslow14

* supply steps, largest deviation from the value before the fall
meas tran vref3_before avg vref3 from=18u to=20u
meas tran vref3_low min vref3 from=20u to=60u
meas tran vref3_high max vref3 from=20u to=60u
meas tran ib3_before avg vsense3#branch from=18u to=20u
meas tran ib3_low min vsense3#branch from=20u to=60u
meas tran ib3_high max vsense3#branch from=20u to=60u
let vref_devs = vector(2)
let vref_devs[0] = vref3_before - vref3_low
let vref_devs[1] = vref3_high - vref3_before
let vref_slew_dev_pct = vecmax(vref_devs) / vref3_before * 100
let ib_devs = vector(2)
let ib_devs[0] = ib3_before - ib3_low
let ib_devs[1] = ib3_high - ib3_before
let ib_slew_dev_pct = vecmax(ib_devs) / ib3_before * 100

let start_us = tstart * 1e6
let ib_ua = ifinal * 1e6
let idd_ua = iddfinal * 1e6
let drop_settle_us = (tdrop - 13.1u) * 1e6
let drop_dev_pct = idropmax * 100
let step_mv = (vbefore - vdip) * 1000
let ring = (vback - vstepfinal) / (vstepfinal - vdip) * 100
let ring_pct = ring * (ring gt 0)
let ib_1v4_ua = islow14 * 1e6
let ib_slow_ua = islow * 1e6
echo "start_us = $&start_us"
echo "ib_ua = $&ib_ua"
echo "vref_v = $&vreffinal"
echo "idd_ua = $&idd_ua"
echo "drop_settle_us = $&drop_settle_us"
echo "drop_dev_pct = $&drop_dev_pct"
echo "step_mv = $&step_mv"
echo "ring_pct = $&ring_pct"
echo "slow_start_v = $&slow_start_v"
echo "ib_slow_ua = $&ib_slow_ua"
echo "ib_1v4_ua = $&ib_1v4_ua"
echo "vref_1v4_v = $&vref_1v4_v"
echo "vref_slew_dev_pct = $&vref_slew_dev_pct"
echo "ib_slew_dev_pct = $&ib_slew_dev_pct"
.endc
.end
