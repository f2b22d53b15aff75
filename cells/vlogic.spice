* vlogic: 1.8 V logic supply

* PMOS pass device after a one-stage NMOS-input amplifier, Miller-compensated from its gate
* to vl. The divider carries 4 uA, which keeps the pass device's gm, and so the output pole,
* high enough at zero load.
.subckt vlogic vdd vss vref ib vl

* bias from ib, 2 uA into a PMOS diode
Xpb ib ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpn nb ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnb nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* error amplifier, 1 uA tail
Xnt tail nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xm1 d fb tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xm2 gate vref tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xl1 d d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl2 gate d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pass device, 200 uA at 0.3 V dropout at -40 C
Xpass vl gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=29 as=29 pd=202 ps=202
Xcc gate vl sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* divider, 1.8 V = 1.5 vref
Xrt vl fb vss sky130_fd_pr__res_high_po w=0.35 l=150
Xrb fb vss vss sky130_fd_pr__res_high_po w=0.35 l=300

* load capacitor, 20 pF
Xcl vl vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

.ends vlogic
