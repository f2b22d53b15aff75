* PMOS active-diode channel

.include sense_p.spice
.include loops_p.spice

.subckt channel_p ac ref vdd vss ib en acq vg out

* comparator, sources, samplers and pulses
XS ac ref vdd vss ib en vg out ctlon ctloff han hbn haf hbf nb sense_p

* loop amplifiers
XL han hbn haf hbf vdd vss ib nb acq ctlon ctloff loops_p

.ends channel_p
