* Tank states for the loop and turn-on sample benches, written by python3 -m cocdoubler.loop_tank
* The receive tank of the trim bench, driven by a Norton source so that an ideal-diode
* doubler with vout held delivers vout/500 ohm, and started at the settled falling zero.
* tank_X(v) gives quantity X of the state nearest to a held vout v; tank_vout(v) gives
* that state's own vout, for a check.
* vout 2.1 V: drive 19.31 mA, ideal tank amplitude 1.125 V
* vout 2.3 V: drive 21.14 mA, ideal tank amplitude 1.229 V
* vout 2.5 V: drive 22.97 mA, ideal tank amplitude 1.333 V
* vout 2.7 V: drive 24.8 mA, ideal tank amplitude 1.438 V
* vout 2.9 V: drive 26.63 mA, ideal tank amplitude 1.542 V
* vout 3.1 V: drive 28.46 mA, ideal tank amplitude 1.646 V
* vout 3.3 V: drive 30.29 mA, ideal tank amplitude 1.750 V
.param tank_load=500
.func tank_itank(v) {(v < 2.2 ? 0.019311 : (v < 2.4 ? 0.0211412 : (v < 2.6 ? 0.0229714 : (v < 2.8 ? 0.0248016 : (v < 3 ? 0.0266317 : (v < 3.2 ? 0.0284618 : 0.0302919))))))}
.func tank_phase(v) {(v < 2.2 ? 200.499 : (v < 2.4 ? 200.523 : (v < 2.6 ? 200.544 : (v < 2.8 ? 200.562 : (v < 3 ? 200.577 : (v < 3.2 ? 200.591 : 200.603))))))}
.func tank_iinit(v) {(v < 2.2 ? 0.0377317 : (v < 2.4 ? 0.041262 : (v < 2.6 ? 0.0447921 : (v < 2.8 ? 0.0483219 : (v < 3 ? 0.0518517 : (v < 3.2 ? 0.0553813 : 0.0589108))))))}
.func tank_vc0(v) {(v < 2.2 ? 1.0448 : (v < 2.4 ? 1.1443 : (v < 2.6 ? 1.24381 : (v < 2.8 ? 1.34331 : (v < 3 ? 1.44281 : (v < 3.2 ? 1.54231 : 1.64181))))))}
.func tank_vout(v) {(v < 2.2 ? 2.1 : (v < 2.4 ? 2.3 : (v < 2.6 ? 2.5 : (v < 2.8 ? 2.7 : (v < 3 ? 2.9 : (v < 3.2 ? 3.1 : 3.3))))))}
