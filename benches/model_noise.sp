cocdoubler model: comparator noise near turn-off

* Each comparator sits at its turn-off trip with the switch on: the off reference selected, the
* turn-off source at half its control range and ac held at the trip through the switch. The kit
* gives a fully-on nfet_g5v0d10v5 negative thermal noise, so each fully-on device in the path is a
* kit poly resistor of its on-resistance. MN and MP become rsw_n and rsw_p here, and the NMOS
* comparator's reference select, a transmission gate, becomes rsel in comp_n_noise. None of them
* carries DC current, so the operating point is unchanged. comp_n_noise and comp_p_noise are
* copies of the comparators that python3 -m cocdoubler.model writes ahead of this text. They
* leave out the inverters after the first, whose output sits at a rail at the trip with a fully
* on NMOS; they load only the first inverter's output. The PMOS comparator's selects are PMOS
* devices in its input drains and stay as drawn.

.param vsup=2.7 trip_n=0 trip_p=0 rsw_n=1.3 rsw_p=2 rsel=3k
.param wsw=10 wsel=0.5
.param lsw_n={rsw_n*wsw/sw_rp1} lsw_p={rsw_p*wsw/sw_rp1} lsel={rsel*wsel/sw_rp1}

* supply, bias and each comparator's bias diode
Vdd vdd 0 {vsup}
Xbias vdd 0 vref ib_cn ib_cp ib_su ib_vl bias
XPBN ib_cn ib_cn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPBP ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPNP nb ib_cp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNNP nb nb 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* off reference selected, turn-on sources off, turn-off sources at half their control range
Vsel sel 0 {vsup}
Vselb selb 0 0
Vctl ctl 0 {vsup/2}
Vonn onn 0 {vsup}
Vonp onp 0 0

* NMOS comparator, ac held at the trip through MN's stand-in
Van acn_s 0 dc {trip_n} ac 1
Xrsn acn_s acn sky130_fd_pr__res_generic_po w={wsw} l={lsw_n}
Xqn acn 0 vdd 0 ib_cn sel selb rnq rfq cmpq comp_n_noise
XSNQ onn vdd ib_cn rnq isrc_on_n
XSFQ ctl vdd ib_cn rfq isrc_off_n

* PMOS comparator, ac held above vout through MP's stand-in
Vap acp_s vdd dc {trip_p} ac 1
Xrsp acp_s acp sky130_fd_pr__res_generic_po w={wsw} l={lsw_p}
Xqp acp vdd vdd 0 nb sel selb rnp rfp cmpp comp_p_noise
XSNP onp 0 nb rnp isrc_on_p
XSFP ctl 0 nb rfp isrc_off_p
