* Tank states for the loop and turn-on sample benches, written by python3 -m cocdoubler.loop_tank
* The receive tank of the trim bench, driven by a Norton source. For each received amplitude
* vout is where an ideal-diode doubler with the tank at that amplitude delivers vout/500 ohm.
* Each state starts at the tank's settled falling zero. tank_X(a) gives quantity X of the
* state nearest to amplitude a. Use parameters, not these functions, inside B sources.
* 1.2 V received: vout 2.2438 V, drive 20.63 mA
* 1.3 V received: vout 2.4353 V, drive 22.38 mA
* 1.4 V received: vout 2.6269 V, drive 24.13 mA
* 1.5 V received: vout 2.8185 V, drive 25.89 mA
* 1.6 V received: vout 3.0101 V, drive 27.64 mA
* 1.7 V received: vout 3.2036 V, drive 29.41 mA
.param tank_load=500
.func tank_vamp(a) {(a < 1.25 ? 1.2 : (a < 1.35 ? 1.3 : (a < 1.45 ? 1.4 : (a < 1.55 ? 1.5 : (a < 1.65 ? 1.6 : 1.7)))))}
.func tank_vout(a) {(a < 1.25 ? 2.24375 : (a < 1.35 ? 2.43531 : (a < 1.45 ? 2.62688 : (a < 1.55 ? 2.81847 : (a < 1.65 ? 3.01006 : 3.20362)))))}
.func tank_itank(a) {(a < 1.25 ? 0.0206265 : (a < 1.35 ? 0.0223794 : (a < 1.45 ? 0.0241324 : (a < 1.55 ? 0.0258856 : (a < 1.65 ? 0.0276389 : 0.02941)))))}
.func tank_phase(a) {(a < 1.25 ? 200.517 : (a < 1.35 ? 200.538 : (a < 1.45 ? 200.556 : (a < 1.55 ? 200.571 : (a < 1.65 ? 200.585 : 200.597)))))}
.func tank_iinit(a) {(a < 1.25 ? 0.0402691 : (a < 1.35 ? 0.0436502 : (a < 1.45 ? 0.0470314 : (a < 1.55 ? 0.0504127 : (a < 1.65 ? 0.0537941 : 0.05721)))))}
.func tank_vc0(a) {(a < 1.25 ? 1.11632 : (a < 1.35 ? 1.21162 : (a < 1.45 ? 1.30693 : (a < 1.55 ? 1.40225 : (a < 1.65 ? 1.49757 : 1.59386)))))}
