* lvl: level shifters between vout and the logic rail

* up-shifter, one for each sequencer output
* A vl inverter pair drives the latch, so that the latch sees vl and not the sequencer's
* bridge. The output NOR holds the result low while vokb is high, whatever state the latch
* took when vout came up before vl.
.subckt lvl_up vdd vl vss vokb in out

* input buffer on vl
Xi1p inb in vl vl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi1n inb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xi2p inbuf inb vl vl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi2n inbuf inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* latch, NMOS ten times the PMOS strength for 3.3 V against 1.6 V
Xn1 sb inbuf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn2 s inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp1 sb s vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xp2 s sb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output NOR of sb and vokb, with a MIM to vss
* While vout is below the thresholds every node here floats, and out sits where its
* capacitances to vdd and vss divide vout. Without the MIM that was about half, so the outputs
* rose with vout until vokb took hold near 1 V. The NOR is twice as wide to drive the MIM.
Xoa oa sb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xob out vokb oa vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xoc out sb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xod out vokb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xoh out vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.ends lvl_up

.subckt lvl vdd vl vss vok vref clk clk_l rstn_l act_l acq_l ready_l act acq ready

* vok inverted on vout
* The MIM lifts vokb with vdd while vok is still undriven, so that Xob is off and Xod on
* before the inverter can act.
Xvp vokb vok vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvn vokb vok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xvc vdd vokb sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* up-shifters
Xact vdd vl vss vokb act_l act lvl_up
Xacq vdd vl vss vokb acq_l acq lvl_up
Xready vdd vl vss vokb ready_l ready lvl_up

* clock down to vl
Xc1p clkb clk vl vl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc1n clkb clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xc2p clk_l clkb vl vl sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc2n clk_l clkb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vl-good detector, vl * 0.78 against vref
* vlgood rises at vl = 1.52 V, and moves about 5 mV from vdd 2.1 V to 3.3 V. The tail is
* biased from vref itself, so without vref the pair has no current and det floats, and
* vrefok holds the reset instead. A partly risen vref lowers the trip in proportion, so
* the release also waits for vok, which the start-up detector gates on its own vref check.
Xrt vl tap vss sky130_fd_pr__res_high_po w=0.35 l=790
Xrb tap vss vss sky130_fd_pr__res_high_po w=0.35 l=2810
Xdt tail vref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xd1 dm vref tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xd2 det tap tail vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdl dm dm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdm det dm vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgp vlgood det vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xgn vlgood det vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vref check, high once vref clears an NMOS threshold
* The MIM capacitor lifts vp with vdd, so vrefok does not read high while the stack is
* still too slow to set it.
Xk1 vp vss v1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xk2 v1 vss v2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xk3 v2 vss v3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xk4 v3 vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xkc vdd vp sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xkn vp vref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xkp vrefok vp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xki vrefok vp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset release, NAND of vok, vlgood and vrefok, then down to vl
* The MIM capacitor on rstn_l keeps it low while vl is near 0 and both its devices are off.
* Without it, rstb rising with vdd couples through the gate capacitance and lifts rstn_l
* by up to 0.3 V at ss -40 C.
Xra ra vok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrb2 rb vlgood ra vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrb3 rstb vrefok rb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrc rstb vok vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xrd rstb vlgood vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xre rstb vrefok vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* release delay, about 1 us at vdd 2 V, so the clock runs while the sequencer is in reset
* The flip-flops' reset acts only on an edge in the co-simulation, and the clock and reset
* otherwise come up together with vl. Assertion stays immediate.
Xdp1 rdm rstb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdp2 rd vss rdm vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdn rd rstb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdc rd vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* keeper, on once released, so that rd follows a fast rise of vdd. Xdn still overpowers it.
Xdk rd rdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xdip rdb rd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdin rdb rd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* reset down to vl
Xr1p rstn_l rdb vl vl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xr1n rstn_l rdb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
Xrl rstn_l vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.ends lvl
