* startup: vout detector with hysteresis

* vok rises at 1.80 V and falls at 1.65 V. The comparator sees a poly divider against
* vref (1.20 V), and the hysteresis is made in the divider, by shorting the bottom resistor
* while vok is low, so both trip points are resistor ratios times vref.
.subckt startup vdd vss ib vref vok

* divider, 2.0 Mohm, ratio 0.667 while vok is low and 0.727 while high
Xrt vdd tap vss sky130_fd_pr__res_high_po w=0.35 l=572
Xrb1 tap mid vss sky130_fd_pr__res_high_po w=0.35 l=1117
Xrb2 mid vss vss sky130_fd_pr__res_high_po w=0.35 l=338
Xhys mid vokb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias from ib, 2 uA into a PMOS diode
Xpb ib ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpn nb ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnb nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator, NMOS pair at vref
Xnt tail nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xm1 x tap tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm2 d vref tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xl2 d d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl1 x d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage, powered from the ib mirror
* Its pull-up runs through a copy of the ib diode, so without bias current it cannot raise
* vok, whatever the comparator holds. The 0.1 uA pull-up into the MIM delays a rise by about
* 3 us, longer than the bias takes to bring vref up after its mirror starts to conduct.
Xpv pv ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsw v1 x pv vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsd v1 x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xcd v1 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* keeper, on once vok is high
* v1 must follow vdd up a 2 V/us step, which the 0.1 uA pull-up cannot do. The keeper is weak,
* so Xsd or Xen still pull v1 down at once on a brown-out.
Xkv v1 vokb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vref check
* The bias mirror conducts a few microseconds before vref settles, and a low vref reads as a
* high supply. en holds v1 low until vref clears the ib diode voltage by about 0.1 V at tt.
Xpe en ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xve en vref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xen v1 en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffers
* The MIM pulls vokb up with a slow supply ramp, while every device is still below threshold
* and leaks only picoamperes; otherwise vok follows vdd near 0.7 V.
Xcu vdd vokb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xi1p vokb v1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi1n vokb v1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xi2p vok vokb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xi2n vok vokb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends startup
