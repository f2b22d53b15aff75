startup detector on a slow supply triangle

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
.endc
.end
