lvl power-up, shifting, reset release and supply steps

* power-up: vout from 0 to 3.3 V, vl and vref at 0, vok low, latches set high
Vsupply1 vdd1 0 pwl(0 0 100n 3.3)
Xlvl1 vdd1 0 0 0 0 0 clk_l1 rstn_l1 in1 in1 in1 act1 acq1 ready1 lvl
Vin1 in1 0 1.8
.ic v(xlvl1.xact.s)=3.3 v(xlvl1.xact.sb)=0 v(xlvl1.xacq.s)=3.3 v(xlvl1.xacq.sb)=0 v(xlvl1.xready.s)=3.3 v(xlvl1.xready.sb)=0

* shifting: vl 1.8 V, vok high, 0/1.8 V inputs through 1 kohm with 1 ns edges
* Supplies ramp in 100 ns, because a step under uic kicks every node. vref comes from a
* 1.19 V source through 100 kohm.
Vsupply2 vdd2 0 pwl(0 0 100n {vdd})
Vl2 vl2 0 pwl(0 0 100n 1.8)
Vref2 vref2_src 0 pwl(0 0 100n 1.19)
Rref2 vref2_src vref2 100k
Cw_vref2 vref2 0 50f
Vok2 vok2 0 pwl(0 0 1u 0 1.001u {vdd} 20u {vdd} 20.001u 0)
Vclk2 clk2 0 pulse(0 {vdd} 1.2u 1n 1n 20n 147.5n)
Vact2 act_src 0 pulse(0 1.8 1.3u 1n 1n 200n 400n)
Vacq2 acq_src 0 pulse(0 1.8 1.35u 1n 1n 200n 400n)
Vready2 ready_src 0 pulse(0 1.8 1.4u 1n 1n 200n 400n)
Ract2 act_src act_l2 1k
Racq2 acq_src acq_l2 1k
Rready2 ready_src ready_l2 1k
Xlvl2 vdd2 vl2 0 vok2 vref2 clk2 clk_l2 rstn_l2 act_l2 acq_l2 ready_l2 act2 acq2 ready2 lvl
Cw_act2 act2 0 20f
Cw_acq2 acq2 0 20f
Cw_ready2 ready2 0 20f
Cw_clk2 clk_l2 0 20f
Cw_rstn2 rstn_l2 0 20f

* reset release: vl from 0 to 1.8 V in 20 us with vok high, vref from the bias cell
Vsupply3 vdd3 0 pwl(0 0 100n {vdd})
Vl3 vl3 0 pwl(0 0 20u 1.8)
Xbias3 vdd3 0 vref3 vdd3 vdd3 vdd3 vdd3 bias
Xlvl3 vdd3 vl3 0 vdd3 vref3 0 clk_l3 rstn_l3 0 0 0 act3 acq3 ready3 lvl

* the same with vref absent
Vsupply4 vdd4 0 pwl(0 0 100n {vdd})
Vl4 vl4 0 pwl(0 0 20u 1.8)
Xlvl4 vdd4 vl4 0 vdd4 0 0 clk_l4 rstn_l4 0 0 0 act4 acq4 ready4 lvl

* supply steps on the whole support chain: bias, start-up detector, logic supply and shifters
* on one supply that rises to 3.4 V, falls to 1.85 V and rises back at 2 V/us, then falls
* through the start-up trip at 2 V/us
Vsupply5 vdd5 0 pwl(0 0 5u 3.4 20u 3.4 20.775u 1.85 28u 1.85 28.775u 3.4 36u 3.4 37.1u 1.2 40u 1.2)
Xbias5 vdd5 0 vref5 ib5_cn ib5_cp ib5_su ib5_vl bias
Xload5_cn ib5_cn ib5_cn vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload5_cp ib5_cp ib5_cp vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsu5 vdd5 0 ib5_su vref5 vok5 startup
Xvl5 vdd5 0 vref5 ib5_vl vl5 vlogic
Vclk5 clk5_src 0 pulse(0 2 0 1n 1n 70n 147.5n)
Rclk5 clk5_src clk5 1k
Xlvl5 vdd5 vl5 0 vok5 vref5 clk5 clk_l5 rstn_l5 0 0 0 act5 acq5 ready5 lvl
Cw_rstn5 rstn_l5 0 20f

.csparam vdd_corner = {vdd}

.control
set num_threads=1
save vsupply2#branch vl2#branch act1 acq1 ready1 vdd2 clk2 clk_l2 vok2 rstn_l2 act_l2 acq_l2 ready_l2 act2 acq2 ready2 vl3 rstn_l3 vref3 vl4 rstn_l4
tran 0.1n 21u 0 0.5n uic

* power-up outputs after 100 ns
meas tran act_max max act1 from=100n to=21u
meas tran acq_max max acq1 from=100n to=21u
meas tran ready_max max ready1 from=100n to=21u
let peaks = vector(3)
let peaks[0] = act_max
let peaks[1] = acq_max
let peaks[2] = ready_max
let out_max_v = vecmax(peaks)

* shift delays, inputs at 0.9 V, outputs at half their rail
let half = vdd_corner / 2
meas tran d_act_r trig v(act_l2) val=0.9 rise=1 targ v(act2) val=$&half rise=1
meas tran d_act_f trig v(act_l2) val=0.9 fall=1 targ v(act2) val=$&half fall=1
meas tran d_acq_r trig v(acq_l2) val=0.9 rise=1 targ v(acq2) val=$&half rise=1
meas tran d_acq_f trig v(acq_l2) val=0.9 fall=1 targ v(acq2) val=$&half fall=1
meas tran d_ready_r trig v(ready_l2) val=0.9 rise=1 targ v(ready2) val=$&half rise=1
meas tran d_ready_f trig v(ready_l2) val=0.9 fall=1 targ v(ready2) val=$&half fall=1
meas tran d_clk_r trig v(clk2) val=$&half rise=1 targ v(clk_l2) val=0.9 rise=1
meas tran d_clk_f trig v(clk2) val=$&half fall=1 targ v(clk_l2) val=0.9 fall=1
meas tran d_rstn trig v(vok2) val=$&half fall=1 targ v(rstn_l2) val=0.9 fall=1
meas tran d_release trig v(vok2) val=$&half rise=1 targ v(rstn_l2) val=0.9 rise=1
let release_ns = d_release * 1e9
let delays = vector(9)
let delays[0] = d_act_r
let delays[1] = d_act_f
let delays[2] = d_acq_r
let delays[3] = d_acq_f
let delays[4] = d_ready_r
let delays[5] = d_ready_f
let delays[6] = d_clk_r
let delays[7] = d_clk_f
let delays[8] = d_rstn
let delay_ns = vecmax(delays) * 1e9
let shift_ok = (vecmax(delays) lt 5n) * (vecmin(delays) gt 0)

* supply current while clk runs, ten clock periods
meas tran i_vout avg vsupply2#branch from=1.2u to=2.675u
meas tran i_vl avg vl2#branch from=1.2u to=2.675u
let ivout_ua = -i_vout * 1e6
let ivl_ua = -i_vl * 1e6

* rstn_l while vl is below 1.4 V, and vl where it rises
let early = v(rstn_l3) * (v(vl3) lt 1.4)
meas tran rstn_early_v max early
meas tran trel when v(rstn_l3)=0.7 rise=1
meas tran vlgood_v find v(vl3) at=trel
meas tran vref_v avg v(vref3) from=10u to=20u

* rstn_l with vref absent
meas tran rstn_novref_v max v(rstn_l4) from=100n to=21u

echo "out_max_v = $&out_max_v"
echo "shift_ok = $&shift_ok"
echo "delay_ns = $&delay_ns"
echo "release_ns = $&release_ns"
echo "rstn_early_v = $&rstn_early_v"
echo "rstn_novref_v = $&rstn_novref_v"
echo "vlgood_v = $&vlgood_v"
echo "vref_v = $&vref_v"
echo "ivout_ua = $&ivout_ua"
echo "ivl_ua = $&ivl_ua"

* supply steps: reset low point while vdd5 stays above 1.8 V, and delay after vok on the fall
save vdd5 vok5 vl5 rstn_l5
tran 1n 40u 0 5n uic
meas tran rstn_slew_min_v min v(rstn_l5) from=19u to=36u
let vok_level = v(vok5) - v(vdd5) / 2
meas tran tvok when vok_level=0 fall=1 from=36u
let rstn_level = v(rstn_l5) - 0.9
meas tran trstn when rstn_level=0 fall=1 from=36u
let rstn_brownout_ns = (trstn - tvok) * 1e9
echo "rstn_slew_min_v = $&rstn_slew_min_v"
echo "rstn_brownout_ns = $&rstn_brownout_ns"
.endc
.end
