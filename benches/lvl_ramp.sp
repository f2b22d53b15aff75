lvl power-up ramps from vout = 0

* loads as in the top cell: act on two drivers, acq on two channels' loops, vok on two pulse gates
.subckt ramp_loads act acq vok vdd vss
Xap1 ad1 act vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xan1 ad1 act as1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xap2 ad2 act vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xan2 ad2 act as2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xqn1 qb1 acq vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xqp1 qb1 acq vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xqn2 qb2 acq vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xqp2 qb2 acq vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xqt1 qc1 acq qd1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xqt2 qc2 acq qd2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xqt3 qc3 acq qd3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xqt4 qc4 acq qd4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xvp1 vb1 vok vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvn1 vb1 vok vs1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvp2 vb2 vok vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvn2 vb2 vok vs2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rs1 as1 vss 1G
Rs2 as2 vss 1G
Rc1 qc1 vss 1G
Rc2 qc2 vss 1G
Rc3 qc3 vss 1G
Rc4 qc4 vss 1G
Rd1 qd1 vss 1G
Rd2 qd2 vss 1G
Rd3 qd3 vss 1G
Rd4 qd4 vss 1G
Rv1 vs1 vss 1G
Rv2 vs2 vss 1G
.ends ramp_loads

* bias, start-up detector, logic rail and shifters
.subckt ramp_chain vdd vok act acq ready
Xbias vdd 0 vref ib_cn ib_cp ib_su ib_vl bias
Xload_cn ib_cn ib_cn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_cp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsu vdd 0 ib_su vref vok startup
Xvl vdd 0 vref ib_vl vl vlogic
Xlvl vdd vl 0 vok vref 0 clk_l rstn_l vl vl vl act acq ready lvl
Xloads act acq vok vdd 0 ramp_loads
.ends ramp_chain

* the doubler's own ramp, a fast one and a slow one
* The first is vout as the whole circuit charges Co through the diodes (ss -40 C into
* 500 ohm), then on to 2.2 V. Each chain runs on vout alone, as in the top cell, with the
* sequencer's inputs high on vl and clk low.
Vsupply1 vdd1 0 pwl(0 0 1u 0.03 2u 0.13 3u 0.59 4u 0.93 5u 1.16 6u 1.37 7u 1.53 8u 1.66 9u 1.76 10u 1.85 11u 1.90 12u 1.92 14u 1.94 16u 2.2)
X1 vdd1 vok1 act1 acq1 ready1 ramp_chain
Vsupply2 vdd2 0 pwl(0 0 1u 2.2)
X2 vdd2 vok2 act2 acq2 ready2 ramp_chain
Vsupply3 vdd3 0 pwl(0 0 100u 2.2)
X3 vdd3 vok3 act3 acq3 ready3 ramp_chain

.control
set num_threads=1
save vdd1 vok1 act1 acq1 ready1 vdd2 vok2 act2 acq2 ready2 vdd3 vok3 act3 acq3 ready3
tran 2n 112u 0 20n uic

* each output's highest value until vok rises through half of vdd
let act_peaks = vector(3)
let acq_peaks = vector(3)
let ready_peaks = vector(3)
let vok_level = v(vok1) - v(vdd1) / 2
meas tran tvok1 when vok_level=0 rise=1
meas tran act1_max max act1 to=$&tvok1
meas tran acq1_max max acq1 to=$&tvok1
meas tran ready1_max max ready1 to=$&tvok1
let vok_level = v(vok2) - v(vdd2) / 2
meas tran tvok2 when vok_level=0 rise=1
meas tran act2_max max act2 to=$&tvok2
meas tran acq2_max max acq2 to=$&tvok2
meas tran ready2_max max ready2 to=$&tvok2
let vok_level = v(vok3) - v(vdd3) / 2
meas tran tvok3 when vok_level=0 rise=1
meas tran act3_max max act3 to=$&tvok3
meas tran acq3_max max acq3 to=$&tvok3
meas tran ready3_max max ready3 to=$&tvok3
let act_peaks[0] = act1_max
let act_peaks[1] = act2_max
let act_peaks[2] = act3_max
let acq_peaks[0] = acq1_max
let acq_peaks[1] = acq2_max
let acq_peaks[2] = acq3_max
let ready_peaks[0] = ready1_max
let ready_peaks[1] = ready2_max
let ready_peaks[2] = ready3_max
let act_v = vecmax(abs(act_peaks))
let acq_v = vecmax(abs(acq_peaks))
let ready_v = vecmax(abs(ready_peaks))
let outputs = vector(3)
let outputs[0] = act_v
let outputs[1] = acq_v
let outputs[2] = ready_v
let out_max_v = vecmax(outputs)
meas tran vok_doubler_v find v(vdd1) at=$&tvok1
meas tran vok_fast_v find v(vdd2) at=$&tvok2
meas tran vok_slow_v find v(vdd3) at=$&tvok3
echo "act_v = $&act_v"
echo "acq_v = $&acq_v"
echo "ready_v = $&ready_v"
echo "out_max_v = $&out_max_v"
echo "vok_doubler_v = $&vok_doubler_v"
echo "vok_fast_v = $&vok_fast_v"
echo "vok_slow_v = $&vok_slow_v"
.endc
.end
