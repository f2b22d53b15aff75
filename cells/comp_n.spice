* NMOS-diode comparator

.subckt comp_n ac ref vdd vss pb sel selb ron roff cmp

* input branch, about 30 uA; the short PMOS gives more current than its W/L ratio suggests
XP1 x pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM1 x vg ac vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* turn-on reference, 0.5 uA, 100 kohm: 0.1 V a uA of offset current
* M2 is wide and starved against M1, so with no offset current the threshold sits about
* 0.2 V below ref and both signs stay reachable
XP2N vbn pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2N vbn vbn ron vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
XRN ron ref vss sky130_fd_pr__res_high_po w=0.35 l=108
XCN vbn vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* turn-off reference, 0.5 uA, 50 kohm for the finer turn-off range
XP2F vbf pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2F vbf vbf roff vss sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
XRF roff ref vss sky130_fd_pr__res_high_po w=0.35 l=54
XCF vbf vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* reference select, off reference while the switch is on
XTN vg vbn selb sel vdd vss tg
XTF vg vbf sel selb vdd vss tg

* gain stage
XI1 x y vdd vss inv
XI2 y yb vdd vss inv
XI3 yb cmp vdd vss inv

.ends comp_n
