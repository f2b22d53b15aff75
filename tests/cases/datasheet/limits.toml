# Small specification for the datasheet tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.7
temp = 27
params = {vamp = 1.5, rl = 500}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 2.1
temp = -40
res = "high"
cap = "high"
params = {vamp = 1.2, rl = 500}

[[spec]]
name = "pce15"
figure = "doubler.pce15_pct"
min = 80
unit = "%"
about = "PCE into 500 ohm at 1.5 V"
at = {rl = 500}

[[spec]]
name = "toff_n"
figure = "doubler.toff_n_ns"
max = 3
unit = "ns"
about = "|t_off - t_zero-current| of the NMOS diode"
at = {rl = [200, 500]}

[[spec]]
name = "yield"
figure = "model.yield_pct"
min = 99
unit = "%"
about = "samples that lock, model"
corners = ["ss_cold"]

[[goal]]
figure = "pce_agreement15"
value = "abs(spec.model_pce15 - spec.pce15)"
max = 3
