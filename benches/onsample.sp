cocdoubler turn-on sample bench

* Both channels are whole, with each turn-on control forced by the bench over its amplifier's
* output, so that the bench can place each turn-on early or late and read the held turn-on
* sample. A bench integrator first finds where the held sample is zero, then it is frozen and
* ctlon is stepped around that point by dn (NMOS) and dp (PMOS) a level. The turn-off loops
* stay closed on their own amplifiers. The receive tank is driven from its settled state at
* {vamp}, and vout is held where the doubler puts it into {rl}.
* KLU: on the doubler's first 20 us it gave the same sequence times and gate edges as Sparse,
* in two thirds of the CPU time. (Device bypass, a further fifth, moved held samples.)
.option klu

.include loop_tank.inc

* The search runs for 75 cycles, longer than ACQUIRE: the PMOS turn-off amplifier slews from its
* preset on 0.25 uA, and until it has arrived MP opens early and the tank is not the locked one.
* Each step lasts 16 cycles: at ss_cold, MP's held sample was still moving 7.9 mV at the end of
* a 12-cycle step, where the settle band allows 7.3 mV.
.param tacq=0.5u tfind=0.5u tlock=12u tstep={16/6.78e6}
.param dn=95m dp=55m gint=2u
.param ion=8u
.param f0=6.78e6 w0={2*3.14159265*f0} l2=1u cpin=4p
.param ctune={1/(w0*w0*l2)} rp={30*w0*l2}
.param rhold=5
.param vsup={tank_vout(vamp)} itank={tank_itank(vamp)} phase={tank_phase(vamp)}
.param iinit={tank_iinit(vamp)} vc0={tank_vc0(vamp)}
.csparam tend={tlock+7*tstep}
.csparam vamp={vamp}
.csparam rl={rl}
.csparam stateload={tank_load}
.csparam statevamp={tank_vamp(vamp)}

* output held on a 5 ohm load line that passes through the state's vout at vout/rl
Vhold hold 0 {vsup*(1-rhold/rl)}
Rhold hold vout {rhold}
Co vout 0 10n
.ic v(vout)={vsup}

* act and acq at the level of vout, as from the level shifters
Vstart start 0 pwl(0 0 {tacq} 0 {tacq+1n} 1)
Bact act 0 v=v(vout)
Bacq acq 0 v=v(vout)*v(start)
Xbias vout 0 vref ib_cn ib_cp ib_su ib_vl bias

* both channels whole, each with its driver and switch
Xcn ac 0 vout 0 ib_cn act acq gn out_n channel_n
Xdn out_n act ac vout 0 gn drv_n
Xcp ac vout vout 0 ib_cp act acq gp out_p channel_p
Xdp out_p act ac vout 0 gp drv_p

* turn-on control, starting from a replica of the control device at {ion}
* The integrator's charge in a cycle is gint/f0 times the held sample on 1 pF, about a third
* of the way to the zero in a cycle. It stops at tlock and the steps are added on top.
Xrepn repn repn vout vout sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Irepn repn 0 {ion}
Xrepp repp repp 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Irepp vout repp {ion}
Vlock lock 0 pwl(0 0 {tfind} 0 {tfind+1n} 1 {tlock} 1 {tlock+1n} 0)
Bintn 0 holdn i={gint}*max(min(v(xcn.han)-v(xcn.hbn), 100m), -100m)*v(lock)
Cintn holdn 0 1p
Rintn holdn repn 1e15
Bintp 0 holdp i={gint}*max(min(v(xcp.han)-v(xcp.hbn), 100m), -100m)*v(lock)
Cintp holdp 0 1p
Rintp holdp repp 1e15

* steps, three each side of the zero, swept from one end to the other after the zero itself
* Each control is forced from ground, so that its amplifier's output current, which the forcing
* source takes, does not charge the bench's integrator.
Vstep step 0 pwl(0 0 {tlock} 0
+ {tlock+tstep} 0 {tlock+tstep+1n} -3 {tlock+2*tstep} -3 {tlock+2*tstep+1n} -2
+ {tlock+3*tstep} -2 {tlock+3*tstep+1n} -1 {tlock+4*tstep} -1 {tlock+4*tstep+1n} 1
+ {tlock+5*tstep} 1 {tlock+5*tstep+1n} 2 {tlock+6*tstep} 2 {tlock+6*tstep+1n} 3)
Bstepn xcn.ctlon 0 v=v(holdn)+{dn}*v(step)
Bstepp xcp.ctlon 0 v=v(holdp)-{dp}*v(step)

* receive tank, started at the settled falling zero of the state for vamp
* Rlink is the transmitter's branch seen through the coupling at resonance, Rs/k^2 = 20/0.2^2.
Itx 0 tank sin(0 {itank} {f0} 0 0 {phase})
Iinit 0 tank pwl(0 {iinit} 0.1n 0)
L2 tank 0 {l2}
C2 tank 0 {ctune-cpin}
Rp tank 0 {rp}
Rlink tank 0 500
Cs tank ac 47n
.ic v(ac)={vc0}

.control
set num_threads=1

* Refuse an amplitude or a load that the tank states were not made for
if abs(statevamp - vamp) > 1m or abs(stateload - rl) > 1m
  echo "error: no tank state for $&vamp V into $&rl ohm, see loop_tank.inc"
  quit 1
end

* A step of at most 0.2 ns keeps the simulator's own timing jitter at the switch edges near
* 0.015 ns; at 0.5 ns it reaches 0.15 ns, which is 10 to 15 mV of turn-on sample.
save v(ac) v(tank) v(vout) v(gn) v(gp) v(lock) v(step) v(xcn.han) v(xcn.hbn) v(xcp.han) v(xcp.hbn) v(xcn.ctlon) v(xcp.ctlon)
tran 0.2n $&tend 0 0.2n
let ac = v(ac)
let tank = v(tank)
let vout = v(vout)
let gn = v(gn)
let gp = v(gp)
let lock = v(lock)
let step = v(step)
let ctlon_n = v(xcn.ctlon)
let ctlon_p = v(xcp.ctlon)
let on_n = v(xcn.han) - v(xcn.hbn)
let on_p = v(xcp.han) - v(xcp.hbn)
set filetype=binary
write onsample.raw ac tank vout gn gp lock step ctlon_n ctlon_p on_n on_p
.endc
.end
