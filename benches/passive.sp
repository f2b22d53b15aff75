cocdoubler passive start bench

* The controller is held off (act, acq and the comparators' enable low), so only the
* diode-connected switches, their body diodes and the start-up diode charge Co from a
* 1.7 V tank. The controller still loads vout with its own supply current.
* KLU: on the doubler's first 20 us it gave the same sequence times and gate edges as Sparse,
* in two thirds of the CPU time. (Device bypass, a further fifth, moved held samples.)
.option klu

.include link.inc

* controller, held off
Xbias vout 0 vref ib_cn ib_cp ib_su ib_vl bias
Xsu vout 0 ib_su vref vok startup
Xvl vout 0 vref ib_vl vl vlogic
Xcn ac 0 vout 0 ib_cn 0 0 gn out_n channel_n
Xcp ac vout vout 0 ib_cp 0 0 gp out_p channel_p
Xdn out_n 0 ac vout 0 gn drv_n
Xdp out_p 0 ac vout 0 gp drv_p

* link at 1.7 V
Vtarget target 0 pwl(0 0 10u 1.7)
Xlink tank target take clear 0 link
Cs tank ac 47n
Co vout 0 10n

.control
set num_threads=1
save v(vout)
tran 1n 60u
meas tran v1 avg v(vout) from=30u to=35u
meas tran v2 avg v(vout) from=42.5u to=47.5u
meas tran v3 avg v(vout) from=55u to=60u
let vinf = (v1*v3 - v2*v2)/(v1 + v3 - 2*v2)
let vend = v3
echo "vout_v = $&vinf"
echo "vend_v = $&vend"
.endc
.end
