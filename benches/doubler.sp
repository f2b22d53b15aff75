cocdoubler whole-circuit bench

* Cold start at 1.7 V with Co empty. RL is switched in once Ready rises; the amplitude then
* holds at 1.7, 1.5 and 1.2 V. The ramps are slow enough that the load alone can pull vout
* down through Cs and Co, so both diodes keep conducting every cycle.
.include ../cells/cocdoubler.spice
.include link.inc

.param tcycle={1/6.78e6}
.param hold1=12 hold15=11 hold12=14
.param rate={0.8*(2*1.2/rl)*tcycle/67e-9/tcycle*1e-6}
.param ramp1={0.2/rate} ramp2={0.3/rate}
.param t15={hold1+ramp1} t15end={t15+hold15} t12={t15end+ramp2} tend={t12+hold12}
.csparam tend={tend}

* device under test
XDUT ac vout 0 ready cocdoubler

* link, series capacitor and pin current
Xlink tank target link
Cs tank acs 47n
Viac acs ac 0

* output capacitor and the load behind its switch
Co vout 0 10n
Sload vout lsw loaded 0 loadsw
.model loadsw sw vt=0.5 vh=0.1 ron=0.01 roff=1e9
Vload lsw lrl 0
RL lrl 0 {rl}

* Ready latch and time since Ready in us
Bseen 0 loaded i=1e-3*(v(ready) > max(0.5*v(vout), 0.8) ? 1 : 0)*(1.05-v(loaded))
Cseen loaded 0 1p
Rseen loaded 0 1e12
Bclock 0 since i=1e-6*(v(loaded) > 0.5 ? 1 : 0)
Cclock since 0 1p
Rclock since 0 1e12

* amplitude schedule, after a 10 us soft start
Btarget target 0 v=min(time/10u, 1)*(1.7 - 0.2*min(max((v(since)-{hold1})/{ramp1}, 0), 1) - 0.3*min(max((v(since)-{t15end})/{ramp2}, 0), 1))
Rtarget target 0 1Meg

.control
set num_threads=1
save v(ac) i(viac) v(vout) i(vload) v(tank) v(xdut.gn) v(xdut.gp) v(ready) v(xdut.act) v(xdut.acq) v(target) v(since)
stop when v(since) > $&tend
tran 0.5n 150u
let ac = v(ac)
let iac = i(viac)
let vout = v(vout)
let iload = i(vload)
let tank = v(tank)
let gn = v(xdut.gn)
let gp = v(xdut.gp)
let ready = v(ready)
let act = v(xdut.act)
let acq = v(xdut.acq)
let target = v(target)
set filetype=binary
write doubler.raw ac iac vout iload tank gn gp ready act acq target
let tstop = time[length(time)-1]*1e6
echo "sim_end_us = $&tstop"
rusage cputime
.endc
.end
