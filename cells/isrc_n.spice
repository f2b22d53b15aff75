* NMOS-channel offset sources

* turn-on source, 0 to 12 uA into the reference resistor
.subckt isrc_on_n ctl vdd pb r
XPS t pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=24 L=1 ad=6.96 as=6.96 pd=48.6 ps=48.6
XMC r ctl t vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends isrc_on_n

* turn-off source, 0 to 10 uA
.subckt isrc_off_n ctl vdd pb r
XPS t pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMC r ctl t vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends isrc_off_n
