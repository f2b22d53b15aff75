* NMOS active-diode channel

.include gates.spice
.include comp_n.spice
.include isrc_n.spice
.include sh.spice
.include pulse.spice
.include loops_n.spice

.subckt channel_n ac ref vdd vss ib en acq vg out

* bias, 2 uA in; nb starves the pulse delays
XPB ib ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPN nb ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNN nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* comparator
XC ac ref vdd vss ib sel selb ron roff cmp comp_n

* offset sources
XSN ctlon vdd ib ron isrc_on_n
XSF ctloff vdd ib roff isrc_off_n

* sample and hold, turn-on and turn-off
XHN ac ref son sonb shon shonb han hbn vdd vss sh
XHF ac ref soff soffb shoff shoffb haf hbf vdd vss sh

* gate started, about 0.6 V, just below MN's threshold
XGS1 gsb vg vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGS2 gsb vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGS3 gsb gs vdd vss inv

* turn-off sample, tracking while MN's gate is above half its swing
* Timed from the gate, not the command, so that the driver's delay stays out of the lock point. The
* first stage's 3:1 ratio puts its trip near half the swing; soff opens the sample near vss.
XOF1 soffx vg vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOF2 soffx vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XOF3 soff soffx vss vss sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XOF4 soff soffx vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XOF5 soffb soff vss vss sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XOF6 soffb soff vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* pulses
XP cmp gs en nb out sel selb son sonb shon shonb soffb shoff shoffb vdd vss pulse

* loop amplifiers
XL han hbn haf hbf vdd vss ib nb acq ctlon ctloff loops_n

.ends channel_n
