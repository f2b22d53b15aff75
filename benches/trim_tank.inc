* Tank states for the trim bench, written by python3 -m cocdoubler.tank
* The receive tank (L2 1 uH, Q 30, the transmitter's 500 ohm at resonance) is driven by a
* Norton source sized so that an ideal-diode doubler with vout held delivers vout/RL. Each
* run starts at the tank's falling zero with the inductor current and the Cs voltage of the
* settled cycle, so the first cycle is already periodic.
* steep: 1.7 V received, 200 ohm, vout 3.05 V
.param steep_vout=3.05 steep_itank=0.0607048 steep_phase=202.823 steep_iinit=0.0726731 steep_vc0=1.50597
* gentle: 1.2 V received, 2000 ohm, vout 2.27 V
.param gentle_vout=2.27 gentle_itank=0.00788369 gentle_phase=190.753 gentle_iinit=0.0312657 gentle_vc0=1.13366
