cocdoubler model: drivers and switches

* Each driver runs from its own supply, at {vsup}, from the comparator's output stage (0.5 ns
* edges through 2 kohm), and carries about 45 mA through a 10 ohm load while on.
* python3 -m cocdoubler.model puts the models and cells ahead of this text and sweeps vsup
* in its control section.

.param vsup=2.7 period=147.5n

* supplies
Vdn vdd_n 0 {vsup}
Vdp vdd_p 0 {vsup}
Vsp vss_p 0 0

* comparator outputs
Vinn src_n 0 pulse(0 {vsup} 5n 0.5n 0.5n 30n {period})
Rinn src_n in_n 2k
Vinp src_p 0 pulse(0 {vsup} 5n 0.5n 0.5n 30n {period})
Rinp src_p in_p 2k

* drivers, each switch off against 0.5 V on its 10 ohm load
Vln load_n 0 0.5
Rln load_n ac_n 10
Xdn in_n vdd_n ac_n vdd_n 0 vg_n drv_n
Vlp load_p 0 {vsup+0.5}
Rlp load_p ac_p 10
Xdp in_p vdd_p ac_p vdd_p vss_p vg_p drv_p

* body diodes at 10 mA, each driver passive so that its gate holds its switch off
Vdd vdd 0 {vsup}
Idn dio_n 0 10m
Xbn 0 0 dio_n vdd 0 vgb_n drv_n
Idp 0 dio_p 10m
Xbp 0 0 dio_p vdd 0 vgb_p drv_p
