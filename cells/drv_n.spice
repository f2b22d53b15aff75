* NMOS gate driver and switch

.subckt drv_n in act ac vdd vss vg

* gate input with act
* act low holds stage1 high, so the last stage keeps vg on vss and MN works as a diode
Xna1 stage1 in stack vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xna2 stack act vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpa1 stage1 in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpa2 stage1 act vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* taper
Xn2 stage2 stage1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xp2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
Xn3 stage3 stage2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16
Xp3 stage3 stage2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=4 ad=17.4 as=17.4 pd=122.32 ps=122.32

* last stage, also the passive-mode clamp
* Sized for a 0.65 ns gate edge rather than the fastest one, to keep the gate-drive charge down
Xn4 vg stage3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=70 l=0.5 nf=4 ad=20.3 as=20.3 pd=142.32 ps=142.32
Xp4 vg stage3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=175 l=0.5 nf=10 ad=50.75 as=50.75 pd=355.8 ps=355.8

* hold vg low with no supply, about 500 kohm
Xhold vg vss vss sky130_fd_pr__res_high_po w=0.35 l=540

* MN, 2 mm in two halves of 40 fingers: 1.6 ohm at VGS 2.1 V
Xmn1 ac vg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=40 ad=290 as=290 pd=2023.2 ps=2023.2
Xmn2 ac vg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=40 ad=290 as=290 pd=2023.2 ps=2023.2

* wire loads
Cw1 stage1 vss 3f
Cw2 stage2 vss 6f
Cw3 stage3 vss 10f
Cwg vg vss 100f

.ends drv_n
