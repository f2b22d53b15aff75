cocdoubler model: controller current

* Bias, start-up detector, logic rail and both channels, enabled and acquiring, idle with ac
* between the rails, at the operating point for {vsup}. The switching of the pulse logic, the
* samplers and the level shifters is not in this figure.

.param vsup=2.7

Vctl ctl 0 {vsup}
Vmid mid 0 {vsup/2}
Xbc ctl 0 vref ib_n ib_p ib_su ib_vl bias
Xsc ctl 0 ib_su vref vok startup
Xvc ctl 0 vref ib_vl vl vlogic
Xcn mid 0 ctl 0 ib_n ctl ctl 0 out_n channel_n
Xcp mid ctl ctl 0 ib_p ctl ctl ctl out_p channel_p
