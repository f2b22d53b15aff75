* NMOS active-diode channel

.include sense_n.spice
.include loops_n.spice

.subckt channel_n ac ref vdd vss ib en acq vg out

* comparator, sources, samplers and pulses
XS ac ref vdd vss ib en vg out ctlon ctloff han hbn haf hbf nb sense_n

* loop amplifiers
XL han hbn haf hbf vdd vss ib nb acq ctlon ctloff loops_n

.ends channel_n
