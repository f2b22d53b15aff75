* NMOS-channel loop amplifiers

.include gates.spice

* Symmetric OTAs with PMOS pairs for inputs near vss, integrating on 2 pF to vdd so the
* source's gate drive ignores supply ripple. The tail is switched off while acq is low,
* so the preset holds.

* turn-on amplifier, long pair in moderate inversion: about 4 uS with 1 uA of slew current,
* a lower gain than the turn-off loop's and a wider input range for its large samples
.subckt ea_on_n inp inm vdd vss pb acq acqb vpre ctl
XPT t0 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS t acqb t0 vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA a inp t t sky130_fd_pr__pfet_g5v0d10v5 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB b inm t t sky130_fd_pr__pfet_g5v0d10v5 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNA a a vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB b b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO ctl a vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNC c b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC c c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPO ctl c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCI vdd ctl sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XPR ctl vpre acqb acq vdd vss tg
.ends ea_on_n

* turn-off amplifier, wide pair in weak inversion: about 14 uS, because the turn-off error is
* only Ron*i and must still move the threshold within ACQUIRE; long for low offset
* Mirrors and output at L 8 um: the held difference left at lock is the output's swing over the
* DC gain, and it is turn-off error.
.subckt ea_off_n inp inm vdd vss pb acq acqb vpre ctl
XPT t0 pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS t acqb t0 vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA a inp t t sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XPB b inm t t sky130_fd_pr__pfet_g5v0d10v5 W=10 L=4 ad=2.9 as=2.9 pd=20.6 ps=20.6
XNA a a vss vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB b b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNO ctl a vss vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNC c b vss vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPC c c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPO ctl c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCI vdd ctl sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XPR ctl vpre acqb acq vdd vss tg
.ends ea_off_n

* both loops with their preset
.subckt loops_n han hbn haf hbf vdd vss ib nb acq ctlon ctloff
XEN han hbn vdd vss ib acq acqb vpre ctlon ea_on_n
XEF haf hbf vdd vss ib acq acqb vpre ctloff ea_off_n
XIA acq acqb vdd vss inv

* preset, a control device's gate at 0.25 uA, the low end of either source
XPP vpre vpre vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNP vpre nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends loops_n
