cocdoubler model: turn-off sample timing

* Each switch carries a current that falls through zero at t0 at {slope_n} or {slope_p} A/s, as
* the tank's current does at turn-off, while its driver opens it at tin. The channel senses the
* gate as in the doubler, and its turn-off sample opens where soff falls; the held sample is
* v(ac) against the reference at that instant. Both channels are idle (en and acq low), so only
* the gate sensing runs. Cac is the tank's capacitance seen through Cs (547 pF in series with
* 47 nF).
* A second pair of channels, enabled, with their switches off, sees ac approach its reference at
* {slope_on_n} or {slope_on_p} V/s from tramp on, as the tank brings it before turn-on. Their
* loop controls sit at the preset. Each comparator fires as ac passes its turn-on trip, and the
* channel then turns on its command (out) and opens its turn-on sample (son falls).
* python3 -m cocdoubler.model puts the models and cells ahead of this text and steps tin in its
* control section.

.param vsup=2.7 slope_n=1e6 slope_p=1e6 tin_n=28n tin_p=28n
.param t0=30n ton=10n tend=40n cac=541p
.param slope_on_n=50e6 slope_on_p=50e6 tramp=12n lead=0.3

* supply and bias
Vsup vdd 0 {vsup}
Xbias vdd 0 vref ibn ibp ibrn ibrp bias

* comparator outputs, rising at 1 ns and falling at tin
Vinn src_n 0 pwl(0 0 1n 0 1.5n {vsup} {tin_n} {vsup} {tin_n+0.5n} 0)
Rinn src_n in_n 2k
Vinp src_p 0 pwl(0 0 1n 0 1.5n {vsup} {tin_p} {vsup} {tin_p+0.5n} 0)
Rinp src_p in_p 2k

* NMOS side, current drawn out of ac from ton
Xdn in_n vdd acn vdd 0 gn drv_n
Xcn acn 0 vdd 0 ibn 0 0 gn outn channel_n
Ian acn 0 pwl(0 0 {ton} 0 {ton+0.2n} {slope_n*(t0-ton-0.2n)} {tend} {slope_n*(t0-tend)})
Cacn acn 0 {cac}

* PMOS side, current pushed into ac from ton
Xdp in_p vdd acp vdd 0 gp drv_p
Xcp acp vdd vdd 0 ibp 0 0 gp outp channel_p
Iap 0 acp pwl(0 0 {ton} 0 {ton+0.2n} {slope_p*(t0-ton-0.2n)} {tend} {slope_p*(t0-tend)})
Cacp acp 0 {cac}
.ic v(acn)=0 v(acp)={vsup}

* turn-on approach, ac from lead before its reference to past it
Varn acrn 0 pwl(0 {lead} {tramp} {lead} {tend} {lead-slope_on_n*(tend-tramp)})
Xrn acrn 0 vdd 0 ibrn vdd 0 0 outrn channel_n
Varp acrp vdd pwl(0 {-lead} {tramp} {-lead} {tend} {-lead+slope_on_p*(tend-tramp)})
Xrp acrp vdd vdd 0 ibrp vdd 0 vdd outrp channel_p
