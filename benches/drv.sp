* gate driver bench

.param period=147.49n
.csparam vsupply={vdd}

* supplies
* Each driver under test has its own supply so that its gate charge can be taken alone.
Vsup vdd 0 {vdd}
Vdn vdd_n 0 {vdd}
Vdp vdd_p 0 {vdd}
Vsp vss_p 0 0

* comparator outputs, 0.5 ns edges through the output stage's 2 kohm
Vinn src_n 0 pulse(0 {vdd} 5n 0.5n 0.5n 30n {period})
Rinn src_n in_n 2k
Vinp src_p 0 pulse(0 {vdd} 5n 0.5n 0.5n 30n {period})
Rinp src_p in_p 2k

* active drivers, each switch carrying about 45 mA through a 10 ohm load
Vln load_n 0 0.5
Rln load_n ac_n 10
Xdn in_n vdd ac_n vdd_n 0 vg_n drv_n
Vlp load_p 0 {vdd+0.5}
Rlp load_p ac_p 10
Xdp in_p vdd ac_p vdd_p vss_p vg_p drv_p

* passive drivers with in toggling and ac swung past both rails
Vinc src_c 0 pulse(0 {vdd} 5n 0.5n 0.5n 30n {period})
Rinc src_c in_c 2k
Vac swing 0 sin({vdd/2} {vdd/2+1} {1/period})
Racn swing ac_cn 50
Racp swing ac_cp 50
Xcn in_c 0 ac_cn vdd 0 vg_cn drv_n
Xcp in_c 0 ac_cp vdd 0 vg_cp drv_p

* start-up diode path at 1 mA, passive
Idio 0 ac_d 1m
Xdd 0 0 ac_d vdd 0 vg_d drv_p

.control
set num_threads=1
save v(in_n) v(in_p) v(vg_n) v(vg_p) v(ac_n) v(ac_p) v(vg_cn) v(vg_cp) v(ac_d) v(vdd) vdn#branch vsp#branch vinn#branch vinp#branch
tran 10p 300n 0 50p

* levels
let half = vsupply/2
let low = 0.1*vsupply
let high = 0.9*vsupply

* delays in the second period, in 50 % to vg 50 %
meas tran dnon trig v(in_n) val=$&half rise=2 targ v(vg_n) val=$&half rise=2
meas tran dnoff trig v(in_n) val=$&half fall=2 targ v(vg_n) val=$&half fall=2
meas tran dpon trig v(in_p) val=$&half rise=2 targ v(vg_p) val=$&half fall=2
meas tran dpoff trig v(in_p) val=$&half fall=2 targ v(vg_p) val=$&half rise=2

* gate edges, 10 to 90 %
meas tran enr trig v(vg_n) val=$&low rise=2 targ v(vg_n) val=$&high rise=2
meas tran enf trig v(vg_n) val=$&high fall=2 targ v(vg_n) val=$&low fall=2
meas tran epr trig v(vg_p) val=$&low rise=2 targ v(vg_p) val=$&high rise=2
meas tran epf trig v(vg_p) val=$&high fall=2 targ v(vg_p) val=$&low fall=2

* Ron late in the on-time
meas tran van find v(ac_n) at=177n
meas tran vap find v(ac_p) at=177n
let ron_n = van/((0.5-van)/10)
let ron_p = (vap-vsupply)/((vsupply+0.5-vap)/10)

* charge per period
* The load current of MP returns through vdd, so its driver charge is taken where it leaves through vss.
meas tran qn integ vdn#branch from=150n to=297.49n
meas tran qp integ vsp#branch from=150n to=297.49n

* input capacitance from the charge of the rising input edge
meas tran qin integ vinn#branch from=150n to=170n
meas tran qip integ vinp#branch from=150n to=170n

* passive clamp while in toggles, as the largest gate drive that either switch sees
let dip_p = v(vdd)-v(vg_cp)
meas tran clampn max v(vg_cn) from=150n to=297.49n
meas tran clampp max dip_p from=150n to=297.49n

* start-up diode path
meas tran vdio find v(ac_d) at=299n

let delay_n_on = dnon*1e9
let delay_n_off = dnoff*1e9
let delay_p_on = dpon*1e9
let delay_p_off = dpoff*1e9
let edge_n = enr*1e9
if enf > enr
  let edge_n = enf*1e9
end
let edge_p = epr*1e9
if epf > epr
  let edge_p = epf*1e9
end
let qg_n = -qn*1e12
let qg_p = qp*1e12
let cin_n = -qin/vsupply*1e15
let cin_p = -qip/vsupply*1e15
let vdiode = vdio-vsupply
echo "ron_n_ohm = $&ron_n"
echo "ron_p_ohm = $&ron_p"
echo "delay_n_on_ns = $&delay_n_on"
echo "delay_n_off_ns = $&delay_n_off"
echo "delay_p_on_ns = $&delay_p_on"
echo "delay_p_off_ns = $&delay_p_off"
echo "edge_n_ns = $&edge_n"
echo "edge_p_ns = $&edge_p"
echo "qg_n_pc = $&qg_n"
echo "qg_p_pc = $&qg_p"
echo "cin_n_ff = $&cin_n"
echo "cin_p_ff = $&cin_p"
echo "clamp_n_v = $&clampn"
echo "clamp_p_v = $&clampp"
echo "vdiode_v = $&vdiode"
.endc

.end
