* PMOS-diode comparator

.subckt comp_p ac ref vdd vss nb sel selb ron roff cmp

* input branch, referred to vout, one input device on each reference
* 4.5 um puts the untrimmed thresholds within 10 mV of a lone 4 um device's, against the
* select's drop in series.
XN1 x nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1N dn vbn ac vdd sky130_fd_pr__pfet_g5v0d10v5 W=4.5 L=0.5 ad=1.3 as=1.3 pd=9.58 ps=9.58
XM1F df vbf ac vdd sky130_fd_pr__pfet_g5v0d10v5 W=4.5 L=0.5 ad=1.3 as=1.3 pd=9.58 ps=9.58

* turn-on reference, 0.5 uA, 100 kohm below ref
XN2N vbn nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2N vbn vbn ron vdd sky130_fd_pr__pfet_g5v0d10v5 W=40 L=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
XRN ref ron vss sky130_fd_pr__res_high_po w=0.35 l=108
XCN vdd vbn sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* turn-off reference, 0.5 uA, 50 kohm
XN2F vbf nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2F vbf vbf roff vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XRF ref roff vss sky130_fd_pr__res_high_po w=0.35 l=54
XCF vdd vbf sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* reference select, off reference while the switch is on
* Select in the drains, where a PMOS has most of the supply as drive. On a shared gate, 1 V
* below vdd, the select was nearly off at 2.1 V and the input step coupled into that gate.
* The 1 um switches gave the lowest delay of 0.5, 1 and 2 um. Wider ones load x, narrower ones
* slow dn.
XSN x sel dn vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSF x selb df vdd sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gain stage
XI1 x y vdd vss inv
XI2 y cmp vdd vss inv

.ends comp_p
