* differential sample and hold

* Both capacitors sample against ref and are then shared onto the hold capacitors with their
* bottom plates on vss, so a sample taken near vout reaches the amplifier near vss.
.subckt sh a ref samp sampb share shareb ha hb vdd vss

* sample, 0.5 pF a side
XTA a sa samp sampb vdd vss tgs
XTB ref sb samp sampb vdd vss tgs
XBA ba ref samp sampb vdd vss tgs
XBB bb ref samp sampb vdd vss tgs
XCSA sa ba sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
XCSB sb bb sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* share onto 0.125 pF hold, so each cycle moves the hold about 0.7 of the way
* The hold's own pole, one minus that share, sets the floor of each loop's pole: with an even
* share the loops rang at 0.87 a cycle on 2 pF integrators, and at 0.80 with this one.
XRA ba vss share shareb vdd vss tg
XRB bb vss share shareb vdd vss tg
XHA sa ha share shareb vdd vss tg
XHB sb hb share shareb vdd vss tg
XCHA ha vss sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
XCHB hb vss sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9

.ends sh

* sample switch, sized for 0.2 ns with 0.5 pF
.subckt tgs a b c cb vdd vss
XN a c b vss sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XP a cb b vdd sky130_fd_pr__pfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
.ends tgs
