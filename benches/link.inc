* receive link with amplitude control

* The transmitter is a series-resonant coil coupled to the receive tank. Its drive is set
* by a controller that holds the tank's half peak-to-peak voltage at v(target). take and clear
* are the cycle-boundary pulses of its amplitude detector, for benches that sample each cycle.
* loaded is high once the bench has connected its load rl; the drive then steps up by the
* load's share at once (feed-forward), and the integrator only trims. xmax bounds the trim, so
* that it cannot wind up while the doubler's passive start holds the tank down.
.subckt link tank target take clear loaded kp=3 ki=1e7 rl=500 xmax=1e3
.param f0=6.78e6 w0={2*3.14159265*f0} l2=1u cpin=4p
.param ctune={1/(w0*w0*l2)} rp={30*w0*l2}

* transmitter: 20 ohm in series, which the receive tank sees through the coupling as
* (w0*M)^2/Rs, 500 ohm across it at resonance, as the block benches' Rlink. With 1 ohm the
* transmitter's own resonance (Q 43, 2 us) slowed the amplitude control, and the tank fell 10 %
* under the set point at the end of a ramp (typical, 500 ohm).
Vph ph 0 sin(0 1 {f0})
Btx tx 0 v=v(drive)*v(ph)
Rs tx t1 20
L1 t1 t2 1u
C1 t2 0 {ctune}
K1 L1 L2 0.2

* receive tank, Q 30, tuned with the doubler's pin capacitance
L2 tank 0 {l2}
C2 tank 0 {ctune-cpin}
Rp tank 0 {rp}

* peak and trough of each whole cycle, held through the next one
* Each tracker is reset just after its value is taken, at every cycle boundary. A tracker of
* 0.1 S with a 0.5 mV knee overshoots a peak by about 1 mV; a 2 mV knee at 35 mA overshot it
* by 1 to 2 %, and the tank then sat that much below its set point.
Vtake take 0 pulse(0 1 {1/f0-4n} 0.5n 0.5n 1n {1/f0})
Vclear clear 0 pulse(0 1 {1/f0-2n} 0.5n 0.5n 1n {1/f0})
Bpos 0 pkp i=5e-5*ln(1+exp((v(tank)-v(pkp))/0.5m))
Cpos pkp 0 10p
Spos pkp 0 clear 0 swreset
Bneg 0 pkn i=5e-5*ln(1+exp((-v(tank)-v(pkn))/0.5m))
Cneg pkn 0 10p
Sneg pkn 0 clear 0 swreset
Shp pkp hp take 0 swtake
Chp hp 0 1p
Shn pkn hn take 0 swtake
Chn hn 0 1p
.model swreset sw vt=0.5 vh=0.1 ron=10 roff=1e12
.model swtake sw vt=0.5 vh=0.1 ron=10 roff=1e12
Bamp amp 0 v=(v(hp)+v(hn))/2

* Drive, from the tank's needs in units of the transmitter branch's conductance (1/500 ohm):
* the open tank's 1 + 500/rp, the load's 500/req once it is connected, and the trim x. The
* doubler's input resistance under load is req = rl*eta/(2*vcr^2) (eta 0.9, vcr 1.9: 61 ohm
* into 500 ohm). One transmitter volt gives kth volts across the open tank at resonance,
* w0*M/Rs*500/(w0*L2), 5.0. So the drive follows the set point with no integration, and a
* load step is met at once. The trim integrates in proportion to the whole factor, a PI on
* its logarithm, so that its loop gain does not move with the load.
* kp 3 and ki 1e7/s were swept with the earlier drive, which integrated its logarithm directly,
* the same loop (d(ln g)/dt = ki*err): of the pairs tried on a stand-in doubler of ideal diodes
* into 200 ohm, 500 ohm and 2 kohm, the one that settled vout (5 mV in 10 cycles) after the load step and
* after a ramp at all three loads soonest; kp 8 with ki 3e7/s left a two-cycle limit cycle into
* 200 ohm.
.param kth={0.2e-6/20*500/l2} req={rl*0.9/(2*1.9*1.9)}
Berr err 0 v=(v(target)-v(amp))/max(v(target), 0.2)*u(time-1n)
Bg g 0 v=max(1 + 500/{rp} + (v(loaded) > 0.5 ? 500/{req} : 0) + v(x), 0.1)
Bint 0 x i=1e-9*{ki}*v(g)*((v(err) > 0) && (v(x) > {xmax}) ? 0 : v(err))
Cint x 0 1n
Rint x 0 1e12
Bdrive drive 0 v=v(target)*v(g)/{kth}*exp(min(max({kp}*v(err), -6), 4))
.ends link
