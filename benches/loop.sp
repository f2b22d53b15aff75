cocdoubler delay-loop bench

* Both channels with their drivers and switches, the receive tank driven from its settled state
* at {vamp} and vout held where the doubler puts it into {rl}. The loops acquire from their
* preset. Once they have locked, a charge kick steps every loop's control voltage and each loop
* settles again on its own amplifier. The record after the kick is long enough for a pole of 0.9.
* KLU: on the doubler's first 20 us it gave the same sequence times and gate edges as Sparse,
* in two thirds of the CPU time. (Device bypass, a further fifth, moved held samples.)
.option klu

.include loop_tank.inc

.param tacq=0.5u tkick=10u cycles=40
.param f0=6.78e6 w0={2*3.14159265*f0} l2=1u cpin=4p
.param ctune={1/(w0*w0*l2)} rp={30*w0*l2}
.param tend={tkick+cycles/f0}
.param rhold=5
.param vsup={tank_vout(vamp)} itank={tank_itank(vamp)} phase={tank_phase(vamp)}
.param iinit={tank_iinit(vamp)} vc0={tank_vc0(vamp)}

* kick sizes, as steps of each control voltage on its 2 pF integrating capacitor
* The turn-on ones are about 1 ns of turn-on error, from the turn-on sample bench's steps.
.param wkick=10n cint=2p
.param kick_n_on=60m kick_n_off=50m kick_p_on=40m kick_p_off=50m
.csparam tend={tend}
.csparam vamp={vamp}
.csparam rl={rl}
.csparam stateload={tank_load}
.csparam statevamp={tank_vamp(vamp)}

* controller and switches
Xbias vout 0 vref ib_cn ib_cp ib_su ib_vl bias
Xcn ac 0 vout 0 ib_cn act acq gn out_n channel_n
Xcp ac vout vout 0 ib_cp act acq gp out_p channel_p
Xdn out_n act ac vout 0 gn drv_n
Xdp out_p act ac vout 0 gp drv_p

* act and acq at the level of vout, as from the level shifters
Vstart start 0 pwl(0 0 {tacq} 0 {tacq+1n} 1)
Bact act 0 v=v(vout)
Bacq acq 0 v=v(vout)*v(start)

* output held on a 5 ohm load line that passes through the state's vout at vout/rl
Vhold hold 0 {vsup*(1-rhold/rl)}
Rhold hold vout {rhold}
Co vout 0 10n
.ic v(vout)={vsup}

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

* kicks into the channels' control nets
* A drawn channel must keep ctlon and ctloff as labelled nets, or these sources land on nets
* of their own and the run stops.
Vkick kick 0 pwl(0 0 {tkick} 0 {tkick+0.5n} 1 {tkick+wkick} 1 {tkick+wkick+0.5n} 0)
Gkonn 0 xcn.ctlon kick 0 {kick_n_on*cint/wkick}
Gkoffn 0 xcn.ctloff kick 0 {kick_n_off*cint/wkick}
Gkonp 0 xcp.ctlon kick 0 {kick_p_on*cint/wkick}
Gkoffp 0 xcp.ctloff kick 0 {kick_p_off*cint/wkick}

.control
set num_threads=1

* Refuse an amplitude or a load that the tank states were not made for
if abs(statevamp - vamp) > 1m or abs(stateload - rl) > 1m
  echo "error: no tank state for $&vamp V into $&rl ohm, see loop_tank.inc"
  quit 1
end

* A step of at most 0.2 ns keeps the simulator's own timing jitter at the switch edges near
* 0.015 ns; at 0.5 ns it reaches 0.15 ns, which is 10 to 15 mV of turn-on sample.
save v(ac) v(tank) v(vout) v(gn) v(gp) v(kick) v(xcn.han) v(xcn.hbn) v(xcn.haf) v(xcn.hbf) v(xcp.han) v(xcp.hbn) v(xcp.haf) v(xcp.hbf) v(xcn.soff) v(xcp.soffb)
tran 0.2n $&tend 0 0.2n
let ac = v(ac)
let tank = v(tank)
let vout = v(vout)
let gn = v(gn)
let gp = v(gp)
let kick = v(kick)
let n_on = v(xcn.han) - v(xcn.hbn)
let n_off = v(xcn.haf) - v(xcn.hbf)
let p_on = v(xcp.han) - v(xcp.hbn)
let p_off = v(xcp.haf) - v(xcp.hbf)
let soff_n = v(xcn.soff)
let soff_p = v(vout) - v(xcp.soffb)
set filetype=binary
write loop.raw ac tank vout gn gp kick n_on n_off p_on p_off soff_n soff_p
.endc
.end
