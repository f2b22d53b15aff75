* PMOS-channel offset sources

* turn-on source, 0 to 12 uA out of the reference resistor
* The control device is wide enough that the mirror, not its own spread, sets the top.
.subckt isrc_on_p ctl vss nb r
XNS t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=24 L=1 ad=6.96 as=6.96 pd=48.6 ps=48.6
XMC r ctl t vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends isrc_on_p

* turn-off source, 0 to 8 uA
.subckt isrc_off_p ctl vss nb r
XNS t nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=16 L=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XMC r ctl t vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends isrc_off_p
