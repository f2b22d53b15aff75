startup detector on a slow supply triangle and on supply steps

* supply 0 -> 2.4 V -> 1.2 V, 2.4 mV/us
Vsupply supply 0 pwl(0 0 1m 2.4 1.5m 1.2)
Rsupply supply vdd 10
Vidd vdd vddsu 0

* real bias, other outputs in receiver-like loads
Xbias vdd 0 vref ib_cn ib_cp ib_su ib_vl bias
Xload_cn ib_cn ib_cn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_cp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_vl ib_vl ib_vl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* detector with a gate load on vok
Xsu vddsu 0 ib_su vref vok startup
Cw_vok vok 0 50f

* second detector and bias on a supply that rises to 3.4 V, falls to 1.85 V and rises back
* at 2 V/us, then falls through the trip at 2 V/us
Vstep step 0 pwl(0 0 5u 3.4 30u 3.4 30.775u 1.85 45u 1.85 45.775u 3.4 60u 3.4 61.1u 1.2 70u 1.2)
Rstep step vdd2 10
Xbias2 vdd2 0 vref2 ib2_cn ib2_cp ib2_su ib2_vl bias
Xload2_cn ib2_cn ib2_cn vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload2_cp ib2_cp ib2_cp vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload2_vl ib2_vl ib2_vl vdd2 vdd2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsu2 vdd2 0 ib2_su vref2 vok2 startup
Cw_vok2 vok2 0 50f

.control
set num_threads=1
save vdd vok vidd#branch
tran 50n 1.5m 0 200n

* trip points at half of vdd
let level = v(vok) - v(vdd) / 2
meas tran trise when level=0 rise=1 from=0.5m
meas tran tfall when level=0 fall=1 from=1m
meas tran rise_v find v(vdd) at=trise
meas tran fall_v find v(vdd) at=tfall

* vok while the supply is below 1.5 V
let early = v(vok) * (v(vdd) lt 1.5)
meas tran early_v max early

* own current with vok high, ib included
meas tran isu avg vidd#branch from=0.95m to=1.0m
let isu_ua = isu * 1e6
echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "early_v = $&early_v"
echo "isu_ua = $&isu_ua"

* supply steps on a finer time step
save vdd2 vok2
tran 5n 70u 0 10n
meas tran vok_slew_min_v min vok2 from=29u to=60u
let level2 = v(vok2) - v(vdd2) / 2
meas tran tfast when level2=0 fall=1 from=60u
meas tran fast_fall_v find v(vdd2) at=tfast

echo "vok_slew_min_v = $&vok_slew_min_v"
echo "fast_fall_v = $&fast_fall_v"
.endc
.end
