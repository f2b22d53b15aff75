cocdoubler model: trips, source ranges and loop amplifier offsets

* One mismatch sample. Both channels are whole and idle (en and acq low), each with its gate
* forced by vgn and vgp to select a reference and its four loop controls forced over their
* amplifiers. Slow ramps move ac through each comparator's trip with the sources off and fully
* on. The loop amplifiers run on their own, acquiring, with their outputs held at half the
* supply, and a ramp of their differential input finds where each output current is zero.
* The ramps are transients, not DC sweeps: in the kit's HSPICE compatibility mode every DC
* point runs the whole operating-point search, about 0.4 s a point here. At 16 mV/us (ac) and
* 5 mV/us (difference) they lag by under 0.5 mV: a ramp four times slower, and one falling,
* moved the trips by less than that at tt. The on amplifiers' offsets reach about 45 mV with
* their outputs at half the supply, so their ramp spans 150 mV each way. The model sets both
* ramps' lengths (tsweep, tdiff) and their analyses.
* python3 -m cocdoubler.model puts the models, the seed and the cells ahead of this text and the
* analyses after it.

.param vsup=2.7 tsweep=100u tdiff=60u

* supply and bias
Vsup vdd 0 {vsup}
Xbias vdd 0 vref ibn ibp ibn2 ibp2 bias

* channels, ac from the sweep: acn = sweep, acp = vout - sweep
Vsweep sweep 0 dc -0.6 pwl(0 -0.6 {tsweep} 1.0)
Eacn acn 0 sweep 0 1
Eacp acp vdd sweep 0 -1
Vvgn vgn 0 0
Vvgp vgp 0 {vsup}
Xcn acn 0 vdd 0 ibn 0 0 vgn outn channel_n
Xcp acp vdd vdd 0 ibp 0 0 vgp outp channel_p

* loop controls, NMOS sources off with their control high and PMOS ones with it low
Vctn ctn 0 {vsup}
Vctp ctp 0 0
Rcn1 xcn.ctlon ctn 1
Rcn2 xcn.ctloff ctn 1
Rcp1 xcp.ctlon ctp 1
Rcp2 xcp.ctloff ctp 1

* loop amplifiers with their channels' bias devices, fed from the bias block's other outputs
XPBN ibn2 ibn2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPNN nbn ibn2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNNN nbn nbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPBP ibp2 ibp2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPNP nbp ibp2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNNP nbp nbp 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vdiff diff 0 dc -150m pwl(0 -150m {tdiff} 150m)
Eha ha 0 diff 0 0.5
Ehb hb 0 diff 0 -0.5
Vacq acq 0 {vsup}
XLn ha hb ha hb vdd 0 ibn2 nbn acq lonn loffn loops_n
XLp ha hb ha hb vdd 0 ibp2 nbp acq lonp loffp loops_p
Vlonn lonn 0 {vsup/2}
Vloffn loffn 0 {vsup/2}
Vlonp lonp 0 {vsup/2}
Vloffp loffp 0 {vsup/2}
