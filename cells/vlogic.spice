* vlogic: 1.8 V logic supply

* PMOS pass device after a one-stage NMOS-input amplifier, Miller-compensated from its gate
* to vl. The divider carries 4 uA, which keeps the pass device's gm, and so the output pole,
* high enough at zero load.
* The pass gate must follow vdd within about 20 mV through a 2 V/us supply step, because the
* pass device runs in weak inversion at light load and vl has only the divider to discharge
* it. The Miller capacitor then needs Cc dvdd/dt, far beyond the amplifier. Two slope sensors
* supply that current. Each is a capacitor from vdd into a low-impedance node, mirrored into
* or out of the gate. Cc is kept at 1 pF, so the current it passes into vl during a step
* stays within what the pass device can give up at zero load.
.subckt vlogic vdd vss vref ib vl

* bias from ib, 2 uA into a PMOS diode
Xpb ib ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpn nb ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnb nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* error amplifier, 0.25 uA tail
Xnt tail nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xm1 d fb tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xm2 gate vref tail vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xl1 d d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl2 gate d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pass device, 200 uA at 0.3 V dropout at -40 C
Xpass vl gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=29 as=29 pd=202 ps=202
Xcc gate vl sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5

* sensor bias, vb about one VGS above the sense nodes
Xsb vb ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsb1 vb vb q vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsb2 q q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* rising vdd, a flipped follower sinks the sense current into a mirror to the gate
* Xrc holds r at vdd while the mirror carries only its 0.12 uA bias, so no current reaches
* the gate at rest and the loop sees no offset. It sits 60 % above the bias, which leaves a
* dead band of about 0.1 V/us, below which the amplifier alone supplies Cc dvdd/dt.
Xcr sr vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xrb yr ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xr1 yr vb sr vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xr2 sr yr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xr3 r yr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrc r ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3.2 l=16 ad=0.93 as=0.93 pd=6.98 ps=6.98
Xr4 r r vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xr5 gate r vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5.6 l=2 ad=1.62 as=1.62 pd=11.78 ps=11.78

* falling vdd, a follower with a PMOS helper supplies the sense current, mirrored out of the gate
* Xfc and Xfd hold f at vss at rest, 30 % above the helper bias, which is the difference
* of Xfs and Xfb and is matched by the same difference.
Xcf sf vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
Xfb z ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xf1 z vb sf vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xf2 sf z vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfs sf nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.4 l=8 ad=0.41 as=0.41 pd=3.38 ps=3.38
Xf3 f z vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfc f nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.82 l=8 ad=0.53 as=0.53 pd=4.22 ps=4.22
Xfd f ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.6 l=16 ad=0.75 as=0.75 pd=5.78 ps=5.78
Xf4 f f vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xf5 gate f vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.35 l=2 ad=0.68 as=0.68 pd=5.28 ps=5.28

* divider, 1.8 V = 1.5 vref
Xrt vl fb vss sky130_fd_pr__res_high_po w=0.35 l=150
Xrb fb vss vss sky130_fd_pr__res_high_po w=0.35 l=300

* load capacitor, 20 pF
Xcl vl vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

.ends vlogic
