cocdoubler model: comparators near turn-off

* Each comparator as drawn, with its channel's bias and sources: the off reference selected,
* the turn-on sources off and the turn-off sources at half their control range. The deck's DC
* sweeps find each trip, and a ramp over the sweep's span at ac's slope before turn-off, ramp_n
* and ramp_p in V/s, gives each delay from the trip. The NMOS comparator's reference select is read at its
* operating point for its on-resistance. A second pair, on the on reference with the turn-on
* source at half its control range, takes ac's approach before turn-on, ramp_on_n and ramp_on_p
* in V/s, for the turn-on delays. The PMOS turn-on source at half its control passes most of
* its 12 uA, so its trip lies near 0.85 V below vout and its sweep reaches 1.4 V below. Each
* input rests at its ramp's start, away from its trip, while the deck sweeps another. In the
* kit's HSPICE compatibility mode every DC point starts from the whole operating-point search,
* so these sweeps keep 5 mV steps (about 150 s of CPU for the deck at tt).

.param vsup=2.7 ramp_n=1e6 ramp_p=1e6 ramp_on_n=50e6 ramp_on_p=50e6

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

* NMOS comparator, ac rising through the trip as the current in MN falls
Van acn 0 dc -0.4 pwl(0 -0.4 5n -0.4 {5n+0.8/ramp_n} 0.4)
Xcn acn 0 vdd 0 ib_cn sel selb rnn rfn cmpn comp_n
XSNN onn vdd ib_cn rnn isrc_on_n
XSFN ctl vdd ib_cn rfn isrc_off_n

* PMOS comparator, ac falling towards vout through the trip
Vap acp vdd dc 0.4 pwl(0 0.4 5n 0.4 {5n+0.8/ramp_p} -0.4)
Xcp acp vdd vdd 0 nb sel selb rnp rfp cmpp comp_p
XSNP onp 0 nb rnp isrc_on_p
XSFP ctl 0 nb rfp isrc_off_p

* turn-on comparators, ac approaching each reference
Vsl sl 0 0
Vslb slb 0 {vsup}
XPBO ib_su ib_su vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vaon aon 0 dc 1.0 pwl(0 1.0 5n 1.0 {5n+1.4/ramp_on_n} -0.4)
Xon aon 0 vdd 0 ib_su sl slb rno rfo cmpon comp_n
XSNO ctl vdd ib_su rno isrc_on_n
XSFO onn vdd ib_su rfo isrc_off_n
Vaop aop vdd dc -1.4 pwl(0 -1.4 5n -1.4 {5n+1.8/ramp_on_p} 0.4)
Xop aop vdd vdd 0 nb sl slb rnop rfop cmpop comp_p
XSNOP ctl 0 nb rnop isrc_on_p
XSFOP onp 0 nb rfop isrc_off_p
