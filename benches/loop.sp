cocdoubler delay-loop bench

* Both channels with their drivers and switches, vout held near {vdd} and the receive tank
* driven from its settled state. The loops acquire from their preset, then the held vout steps
* by twice vstep and the tank's drive to the state of the new vout, and back, so that every
* loop settles again from both sides. The step goes towards the middle of the supply range.
.include loop_tank.inc

.param tacq=1u tdown=9u tup=14u tend=19u
.param vstep={vamp > 1.45 ? -0.1 : 0.1}
.param vnext={vdd+2*vstep}
.param f0=6.78e6 w0={2*3.14159265*f0} l2=1u cpin=4p
.param ctune={1/(w0*w0*l2)} rp={30*w0*l2}
.param rhold=5
.csparam tend={tend}
.csparam vdd={vdd}
.csparam vnext={vnext}
.csparam rl={rl}
.csparam stateload={tank_load}
.csparam statevdd={tank_vout(vdd)}
.csparam statenext={tank_vout(vnext)}

* controller and switches
Xbias vout 0 vref ib_cn ib_cp ib_su ib_vl bias
Xcn ac 0 vout 0 ib_cn act acq gn out_n channel_n
Xcp ac vout vout 0 ib_cp act acq gp out_p channel_p
Xdn out_n act ac vout 0 gn drv_n
Xdp out_p act ac vout 0 gp drv_p
Vact act 0 {vdd}
Vacq acq 0 pwl(0 0 {tacq} 0 {tacq+1n} {vdd})

* output held on a 5 ohm load line that passes through vdd at vdd/rl
* A stiff hold keeps vout's own settling, a pole of its own, out of the loops' responses.
Vhold hold 0 pwl(0 {vdd*(1-rhold/rl)} {tdown} {vdd*(1-rhold/rl)} {tdown+10n} {vnext*(1-rhold/rl)}
+ {tup} {vnext*(1-rhold/rl)} {tup+10n} {vdd*(1-rhold/rl)})
Rhold hold vout {rhold}
Co vout 0 10n
.ic v(vout)={vdd}

* receive tank, started at the settled falling zero of the state for vdd
* Rlink is the transmitter's branch seen through the coupling at resonance, Rs/k^2 = 20/0.2^2.
Vmove move 0 pwl(0 0 {tdown} 0 {tdown+10n} 1 {tup} 1 {tup+10n} 0)
Itx 0 tank sin(0 {tank_itank(vdd)} {f0} 0 0 {tank_phase(vdd)})
Bmove 0 tank i={tank_itank(vnext)-tank_itank(vdd)}*v(move)*sin({w0}*time+{tank_phase(vdd)*3.14159265/180})
Iinit 0 tank pwl(0 {tank_iinit(vdd)} 0.1n 0)
L2 tank 0 {l2}
C2 tank 0 {ctune-cpin}
Rp tank 0 {rp}
Rlink tank 0 500
Cs tank ac 47n
.ic v(ac)={tank_vc0(vdd)}

* nominal amplitude programme, for the step instants
Btarget target 0 v={vamp}+{vstep}*v(move)

.control
set num_threads=1

* Refuse a supply or a load that the tank states were not made for
if abs(statevdd - vdd) > 1m or abs(statenext - vnext) > 1m or abs(stateload - rl) > 1m
  echo "error: no tank state for vdd $&vdd and $&vnext V into $&rl ohm, see loop_tank.inc"
  quit 1
end

save v(ac) v(tank) v(vout) v(gn) v(gp) v(target) v(xcn.han) v(xcn.hbn) v(xcn.haf) v(xcn.hbf) v(xcp.han) v(xcp.hbn) v(xcp.haf) v(xcp.hbf)
tran 0.5n $&tend
let ac = v(ac)
let tank = v(tank)
let vout = v(vout)
let gn = v(gn)
let gp = v(gp)
let target = v(target)
let n_on = v(xcn.han) - v(xcn.hbn)
let n_off = v(xcn.haf) - v(xcn.hbf)
let p_on = v(xcp.han) - v(xcp.hbn)
let p_off = v(xcp.haf) - v(xcp.hbf)
set filetype=binary
write loop.raw ac tank vout gn gp target n_on n_off p_on p_off
.endc
.end
