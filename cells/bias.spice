* bias: MOS-only reference and bias currents

* A beta multiplier in weak inversion makes a PTAT current, VT ln8 / R1. Mirrored into R3
* and a diode NMOS it gives vbg, a PTAT drop on a VGS, which a follower copies onto R4 for the
* output currents. R3 is set slightly past zero temperature coefficient, which centres vref
* between ss -40 C and ff 125 C. The output current is vbg / R4 and follows the poly sheet.
* vref itself comes from a filtered replica of vbg through a separate buffer, because every
* PMOS mirror gate lags a fast supply step and the core current dips for about a microsecond.
.subckt bias vdd vss vref ib_cn ib_cp ib_su ib_vl

* PMOS mirror, 0.5 uA unit, cascoded
* The cascodes hold the mirror ratio against vdd (about 3 % per volt without them). Their
* gates sit on pc and not on pg, so their gate-drain capacitance does not load the mirror
* gate, which must follow vdd within a few millivolts through a 2 V/us step.
Xp1 p1 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xp1c pg pc p1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xp2 p2 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xp2c ng pc p2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xp3 p3 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xp3c vbg pc p3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cascode gate, about 0.4 V below the mirror gate
Xpcd pc pc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xnpc pc ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* beta multiplier, one unit against eight
* Both run in weak inversion, so the drop on R1 (78 mV at 27 C) is proportional to
* absolute temperature. Xn2c keeps the drain of Xn2 still while pg moves with vdd, so its
* junction does not pull on pg. Its gate on vbg needs no bias of its own.
Xn1 ng ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xn2c pg vbg n2d vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xn2 n2d ng s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xr1 s2 vss vss sky130_fd_pr__res_high_po w=0.35 l=156

* vbg, PTAT drop on R3 over a VGS
* A long diode at 1 uA has the smallest process spread of the sizes tried (L 2 to 16).
Xr3 vbg x vss sky130_fd_pr__res_high_po w=0.35 l=300
Xnx x x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* follower amplifier, 1 uA tail
* A narrow input pair and wide loads keep the pair out of triode, so vr holds down to
* vdd = 1.4 V at ss -40 C.
Xnt tail ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xma da vr tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmb o vbg tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xla da da vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xlb o da vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* driver into R4, 2 uA
* vr carries only R4 and its own loop, so the Miller capacitor is small. o must follow
* vdd, and the capacitor current Cc dvdd/dt is taken from the output current during a step.
Xmf vr o vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xr4 vr vss vss sky130_fd_pr__res_high_po w=0.35 l=610
Xcc o oz sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xrz oz vr vss sky130_fd_pr__res_high_po w=0.35 l=100

* output mirror, 2 uA each, wide for compliance at low vdd
Xmo nd o vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xnd nd nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xo1 ib_cn nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xo2 ib_cp nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xo3 ib_su nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xo4 ib_vl nd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* filtered replica of vbg, about 2 us
* The replica carries the filter so that vbg, vr and the output currents still start within
* a microsecond. The filter spreads the core dip after a supply step over its own time.
Xq3 q3 pg vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xq3c vbf pc q3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xrq vbf xq vss sky130_fd_pr__res_high_po w=0.35 l=300
Xnq xq xq vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcf vbf vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* vref buffer, 1 uA tail, NMOS output stage
* The output device is an NMOS, so the Miller capacitor joins two nodes that stay put when
* vdd moves. The pull-up is a copy of the driver current.
Xbt btail ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xba ob vbf btail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbb bd vref btail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbl1 bd bd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xbl2 ob bd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xbu vref o vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xbn vref ob vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbc ob bz sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xbz bz vref vss sky130_fd_pr__res_high_po w=0.35 l=100

* start-up
* While k is high, Xsi pulls pg down and the mirror floods the core, and Xsi2 opens the
* cascodes. k is set by a current comparison: a degenerated copy of the mirror (Xsp, two
* units) against one unit of the NMOS side (Xsd). Below about a third of the working current
* Xsp wins and k stays high, above it Xsd wins, so the kick cannot release the core at the
* few nanoamperes where it would take microseconds to regenerate. The long stack and the MIM
* hold k high while nothing conducts.
Xs1 k vss u1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xs2 u1 vss u2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xs3 u2 vss u3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xs4 u3 vss u4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xs5 u4 vss u5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xs6 u5 vss u6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xs7 u6 vss u7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xs8 u7 vss u8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xs9 u8 vss u9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xs10 u9 vss u10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xs11 u10 vss u11 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xs12 u11 vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xck vdd k sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xsi2 pc k vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsp k pg sp vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xrs vdd sp vss sky130_fd_pr__res_high_po w=0.35 l=200
Xsd k ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsi pg k vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends bias
