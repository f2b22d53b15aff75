cocdoubler whole-circuit bench

* Cold start at 1.7 V with Co empty. RL is switched in once Ready rises; the amplitude then
* holds at 1.7, 1.5 and 1.2 V. The ramps are slow enough that the load alone can pull vout
* down through Cs and Co, so both diodes keep conducting every cycle.
* KLU: on the doubler's first 20 us it gave the same sequence times and gate edges as Sparse,
* in two thirds of the CPU time. (Device bypass, a further fifth, moved held samples.)
.option klu

.include ../cells/cocdoubler.spice
.include link.inc

* holds in us after Ready: at 1.7 V the tank and the loops settle from the load step in about
* 10 us at typical; each later window opens about 3 us into its hold and lasts 3 us. The rows
* take the 1.5 V window at 500 ohm and 2 kohm and the 1.2 V window at 500 ohm alone, so the
* other holds only cover the turn-off rows' amplitude range.
.param hold1=15
.param hold15={rl == 200 ? 3 : 7.5}
.param hold12={rl == 500 ? 8 : 3}
* ramps: the amplitude falls at 80 % of the rate at which the load, 2 A/rl, can pull Cs and two
* Co down (second review case R3), an exponential with this time constant in us
.param tau={rl*(47e-9 + 2*10e-9)/(0.8*2)*1e6}
.param ramp1={tau*ln(1.7/1.5)} ramp2={tau*ln(1.5/1.2)}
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
* The first term falls from 1.7 V to 1.5 V from hold1 on; the second stays above it until
* t15end and then falls from 1.5 V to 1.2 V.
Btarget target 0 v=min(time/10u, 1)*min(max(1.5, 1.7*exp(-max(v(since)-{hold1}, 0)/{tau})), max(1.2, 1.5*exp(({t15end}-v(since))/{tau})))
Rtarget target 0 1Meg

.control
set num_threads=1
* ngspice holds the truncation tolerance at 1 here because the sequencer's bridges are XSPICE
* devices. set xtrtol=7 halved the steps, but vout then wandered by 10 mV over 2 us and no
* window opened at typical into 500 ohm.
save v(ac) i(viac) v(vout) i(vload) v(tank) v(xdut.gn) v(xdut.gp) v(ready) v(xdut.act) v(xdut.acq) v(target) v(since)
stop when v(since) > $&tend
* steps of at most 2 ns: 0.5 ns gave the same gate edges within 0.1 ns on the first 20 us,
* for 1.2 times the CPU time
tran 0.5n 150u 0 2n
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
rusage totaltime
.endc
.end
