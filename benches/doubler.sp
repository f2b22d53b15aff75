cocdoubler whole-circuit bench

* Cold start at 1.7 V with Co empty. RL is switched in once Ready rises; the amplitude then
* holds at 1.7, 1.5 and 1.2 V. The ramps are slow enough that the load alone can pull vout
* down through Cs and Co, so both diodes keep conducting every cycle.
* KLU: on the doubler's first 20 us it gave the same sequence times and gate edges as Sparse,
* in two thirds of the CPU time. (Device bypass, a further fifth, moved held samples.)
.option klu

.include ../cells/cocdoubler.spice
.include link.inc

* Each hold that a row reads a window from lasts until vout has settled by the window's rule,
* then for 24 cycles more (a 20-cycle window and four spare starts), or until its limit; the
* others last a fixed time. In the typical run into 500 ohm the window's rule was met four cycles
* before this bench's detector settled. The rows take the 1.7 V window at every load (the lock
* point of the turn-off rows) and the 1.5 V window at 500 ohm and 2 kohm. The short holds (1.5 V
* into 200 ohm, 1.2 V everywhere) are 1 us, seven cycles at the level: the turn-off rows count
* every conducting cycle after lock, in the ramps as in the holds.
.param f0=6.78e6
* Into 2 kohm the spare is 40 cycles. vout's time constant there is about 20 us, and at ss_cold
* the tank was still creeping when this bench's nine-cycle test settled, so every window that
* ended inside 24 more cycles failed the post script's 20-cycle energy rule.
.param settle_us={3/f0*1e6} window_us={(rl > 1000 ? 40 : 24)/f0*1e6}
.param limit17=20 limit15={rl == 200 ? 1 : 16} limit12=1
.param window15={rl == 200 ? 0 : 1}
* ramps: the amplitude falls at 80 % of the rate at which the load, 2 A/rl, can pull Cs and two
* Co down (second review case R3), an exponential with this time constant in us
.param tau={rl*(47e-9 + 2*10e-9)/(0.8*2)*1e6}

* device under test
XDUT ac vout 0 ready cocdoubler

* link, series capacitor and pin current
* The link's trim is bounded at 3 (in the transmitter branch's conductance, on top of the open
* tank's 1.39), so the drive is at most about 3.2 times what the open tank needs: during the
* passive start it charges Co quickly, yet cannot wind up far enough to carry the amplitude
* over its set point when the doubler stops drawing. The load's share of the drive steps in when RL is connected.
Xlink tank target take clear loaded link rl={rl} xmax=3
Cs tank acs 47n
Viac acs ac 0

* output capacitor and the load behind its switch
Co vout 0 10n
Sload vout lsw loaded 0 loadsw
.model loadsw sw vt=0.5 vh=0.1 ron=0.01 roff=1e9
Vload lsw lrl 0
RL lrl 0 {rl}

* Ready latch, at the level the measurement reads as high: above half of vout and above 1 V
Bseen 0 loaded i=1e-3*(v(ready) > max(0.5*v(vout), 1.0) ? 1 : 0)*(1.05-v(loaded))
Cseen loaded 0 1p
Rseen loaded 0 1e12

* mean of vout over each whole cycle, held through the next one, on the link's take and clear
Bsum 0 vsum i={1e-12*f0}*v(vout)
Csum vsum 0 1p
Ssum vsum 0 clear 0 swbench
Bcopy vcopy 0 v=v(vsum)
Shold vcopy vmean take 0 swbench
Chold vmean 0 1p
.model swbench sw vt=0.5 vh=0.1 ron=10 roff=1e12

* quiet while the cycle mean is within 4 mV of its values 3, 6 and 9 cycles before (the window's
* rule allows a spread of 5 mV over 10 cycles); each delay line is matched at both ends
* Into 2 kohm the window's energy rule is the tighter one (Co's energy change within 1 % of
* the output's over 20 cycles, about 4.3 mV of vout at 1.5 V), so the bound there is 9/20 of
* that change and scales with vout.
.param quiet_share={0.01*20*9/20/(f0*rl*10n)}
Bline vline 0 v=v(vmean)
Rline3 vline in3 50
Tline3 in3 0 out3 0 z0=50 td={3/f0}
Rend3 out3 0 50
Rline6 vline in6 50
Tline6 in6 0 out6 0 z0=50 td={6/f0}
Rend6 out6 0 50
Rline9 vline in9 50
Tline9 in9 0 out9 0 z0=50 td={9/f0}
Rend9 out9 0 50
Bquiet quiet 0 v=max(max(abs(v(vmean)-2*v(out3)), abs(v(vmean)-2*v(out6))), abs(v(vmean)-2*v(out9))) < min(4m, {quiet_share}*v(vmean)) ? 1 : 0

* hold timers in us: time at each level after Ready, quiet time there, and time since it settled
* The quiet timers are not cleared while the mean is being taken, when vmean moves.
Bat17 at17 0 v=(v(loaded) > 0.5) && (v(done17) < 0.5) ? 1 : 0
Bat15 at15 0 v=(v(done17) > 0.5) && (v(done15) < 0.5) && (abs(v(target)-1.5) < 1m) ? 1 : 0
Bat12 at12 0 v=(v(done15) > 0.5) && (abs(v(target)-1.2) < 1m) ? 1 : 0
Bh17 0 h17 i=1e-6*v(at17)
Ch17 h17 0 1p
Rh17 h17 0 1e12
Bh15 0 h15 i=1e-6*v(at15)
Ch15 h15 0 1p
Rh15 h15 0 1e12
Bh12 0 h12 i=1e-6*v(at12)
Ch12 h12 0 1p
Rh12 h12 0 1e12
Bq17 0 q17 i=(v(at17)*v(quiet) > 0.5) ? 1e-6 : (v(take) < 0.1 ? -1e-3*v(q17) : 0)
Cq17 q17 0 1p
Rq17 q17 0 1e12
Bq15 0 q15 i=(v(at15)*v(quiet) > 0.5) ? 1e-6 : (v(take) < 0.1 ? -1e-3*v(q15) : 0)
Cq15 q15 0 1p
Rq15 q15 0 1e12
Bs17 0 s17 i=1e-6*((v(q17) > {settle_us}) || (v(s17) > 1e-3) ? 1 : 0)
Cs17 s17 0 1p
Rs17 s17 0 1e12
Bs15 0 s15 i=1e-6*((v(q15) > {settle_us}) || (v(s15) > 1e-3) ? 1 : 0)
Cs15 s15 0 1p
Rs15 s15 0 1e12

* end of each hold, latched
Bdone17 0 done17 i=1e-3*((v(s17) > {window_us}) || (v(h17) > {limit17}) ? 1 : 0)*(1.05-v(done17))
Cdone17 done17 0 1p
Rdone17 done17 0 1e12
Bdone15 0 done15 i=1e-3*((({window15} > 0.5) && (v(s15) > {window_us})) || (v(h15) > {limit15}) ? 1 : 0)*(1.05-v(done15))
Cdone15 done15 0 1p
Rdone15 done15 0 1e12

* time since each ramp began, in us
Br15 0 r15 i=1e-6*(v(done17) > 0.5 ? 1 : 0)
Cr15 r15 0 1p
Rr15 r15 0 1e12
Br12 0 r12 i=1e-6*(v(done15) > 0.5 ? 1 : 0)
Cr12 r12 0 1p
Rr12 r12 0 1e12

* end of the run: the last hold is over, or Ready has not come by 31 us (its limit is 30 us; a
* run that never readies frees its core early)
Bfinish finish 0 v=(v(h12) > {limit12}) || ((time > 31u) && (v(loaded) < 0.5)) ? 1 : 0

* amplitude schedule, after a 3 us ramp from zero, as a transmitter turns on
Btarget target 0 v=min(time/3u, 1)*min(max(1.5, 1.7*exp(-v(r15)/{tau})), v(done15) > 0.5 ? max(1.2, 1.5*exp(-v(r12)/{tau})) : 2)
Rtarget target 0 1Meg

.control
set num_threads=1
* ngspice holds the truncation tolerance at 1 here because the sequencer's bridges are XSPICE
* devices, and the loops' held samples need it: with set xtrtol=7 or 3 vout wandered by up to
* 20 mV a cycle at 1.7 V and no 1.7 V window opened at typical into 500 ohm.
save v(ac) i(viac) v(vout) i(vload) v(tank) v(xdut.gn) v(xdut.gp) v(ready) v(xdut.act) v(xdut.acq) v(target) v(finish) v(xdut.vok) v(xdut.rstn_l)
stop when v(finish) > 0.5
* steps of at most 2 ns: 0.5 ns gave the same gate edges within 0.1 ns on the first 20 us,
* for 1.2 times the CPU time
tran 0.5n 200u 0 2n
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
let vok = v(xdut.vok)
let rstn = v(xdut.rstn_l)
set filetype=binary
write doubler.raw ac iac vout iload tank gn gp ready act acq target vok rstn
let tstop = time[length(time)-1]*1e6
echo "sim_end_us = $&tstop"
rusage totaltime
.endc
.end
