* PMOS active-diode channel

.include gates.spice
.include comp_p.spice
.include isrc_p.spice
.include sh.spice
.include pulse.spice
.include loops_p.spice

.subckt channel_p ac ref vdd vss ib en acq vg out

* bias, 2 uA in
XPB ib ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPN nb ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNN nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* comparator
XC ac ref vdd vss nb sel selb ron roff cmp comp_p

* offset sources
XSN ctlon vss nb ron isrc_on_p
XSF ctloff vss nb roff isrc_off_p

* sample and hold, turn-on and turn-off
XHN ac ref son sonb shon shonb han hbn vdd vss sh
XHF ac ref soff soffb shoff shoffb haf hbf vdd vss sh

* gate started, about 0.6 V below vdd, just past MP's threshold
XGS1 gsr vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGS2 gsr vg vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XGS3 gsr gsb vdd vss inv
XGS4 gsb gs vdd vss inv

* turn-off sample, tracking while MP's gate is below half its swing
* Timed from the gate, not the command, so that the driver's delay stays out of the lock point. The
* first stage's 3:1 ratio puts its trip near half the swing; soffb opens the sample near vout.
XOF1 soffx vg vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOF2 soffx vg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XOF3 soffb soffx vss vss sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XOF4 soffb soffx vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=16 L=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XOF5 soff soffb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=6 L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XOF6 soff soffb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* pulses
XP cmp gs en nb out sel selb son sonb shon shonb soffb shoff shoffb vdd vss pulse

* loop amplifiers
XL han hbn haf hbf vdd vss ib nb acq ctlon ctloff loops_p

.ends channel_p
