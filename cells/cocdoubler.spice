* cocdoubler top

.subckt cocdoubler ac vout vss ready

* bias, start-up detector and logic rail
Xbias vout vss vref ib_cn ib_cp ib_su ib_vl bias
Xsu vout vss ib_su vref vok startup
Xvl vout vss vref ib_vl vl vlogic

* active diodes
Xcn ac vss vout vss ib_cn vok acq gn out_n channel_n
Xcp ac vout vout vss ib_cp vok acq gp out_p channel_p
Xdn out_n act ac vout vss gn drv_n
Xdp out_p act ac vout vss gp drv_p

* level shifters
Xlvl vout vl vss vok vref out_n clk_l rstn_l act_l acq_l ready_l act acq ready lvl

* sequencer through d_cosim (Icarus)
* The bridge thresholds are equal because a band passes every edge through X, and the
* Verilog then counts two rising edges for each one.
aseq_in [clk_l rstn_l] [seq_clk seq_rstn] seq_adc
aseq [seq_clk seq_rstn] [seq_act seq_acq seq_ready] seq_rtl
aseq_out [seq_act seq_acq seq_ready] [act_l acq_l ready_l] seq_dac
.model seq_adc adc_bridge in_low = 0.9 in_high = 0.9
.model seq_rtl d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/seq.vvp"]
.model seq_dac dac_bridge out_low = 0 out_high = 1.8 t_rise = 0.2n t_fall = 0.2n

* wire loads between blocks
Cwgn gn vss 50f
Cwgp gp vss 50f
Cwon out_n vss 10f
Cwop out_p vss 10f
Cwac ac vss 200f

.ends cocdoubler
