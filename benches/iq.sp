cocdoubler controller current bench

* The controller (bias, start-up detector, logic rail, both channels, shifters and the
* sequencer) runs from Vctl and the drivers from Vdrv, both at {vdd}, with vout held there
* and the link's set point ramped to 1.7 V in 10 us. In this deck the sequencer stays in
* PASSIVE for the whole 20 us: act, acq and ready stay low, neither switch is driven, MN and
* MP conduct only through their body diodes and the loops sit at their preset, so the figure
* is the controller's current with its channels idle, not while the doubler switches.
* channel_p's ref pin (its comparator references and both samplers' reference plates) is on
* vout, so its current is counted in Vdrv with the gate drive. The sequencer draws nothing
* in co-simulation.
* KLU: on the doubler's first 20 us it gave the same sequence times and gate edges as Sparse,
* in two thirds of the CPU time. (Device bypass, a further fifth, moved held samples.)
.option klu

.include link.inc

* controller
Xbias ctl 0 vref ib_cn ib_cp ib_su ib_vl bias
Xsu ctl 0 ib_su vref vok startup
Xvl ctl 0 vref ib_vl vl vlogic
Xcn ac 0 ctl 0 ib_cn vok acq gn out_n channel_n
Xcp ac vout ctl 0 ib_cp vok acq gp out_p channel_p
Xlvl ctl vl 0 vok vref out_n clk_l rstn_l act_l acq_l ready_l act acq ready lvl
aseq_in [clk_l rstn_l] [seq_clk seq_rstn] seq_adc
aseq [seq_clk seq_rstn] [seq_act seq_acq seq_ready] seq_rtl
aseq_out [seq_act seq_acq seq_ready] [act_l acq_l ready_l] seq_dac
.model seq_adc adc_bridge in_low = 0.9 in_high = 0.9
.model seq_rtl d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/seq.vvp"]
.model seq_dac dac_bridge out_low = 0 out_high = 1.8 t_rise = 0.2n t_fall = 0.2n

* drivers and switches
Xdn out_n act ac vout 0 gn drv_n
Xdp out_p act ac vout 0 gp drv_p

* supplies
Vctl ctl 0 {vdd}
Vdrv vout 0 {vdd}

* link at 1.7 V
Vtarget target 0 pwl(0 0 10u 1.7)
Xlink tank target take clear 0 link
Cs tank ac 47n

.control
set num_threads=1
save i(vctl)
tran 1n 20u
meas tran ictl avg i(vctl) from=18.525u to=20u
let iq = -ictl*1e6
echo "iq_ua = $&iq"
.endc
.end
