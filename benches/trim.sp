cocdoubler offset-source trim bench

* Both channels with their drivers and switches on one ac node, vout held at the case's level
* and the receive tank driven so that it delivers vout/RL. python3 -m cocdoubler.trim puts the
* models, the cells and the tank states ahead of this text and the control section after it.
* case 0 is the steepest edge, case 1 the gentlest and case 2 the corner's vdd with the tank
* idle, for the comparator offsets.
* The channels take their reference currents from the bias block, as in the chip, so that the
* offset sources' ranges and the comparators' currents follow the corner as they do there.
* Sparse, the default solver: with KLU the operating points of the sweeps failed to converge.

.param case=0
.param vsup={case == 0 ? steep_vout : (case == 1 ? gentle_vout : vdd)}
.param itank={case == 0 ? steep_itank : (case == 1 ? gentle_itank : 0)}
.param phase={case == 0 ? steep_phase : gentle_phase}
.param iinit={case == 0 ? steep_iinit : (case == 1 ? gentle_iinit : 0)}
.param vc0={case == 0 ? steep_vc0 : gentle_vc0}
.param f0=6.78e6 w0={2*3.14159265*f0} l2=1u cpin=4p
.param ctune={1/(w0*w0*l2)} rp={30*w0*l2}
* a fifth of a cycle past the last whole cycle, so that it ends inside the record
.param tend={24.2/f0}
.csparam vsup={vsup}
.csparam tend={tend}
.csparam midsupply={vdd/2}

* held supply, the doubler's output, and the bias block's reference currents
Vsup vout 0 {vsup}
Xbias vout 0 vref ibn ibp ib_su ib_vl bias

* both channels whole, each with its driver and switch
Xcn ac 0 vout 0 ibn en acq gn outn channel_n
Xdn outn act ac vout 0 gn drv_n
Xcp ac vout vout 0 ibp en acq gp outp channel_p
Xdp outp act ac vout 0 gp drv_p

* receive tank and series capacitor, started at the settled state of a falling zero
* Rlink is the transmitter's branch seen through the coupling at resonance, Rs/k^2 = 20/0.2^2.
Itx 0 tank sin(0 {itank} {f0} 0 0 {phase})
Iinit 0 tank pwl(0 {iinit} 0.1n 0)
L2 tank 0 {l2}
C2 tank 0 {ctune-cpin}
Rp tank 0 {rp}
Rlink tank 0 500
Cs tank ac 47n
.ic v(ac)={vc0}

* sequence: enabled, active and acquiring from the start
* The DC values hold the channels idle with the gates off and ac on the probe, for the sweeps.
Ven en 0 dc 0 pwl(0 {vsup} 1 {vsup})
Vact act 0 dc 0 pwl(0 {vsup} 1 {vsup})
Vacq acq 0 {vsup}
Vfprobe fprobe 0 dc 1 pwl(0 0 1 0)
Sprobe ac probe fprobe 0 probe
Vprobe probe 0 dc 0

* loop controls held for the first cycle, at v(sweep) plus each one's own start
* In place of the preset, each control starts at the middle of its range, or where an
* earlier run left it, so that the loops lock within the run.
Vforce force 0 dc 1 pwl(0 1 {1/f0} 1 {1/f0+0.1n} 0)
Vsweep sweep 0 dc 0
Vstartonn startonn 0 dc 0
Vstartoffn startoffn 0 dc 0
Vstartonp startonp 0 dc 0
Vstartoffp startoffp 0 dc 0
Bsetonn setonn 0 v=v(sweep)+v(startonn)
Bsetoffn setoffn 0 v=v(sweep)+v(startoffn)
Bsetonp setonp 0 v=v(sweep)+v(startonp)
Bsetoffp setoffp 0 v=v(sweep)+v(startoffp)
Sonn xcn.ctlon setonn force 0 force
Soffn xcn.ctloff setoffn force 0 force
Sonp xcp.ctlon setonp force 0 force
Soffp xcp.ctloff setoffp force 0 force
.model force sw vt=0.5 vh=0.1 ron=100 roff=1e12
.model probe sw vt=0.5 vh=0.1 ron=1m roff=1e12
