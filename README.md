# cocdoubler

cocdoubler is a self-calibrating 6.78 MHz active voltage doubler for the wireless power
receiver of an industrial sensor chip, in SKY130 at transistor level. The receive tank drives
the switching node `ac` through an external series capacitor; an NMOS active diode clamps `ac`
to ground and a PMOS active diode lifts it into `vout`. Each active diode's comparator carries
two sampled feedback loops, one for turn-on and one for turn-off, which move its thresholds
until the switch closes at zero voltage and opens at zero current. A start-up detector, a bias,
a 1.8 V logic rail and a sequencer take the doubler from a cold, diode-connected start to
locked operation and raise `ready`. The design is described in `doc/architecture.rst`.

```
 TX + link ── tank (L2 1 uH, Q 30) ── Cs 47 nF ── ac ──┬───────────────┬── MP ── vout ── Co 10 nF, RL at ready
                                                      MN              drv_p
                                                       │ drv_n          ▲
                                      channel_n: comparator, two S/H loops   channel_p
                                      bias ── startup (vok) ── lvl ── seq (clk, vok → act, acq, ready)
                                      vlogic (1.8 V for the sequencer and the shifters)
```

## Getting started

```
make                          # builds the sequencer and runs the typical whole-circuit bench, then plots it
make check                    # the project's tests, then signoff run on every configuration
make datasheet                # doc/datasheet.rst, its plots and the results below, from make check's run
make sim BENCH=loop CORNER=tt # one bench at one corner, into build/sim_loop_tt
make flow                     # the sequencer through the stock OpenROAD flow, timed at slow and fast
```

`make check` runs the drawn channel's configuration (`signoff/channel_n.toml`) for its drawn
checks, lock and planted fault only, because its trim row's 90 samples would take CI past its
time limit; `make check-channel` runs it whole. This is listed in `signoff/pending`.

`make` leaves the run in `build/doubler_tt` and its plot (vout, the set point, ready, and one
cycle of `ac` and both gates) in `build/doubler_tt.png`. `make check` is what CI runs
(`.ci/run` installs what it needs first).

The project needs ngspice 45 with XSPICE and its Icarus co-simulation (`ivlng`), Icarus
Verilog, Python 3 with NumPy (and Matplotlib for the plot), Magic, Netgen and KLayout for the
drawn channel, Yosys, OpenROAD and its stock flow under `$FLOW_HOME` for the sequencer, the SKY130 PDK under `$PDK_ROOT`, and **signoff**, the sign-off command that judges every row of the specification. Only a run
whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that
failed is listed, with its reason, in `signoff/pending`.

## Results

The datasheet, `doc/datasheet.rst`, gives every row of the specification at each corner, with
its limit, margin and source (model, schematic or extracted layout) and the run that made it.
`make datasheet` writes it, with its plots, from the spec table that `make check` leaves in
`build/signoff/cocdoubler/`, and writes the table between the marker lines below from the same
run. `make datasheet PCE_PLOT=no` leaves out the model's PCE plot, and the datasheet says so.

<!-- results: written by make datasheet from the sign-off run; do not edit -->
The main rows at each corner, worst over their conditions, in run `cocdoubler` of signoff 1.6c, verdict OPEN, written 2026-12-26 22:52 UTC (a local run of .ci/run on a clean clone of 785c9f1 with an empty HOME, 9970 s on 8 cores; the PCE plot's model parameters are from the same run's model bench at tt). The source column says whether a figure comes from the model, the schematic or an extracted layout. A figure marked * is read from the run's own records for a row that the run judged with no value, because another of its runs printed none: it is the worst of the runs at that corner that printed one, and the row stays not measured. The datasheet has every row, with its margin and the reason for each open row.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| PCE into 500 ohm at 1.5 V, extracted channel in the whole circuit | at least 80 % | 90.45 % | 91.41 % | 89.06 % | schematic | met on the schematic |
| PCE into 500 ohm at 1.7 V, extracted channel in the whole circuit | at least 80 % | 89.86 % | 90.9 % | 89.02 % | schematic | met on the schematic |
| VCR into 2 kohm at 1.5 V, extracted channel in the whole circuit | at least 1.75 | 1.959 | 1.965 | 1.95 | schematic | met on the schematic |
| \|t_off - t_zero-current\| of the NMOS diode after lock, 1.2 to 1.7 V, 200 ohm to 2 kohm, worst cycle | at most 3 ns | 4.023 ns (rl=2000) * | 11.16 ns (rl=2000) * | 1.301 ns (rl=2000) * | schematic | not measured |
| \|t_off - t_zero-current\| of the PMOS diode after lock, 1.2 to 1.7 V, 200 ohm to 2 kohm, worst cycle | at most 3 ns | 4.152 ns (rl=2000) * | 7.09 ns (rl=2000) * | 4.772 ns (rl=2000) * | schematic | not measured |
| Ready after link turn-on with Co empty at 1.7 V, transistors with the logic | at most 30 us | 22.82 us | 26.8 us | 20.46 us | schematic | met on the schematic |
| VOUT into 500 ohm at 1.5 V, every corner | at least 2.1 V | 2.874 V | 2.889 V | 2.849 V | schematic | met on the schematic |
| controller current at VOUT 3.3 V while switching, gate drive excluded | at most 300 uA | 85.98 uA (vout held at 3.3 V, sequencer in PASSIVE with the switches not driven, channel_p's ref pin counted with the drivers) | n/a | n/a | schematic | not measured while switching |
| samples of 1000 that lock with turn-off error within 3 ns, model | at least 99 % | n/a | 42.8 % | n/a | model | missed on the schematic |
<!-- end of results -->

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `cocdoubler.spice` is the top |
| `rtl/` | the sequencer in SystemVerilog and its build rule |
| `benches/` | ngspice decks, one a bench, and the receive link |
| `cocdoubler/` | measurement and bench scripts (Python) |
| `flow/` | the sequencer's flow script, its configuration and constraints, and its timing script |
| `layout/` | the script that draws the NMOS channel (`make layout`, into `build/layout`) |
| `signoff/` | the configurations (`cocdoubler.toml` for the whole design, `channel_n.toml` for the drawn channel), the locked limits and the pending list |
| `tests/` | the project's own tests, with their cases and planted faults |
| `doc/` | architecture, design review, design failures, the crossings run outside CI, the layout's picture |
