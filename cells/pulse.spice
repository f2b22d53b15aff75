* channel pulse generator

.subckt pulse cmp gs en nb out sel selb son sonb shon shonb soffb shoff shoffb vdd vss

* block after every turn-off, 50 ns
XI1 ob dblk nb vdd vss dly50
XI2 dblk dblkb vdd vss inv
XG1 ob dblkb blkb vdd vss nand2
XG2 cmp blkb cmpmb vdd vss nand2

* minimum on-time, 10 ns; out holds itself until dmin rises
XI3 out dmin nb vdd vss dly10
XI4 dmin dminb vdd vss inv
XG3 out dminb hold vdd vss nand2
XG4 hold cmpmb q vdd vss nand2
XG5 q en ob vdd vss nand2
XI5 ob out vdd vss inv

* source select follows the gate
XI6 gs selb vdd vss inv
XI7 selb sel vdd vss inv

* command seen four gates late, still ahead of the switch, which needs the driver's delay
XI8 out od1 vdd vss inv
XI9 od1 od2 vdd vss inv
XI24 od2 od3 vdd vss inv
XI25 od3 od vdd vss inv

* turn-on sample tracks ac until the command arrives
XG6 od gs son vdd vss nor2
XI10 son sonb vdd vss inv

* turn-on share, about 6 ns, two gates after the sample has opened
XI11 od sd1 vdd vss inv
XI12 sd1 sd2 vdd vss inv
XI13 sd2 sd3 vdd vss inv
XI14 sd3 sd4 vdd vss inv
XI15 sd4 dsh nb vdd vss dly5
XI16 dsh dshb vdd vss inv
XG7 sd4 dshb shonb vdd vss nand2
XI17 shonb shon vdd vss inv

* turn-off share, about 6 ns, two gates after the sample has opened
* The turn-off sample itself is timed from the switch's gate in the sensing block.
XI19 soffb fd4 vdd vss inv
XI20 fd4 fd5 vdd vss inv
XI21 fd5 dfs nb vdd vss dly5
XI22 dfs dfsb vdd vss inv
XG9 fd5 dfsb shoffb vdd vss nand2
XI23 shoffb shoff vdd vss inv

.ends pulse

* delay cells: a starved pull-down on a MIM capacitor, quick reset
.subckt dly50 a y nb vdd vss
XP c a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN c a s vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS s nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XC c vss sky130_fd_pr__cap_mim_m3_1 w=5.1 l=5.1
XI c y vdd vss inv
.ends dly50

.subckt dly10 a y nb vdd vss
XP c a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN c a s vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS s nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XC c vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XI c y vdd vss inv
.ends dly10

.subckt dly5 a y nb vdd vss
XP c a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN c a s vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS s nb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XC c vss sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XI c y vdd vss inv
.ends dly5
