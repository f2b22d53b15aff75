Sequencer through d_cosim

* Clock stops after 100 cycles, then a reset pulse arrives in READY
.param period = {1/6.78e6}
vclk clk 0 pulse(0 1.8 {period/2} 1n 1n {period/2 - 1n} {period} 100)
vrst rst_n 0 pwl(0 0 0.5u 0 0.501u 1.8 16u 1.8 16.001u 0 16.5u 0 16.501u 1.8)

* Bridges and the Icarus model
aadc [clk rst_n] [clk_d rst_n_d] adc
adut [clk_d rst_n_d] [act_d acq_d ready_d] seq
adac [act_d acq_d ready_d] [act acq ready] dac
.model adc adc_bridge in_low = 0.9 in_high = 0.9
.model dac dac_bridge out_low = 0 out_high = 1.8 out_undef = 0.9 t_rise = 0.2n t_fall = 0.2n
.model seq d_cosim simulation = "ivlng" sim_args = ["build/rtl/seq.vvp"]

* Loads on the analog outputs
cact act 0 10f
cacq acq 0 10f
cready ready 0 10f

.save v(clk) v(rst_n) v(act) v(acq) v(ready)
.tran 0.5n 18u
.end
