* PMOS gate driver and switch

.subckt drv_p in act ac vdd vss vg

* gate input with act
* act low holds stage1 high, so vg sits on vdd and MP works as a diode
Xna1 stage1 in stack vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xna2 stack act vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpa1 stage1 in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpa2 stage1 act vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* taper, three stages for the inversion
Xn2 stage2 stage1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
Xp2 stage2 stage1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5 nf=4 ad=14.5 as=14.5 pd=102.32 ps=102.32

* last stage, also the passive-mode clamp
Xn3 vg stage2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=130 l=0.5 nf=8 ad=37.7 as=37.7 pd=264.64 ps=264.64
Xp3 vg stage2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=330 l=0.5 nf=20 ad=95.7 as=95.7 pd=671.6 ps=671.6

* hold vg high with no supply, about 500 kohm
Xhold vdd vg vss sky130_fd_pr__res_high_po w=0.35 l=540

* MP, 5 mm in five parts of 40 fingers: 2.4 ohm at VSG 2.1 V
Xmp1 ac vg vdd well sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=40 ad=290 as=290 pd=2023.2 ps=2023.2
Xmp2 ac vg vdd well sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=40 ad=290 as=290 pd=2023.2 ps=2023.2
Xmp3 ac vg vdd well sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=40 ad=290 as=290 pd=2023.2 ps=2023.2
Xmp4 ac vg vdd well sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=40 ad=290 as=290 pd=2023.2 ps=2023.2
Xmp5 ac vg vdd well sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=0.5 nf=40 ad=290 as=290 pd=2023.2 ps=2023.2

* well to the higher of ac and vdd
Xwa well vdd ac well sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xwv well ac vdd well sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* start-up diode, isolated nfet with gate and p-well on ac
* The p-well follows ac, so its forward bias lowers the threshold: 0.675 V at 1 mA, ss, -40 C
Xsu1 ac ac vdd ac sky130_fd_pr__nfet_g5v0d10v5 w=750 l=0.5 nf=30 ad=217.5 as=217.5 pd=1517.4 ps=1517.4
Xsu2 ac ac vdd ac sky130_fd_pr__nfet_g5v0d10v5 w=750 l=0.5 nf=30 ad=217.5 as=217.5 pd=1517.4 ps=1517.4

* p-well to deep n-well, and deep n-well to substrate
* The kit's pw2dn model divides its series resistance by an unscaled area, so a forward-biased
* instance stops the operating point. pw2nd_05v5 with rs_int=0 stands in at the p-well's area.
* It leaks more than the real junction and lowers the start-up drop by about 3 mV at ss, -40 C.
Xjpw ac vdd sky130_fd_pr__diode_pw2nd_05v5 area=2600 perim=220 rs_int=0
Xjdn vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=3800 perim=260

* wire loads
Cw1 stage1 vss 3f
Cw2 stage2 vss 10f
Cwg vg vss 200f

.ends drv_p
